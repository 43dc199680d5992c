* Measurements of the loop bench: phase margins of the differential, output CMFB and input
* common-mode loops from their step responses, in the integrating, reset and hold configurations
.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(xint.xicmfb.icm)
run

* The damping comes from the ringing's decrement: the slope's first lobe against the step over its
* largest lobe with the step. For a second-order loop this ratio equals the step's overshoot,
* exp(-pi zeta / sqrt(1 - zeta^2)), and neither the 2 ns edge, a slow tail nor the final value
* changes it. The margin printed is that of the second-order loop with this damping,
* PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), an estimate for the real loop.
* A decrement below 0.5% is not resolved and reads as 0.5%, so a loop without ringing prints
* that bound, 72.2 deg.
let floor = 0.005
let least = 1e-4

let resp_integrating_dm = v(outp) - v(outn)
let resp_integrating_icmfb = v(xint.xicmfb.icm)
let resp_integrating_cmfb = (v(outp) + v(outn)) / 2
let resp_reset_dm = v(outp) - v(outn)
let resp_reset_cmfb = (v(outp) + v(outn)) / 2
let resp_hold_icmfb = v(xint.xicmfb.icm)

* Steps into the lines, and VCM's step in the hold: the loop's output moves to a new value, which
* sets the step's sign. The largest lobe is looked for once the output has made a tenth of its
* move, past any feedthrough.
foreach loop integrating_dm integrating_icmfb hold_icmfb
  let w = resp_$loop
  let t_start = t_$loop
  let t_before = t_start - 20e-9
  let t_stop = t_start + window
  let t_tail = t_stop - 20e-9
  meas tran last_$loop find w at=$&t_stop
  meas tran base_$loop avg w from=$&t_before to=$&t_start
  meas tran final_$loop avg w from=$&t_tail to=$&t_stop
  let sign_$loop = 1
  if final_$loop lt base_$loop
    let sign_$loop = -1
  end
  let moved = sign_$loop * (w - base_$loop)
  let tenth = 0.1 * sign_$loop * (final_$loop - base_$loop)
  meas tran check_$loop when moved=$&least cross=1 from=$&t_before to=$&t_stop
  meas tran t_search_$loop when moved=$&tenth cross=1 from=$&t_before to=$&t_stop
end

* Steps into the outputs: the loop removes the charge, and the slope that matters runs against
* the jump
foreach loop integrating_cmfb reset_dm reset_cmfb
  let w = resp_$loop
  let t_start = t_$loop
  let t_before = t_start - 20e-9
  let t_stop = t_start + window
  meas tran last_$loop find w at=$&t_stop
  meas tran base_$loop avg w from=$&t_before to=$&t_start
  meas tran high_$loop max w from=$&t_start to=$&t_stop
  meas tran low_$loop min w from=$&t_start to=$&t_stop
  let sign_$loop = -1
  if high_$loop - base_$loop lt base_$loop - low_$loop
    let sign_$loop = 1
  end
  let moved = sign_$loop * (w - base_$loop) + least
  meas tran check_$loop when moved=0 cross=2 from=$&t_before to=$&t_stop
  let t_search_$loop = t_start
end

* Decrements
foreach loop integrating_dm integrating_icmfb integrating_cmfb reset_dm reset_cmfb hold_icmfb
  let t_search = t_search_$loop
  let t_stop = t_$loop + window
  let slope_$loop = sign_$loop * deriv(resp_$loop)
  meas tran main_$loop max slope_$loop from=$&t_search to=$&t_stop
  meas tran t_main_$loop max_at slope_$loop from=$&t_search to=$&t_stop
  let t_main = t_main_$loop
  meas tran back_$loop min slope_$loop from=$&t_main to=$&t_stop
  let decrement_$loop = -back_$loop / main_$loop
end
set loops = ( integrating_dm integrating_icmfb integrating_cmfb reset_dm reset_cmfb hold_icmfb )

* Step into VCM in reset. The bench steps VCM through a resistor, so after the ladder's RC of some
* ten ns VCM stays moved; the input common-mode loop is read against VCM itself, from 10 ns after
* the edge. VCM's rise filters the first lobe, so the decrement is taken one lobe later, between
* the second and third lobes of that ratio's slope. The loop auto-zeroes in reset, so it must
* follow VCM; one that does not has no margin to print, and the common-mode figure is then left
* out so that its row fails.
let t_start = t_reset_icmfb
let t_before = t_start - 20e-9
let t_stop = t_start + window
let t_tail = t_stop - 20e-9
let t_ratio = t_start + 5e-9
let t_search = t_start + 10e-9
meas tran last_reset_icmfb find v(vcm) at=$&t_stop
meas tran vcm_base avg v(vcm) from=$&t_before to=$&t_start
meas tran icm_base avg v(xint.xicmfb.icm) from=$&t_before to=$&t_start
let vcm_moved = v(vcm) - vcm_base
let resp_reset_icmfb = (v(xint.xicmfb.icm) - icm_base) / (vcm_moved + (time lt t_ratio))
meas tran check_reset_icmfb when vcm_moved=$&least cross=1 from=$&t_before to=$&t_stop
meas tran final_reset_icmfb avg resp_reset_icmfb from=$&t_tail to=$&t_stop
let follows = final_reset_icmfb gt 0.5
if follows
  let slope_reset_icmfb = deriv(resp_reset_icmfb)
  meas tran main_reset_icmfb max slope_reset_icmfb from=$&t_search to=$&t_stop
  meas tran t_main_reset_icmfb max_at slope_reset_icmfb from=$&t_search to=$&t_stop
  let t_main = t_main_reset_icmfb
  meas tran back_reset_icmfb min slope_reset_icmfb from=$&t_main to=$&t_stop
  meas tran t_back_reset_icmfb min_at slope_reset_icmfb from=$&t_main to=$&t_stop
  let t_back = t_back_reset_icmfb
  * An overdamped loop falls all the way to the window's end: its steepest fall is at the end
  * and no later lobe follows, so there is no ringing to resolve and the bound is printed
  let t_last = t_stop - 20e-9
  if t_back lt t_last
    meas tran next_reset_icmfb max slope_reset_icmfb from=$&t_back to=$&t_stop
    let decrement_reset_icmfb = -next_reset_icmfb / back_reset_icmfb
  else
    let decrement_reset_icmfb = 0
  end
  set loops = ( $loops reset_icmfb )
else
  echo "reset_icmfb: icm does not follow VCM in reset"
end

* Margins
foreach loop $loops
  if decrement_$loop lt floor
    echo "$loop: no ringing resolved, bound printed"
    let decrement_$loop = floor
  end
  let log_decrement_$loop = ln(decrement_$loop)
  let zeta_$loop = -log_decrement_$loop / sqrt(pi ^ 2 + log_decrement_$loop ^ 2)
  if check_$loop gt t_$loop
    let pm_$loop = 180 / pi * atan(2 * zeta_$loop / sqrt(sqrt(1 + 4 * zeta_$loop ^ 4) - 2 * zeta_$loop ^ 2))
  end
end

echo "integrating_dm_pm_deg = $&pm_integrating_dm"
echo "reset_dm_pm_deg = $&pm_reset_dm"
echo "integrating_cmfb_pm_deg = $&pm_integrating_cmfb"
echo "reset_cmfb_pm_deg = $&pm_reset_cmfb"
echo "integrating_icmfb_pm_deg = $&pm_integrating_icmfb"
echo "hold_icmfb_pm_deg = $&pm_hold_icmfb"
if follows
  echo "reset_icmfb_pm_deg = $&pm_reset_icmfb"
end

* Worst of each group
let dm_pm = pm_integrating_dm
if pm_reset_dm lt dm_pm
  let dm_pm = pm_reset_dm
end
let cm_pm = pm_integrating_cmfb
foreach margin pm_reset_cmfb pm_integrating_icmfb pm_hold_icmfb
  if $margin lt cm_pm
    let cm_pm = $margin
  end
end
echo "dm_pm_deg = $&dm_pm"
if follows
  if pm_reset_icmfb lt cm_pm
    let cm_pm = pm_reset_icmfb
  end
  echo "cm_pm_deg = $&cm_pm"
end
.endc
