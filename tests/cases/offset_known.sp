* Known answer for the offset measurement: sources stand in for the integrator's outputs.
* The outputs differ by 10 mV until 7.9 us, then by vdiff; the run ends at tstop.

.param vdiff=12m cint_ff=150 vdd_v=1.8 tstop=8u

voutp outp 0 pwl(0 0.905 7.9u 0.905 7.901u {0.9 + vdiff / 2})
voutn outn 0 pwl(0 0.895 7.9u 0.895 7.901u {0.9 - vdiff / 2})
vpc pcint 0 {cint_ff}
vpv pvdd 0 {vdd_v}
.tran 1n {tstop} 0 5n

.include ../../benches/offset_measure.inc
.end
