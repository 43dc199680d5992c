* RX parasitic sensitivity: one read of a 5 fF pair with the RX line at 121 fF, then at 484 fF.
* A negative delta puts the difference on pixel B.
* The analog blocks are the channel's own. The sequencer's enables come from sources through
* 1 kOhm with 2 ns edges, so the deck can run twice with alterparam (d_cosim cannot be reset).

.param base_ff=0 delta=5

.include $ROOT/spice/rdo_channel.spice
.param cp=121f cd=121f ctx=0.5p
.param c_a={(base_ff + max(delta, 0)) * 1f}
.param c_b={(base_ff + max(-delta, 0)) * 1f}

* Parameters as nodes, for the control section. Cint is the 150 fF that the ladder's thresholds
* assume, the kit's MIM at 8.5 um at this corner (spice/rdo_integrator.spice).
.param cint_ff={sw_cap_mim_ca * 1e15 * (8.5 + sw_cap_mim_dw * 1e6) * (8.5 + sw_cap_mim_dw * 1e6)}
vpc pcint 0 {cint_ff}
vpv pvdd 0 {vdd}
vpd pdelta 0 {delta}

.include $ROOT/benches/analog_read.inc

.include $ROOT/benches/parasitic_measure.inc
.end
