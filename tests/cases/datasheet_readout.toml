# Datasheet test configuration: project part
include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "rdo_integrator"
layout = "build/layout/rdo_integrator.gds"

[[bench]]
name = "classify"
deck = "benches/classify.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "flow"
command = "bash flow/run.sh"
no_corners = "own corners"

[[bench]]
name = "model_mismatch"
command = "python3 -m model.mismatch"

[[spec]]
name = "integrator_gain"
about = "Gain | against the equation"
figure = "parasitic.gain_pct"
cell = "rdo_integrator"
min = 90
max = 110
unit = "%"

[[spec]]
name = "offset_0"
about = "Offset sigma"
figure = "offset.offset_ff"
cell = "rdo_integrator"
max = 0.25
unit = "fF"

[[bench]]
name = "parasitic"
deck = "benches/parasitic.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[spec]]
name = "classify_nint"
about = "Pairs at other counts"
figure = "classify.correct"
cell = "rdo_integrator"
min = 1

[[spec]]
name = "parasitic_58"
about = "Output change on the 58 fF baseline"
figure = "parasitic.change_pct"
cell = "rdo_integrator"
max = 5
unit = "%"

[[spec]]
name = "offset_58"
about = "Offset sigma on 58 fF"
figure = "offset.offset_ff"
cell = "rdo_integrator"
max = 0.25
unit = "fF"
