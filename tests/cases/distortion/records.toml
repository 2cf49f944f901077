[[spec]]
name = "distortion_mismatch"
figure = "distortion_mismatch.thd_db"
max = -78
unit = "dB"
stretch = true
samples = 3
at = {low_power = 0, fin = "10k"}
corners = ["typical", "slow_hot"]

[[spec]]
name = "distortion_sweep"
figure = "distortion_sweep.thd_db"
max = -80
unit = "dB"
stretch = true
at = {low_power = [0, 1], fin = ["1k", "10k", "200k"]}
corners = ["typical"]
