* Integrator input-referred noise after 8 integrations, in fF
* This is an estimate from .noise, because ngspice has no periodic noise analysis. Each configuration is
* held static, and the noise integrated from 10 kHz to 10 GHz is taken as the sampled variance:
* each phi1 leaves the line's kT/C and each phi2 the summing node's noise on the RX and dummy lines
* (8 times), and the reset and the decision each leave one sample. The reset's sample sits on the
* offset-storage and the input common-mode loop's capacitors, so it acts as an offset for the whole read.

.options sparse

* Line loads: RX 121 fF + 116 fF of pixels, dummy 121 fF (kit MIM, 2 fF/um2 over (w + 0.15)^2)
.param crx_w=10.74 crxd_w=7.6

* The lines' and Cint's capacitance at the corner's MIM parameters, in fF, as nodes for the control
* section, which refers the charge noise through them. Cint is the 150 fF that the ladder's
* thresholds assume, the kit's MIM at 8.5 um (spice/rdo_integrator.spice).
.param mim_dw={sw_cap_mim_dw * 1e6}
vpcrx pcrx 0 {sw_cap_mim_ca * 1e15 * (crx_w + mim_dw) * (crx_w + mim_dw)}
vpcrxd pcrxd 0 {sw_cap_mim_ca * 1e15 * (crxd_w + mim_dw) * (crxd_w + mim_dw)}
vpcint pcint 0 {sw_cap_mim_ca * 1e15 * (8.5 + mim_dw) * (8.5 + mim_dw)}

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vlo lo 0 0

* VCM from the channel's ladder, thresholds at N = 8
rsel8 hi tsel8 1k
rseloff lo tseloff 1k
rpd lo pd 1k
xladder tseloff tseloff tseloff tseloff tseloff tseloff tseloff tsel8
+ tseloff tseloff tseloff tseloff tseloff tseloff tseloff tseloff pd vcm thp thn vinjl vinjh vdd vss rdo_ladder

* Switch states: rst_on selects reset, int_on selects p2
.param rst_on=0 int_on=0
vp1 p1_src 0 {vdd * (1 - int_on) * (1 - rst_on) + vdd * rst_on}
vp1b p1b_src 0 {vdd - vdd * (1 - int_on) * (1 - rst_on) - vdd * rst_on}
vp2 p2_src 0 {vdd * int_on * (1 - rst_on)}
vp2b p2b_src 0 {vdd - vdd * int_on * (1 - rst_on)}
vrst rst_src 0 {vdd * rst_on}
vrstb rstb_src 0 {vdd * (1 - rst_on)}
rp1 p1_src p1 1k
rp1b p1b_src p1b 1k
rp2 p2_src p2 1k
rp2b p2b_src p2b 1k
rrst rst_src rst 1k
rrstb rstb_src rstb 1k
rc1 lo c1 1k
rc1b hi c1b 1k
rc2 hi c2 1k
rc2b lo c2b 1k

* Core with its loads
xbias pd ibo ibi vdd vss rdo_bias
XCRX rx vss sky130_fd_pr__cap_mim_m3_1 W={crx_w} L={crx_w} MF=1 m=1
XCRXD rxd vss sky130_fd_pr__cap_mim_m3_1 W={crxd_w} L={crxd_w} MF=1 m=1
xint rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss rdo_integrator
* Next stage: the two comparators, clock low as while integrating
rcmpclk lo cmpclk 1k
xcmph outp outn thp thn cmpclk p1 p1b qh qhb vdd vss rdo_comparator
xcmpl outn outp thp thn cmpclk p1 p1b ql qlb vdd vss rdo_comparator

* Operating point: the state just after reset. 1 GH inductors hold the summing nodes at VCM, each
* OTA gate at its reset output, the input common-mode loop's stored nodes at their reset levels and
* the CMFB node at its steady-state equation; they are open in the band.
lsp xint.sump vcm 1e9
lsn xint.sumn vcm 1e9
lgp xint.gp outn 1e9
lgn xint.gn outp 1e9
lms xint.xicmfb.ms xint.xicmfb.icm 1e9
lmr xint.xicmfb.mr vcm 1e9
lkx xint.xicmfb.kx xint.xicmfb.icm 1e9
bcm cmdc 0 v=v(xint.vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
lcm cmdc xint.cmfb 1e9

* Dummy input for .noise: a zero source that no figure uses
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

.include $ROOT/benches/noise_measure.inc
.end
