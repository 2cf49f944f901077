[[spec]]
name = "settle_fast"
figure = "settle.settle_ns"
max = 400
unit = "ns"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 55
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.density_nv"
max = 40
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.settle_error_pct"
max = 20
