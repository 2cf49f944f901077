include = "rows.toml"

[library]
cells = ["bias", "core", "output_stage", "buffer"]
layout = "build/layout/{cell}.gds"
