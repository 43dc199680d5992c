* Integrator loop stability: differential, output CMFB and input common-mode loops, reset and integrating
* The switches are held in one phase from DC sources through 1 kOhm, with the CMFB on c2, so the
* CMFB capacitors close the common-mode loop. The line loads are kit MIM capacitors: RX 121 fF + 116 fF
* of pixels, dummy 121 fF.

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vlo lo 0 0

* VCM from the channel's ladder, thresholds at N = 8
rsel8 hi tsel8 1k
rseloff lo tseloff 1k
xladder tseloff tseloff tseloff tseloff tseloff tseloff tseloff tsel8
+ tseloff tseloff tseloff tseloff tseloff tseloff tseloff tseloff vcm thp thn vinjl vinjh vdd vss rdo_ladder
* The 1 F capacitor sets the tap's AC voltage for the input common-mode loop and is open at DC.
cvcmac vcm vcmac 1
vvcmac vcmac 0 dc 0 ac 0

* Switch states: rst_on selects reset, int_on selects p2
.param rst_on=1 int_on=0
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

* Cell under test: the input common-mode loop, from its reference
xbias ibo ibi vdd vss rdo_bias
XCRX rx vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
XCRXD rxd vss sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 MF=1 m=1
xint rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss rdo_integrator
* Next stage: the two comparators, clock low as while integrating, and the wire to them
rcmpclk lo cmpclk 1k
xcmph outp outn thp thn cmpclk qh qhb vdd vss rdo_comparator
xcmpl outn outp thp thn cmpclk ql qlb vdd vss rdo_comparator
cwp outp vss 40f
cwn outn vss 40f

* Operating point of the integrating configuration: the state just after reset.
* An SC CMFB and the integrating capacitors hold charge, not a DC level, so 1 GH inductors
* bridge each Cint, park the input common-mode loop and hold the CMFB node at its steady-state
* equation. All three are open above a few hertz and leave the AC loops to the devices.
lbp xint.sump outn 1e9
lbn xint.sumn outp 1e9
lpk xint.xicmfb.icm xint.xicmfb.x2 1e9
bcm cmdc 0 v=v(xint.vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
lcm cmdc xint.cmfb 1e9

* The same core built from its leaves, with each loop broken at an OTA gate by 1 GH and 1 F.
* The cell's own nets cannot be split from outside, so the differential and CMFB loops are measured here.
xbias2 ibo2 ibi2 vdd vss rdo_bias
XCRX2 rx2 vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
XCRXD2 rxd2 vss sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 MF=1 m=1
xsw rx2 sump vcm p1 p1b p2 p2b vdd vss rdo_inswitch
xswd rxd2 sumn vcm p1 p1b p2 p2b vdd vss rdo_inswitch
xota gp gn op on gcm vbref ibo2 vdd vss rdo_ota
xcmfb op on vcm vbref cmfb c1 c1b c2 c2b vdd vss rdo_cmfb
xicm sump sumn vcm ibi2 rst rstb vdd vss rdo_icmfb
XCINTP sump on sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCINTN sumn op sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XMRPN sump rst on vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRPP sump rstb on vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRNN sumn rst op vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMRNP sumn rstb op vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
* Next stage: the two comparators, clock low as while integrating, and the wire to them
xcmph2 op on thp thn cmpclk qh2 qhb2 vdd vss rdo_comparator
xcmpl2 on op thp thn cmpclk ql2 qlb2 vdd vss rdo_comparator
cwp2 op vss 40f
cwn2 on vss 40f
lbp2 sump on 1e9
lbn2 sumn op 1e9
lpk2 xicm.icm xicm.x2 1e9
bcm2 cmdc2 0 v=v(vbref) + (v(op) + v(on)) / 2 - v(vcm)
lcm2 cmdc2 cmfb 1e9

* Loop breaks
lgp sump gp 1e9
lgn sumn gn 1e9
cgp gp injp 1
cgn gn injn 1
vinjp injp 0 dc 0 ac 0
vinjn injn 0 dc 0 ac 0
lgc cmfb gcm 1e9
cgc gcm injc 1
vinjc injc 0 dc 0 ac 0

.include $ROOT/benches/loop_measure.inc
.end
