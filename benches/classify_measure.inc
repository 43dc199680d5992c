* Measurements of the classify bench: read time, supply current, codes, both reads and the offset
.control
set num_threads=1
save v(start) v(pd) v(ready) v(valid) v(code1) v(code0) v(code11) v(code10) v(code21) v(code20) v(err)
+ v(xdut.outp) v(xdut.outn) v(xdut.cmpclk) i(vsup) v(pdelta) v(pvdd) v(pnint) v(ptest) v(pinj) v(pcint)
run

let vh = v(pvdd)[0] / 2
meas tran t_start when v(start)=$&vh rise=1
meas tran t_pd_off when v(pd)=$&vh fall=1
meas tran t_ready when v(ready)=$&vh rise=1 td=$&t_pd_off
meas tran t_valid when v(valid)=$&vh rise=1 td=4u
meas tran t_dec1 when v(xdut.cmpclk)=$&vh rise=1 td=4u
meas tran t_dec2 when v(xdut.cmpclk)=$&vh rise=2 td=4u
let vd = v(xdut.outp) - v(xdut.outn)
meas tran vd_read1 find vd at=$&t_dec1
meas tran vd_read2 find vd at=$&t_dec2
let t_code = t_valid + 100n
meas tran v_code1 find v(code1) at=$&t_code
meas tran v_code0 find v(code0) at=$&t_code
meas tran v_raw11 find v(code11) at=$&t_code
meas tran v_raw10 find v(code10) at=$&t_code
meas tran v_raw21 find v(code21) at=$&t_code
meas tran v_raw20 find v(code20) at=$&t_code
meas tran v_err find v(err) at=$&t_code
meas tran q_read integ i(vsup) from=$&t_start to=$&t_valid

let code = 2 * (v_code1 gt vh) + (v_code0 gt vh)
let read1 = 2 * (v_raw11 gt vh) + (v_raw10 gt vh)
let read2 = 2 * (v_raw21 gt vh) + (v_raw20 gt vh)
let n = v(pnint)[0] + 16 * (v(pnint)[0] eq 0)
let delta = v(pdelta)[0]
let test = v(ptest)[0]
let inj = v(pinj)[0]
let expect_finger = 2 * (delta gt 0) + (delta lt 0)
let expect_inject = 2 * (inj eq 1) + (inj eq 2)
let expect = (1 - test) * expect_finger + test * expect_inject
let correct = (code eq expect) * (v_err lt vh)
let done_us = (t_valid - t_start) * 1e6
let ready_us = (t_ready - t_pd_off) * 1e6
let idd_ua = -q_read / (t_valid - t_start) * 1e6
let cint = v(pcint)[0]
let ff_per_volt = cint / (n * v(pvdd)[0])
let signal_ff = (vd_read1 - vd_read2) / 2 * ff_per_volt
let offset_ff = (vd_read1 + vd_read2) / 2 * ff_per_volt
let threshold_ff = cint / 150
* Margin from the reads themselves: how far the weaker read lies beyond its threshold, in the
* direction the pair must read, or how far the larger read stays inside for an equal pair
let read1_ff = vd_read1 * ff_per_volt
let read2_ff = vd_read2 * ff_per_volt
let direction = (expect eq 2) - (expect eq 1)
let beyond1 = direction * read1_ff
let beyond2 = -direction * read2_ff
let weaker = (beyond1 lt beyond2) * beyond1 + (beyond1 ge beyond2) * beyond2
let larger = (abs(read1_ff) gt abs(read2_ff)) * abs(read1_ff) + (abs(read1_ff) le abs(read2_ff)) * abs(read2_ff)
let margin_ff = (direction ne 0) * (weaker - threshold_ff) + (direction eq 0) * (threshold_ff - larger)
let vd1_mv = vd_read1 * 1000
let vd2_mv = vd_read2 * 1000
echo "correct = $&correct"
echo "done_us = $&done_us"
echo "ready_us = $&ready_us"
echo "idd_ua = $&idd_ua"
echo "code = $&code"
echo "read1 = $&read1"
echo "read2 = $&read2"
echo "vd1_mv = $&vd1_mv"
echo "vd2_mv = $&vd2_mv"
echo "signal_ff = $&signal_ff"
echo "offset_ff = $&offset_ff"
echo "threshold_ff = $&threshold_ff"
echo "margin_ff = $&margin_ff"
.endc
