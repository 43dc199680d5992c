* Integrator core alone: one read of a 5 fF pair with the RX line at 121 fF, then at 484 fF
* Only the core's own feeds are instantiated: bias, ladder, phase generator and the TX row drivers.
* The enables come from sources through 1 kOhm with 2 ns edges, and the outputs carry the next
* stage's wire.

.param base_ff=0 delta=5
.param cp=121f cd=121f ctx=0.5p
.param c_a={(base_ff + delta) * 1f}
.param c_b={base_ff * 1f}

* Parameters as nodes, for the control section. Cint follows the kit's MIM corner.
.param cint_ff={sw_cap_mim_ca * 1e15 * (8.5 + sw_cap_mim_dw * 1e6) * (8.5 + sw_cap_mim_dw * 1e6)}
vpc pcint 0 {cint_ff}
vpv pvdd 0 {vdd}
vpd pdelta 0 {delta}

* Supplies
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vss vss 0 0

* Clock: falling edges at 1.25 us + k * 0.5 us
vclk clk_src 0 pulse(0 {vdd} 0.999u 2n 2n 248n 500n)
rclk clk_src clk 1k

* Enables: reset until 3.75 us, eight integrating clocks, then the decision clock
vrst rst_src 0 pwl(0 {vdd} 3.753u {vdd} 3.755u 0)
rrst rst_src rst_en 1k
vint int_src 0 pwl(0 0 3.753u 0 3.755u {vdd} 7.753u {vdd} 7.755u 0)
rint int_src int_en 1k
vdec dec_src 0 pwl(0 0 7.753u 0 7.755u {vdd} 8.253u {vdd} 8.255u 0)
rdec dec_src dec_en 1k
vhi hi 0 {vdd}
vlo lo 0 0
rsel8 hi tsel8 1k
rsel_off lo tsel_off 1k

* Bias, references and phases
xbias ibo ibi vdd vss rdo_bias
xladder tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel8
+ tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off vcm thp thn vinjl vinjh vdd vss rdo_ladder
xphase clk int_en rst_en dec_en p1 p1b p2 p2b c1 c1b c2 c2b rst rstb cmpclk vdd vss rdo_phasegen

* Wires between the blocks, as estimated for the channel
cw_ibo ibo vss 20f
cw_ibi ibi vss 20f
cw_vcm vcm vss 30f
cw_p1 p1 vss 25f
cw_p1b p1b vss 25f
cw_p2 p2 vss 25f
cw_p2b p2b vss 25f
cw_c1 c1 vss 25f
cw_c1b c1b vss 25f
cw_c2 c2 vss 25f
cw_c2b c2b vss 25f
cw_rst rst vss 25f
cw_rstb rstb vss 25f

* TX rows: the channel's own row drivers, read 1 polarity
rpol lo pol 1k
rtxen hi tx_en 1k
xtx p2 p1 pol tx_en tx_a tx_b stp vdd vss rdo_txdrive
cw_stp stp vss 30f

* Core under test, with the next stage's wire on each output
xint rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss rdo_integrator
XCWP outp vss sky130_fd_pr__cap_mim_m3_1 W=4.29 L=4.29 MF=1 m=1
XCWN outn vss sky130_fd_pr__cap_mim_m3_1 W=4.29 L=4.29 MF=1 m=1

* Array model
.include $ROOT/benches/array_model.inc

.include $ROOT/benches/parasitic_measure.inc
.end
