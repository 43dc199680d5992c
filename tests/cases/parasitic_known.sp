* Known answers for the parasitic measurements: sources stand in for the integrator's outputs.
* The difference is v121 at Cp = 121 fF and v484 at 484 fF from 7.9 us on, and 0.1 V before,
* so a measurement taken at the wrong time reads 0.1 V.

.param vdd=1.8 delta=5 cint_ff=150 cp=121f v121=0.4 v484=0.38
.param vnow={v121 + (v484 - v121) * (cp > 300f)}

voutp outp 0 pwl(0 0.95 7.9u 0.95 7.901u {0.9 + vnow / 2})
voutn outn 0 pwl(0 0.85 7.9u 0.85 7.901u {0.9 - vnow / 2})

vpc pcint 0 {cint_ff}
vpv pvdd 0 {vdd}
vpd pdelta 0 {delta}

.include ../../benches/parasitic_measure.inc
.end
