include = "rows.toml"

[[cell]]
name = "core"
layout = "build/layout/core.mag"
