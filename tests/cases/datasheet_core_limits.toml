# Locked part of the drawn core's datasheet test configuration
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "core_parasitic"
about = "Core change"
figure = "core.change_pct"
cell = "rdo_integrator"
max = 5
unit = "%"
