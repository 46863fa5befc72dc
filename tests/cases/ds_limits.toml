# Limits of the datasheet tests
[[spec]]
name = "f0"
figure = "ac.f0_mhz"
min = 1.90
max = 2.10
unit = "MHz"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "f0_corners"
figure = "ac.f0_mhz"
min = 1.6
max = 2.4
unit = "MHz"

[[spec]]
name = "q_mismatch"
figure = "ac.q"
min = 0.64
max = 0.78
samples = 20

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -40
unit = "dB"
