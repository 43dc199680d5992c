* RX parasitic sensitivity: one read of a 5 fF pair with the RX line at 121 fF, then at 484 fF
* The analog blocks are the channel's own. The sequencer's enables come from sources through
* 1 kOhm with 2 ns edges, so the deck can run twice with alterparam (d_cosim cannot be reset).

.param base_ff=0 delta=5

.include $ROOT/spice/rdo_channel.spice
.param cp=121f cd=121f ctx=0.5p
.param c_a={(base_ff + delta) * 1f}
.param c_b={base_ff * 1f}

* Parameters as nodes, for the control section. Cint follows the kit's MIM corner.
.param cint_ff={sw_cap_mim_ca * 1e15 * (8.5 + sw_cap_mim_dw * 1e6) * (8.5 + sw_cap_mim_dw * 1e6)}
vpc pcint 0 {cint_ff}
vpv pvdd 0 {vdd}
vpd pdelta 0 {delta}

vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vss vss 0 0

* Clock: falling edges at 1.25 us + k * 0.5 us
vclk clk_src 0 pulse(0 {vdd} 0.999u 2n 2n 248n 500n)
rclk clk_src clk 1k

* Sequencer stand-in: reset until 3.75 us, eight integration clocks, then the decision clock
vrst rst_src 0 pwl(0 {vdd} 3.753u {vdd} 3.755u 0)
rrst rst_src rst_en 1k
vint int_src 0 pwl(0 0 3.753u 0 3.755u {vdd} 7.753u {vdd} 7.755u 0)
rint int_src int_en 1k
vdec dec_src 0 pwl(0 0 7.753u 0 7.755u {vdd} 8.253u {vdd} 8.255u 0)
rdec dec_src dec_en 1k
vhi hi 0 {vdd}
vlo lo 0 0
rpol lo pol 1k
rtxen hi tx_en 1k
rinj0 lo inj_rx 1k
rinj1 lo inj_rxd 1k
rsel8 hi tsel8 1k
rsel_off lo tsel_off 1k

* The channel's analog blocks with their wire loads; the comparators load the integrator
xana clk int_en rst_en dec_en pol tx_en inj_rx inj_rxd
+ tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel8
+ tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off
+ tx_a tx_b rx rxd qh ql outp outn cmpclk vdd vss rdo_analog

* Array model: plain R and C for the sensor's lines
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
.end
