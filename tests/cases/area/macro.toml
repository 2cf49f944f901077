# Area case: buffer drawn
[library]
cells = ["buffer"]
layout = "build/layout/{cell}.gds"
