* Integrator loop stability from step responses through the cell's ports

* Schedule (s). The supply ramps over 1 us and the reset clocks run from 1 us, as in a read;
* reset ends at 3.75 us, the first p2 is held from 4 us, reset again from 6 us, and reset is
* released into phi1 (the hold configuration) at 8 us. Each step has 450 ns to itself.
.param t_p2=4u t_reset=6u t_hold=8u gap=4n window=450n
.param t_integrating_dm=4.5u t_integrating_icmfb=5u t_integrating_cmfb=5.5u
.param t_reset_dm=6.5u t_reset_cmfb=7u t_reset_icmfb=7.5u t_hold_icmfb=8.3u
.csparam t_integrating_dm={t_integrating_dm}
.csparam t_integrating_icmfb={t_integrating_icmfb}
.csparam t_integrating_cmfb={t_integrating_cmfb}
.csparam t_reset_dm={t_reset_dm}
.csparam t_reset_cmfb={t_reset_cmfb}
.csparam t_reset_icmfb={t_reset_icmfb}
.csparam t_hold_icmfb={t_hold_icmfb}
.csparam window={window}

* Step sizes: source steps (V) into kit MIM capacitors, each a few mV at the loop's output
.param q_line=50m q_out=150m v_vcm=3m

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

* Read phases
vrst rst_src 0 pwl(0 0 1u {vdd} 3.75u {vdd} 3.752u 0 {t_reset + gap} 0 {t_reset + gap + 2n} {vdd}
+ {t_hold} {vdd} {t_hold + 2n} 0)
vrstb rstb_src 0 pwl(0 0 3.75u 0 3.752u {vdd} {t_reset + gap} {vdd} {t_reset + gap + 2n} 0
+ {t_hold} 0 {t_hold + 2n} {vdd})
vp1 p1_src 0 pwl(0 0 1u {vdd} {t_p2} {vdd} {t_p2 + 2n} 0 {t_reset + gap} 0 {t_reset + gap + 2n} {vdd})
vp1b p1b_src 0 pwl(0 0 {t_p2} 0 {t_p2 + 2n} {vdd} {t_reset + gap} {vdd} {t_reset + gap + 2n} 0)
vp2 p2_src 0 pwl(0 0 {t_p2 + gap} 0 {t_p2 + gap + 2n} {vdd} {t_reset} {vdd} {t_reset + 2n} 0)
vp2b p2b_src 0 pwl(0 0 1u {vdd} {t_p2 + gap} {vdd} {t_p2 + gap + 2n} 0 {t_reset} 0 {t_reset + 2n} {vdd})
rp1 p1_src p1 1k
rp1b p1b_src p1b 1k
rp2 p2_src p2 1k
rp2b p2b_src p2b 1k
rrst rst_src rst 1k
rrstb rstb_src rstb 1k

* CMFB phases: c2 with the clock high, c1 with it low, for six clocks from 1 us. c2 then stays on
* through every held configuration, where its capacitors give the CMFB loop its higher gain.
vc1 c1_src 0 pulse(0 {vdd} {1.25u + gap} 2n 2n {246n - 2 * gap} 500n 6)
vc1b c1b_src 0 pulse({vdd} 0 {1.25u + gap} 2n 2n {246n - 2 * gap} 500n 6)
vc2 c2_src 0 pulse({vdd} 0 1.25u 2n 2n 248n 500n 6)
vc2b c2b_src 0 pulse(0 {vdd} 1.25u 2n 2n 248n 500n 6)
rc1 c1_src c1 1k
rc1b c1b_src c1b 1k
rc2 c2_src c2 1k
rc2b c2b_src c2b 1k

* Cell under test with its line loads: RX 121 fF + 116 fF of pixels, dummy 121 fF
XCRX rx vss sky130_fd_pr__cap_mim_m3_1 W=10.74 L=10.74 MF=1 m=1
XCRXD rxd vss sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 MF=1 m=1
xint rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss rdo_integrator

* Next stage: the two comparators, clock low as while integrating
rcmpclk lo cmpclk 1k
xcmph outp outn thp thn cmpclk p1 p1b qh qhb vdd vss rdo_comparator
xcmpl outn outp thp thn cmpclk p1 p1b ql qlb vdd vss rdo_comparator

* Charge steps. Lines: opposite charges for the differential loop, then equal ones for the input
* common-mode loop. Outputs: equal charges for the CMFB, opposite ones in reset, equal ones again.
* VCM: the reference of the input common-mode loop, stepped in reset and again in the hold. A
* source at the ladder's own level holds it through 1 kOhm and steps it by 3 mV, so the step stays
* and rises in 2 ns: through the ladder's 14 kOhm and 2.4 pF a charge kick would decay in 33 ns,
* faster than the loop rings. In the hold the step reaches the loop through its reference
* capacitors, and the loop moves the summing nodes after it.
vqrx qrx_src 0 pwl(0 0 {t_integrating_dm} 0 {t_integrating_dm + 2n} {q_line}
+ {t_integrating_icmfb} {q_line} {t_integrating_icmfb + 2n} {2 * q_line})
vqrxd qrxd_src 0 pwl(0 0 {t_integrating_dm} 0 {t_integrating_dm + 2n} {-q_line}
+ {t_integrating_icmfb} {-q_line} {t_integrating_icmfb + 2n} 0)
vqop qop_src 0 pwl(0 0 {t_integrating_cmfb} 0 {t_integrating_cmfb + 2n} {q_out}
+ {t_reset_dm} {q_out} {t_reset_dm + 2n} {2 * q_out} {t_reset_cmfb} {2 * q_out} {t_reset_cmfb + 2n} {3 * q_out})
vqon qon_src 0 pwl(0 0 {t_integrating_cmfb} 0 {t_integrating_cmfb + 2n} {q_out}
+ {t_reset_dm} {q_out} {t_reset_dm + 2n} 0 {t_reset_cmfb} 0 {t_reset_cmfb + 2n} {q_out})
vqcm qcm_src 0 pwl(0 0 1u {vdd / 2} {t_reset_icmfb} {vdd / 2} {t_reset_icmfb + 2n} {vdd / 2 + v_vcm}
+ {t_hold_icmfb} {vdd / 2 + v_vcm} {t_hold_icmfb + 2n} {vdd / 2 + 2 * v_vcm})
rqrx qrx_src qrx 1k
rqrxd qrxd_src qrxd 1k
rqop qop_src qop 1k
rqon qon_src qon 1k
rqcm qcm_src vcm 1k
XCQRX rx qrx sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCQRXD rxd qrxd sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCQOP outp qop sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCQON outn qon sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.tran 0.5n {t_hold_icmfb + window + 10n}

.include $ROOT/benches/loop_measure.inc
.end
