* Bias start-up from a zero supply, ramp of ramp_us, integrator-side diode loads

* Supply: linear ramp behind 10 Ohm
vsup vdd_src 0 pwl(0 0 {ramp_us * 1u} {vdd})
rsup vdd_src vdd 10
vss vss 0 0

xdut ibo ibi vdd vss rdo_bias

* Loads as in the integrator (OTA and input common-mode loop bias diodes), ammeters in series
vmo load_o ibo 0
vmi load_i ibi 0
xlo load_o load_o vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
+ nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0
xli load_i load_i vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
+ nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
cwo ibo vss 20f
cwi ibi vss 20f

vpv pvdd 0 {vdd}
vpr pramp 0 {ramp_us}
.tran 10n {ramp_us * 1u + 30u} 0 {min(ramp_us * 10n, 50n)}

.control
set num_threads=1
save v(vdd) i(vmo) i(vmi) v(pvdd) v(pramp)
run

let tend = time[length(time) - 1]
let v90 = 0.9 * v(pvdd)[0]
meas tran t90 when v(vdd)=$&v90 rise=1

* Final values over the last 2 us, and a window 4 us earlier to prove they are settled
let tfin = tend - 2u
let tchk0 = tend - 6u
let tchk1 = tend - 4u
meas tran io_fin avg i(vmo) from=$&tfin to=$&tend
meas tran ii_fin avg i(vmi) from=$&tfin to=$&tend
meas tran io_chk avg i(vmo) from=$&tchk0 to=$&tchk1
meas tran ii_chk avg i(vmi) from=$&tchk0 to=$&tchk1

* Last exit from the 5% band
let band_o = abs(i(vmo) - io_fin) - 0.05 * abs(io_fin)
let band_i = abs(i(vmi) - ii_fin) - 0.05 * abs(ii_fin)
meas tran ts_o when band_o=0 cross=last
meas tran ts_i when band_i=0 cross=last

* A current that is still moving, flows the wrong way or never started is no result
let drift = max(abs(io_chk / io_fin - 1), abs(ii_chk / ii_fin - 1))
let started = min(io_fin, ii_fin)
if drift > 0.005 | started < 1u | ts_o > tchk0 | ts_i > tchk0
  echo "error: bias did not settle (drift $&drift, current $&started A)"
  quit 1
end

let settle = max(max(ts_o, ts_i) - t90, 0)
let settle_us = settle * 1e6
let ibo_ua = io_fin * 1e6
let ibi_ua = ii_fin * 1e6
echo "settle_us = $&settle_us"
echo "ibo_ua = $&ibo_ua"
echo "ibi_ua = $&ibi_ua"
.endc
.end
