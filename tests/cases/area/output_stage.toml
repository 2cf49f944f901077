# Area case: output_stage drawn
[library]
cells = ["output_stage"]
layout = "build/layout/{cell}.gds"
