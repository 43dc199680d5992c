* One read of the channel's analog blocks with the sequencer's enables from sources through 1 kOhm
* with 2 ns edges: reset until 3.75 us, eight integrating clocks, then the decision clock.
* The deck sets cp, cd, ctx, c_a and c_b and includes spice/rdo_channel.spice.

.include $ROOT/benches/read_stimulus.inc

* The channel's analog blocks with their wire loads; the comparators load the integrator
xana clk pd int_en rst_en dec_en pol tx_en inj_rx inj_rxd
+ tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel8
+ tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off
+ tx_a tx_b rx rxd qh ql outp outn cmpclk vdd vss rdo_analog
rpd lo pd 1k

* Array model
.include $ROOT/benches/array_model.inc

