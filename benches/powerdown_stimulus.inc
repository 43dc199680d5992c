* Power-down schedule of the channel's analog blocks, the logic's enables from sources through
* 1 kOhm with 2 ns edges. Power-up with reset clocks, pd from t_on to t_off (pd_level = 0 keeps
* it low), reset released at t_release, then nint_value integrating clocks and the decision clock.
* The deck sets these parameters and includes spice/rdo_channel.spice.

xana clk pd int_en rst_en dec_en pol tx_en inj_rx inj_rxd
+ tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel8
+ tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off
+ tx_a tx_b rx rxd qh ql outp outn cmpclk vdd vss rdo_analog

.include $ROOT/benches/array_model.inc

* Supply: 1 us ramp behind 1 Ohm
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vss vss 0 0

* Clock: falling edges at 1.25 us + k * 0.5 us; it keeps running through power-down
vclk clk_src 0 pulse(0 {vdd} 0.999u 2n 2n 248n 500n)
rclk clk_src clk 1k

* pd from the channel pin
vpd pd_src 0 pwl(0 0 {t_on} 0 {t_on + 2n} {vdd * pd_level} {t_off} {vdd * pd_level} {t_off + 2n} 0)
rpd pd_src pd 1k

* Enables as the logic sets them: reset through power-down and the wake-up count, then one read
.param t_integrate={t_release + nint_value * 0.5u}
vrst rst_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 2n} 0)
rrst rst_src rst_en 1k
vint int_src 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd} {t_integrate} {vdd} {t_integrate + 2n} 0)
rint int_src int_en 1k
vdec dec_src 0 pwl(0 0 {t_integrate} 0 {t_integrate + 2n} {vdd} {t_integrate + 0.5u} {vdd}
+ {t_integrate + 0.502u} 0)
rdec dec_src dec_en 1k
vhi hi 0 {vdd}
vlo lo 0 0
rpol lo pol 1k
rtxen src_txen tx_en 1k
vtxen src_txen 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd})
rinj0 lo inj_rx 1k
rinj1 lo inj_rxd 1k
rsel8 hi tsel8 1k
rsel_off lo tsel_off 1k
