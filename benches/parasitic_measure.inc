* Measurements of the parasitic bench: one read at Cp = 121 fF, one at 484 fF, the change and the gain
.control
set num_threads=1
save v(outp) v(outn) v(pcint) v(pvdd) v(pdelta)
tran 1n 8u 0 5n
let vd = v(outp) - v(outn)
meas tran vd_first find vd at=7.95u
set vd_first = "$&vd_first"
alterparam cp=484f
reset
tran 1n 8u 0 5n
let vd = v(outp) - v(outn)
meas tran vd_484 find vd at=7.95u
let vd_121 = $vd_first
let change_pct = abs(vd_484 - vd_121) / abs(vd_121) * 100
let vd121_mv = vd_121 * 1000
* Gain against the charge-transfer equation, 8 * dC * VDD / Cint, at Cp = 121 fF
let vd_ideal = 8 * v(pdelta)[0] * v(pvdd)[0] / v(pcint)[0]
let gain_pct = vd_121 / vd_ideal * 100
let vd484_mv = vd_484 * 1000
echo "vd121_mv = $&vd121_mv"
echo "vd484_mv = $&vd484_mv"
echo "change_pct = $&change_pct"
echo "gain_pct = $&gain_pct"
.endc
