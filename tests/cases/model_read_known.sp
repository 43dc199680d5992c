* Known answer for the model's read measurement: sources stand in for the integrator's outputs.
* The outputs differ by 10 mV until 7.9 us, then by vdiff; the comparators' clock rises at 8 us
* and the run ends at tstop.

.param vdiff=150m tstop=8.05u

voutp outp 0 pwl(0 0.905 7.9u 0.905 7.901u {0.9 + vdiff / 2})
voutn outn 0 pwl(0 0.895 7.9u 0.895 7.901u {0.9 - vdiff / 2})
vcmpclk cmpclk 0 pwl(0 0 8.0u 0 8.002u 1.8)
.tran 1n {tstop} 0 5n
.csparam t_sample=7.95u
.csparam t_clock=0.5u
.csparam n_clocks=8

.control
save v(outp) v(outn) v(cmpclk)
run
set read = first
.endc
.include ../../benches/model_read_measure.inc
.end
