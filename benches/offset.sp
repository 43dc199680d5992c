* Untrimmed offset of one read: both pixels at the baseline, the differential output at the decision
* referred to the input in fF. Run with mismatch samples, its spread is the channel's offset.

.include $ROOT/spice/rdo_channel.spice
.param cp=121f cd=121f ctx=0.5p base_ff=0
* Both pixels at the baseline (1 aF where it is zero, so no capacitor is empty)
.param c_a={max(base_ff * 1f, 1a)}
.param c_b={max(base_ff * 1f, 1a)}

* Parameters as nodes, for the control section. Cint is the 150 fF that the ladder's thresholds
* assume, the kit's MIM at 8.5 um at this corner (spice/rdo_integrator.spice).
.param cint_ff={sw_cap_mim_ca * 1e15 * (8.5 + sw_cap_mim_dw * 1e6) * (8.5 + sw_cap_mim_dw * 1e6)}
vpc pcint 0 {cint_ff}
vpv pvdd 0 {vdd}

.include $ROOT/benches/analog_read.inc

.tran 1n 8u 0 5n

.include $ROOT/benches/offset_measure.inc
.end
