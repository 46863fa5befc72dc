# Configuration of the datasheet tests: the limits, and the project's own rows
include = "ds_limits.toml"

[[spec]]
name = "dr"
figure = "noise.dr_db"
min = 48
unit = "dB"

[[spec]]
name = "wake"
figure = "wake.t_wake_us"
max = 5.0
unit = "us"

[[spec]]
name = "ilp_offset"
figure = "ac.ilp_offset_ua"
stretch = true
unit = "uA"
