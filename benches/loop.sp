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

.control
set num_threads=1
save all

* Reset configuration
alterparam rst_on=1
alterparam int_on=0
reset
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=0.5
alter @vinjn[acphase]=180
ac dec 40 1k 3g
let loop_rdm = -(v(sump) - v(sumn)) / (v(gp) - v(gn))
let phase_rdm = cph(loop_rdm)
meas ac fc_rdm when vdb(loop_rdm)=0 fall=1
meas ac ph_rdm find phase_rdm when vdb(loop_rdm)=0 fall=1
let pm_rdm = 180 + ph_rdm * 180 / pi
set pm_rdm = "$&pm_rdm"

alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @vinjc[acmag]=1
ac dec 40 1k 3g
let loop_rcm = -v(cmfb) / v(gcm)
let phase_rcm = cph(loop_rcm)
meas ac fc_rcm when vdb(loop_rcm)=0 fall=1
meas ac ph_rcm find phase_rcm when vdb(loop_rcm)=0 fall=1
let pm_rcm = 180 + ph_rcm * 180 / pi
set pm_rcm = "$&pm_rcm"

* Integrating configuration
alterparam rst_on=0
alterparam int_on=1
reset
alter @vinjc[acmag]=0
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=0.5
alter @vinjn[acphase]=180
ac dec 40 1k 3g
let loop_idm = -(v(sump) - v(sumn)) / (v(gp) - v(gn))
let phase_idm = cph(loop_idm)
meas ac fc_idm when vdb(loop_idm)=0 fall=1
meas ac ph_idm find phase_idm when vdb(loop_idm)=0 fall=1
let pm_idm = 180 + ph_idm * 180 / pi
set pm_idm = "$&pm_idm"

alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @vinjc[acmag]=1
ac dec 40 1k 3g
let loop_icm = -v(cmfb) / v(gcm)
let phase_icm = cph(loop_icm)
meas ac fc_icm when vdb(loop_icm)=0 fall=1
meas ac ph_icm find phase_icm when vdb(loop_icm)=0 fall=1
let pm_icm = 180 + ph_icm * 180 / pi
set pm_icm = "$&pm_icm"

* Input common-mode loop of the cell, from its reference.
* The loop amplifies (summing-node mean - vcm), so the mean follows vcm as H = T / (1 + T) and T = H / (1 - H).
alter @vinjc[acmag]=0
alter @vvcmac[acmag]=1
ac dec 40 1k 3g
let follow_int = (v(xint.sump) + v(xint.sumn)) / 2 / v(vcm)
let loop_iin = follow_int / (1 - follow_int)
let phase_iin = cph(loop_iin)
meas ac fc_iin when vdb(loop_iin)=0 fall=1
meas ac ph_iin find phase_iin when vdb(loop_iin)=0 fall=1
let pm_iin = 180 + ph_iin * 180 / pi
set pm_iin = "$&pm_iin"

* Hold configuration (p1): the lines leave the summing nodes
alterparam rst_on=0
alterparam int_on=0
reset
alter @vvcmac[acmag]=1
ac dec 40 1k 3g
let follow_hold = (v(xint.sump) + v(xint.sumn)) / 2 / v(vcm)
let loop_ihd = follow_hold / (1 - follow_hold)
let phase_ihd = cph(loop_ihd)
meas ac fc_ihd when vdb(loop_ihd)=0 fall=1
meas ac ph_ihd find phase_ihd when vdb(loop_ihd)=0 fall=1
let pm_ihd = 180 + ph_ihd * 180 / pi
set pm_ihd = "$&pm_ihd"

echo "reset_dm_pm_deg = $pm_rdm"
echo "integrating_dm_pm_deg = $pm_idm"
echo "reset_cmfb_pm_deg = $pm_rcm"
echo "integrating_cmfb_pm_deg = $pm_icm"
echo "integrating_icmfb_pm_deg = $pm_iin"
echo "hold_icmfb_pm_deg = $pm_ihd"

* Worst of each group
let dm_pm = $pm_rdm
let other = $pm_idm
if other < dm_pm
  let dm_pm = other
end
let cm_pm = $pm_rcm
foreach margin $pm_icm $pm_iin $pm_ihd
  let other = $margin
  if other < cm_pm
    let cm_pm = other
  end
end
echo "dm_pm_deg = $&dm_pm"
echo "cm_pm_deg = $&cm_pm"
.endc
.end
