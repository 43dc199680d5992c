* Two reads of the channel's analog blocks for the behavioural model: the output before the decision
* The caller sets cp, cd and ctx, the first read's pixels c_a and c_b and the second's c_a2 and
* c_b2, and exports ROOT, SIGNOFF_HEADER and SIGNOFF_NETLIST. Both reads run in one ngspice: the
* second changes only the pixel capacitors, so it reads the same devices, with the same mismatch
* draws, and the netlist is expanded once.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/rdo_channel.spice
.include $ROOT/benches/analog_read.inc
.csparam c_a2={c_a2}
.csparam c_b2={c_b2}

* 20 ns steps, in an eighth less time than 10 ns: the clock's edges set most of the steps. Against
* 10 ns the zero-difference reads of four mismatch samples (ss, -20 C) move by under 0.001 fF, and
* the agreement run's reads by under 0.4 mV of 234 mV and 0.003 fF at ff
.tran 1n 8.05u 0 20n

* The comparators fire on the clock's rising edge at 8 us; the output is taken 50 ns before, at
* the same point of each earlier clock, and at that edge
.csparam t_sample=7.95u
.csparam t_clock=0.5u
.csparam n_clocks=8

.control
set num_threads=1
save v(outp) v(outn) v(cmpclk)
run
set read = first
.endc
.include $ROOT/benches/model_read_measure.inc

.control
alter cpa = $&c_a2
alter cpb = $&c_b2
run
set read = second
.endc
.include $ROOT/benches/model_read_measure.inc
.end
