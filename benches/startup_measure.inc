* Measurements of the startup bench: time from 90% of the supply to the bias currents' last exit from a 5% band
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
