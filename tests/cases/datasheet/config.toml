# made-up configuration for the datasheet script's tests
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "calibrated_code"
figure = "checker.code"
min = 2
max = 4
corners = ["tt", "ff"]
unit = "code"
about = "code in use after calibration (transistors)"

[[spec]]
name = "latch_offset_sigma"
figure = "latch_offset.offset_mv"
max = 12
corners = ["tt"]
samples = 3
statistic = "sigma"
unit = "mV"
about = "input offset sigma of the sense latch (schematic)"

[[spec]]
name = "read_access_stretch"
figure = "checker.t_access_ns"
max = 5
stretch = true
unit = "ns"
about = "stretch: clock edge to valid data (extracted column)"
