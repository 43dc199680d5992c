* Integrator core: input switches, folded-cascode OTA with input offset storage, output CMFB,
* auto-zeroed input common-mode loop

.subckt rdo_integrator rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss

* input switches: RX and dummy lines to VCM in phi1, to the summing nodes in phi2
xrx rx sump vcm p1 p1b p2 p2b vdd vss rdo_inswitch
xrxd rxd sumn vcm p1 p1b p2 p2b vdd vss rdo_inswitch

* amplifier and common-mode loops: output CMFB on c1/c2, input common-mode loop auto-zeroed in reset
xota gp gn outp outn cmfb vbref ibo vdd vss rdo_ota
xcmfb outp outn vcm vbref cmfb c1 c1b c2 c2b vdd vss rdo_cmfb
xicmfb sump sumn vcm ibi rst rstb vdd vss rdo_icmfb

* integrating capacitors, top plate on the summing node. The ladder's N * VDD / 300 is +-1 fF at
* any N for 150 fF, the kit's MIM at 8.5 um square. The drawn core puts 12 to 14 fF of wiring
* beside each, so the MIM is 8.0 um square (133 fF) and the two together make the 150 fF; on the
* schematic alone the gain reads 13% high (doc/notes/layout-extracted-gain.md).
XCINTP sump outn sky130_fd_pr__cap_mim_m3_1 W=8.0 L=8.0 MF=1 m=1
XCINTN sumn outp sky130_fd_pr__cap_mim_m3_1 W=8.0 L=8.0 MF=1 m=1

* offset storage: 300 fF against about 70 fF of input-pair gate, so the loop keeps 0.8 of its gain.
* Top plate on the gate, where the bottom plate's parasitic would divide the signal.
XCAZP gp sump sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
XCAZN gn sumn sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1

* reset: summing nodes to VCM, OTA gates to the opposite outputs (unity gain), so each Caz stores
* the OTA's offset and each Cint starts from VCM against the reset output. All open together when
* rst falls, at the start of a phi1, so the loops settle before the first phi2. Hold switches
* 1/0.15 and 1/0.35, a few kOhm against 300 fF of Caz, as the old Cint reset switches.
XMHPN sump rst vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMHPP sump rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMHNN sumn rst vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMHNP sumn rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* auto-zero switches: 1 um wide, so their resistance against Caz stays well above the reset loop's
* crossover; equal on both sides, so their charge injection cancels to its mismatch
XMZPN gp rst outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMZPP gp rstb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMZNN gn rst outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMZNP gn rstb outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* dummies of the auto-zero switches, always off, drawn beside them: each gate also sees the other
* output through the same switch geometry, so the output's coupling onto the gates (about 1 fF of
* risers and contacts, 1/300 of Caz) is common mode, and so is the switches' leakage. Sized as
* the switches they copy, so the geometry and the leakage match.
XMZDPN gp vss outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMZDPP gp vdd outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMZDNN gn vss outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMZDNP gn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.ends
