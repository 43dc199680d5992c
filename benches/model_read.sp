* One read of the channel's analog blocks for the behavioural model: the output before the decision
* The caller sets cp, cd, ctx, c_a and c_b and exports ROOT, SIGNOFF_HEADER and SIGNOFF_NETLIST.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/rdo_channel.spice
.include $ROOT/benches/analog_read.inc

* 10 ns steps: against 5 ns the read moves by 0.02 to 0.04 mV (under 0.001 fF) in a fifth less time
.tran 1n 8.05u 0 10n

* The comparators fire on the clock's rising edge at 8 us; the output is taken 50 ns before, at
* the same point of each earlier clock, and at that edge
.csparam t_sample=7.95u
.csparam t_clock=0.5u
.csparam n_clocks=8
.include $ROOT/benches/model_read_measure.inc
.end
