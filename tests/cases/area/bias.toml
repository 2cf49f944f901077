# Area case: bias drawn
[library]
cells = ["bias"]
layout = "build/layout/{cell}.gds"
