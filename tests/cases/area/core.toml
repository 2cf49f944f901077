# Area case: core drawn
[library]
cells = ["core"]
layout = "build/layout/{cell}.gds"
