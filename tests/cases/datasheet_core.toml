# Datasheet test configuration of a drawn core: project part
include = "tests/cases/datasheet_core_limits.toml"

[library]
cells = ["rdo_integrator"]

[[cell]]
name = "rdo_integrator"
layout = "build/layout/rdo_integrator.gds"

[[bench]]
name = "core"
deck = "benches/core.sp"

[[spec]]
name = "core_width"
about = "Core width"
figure = "rdo_integrator.width_um"
cell = "rdo_integrator"
max = 50
unit = "um"
