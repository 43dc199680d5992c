* Integrator core: input switches, folded-cascode OTA, output CMFB, input common-mode loop

.subckt rdo_integrator rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss

* input switches
xrx rx sump vcm p1 p1b p2 p2b vdd vss rdo_inswitch
xrxd rxd sumn vcm p1 p1b p2 p2b vdd vss rdo_inswitch

* amplifier and common-mode loops
xota sump sumn outp outn cmfb vbref ibo vdd vss rdo_ota
xcmfb outp outn vcm vbref cmfb c1 c1b c2 c2b vdd vss rdo_cmfb
xicmfb sump sumn vcm ibi rst rstb vdd vss rdo_icmfb

* integrating capacitors, top plate on the summing node
XCINTP sump outn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCINTN sumn outp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

* reset switches
XMRPN sump rst outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRPP sump rstb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRNN sumn rst outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRNP sumn rstb outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.ends
