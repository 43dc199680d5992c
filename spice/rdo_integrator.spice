* Integrator core: input switches, folded-cascode OTA, output CMFB, input common-mode loop

.subckt rdo_integrator rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss

* input switches: RX and dummy lines to VCM in phi1, to the summing nodes in phi2
xrx rx sump vcm p1 p1b p2 p2b vdd vss rdo_inswitch
xrxd rxd sumn vcm p1 p1b p2 p2b vdd vss rdo_inswitch

* amplifier and common-mode loops: output CMFB on c1/c2, input common-mode loop parked in reset
xota sump sumn outp outn cmfb vbref ibo vdd vss rdo_ota
xcmfb outp outn vcm vbref cmfb c1 c1b c2 c2b vdd vss rdo_cmfb
xicmfb sump sumn vcm ibi rst rstb vdd vss rdo_icmfb

* integrating capacitors, top plate on the summing node: 8.5 um square is 150 fF at the kit's
* 2 fF/um2 with its 0.15 um edge, so N * VDD / 300 on the ladder is +-1 fF at any N
XCINTP sump outn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCINTN sumn outp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

* reset switches: lvt transmission gates, nfet 1/0.15 and pfet 1/0.35, short each Cint in one
* reset clock (a few kOhm against 150 fF) with little charge left on the summing node
XMRPN sump rst outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRPP sump rstb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRNN sumn rst outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRNP sumn rstb outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.ends
