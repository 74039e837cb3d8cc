# made-up limits for the datasheet script's tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = -40
res = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.95
temp = 125

[[corner]]
name = "sf"
process = "sf"
vdd = 1.6
temp = -40

[[corner]]
name = "fs"
process = "fs"
vdd = 1.6
temp = 125

[[spec]]
name = "read_access"
figure = "checker.t_access_ns"
max = 8
unit = "ns"
about = "clock edge to valid data (extracted column)"

[[spec]]
name = "hold_margin"
figure = "hnm.hnm_mv"
min = 150
corners = ["ss", "ff"]
at = {vdd = 1.6, temp = 125}
samples = 3
unit = "mV"
about = "hold noise margin (schematic)"

[[spec]]
name = "model_agreement"
figure = "model.access_error_pct"
max = 10
corners = ["tt"]
unit = "%"
about = "model against the extracted column (model)"
