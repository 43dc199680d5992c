* Integrator core alone: one read of a 5 fF pair with the RX line at 121 fF, then at 484 fF
* Only the core's own feeds are instantiated: bias, ladder, phase generator and the TX row drivers.
* The enables come from sources through 1 kOhm with 2 ns edges, and the outputs carry the next
* stage's wire.

.param base_ff=0 delta=5
.param cp=121f cd=121f ctx=0.5p
.param c_a={(base_ff + delta) * 1f}
.param c_b={base_ff * 1f}

* Parameters as nodes, for the control section. Cint is the 150 fF that the ladder's thresholds
* assume, the kit's MIM at 8.5 um at this corner (spice/rdo_integrator.spice).
.param cint_ff={sw_cap_mim_ca * 1e15 * (8.5 + sw_cap_mim_dw * 1e6) * (8.5 + sw_cap_mim_dw * 1e6)}
vpc pcint 0 {cint_ff}
vpv pvdd 0 {vdd}
vpd pdelta 0 {delta}

.include $ROOT/benches/read_stimulus.inc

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
