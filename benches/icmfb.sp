* Input common-mode loop: the summing nodes' mean less VCM at the end of an integrating phi2, with no
* finger signal. With mismatch samples, its spread is the ICMFB's offset that holds the lines off
* VCM; on the 58 fF baseline each mV of it adds about 0.07 fF of offset to a read.
* The channel's analog blocks; the sequencer's enables come from sources through 1 kOhm with
* 2 ns edges: reset until 3.75 us, then two integrating clocks.

.include $ROOT/spice/rdo_channel.spice
.param cp=121f cd=121f ctx=0.5p base_ff=0

vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vss vss 0 0

vclk clk_src 0 pulse(0 {vdd} 0.999u 2n 2n 248n 500n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 {vdd} 3.753u {vdd} 3.755u 0)
rrst rst_src rst_en 1k
vint int_src 0 pwl(0 0 3.753u 0 3.755u {vdd})
rint int_src int_en 1k
vhi hi 0 {vdd}
vlo lo 0 0
rdec lo dec_en 1k
rpol lo pol 1k
rtxen hi tx_en 1k
rinj0 lo inj_rx 1k
rinj1 lo inj_rxd 1k
rsel8 hi tsel8 1k
rsel_off lo tsel_off 1k

xana clk int_en rst_en dec_en pol tx_en inj_rx inj_rxd
+ tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel8
+ tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off
+ tx_a tx_b rx rxd qh ql outp outn cmpclk vdd vss rdo_analog

* Array model: both pixels at the baseline, so only the lines' parasitics load RX and dummy
ctxa tx_a 0 {ctx}
ctxb tx_b 0 {ctx}
cpa tx_a rx_far {base_ff * 1f + 1a}
cpb tx_b rx_far {base_ff * 1f + 1a}
cp1 rx_far 0 {cp / 2}
rrx1 rx_far rx_mid 500
cp2 rx_mid 0 {cp / 2}
rrx2 rx_mid rx 500
cd1 rxd_far 0 {cd / 2}
rrxd1 rxd_far rxd_mid 500
cd2 rxd_mid 0 {cd / 2}
rrxd2 rxd_mid rxd 500

.tran 1n 4.8u 0 5n

.control
set num_threads=1
save v(xana.xint.sump) v(xana.xint.sumn) v(xana.vcm)
run
* End of the second integrating phi2: the clock's falling edge at 4.751 us, less 10 ns
let vm = (v(xana.xint.sump) + v(xana.xint.sumn)) / 2 - v(xana.vcm)
meas tran vm_end find vm at=4.74u
let offset_mv = vm_end * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
