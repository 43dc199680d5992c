* Integrator core held in phi2: gain at the summing nodes, input common-mode residual, output swing
* Block simulation for the behavioural model. The caller sets cp, cd, ctx, c_a and c_b and exports
* ROOT, SIGNOFF_HEADER and SIGNOFF_NETLIST.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The summing nodes move by about 1% of the output, so the absolute tolerances are tightened to
* resolve them
.options reltol=1e-4 vntol=1e-9 abstol=1e-15

* Schedule (s): reset until 2 us, p2 held from 2.25 us. The differential step comes at 2.5 us, the
* common-mode step at 2.9 us, the saturating steps at 3.3 and 3.6 us. The summing nodes are also
* read 240 ns after the differential step, where a read's phi2 ends.
.param t_p2=2.25u t_dm=2.5u t_cm=2.9u t_high=3.3u t_low=3.6u t_end=3.9u t_phi2=240n gap=4n
.csparam t_dm={t_dm}
.csparam t_cm={t_cm}
.csparam t_high={t_high}
.csparam t_low={t_low}
.csparam t_end={t_end}
.csparam t_phi2={t_phi2}

* Steps (V) into kit MIM capacitors on the lines: a few hundred mV at the output for the gain, past
* either rail for the swing
.param v_step=0.7 v_sat={vdd}

* Supplies
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vss vss 0 0
vhi hi 0 {vdd}
vlo lo 0 0

* VCM from the channel's ladder, thresholds at N = 8
rsel8 hi tsel8 1k
rseloff lo tseloff 1k
rpd lo pd 1k
xladder tseloff tseloff tseloff tseloff tseloff tseloff tseloff tsel8
+ tseloff tseloff tseloff tseloff tseloff tseloff tseloff tseloff pd vcm thp thn vinjl vinjh vdd vss rdo_ladder
xbias pd ibo ibi vdd vss rdo_bias

* Phases: reset, then p1 until the hold, then p2 for the rest of the run
vrst rst_src 0 pwl(0 0 1u {vdd} 2u {vdd} 2.002u 0)
vrstb rstb_src 0 pwl(0 0 2u 0 2.002u {vdd})
vp1 p1_src 0 pwl(0 0 1u {vdd} {t_p2} {vdd} {t_p2 + 2n} 0)
vp1b p1b_src 0 pwl(0 0 {t_p2} 0 {t_p2 + 2n} {vdd})
vp2 p2_src 0 pwl(0 0 {t_p2 + gap} 0 {t_p2 + gap + 2n} {vdd})
vp2b p2b_src 0 pwl(0 0 1u {vdd} {t_p2 + gap} {vdd} {t_p2 + gap + 2n} 0)
rp1 p1_src p1 1k
rp1b p1b_src p1b 1k
rp2 p2_src p2 1k
rp2b p2b_src p2b 1k
rrst rst_src rst 1k
rrstb rstb_src rstb 1k

* CMFB phases: two clocks from 1.25 us, then c2 stays on through the hold
vc1 c1_src 0 pulse(0 {vdd} {1.25u + gap} 2n 2n {246n - 2 * gap} 500n 2)
vc1b c1b_src 0 pulse({vdd} 0 {1.25u + gap} 2n 2n {246n - 2 * gap} 500n 2)
vc2 c2_src 0 pulse({vdd} 0 1.25u 2n 2n 248n 500n 2)
vc2b c2b_src 0 pulse(0 {vdd} 1.25u 2n 2n 248n 500n 2)
rc1 c1_src c1 1k
rc1b c1b_src c1b 1k
rc2 c2_src c2 1k
rc2b c2b_src c2b 1k

* TX rows at rest
rtxa lo tx_a 1k
rtxb lo tx_b 1k
.include $ROOT/benches/array_model.inc

* Core under test, loaded by the two comparators with their clock low, as while integrating
xint rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss rdo_integrator
rcmpclk lo cmpclk 1k
xcmph outp outn thp thn cmpclk p1 p1b qh qhb vdd vss rdo_comparator
xcmpl outn outp thp thn cmpclk p1 p1b ql qlb vdd vss rdo_comparator

* Charge steps. Gain: opposite steps on the two lines. Residual: equal ones. Swing: large opposite
* steps, first one way, then the other.
vqrx qrx_src 0 pwl(0 0 {t_dm} 0 {t_dm + 2n} {v_step} {t_cm} {v_step} {t_cm + 2n} {2 * v_step})
vqrxd qrxd_src 0 pwl(0 0 {t_dm} 0 {t_dm + 2n} {-v_step} {t_cm} {-v_step} {t_cm + 2n} 0)
vsrx srx_src 0 pwl(0 0 {t_high} 0 {t_high + 2n} {v_sat} {t_low} {v_sat} {t_low + 2n} {-v_sat})
vsrxd srxd_src 0 pwl(0 0 {t_high} 0 {t_high + 2n} {-v_sat} {t_low} {-v_sat} {t_low + 2n} {v_sat})
rqrx qrx_src qrx 1k
rqrxd qrxd_src qrxd 1k
rsrx srx_src srx 1k
rsrxd srxd_src srxd 1k
XCQRX rx qrx sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCQRXD rxd qrxd sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCSRX rx srx sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XCSRXD rxd srxd sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1

* 3 ns steps: against the 1 ns default the summing node's settled step moves by 0.5% and the
* output's steps by under 0.1%, in a third of the time (ss, symmetric core)
.tran 1n {t_end} 0 3n

.include $ROOT/benches/model_hold_measure.inc
.end
