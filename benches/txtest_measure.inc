* Measurement of the txtest bench: each plate's step at phi2, signed, in % of vinjh - vinjl
.control
set num_threads=1
save v(clk) v(pvdd) v(vinjh) v(vinjl) v(xinject.platea) v(xinject.plateb)
run

* Second integrating clock of each read: plate A's reads 1 and 2, then plate B's.
* A plate is read 10 ns before the clock rises and 240 ns after, at the end of phi2.
let vh = v(pvdd)[0] / 2
meas tran t_a1 when v(clk)=$&vh rise=1 td=2.4u
meas tran t_a2 when v(clk)=$&vh rise=1 td=4.4u
meas tran t_b1 when v(clk)=$&vh rise=1 td=6.4u
meas tran t_b2 when v(clk)=$&vh rise=1 td=8.4u
let vinj = v(vinjh) - v(vinjl)

let t_rest = t_a1 - 10n
let t_step = t_a1 + 240n
meas tran a1_rest find v(xinject.platea) at=$&t_rest
meas tran a1_step find v(xinject.platea) at=$&t_step
meas tran b1_rest_still find v(xinject.plateb) at=$&t_rest
meas tran b1_step_still find v(xinject.plateb) at=$&t_step
meas tran vinj_a1 find vinj at=$&t_step

let t_rest = t_a2 - 10n
let t_step = t_a2 + 240n
meas tran a2_rest find v(xinject.platea) at=$&t_rest
meas tran a2_step find v(xinject.platea) at=$&t_step
meas tran b2_rest_still find v(xinject.plateb) at=$&t_rest
meas tran b2_step_still find v(xinject.plateb) at=$&t_step
meas tran vinj_a2 find vinj at=$&t_step

let t_rest = t_b1 - 10n
let t_step = t_b1 + 240n
meas tran b1_rest find v(xinject.plateb) at=$&t_rest
meas tran b1_step find v(xinject.plateb) at=$&t_step
meas tran a1_rest_still find v(xinject.platea) at=$&t_rest
meas tran a1_step_still find v(xinject.platea) at=$&t_step
meas tran vinj_b1 find vinj at=$&t_step

let t_rest = t_b2 - 10n
let t_step = t_b2 + 240n
meas tran b2_rest find v(xinject.plateb) at=$&t_rest
meas tran b2_step find v(xinject.plateb) at=$&t_step
meas tran a2_rest_still find v(xinject.platea) at=$&t_rest
meas tran a2_step_still find v(xinject.platea) at=$&t_step
meas tran vinj_b2 find vinj at=$&t_step

let plate_a1_pct = 100 * (a1_step - a1_rest) / vinj_a1
let plate_a2_pct = 100 * (a2_step - a2_rest) / vinj_a2
let plate_b1_pct = 100 * (b1_step - b1_rest) / vinj_b1
let plate_b2_pct = 100 * (b2_step - b2_rest) / vinj_b2

* A plate whose bit is clear must stay still at the other plate's steps
let still_b1 = abs(b1_step_still - b1_rest_still) / vinj_a1
let still_b2 = abs(b2_step_still - b2_rest_still) / vinj_a2
let still_a1 = abs(a1_step_still - a1_rest_still) / vinj_b1
let still_a2 = abs(a2_step_still - a2_rest_still) / vinj_b2
let still_b = (still_b1 gt still_b2) * still_b1 + (still_b1 le still_b2) * still_b2
let still_a = (still_a1 gt still_a2) * still_a1 + (still_a1 le still_a2) * still_a2
let still_pct = 100 * ((still_a gt still_b) * still_a + (still_a le still_b) * still_b)
let vinj_mv = vinj_a1 * 1000
echo "plate_a1_pct = $&plate_a1_pct"
echo "plate_a2_pct = $&plate_a2_pct"
echo "plate_b1_pct = $&plate_b1_pct"
echo "plate_b2_pct = $&plate_b2_pct"
echo "still_pct = $&still_pct"
echo "vinj_mv = $&vinj_mv"
.endc
