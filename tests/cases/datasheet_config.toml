include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "peak"
figure = "startup.peak_na"
max = 200
unit = "nA"
about = "highest pin current after the ramp"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 0

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 70
