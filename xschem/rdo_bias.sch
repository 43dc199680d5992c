v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -330 0 0 {name=p5 lab=pd}
C {devices/opin.sym} -200 -300 0 0 {name=p1 lab=ibo}
C {devices/opin.sym} -200 -270 0 0 {name=p2 lab=ibi}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -210 0 0 {name=p4 lab=vss}
T {Constant-gm core} 140 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MP1 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=vcas}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vdd}
T {mirror: 5 uA, lvt for headroom at ss} 130 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 200 0 0 {name=MP2 L=4 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 520 200 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 560 230 0 1 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 560 200 0 1 {name=l8 lab=vdd}
T {matches MP1} 470 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 200 0 0 {name=R2 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 170 0 1 {name=l9 lab=vcas}
C {devices/lab_pin.sym} 880 230 0 1 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 860 200 0 0 {name=l11 lab=vss}
T {cascode bias: 5 uA x R2 sets Vds of MN1} 810 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 200 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l12 lab=vbn}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l13 lab=vcas}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l14 lab=n1}
C {devices/lab_pin.sym} 1240 200 0 1 {name=l15 lab=vss}
T {cascode: short L, low Vgs} 1150 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MN1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l16 lab=n1}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l19 lab=vss}
T {reference: 5 uA, moderate inversion} 1490 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MC2 L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l21 lab=vcas}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l22 lab=n2}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l23 lab=vss}
T {K x MC1 to keep MN2 Vds} 1830 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 430 0 0 {name=MN2 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 400 0 1 {name=l24 lab=n2}
C {devices/lab_pin.sym} 180 430 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 220 460 0 1 {name=l26 lab=nr}
C {devices/lab_pin.sym} 220 430 0 1 {name=l27 lab=vss}
T {K = 4 of MN1} 130 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 430 0 0 {name=R1 W=1 L=37.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 400 0 1 {name=l28 lab=nr}
C {devices/lab_pin.sym} 540 460 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 520 430 0 0 {name=l30 lab=vss}
T {sets gm of MN1: 5 uA at tt} 470 475 0 0 0.2 0.2 {}
T {Start-up} 140 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 660 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l31 lab=nsup}
C {devices/lab_pin.sym} 180 660 0 0 {name=l32 lab=vcas}
C {devices/lab_pin.sym} 220 690 0 1 {name=l33 lab=nstart}
C {devices/lab_pin.sym} 220 660 0 1 {name=l34 lab=vdd}
T {weak pull-up: off once vcas is up} 130 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 660 0 0 {name=MS2 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 630 0 1 {name=l35 lab=nstart}
C {devices/lab_pin.sym} 520 660 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 560 690 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 560 660 0 1 {name=l38 lab=vss}
T {clamps nstart once vbn is up} 470 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 660 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 630 0 1 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 860 660 0 0 {name=l40 lab=nstart}
C {devices/lab_pin.sym} 900 690 0 1 {name=l41 lab=vcas}
C {devices/lab_pin.sym} 900 660 0 1 {name=l42 lab=vss}
T {kick: pulls vbp toward vcas} 810 705 0 0 0.2 0.2 {}
T {Output sinks} 140 830 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 890 0 0 {name=MC3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 860 0 1 {name=l43 lab=ibi}
C {devices/lab_pin.sym} 180 890 0 0 {name=l44 lab=vcas}
C {devices/lab_pin.sym} 220 920 0 1 {name=l45 lab=n3}
C {devices/lab_pin.sym} 220 890 0 1 {name=l46 lab=vss}
T {as MC1} 130 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 890 0 0 {name=MN3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 860 0 1 {name=l47 lab=n3}
C {devices/lab_pin.sym} 520 890 0 0 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 560 920 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 560 890 0 1 {name=l50 lab=vss}
T {ibi: 1x MN1, 5 uA} 470 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 890 0 0 {name=MC4a L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 860 0 1 {name=l51 lab=ibo}
C {devices/lab_pin.sym} 860 890 0 0 {name=l52 lab=vcas}
C {devices/lab_pin.sym} 900 920 0 1 {name=l53 lab=n4}
C {devices/lab_pin.sym} 900 890 0 1 {name=l54 lab=vss}
T {as MC1} 810 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 890 0 0 {name=MN4a L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1240 860 0 1 {name=l55 lab=n4}
C {devices/lab_pin.sym} 1200 890 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 1240 920 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1240 890 0 1 {name=l58 lab=vss}
T {ibo: 2 copies of MN1, 10 uA} 1150 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 890 0 0 {name=MC4b L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1580 860 0 1 {name=l59 lab=ibo}
C {devices/lab_pin.sym} 1540 890 0 0 {name=l60 lab=vcas}
C {devices/lab_pin.sym} 1580 920 0 1 {name=l61 lab=n4}
C {devices/lab_pin.sym} 1580 890 0 1 {name=l62 lab=vss}
T {as MC1} 1490 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 890 0 0 {name=MN4b L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 860 0 1 {name=l63 lab=n4}
C {devices/lab_pin.sym} 1880 890 0 0 {name=l64 lab=vbn}
C {devices/lab_pin.sym} 1920 920 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1920 890 0 1 {name=l66 lab=vss}
T {separate devices, since nf = 2 reads 5% high} 1830 935 0 0 0.2 0.2 {}
T {Power-down} 140 1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1120 0 0 {name=MPPD L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l68 lab=pd}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l69 lab=pdb}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l70 lab=vdd}
T {pd inverter: minimum} 130 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1120 0 0 {name=MNPD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 1090 0 1 {name=l71 lab=pdb}
C {devices/lab_pin.sym} 520 1120 0 0 {name=l72 lab=pd}
C {devices/lab_pin.sym} 560 1150 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 560 1120 0 1 {name=l74 lab=vss}
T {p/n 2:1} 470 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1120 0 0 {name=MPOFF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 900 1090 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 860 1120 0 0 {name=l76 lab=pdb}
C {devices/lab_pin.sym} 900 1150 0 1 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 900 1120 0 1 {name=l78 lab=vdd}
T {vbp to vdd: minimum, nothing else drives vbp in pd} 810 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1120 0 0 {name=MNOFF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1240 1090 0 1 {name=l79 lab=vbn}
C {devices/lab_pin.sym} 1200 1120 0 0 {name=l80 lab=pd}
C {devices/lab_pin.sym} 1240 1150 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1240 1120 0 1 {name=l82 lab=vss}
T {vbn to vss, and vcas through R2: minimum} 1150 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1120 0 0 {name=MSE L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1090 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1540 1120 0 0 {name=l84 lab=pd}
C {devices/lab_pin.sym} 1580 1150 0 1 {name=l85 lab=nsup}
C {devices/lab_pin.sym} 1580 1120 0 1 {name=l86 lab=vdd}
T {cuts MS1 in pd, 1.4 uA at tt: minimum, in series with L = 8} 1490 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1120 0 0 {name=MSD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 1090 0 1 {name=l87 lab=nstart}
C {devices/lab_pin.sym} 1880 1120 0 0 {name=l88 lab=pd}
C {devices/lab_pin.sym} 1920 1150 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1920 1120 0 1 {name=l90 lab=vss}
T {holds the kick off in pd: minimum} 1830 1165 0 0 0.2 0.2 {}
