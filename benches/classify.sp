* Classify one pixel pair with the whole channel: power-up, reset, one double read
* The array side is a bench model (plain R and C): the RX and dummy lines are two RC
* sections of 1 kOhm in all, each TX row carries 0.5 pF, and the finger couples C_A and C_B.

.param cp=121f cd=121f ctx=0.5p
.param nint=8 test=0 inj=0
.param c_a={(base_ff + max(delta_ff, 0)) * 1f}
.param c_b={(base_ff + max(-delta_ff, 0)) * 1f}

.include $ROOT/spice/rdo_channel.spice

* Supply: 1 us ramp behind 1 Ohm
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vss vss 0 0

* Clock: rising edges at 0.5 us multiples, so start lands just after one
vclk clk_src 0 pulse(0 {vdd} 0.999u 2n 2n 248n 500n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 3u 0 3.002u {vdd})
rrst rst_src rst_n 1k
vstart start_src 0 pwl(0 0 4.01u 0 4.012u {vdd})
rstart start_src start 1k

* Static pins: nint, test mode and injection pattern
vn3 n3_src 0 {vdd * (floor(nint / 8) - 2 * floor(nint / 16))}
vn2 n2_src 0 {vdd * (floor(nint / 4) - 2 * floor(nint / 8))}
vn1 n1_src 0 {vdd * (floor(nint / 2) - 2 * floor(nint / 4))}
vn0 n0_src 0 {vdd * (nint - 2 * floor(nint / 2))}
vte te_src 0 {vdd * test}
vi1 i1_src 0 {vdd * floor(inj / 2)}
vi0 i0_src 0 {vdd * (inj - 2 * floor(inj / 2))}
rn3 n3_src nint3 1k
rn2 n2_src nint2 1k
rn1 n1_src nint1 1k
rn0 n0_src nint0 1k
rte te_src test_en 1k
ri1 i1_src inj1 1k
ri0 i0_src inj0 1k

* Array model
ctxa tx_a 0 {ctx}
ctxb tx_b 0 {ctx}
cpa tx_a rx_far {c_a}
cpb tx_b rx_far {c_b}
cp1 rx_far 0 {cp / 2}
rrx1 rx_far rx_mid 500
cp2 rx_mid 0 {cp / 2}
rrx2 rx_mid rx 500
cd1 rxd_far 0 {cd / 2}
rrxd1 rxd_far rxd_mid 500
cd2 rxd_mid 0 {cd / 2}
rrxd2 rxd_mid rxd 500

xdut clk rst_n start nint3 nint2 nint1 nint0 test_en inj1 inj0 tx_a tx_b rx rxd
+ code1 code0 code11 code10 code21 code20 valid busy err vdd vss rdo_channel

* Parameters as nodes, for the control section. Cint follows the kit's MIM corner.
.param cint_ff={sw_cap_mim_ca * 1e15 * (8.5 + sw_cap_mim_dw * 1e6) * (8.5 + sw_cap_mim_dw * 1e6)}
vpd pdelta 0 {delta_ff}
vpv pvdd 0 {vdd}
vpn pnint 0 {nint}
vpt ptest 0 {test}
vpi pinj 0 {inj}
vpc pcint 0 {cint_ff}

* Long enough for both reads at any nint (0 reads as 16)
.param n_int={nint + 16 * (nint < 0.5)}
.tran 1n {5.5u + (n_int + 2) * 1u} 0 5n

.control
set num_threads=1
save v(start) v(valid) v(code1) v(code0) v(code11) v(code10) v(code21) v(code20) v(err)
+ v(xdut.outp) v(xdut.outn) v(xdut.cmpclk) i(vsup) v(pdelta) v(pvdd) v(pnint) v(ptest) v(pinj) v(pcint)
run

let vh = v(pvdd)[0] / 2
meas tran t_start when v(start)=$&vh rise=1
meas tran t_valid when v(valid)=$&vh rise=1 td=4u
meas tran t_dec1 when v(xdut.cmpclk)=$&vh rise=1 td=4u
meas tran t_dec2 when v(xdut.cmpclk)=$&vh rise=2 td=4u
meas tran vd_read1 find v(xdut.outp,xdut.outn) at=$&t_dec1
meas tran vd_read2 find v(xdut.outp,xdut.outn) at=$&t_dec2
let t_code = t_valid + 100n
meas tran v_code1 find v(code1) at=$&t_code
meas tran v_code0 find v(code0) at=$&t_code
meas tran v_raw11 find v(code11) at=$&t_code
meas tran v_raw10 find v(code10) at=$&t_code
meas tran v_raw21 find v(code21) at=$&t_code
meas tran v_raw20 find v(code20) at=$&t_code
meas tran v_err find v(err) at=$&t_code
meas tran q_read integ i(vsup) from=$&t_start to=$&t_valid

let code = 2 * (v_code1 > vh) + (v_code0 > vh)
let read1 = 2 * (v_raw11 > vh) + (v_raw10 > vh)
let read2 = 2 * (v_raw21 > vh) + (v_raw20 > vh)
let n = v(pnint)[0] + 16 * (v(pnint)[0] = 0)
let delta = v(pdelta)[0]
let test = v(ptest)[0]
let inj = v(pinj)[0]
let expect_finger = 2 * (delta > 0) + (delta < 0)
let expect_inject = 2 * (inj = 1) + (inj = 2)
let expect = (1 - test) * expect_finger + test * expect_inject
let correct = (code = expect) * (v_err < vh)
let done_us = (t_valid - t_start) * 1e6
let idd_ua = -q_read / (t_valid - t_start) * 1e6
let cint = v(pcint)[0]
let ff_per_volt = cint / (n * v(pvdd)[0])
let signal_ff = (vd_read1 - vd_read2) / 2 * ff_per_volt
let offset_ff = (vd_read1 + vd_read2) / 2 * ff_per_volt
let threshold_ff = cint / 150
let margin_ff = 2 - threshold_ff - abs(offset_ff)
let vd1_mv = vd_read1 * 1000
let vd2_mv = vd_read2 * 1000
echo "correct = $&correct"
echo "done_us = $&done_us"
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
.end
