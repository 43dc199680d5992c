* Measurement of the hold deck: gain at the summing nodes, the input common-mode loop's residual
* and the output swing. The deck sets the step times with .csparam.
.control
set num_threads=1
save v(outp) v(outn) v(xint.sump) v(xint.sumn) v(vcm) i(vqrx) i(vqrxd)
run
* A run that ends early would read its last window as 0, so it prints an error and no figure
let last = time[length(time) - 1]
if last < t_end - 1e-12
  echo "error: the run ends before its last window"
  quit 1
end
let vd = v(outp) - v(outn)
let vs = v(xint.sump) - v(xint.sumn)
let vm = (v(xint.sump) + v(xint.sumn)) / 2 - v(vcm)

* Settled levels: 100 ns before each step, and the last 100 ns of its window
let dm_before_from = t_dm - 100n
let dm_after_from = t_cm - 100n
let cm_after_from = t_high - 100n
let high_from = t_low - 100n
let low_from = t_end - 100n
meas tran hold_vd_before avg vd from=$&dm_before_from to=$&t_dm
meas tran hold_vs_before avg vs from=$&dm_before_from to=$&t_dm
meas tran hold_vd_after avg vd from=$&dm_after_from to=$&t_cm
meas tran hold_vs_after avg vs from=$&dm_after_from to=$&t_cm
meas tran hold_vm_after avg vm from=$&dm_after_from to=$&t_cm
meas tran hold_vm_cm avg vm from=$&cm_after_from to=$&t_high
let phi2_end = t_dm + t_phi2
meas tran hold_vs_phi2 find vs at=$&phi2_end
meas tran hold_vd_high avg vd from=$&high_from to=$&t_low

* Common-mode charge into each line, from the step sources' current (a source's current flows in
* at its positive node, so the sign is turned)
let cm_charge_to = t_cm + 100n
meas tran hold_q_cm_rx integ i(vqrx) from=$&t_cm to=$&cm_charge_to
meas tran hold_q_cm_rxd integ i(vqrxd) from=$&t_cm to=$&cm_charge_to
meas tran hold_vd_low avg vd from=$&low_from to=$&t_end

let hold_step_vd_mv = (hold_vd_after - hold_vd_before) * 1e3
let hold_step_vs_uv = (hold_vs_after - hold_vs_before) * 1e6
let hold_phi2_vs_uv = (hold_vs_phi2 - hold_vs_before) * 1e6
let hold_step_vm_uv = (hold_vm_cm - hold_vm_after) * 1e6
let hold_high_mv = hold_vd_high * 1e3
let hold_low_mv = hold_vd_low * 1e3
echo "hold_step_vd_mv = $&hold_step_vd_mv"
echo "hold_step_vs_uv = $&hold_step_vs_uv"
echo "hold_phi2_vs_uv = $&hold_phi2_vs_uv"
echo "hold_step_vm_uv = $&hold_step_vm_uv"
let hold_q_cm_fc = -(hold_q_cm_rx + hold_q_cm_rxd) / 2 * 1e15
echo "hold_q_cm_fc = $&hold_q_cm_fc"
echo "hold_high_mv = $&hold_high_mv"
echo "hold_low_mv = $&hold_low_mv"
.endc
