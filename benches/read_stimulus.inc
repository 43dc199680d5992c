* Sources of one read, each through 1 kOhm with 2 ns edges: supply ramp, clock, the sequencer's
* enables (reset until 3.75 us, eight integrating clocks, then the decision clock) and static pins

vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vss vss 0 0

* Clock: falling edges at 1.25 us + k * 0.5 us
vclk clk_src 0 pulse(0 {vdd} 0.999u 2n 2n 248n 500n)
rclk clk_src clk 1k

* Enables, as the sequencer sets them on the falling clock edges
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
