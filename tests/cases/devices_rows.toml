[[spec]]
name = "line_ratio"
figure = "devices.ratio_worst"
min = 4.85
max = 5.15
