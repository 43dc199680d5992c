# Locked part of the datasheet test configuration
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
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "read_time"
about = "Start to valid"
figure = "classify.done_us"
cell = "rdo_integrator"
max = 11
unit = "us"

[[spec]]
name = "dm_stability"
about = "Phase margin"
figure = "loop.dm_pm_deg"
cell = "rdo_integrator"
min = 60
unit = "deg"

[[spec]]
name = "noise_stretch"
about = "Noise, stretch"
figure = "noise.input_ff"
cell = "rdo_integrator"
max = 0.05
unit = "fF"
stretch = true

[[spec]]
name = "bias_startup"
about = "Bias settling"
figure = "startup.settle_us"
cell = "rdo_bias"
max = 20
unit = "us"

[[spec]]
name = "flow_setup_slack"
about = "Setup slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"

[[spec]]
name = "mismatch_yield"
about = "Yield"
figure = "model_mismatch.correct"
cell = "rdo_integrator"
min = 0.99

[[spec]]
name = "classify"
about = "Pairs classified right"
figure = "classify.correct"
cell = "rdo_integrator"
min = 1

[[spec]]
name = "parasitic"
about = "Output change with the RX parasitic"
figure = "parasitic.change_pct"
cell = "rdo_integrator"
max = 5
unit = "%"
