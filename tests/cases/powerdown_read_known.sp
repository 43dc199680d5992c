* Known answers for the power-down read measurement: sources stand in for the outputs. The
* reference read gives vd_ref and the read after power-down vd_ref + shift, so with delta_ff = 2
* the offset is 2 * 2.4 / 96 = 0.05 fF.

.param vd_ref=96m shift=2.4m delta_ff=2 pd_level=0
.csparam t_sample=8.2u
.csparam t_stop=8.5u

voutp outp 0 {0.9 + (vd_ref + pd_level * shift) / 2}
voutn outn 0 {0.9 - (vd_ref + pd_level * shift) / 2}
vpv pdelta 0 {delta_ff}
.tran 10n 8.5u

.include ../../benches/powerdown_read_measure.inc
.end
