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

[[spec]]
name = "zin_hot"
figure = "zin.zin_max_ohm"
max = 50
unit = "Ohm"
at = {temp = [85], vdd = 1.62}

[[spec]]
name = "zin_two"
figure = "zin.zin_max_ohm"
max = 50
unit = "Ohm"
at = {temp = [-20, 85], vdd = 1.62}
