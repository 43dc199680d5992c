* Measurement of the references deck: each ladder tap's threshold and the injection step, then
* both comparators' trip points at tap 8 by bisection
.control
set num_threads=1

* Ladder: each tap alone, thresholds thp - thn and the injection step
op
let supply = v(pvdd)
set supply = "$&supply"
alter vsel8 dc = 0
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alter vsel$tap dc = $supply
  op
  let tap_mv = (v(thp) - v(thn)) * 1e3
  echo "ladder_mv_tap$tap = $&tap_mv"
  alter vsel$tap dc = 0
end
alter vsel8 dc = $supply
op
let mid = v(vcm)
set mid = "$&mid"
let threshold = v(thp) - v(thn)
let inject_mv = (v(vinjh) - v(vinjl)) * 1e3
let vcm_mv = v(vcm) * 1e3
echo "ladder_inject_mv = $&inject_mv"
echo "ladder_vcm_mv = $&vcm_mv"

* Comparators at tap 8: bisection of each one's trip point over +-25 mV about the threshold, to
* 0.2 mV. The latch regenerates in about 1 ns, and with the default step a run decides wrongly
* up to 30 mV from its trip point, so each run is held to 50 ps steps. Each run ends 14 ns after
* the clock's edge: against 20 ns, ending 10 ns after it moved a trip point by one 0.2 mV step for
* 2 of the 12 comparators of six mismatch samples at ss and -20 C, and 14 ns moved none. The
* search state is kept in variables, because each run's plot is dropped after it is read. A trip
* point at either end of the range prints no figure.
let bound = threshold - 0.025
set low_h = "$&bound"
set low_l = "$&bound"
let bound = threshold + 0.025
set high_h = "$&bound"
set high_l = "$&bound"
let half = $supply / 2
set half = "$&half"
let limit = threshold
set threshold = "$&limit"
repeat 8
  let vd_h = ($low_h + $high_h) / 2
  let vd_l = ($low_l + $high_l) / 2
  set vd_h = "$&vd_h"
  set vd_l = "$&vd_l"
  let level = $mid + $vd_h / 2
  alter vhp dc = $&level
  let level = $mid - $vd_h / 2
  alter vhn dc = $&level
  let level = $mid + $vd_l / 2
  alter vlp dc = $&level
  let level = $mid - $vd_l / 2
  alter vln dc = $&level
  tran 10p 24n 0 50p
  let q_h = v(qh)[length(v(qh)) - 1]
  let q_l = v(ql)[length(v(ql)) - 1]
  set q_h = "$&q_h"
  set q_l = "$&q_l"
  destroy
  if $q_h > $half
    set high_h = "$vd_h"
  else
    set low_h = "$vd_h"
  end
  if $q_l > $half
    set high_l = "$vd_l"
  else
    set low_l = "$vd_l"
  end
end
let offset_h_mv = (($low_h + $high_h) / 2 - $threshold) * 1e3
let offset_l_mv = (($low_l + $high_l) / 2 - $threshold) * 1e3
if abs(offset_h_mv) < 24.5
  echo "compare_h_mv = $&offset_h_mv"
end
if abs(offset_l_mv) < 24.5
  echo "compare_l_mv = $&offset_l_mv"
end
.endc
