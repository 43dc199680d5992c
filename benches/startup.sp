* Bias start-up from a zero supply, ramp of ramp_us, loaded by the integrator

* Supply: linear ramp behind 10 Ohm
vsup vdd_src 0 pwl(0 0 {ramp_us * 1u} {vdd})
rsup vdd_src vdd 10
vss vss 0 0

xdut pd ibo ibi vdd vss rdo_bias
rpd vss pd 1k

* Load: the integrator itself, held in its reset configuration by the supply through 1 kOhm,
* with its VCM from the ladder; ammeters in series with the two bias lines
vmo ibo_l ibo 0
vmi ibi_l ibi 0
rhi vdd hi 1k
rlo vss lo 1k
xladder lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo lo pd vcm thp thn vinjl vinjh vdd vss rdo_ladder
crx rx vss 121f
crxd rxd vss 121f
xint rx rxd outp outn vcm ibo_l ibi_l hi lo lo hi lo hi hi lo hi lo vdd vss rdo_integrator
cwo ibo vss 20f
cwi ibi vss 20f

vpv pvdd 0 {vdd}
vpr pramp 0 {ramp_us}
.tran 10n {ramp_us * 1u + 30u} 0 {min(ramp_us * 10n, 50n)}

.include $ROOT/benches/startup_measure.inc
.end
