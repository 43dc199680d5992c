* Known answer for the per-clock reads: the outputs step by b at each clock from a, so the read
* after K clocks is a + K b. Each level is centred on its sampling point, and the outputs move by
* kick at the comparators' clock edge, 8 us.

.param a=4m b=-1.5m kick=-2m tstop=8.05u
voutp outp 0 pwl(0 {0.9 + (a + 0 * b)} 4.199u {0.9 + (a + 0 * b)} 4.200u {0.9 + (a + 1 * b)}
+ 4.699u {0.9 + (a + 1 * b)} 4.700u {0.9 + (a + 2 * b)} 5.199u {0.9 + (a + 2 * b)}
+ 5.200u {0.9 + (a + 3 * b)} 5.699u {0.9 + (a + 3 * b)} 5.700u {0.9 + (a + 4 * b)}
+ 6.199u {0.9 + (a + 4 * b)} 6.200u {0.9 + (a + 5 * b)} 6.699u {0.9 + (a + 5 * b)}
+ 6.700u {0.9 + (a + 6 * b)} 7.199u {0.9 + (a + 6 * b)} 7.200u {0.9 + (a + 7 * b)}
+ 7.699u {0.9 + (a + 7 * b)} 7.700u {0.9 + (a + 8 * b)} 7.990u {0.9 + (a + 8 * b)}
+ 7.995u {0.9 + (a + 8 * b + kick)} 8.199u {0.9 + (a + 8 * b + kick)})
voutn outn 0 0.9
vcmpclk cmpclk 0 pwl(0 0 8.0u 0 8.002u 1.62)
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
