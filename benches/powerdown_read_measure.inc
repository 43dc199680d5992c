* Measurements of the power-down read bench: the differential output before the decision, first
* with pd never asserted, then with pd_level=1, and their difference referred to the input. The
* deck sets t_sample and t_stop with .csparam and the pair's difference as the node pdelta.
.control
set num_threads=1
save v(outp) v(outn) v(pdelta)
alterparam pd_level=0
reset
tran 1n $&t_stop 0 10n
let vd = v(outp) - v(outn)
meas tran vd_ref find vd at=$&t_sample
set vd_long = "$&vd_ref"

alterparam pd_level=1
reset
tran 1n $&t_stop 0 10n
let vd = v(outp) - v(outn)
meas tran vd_wake find vd at=$&t_sample
let vd_long = $vd_long

* The reference read's own output gives the gain, offset included
if abs(vd_long) < 1m
  echo "error: the reference read gave no output ($&vd_long V)"
  quit 1
end
let wake_offset_ff = (vd_wake - vd_long) / vd_long * v(pdelta)[0]
let vd_long_mv = vd_long * 1e3
let vd_wake_mv = vd_wake * 1e3
echo "vd_long_mv = $&vd_long_mv"
echo "vd_wake_mv = $&vd_wake_mv"
echo "wake_offset_ff = $&wake_offset_ff"
.endc
