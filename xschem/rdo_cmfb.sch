v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=vbref}
C {devices/opin.sym} -400 120 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=c1}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=c1b}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=c2}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=c2b}
C {devices/iopin.sym} -400 270 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=outp}
T {sense: 25 fF} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CCN model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 sig_type=std_logic lab=outn}
T {sense: 25 fF} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CSP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=bp}
T {refresh: 200 fF, eight times CCP, so a start-up error shrinks ninefold a clock} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CSN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l7 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 960 30 0 1 {name=l8 sig_type=std_logic lab=bn}
T {refresh: matched to CSP} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 0 0 0 {name=M1An L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l9 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l10 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {refresh TGs: minimum} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M1Ap L=0.35 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l13 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS half: lvt minimum L} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M1Bn L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 260 0 0 {name=M1Bp L=0.35 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 1 {name=l21 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 300 260 0 0 {name=l22 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 340 230 0 1 {name=l23 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 340 260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS half: lvt minimum L} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 260 0 0 {name=M1Cn L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l25 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 620 260 0 0 {name=l26 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 660 290 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 660 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum} 580 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 260 0 0 {name=M1Cp L=0.35 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 1 {name=l29 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 940 260 0 0 {name=l30 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 980 230 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 980 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS half: lvt minimum L} 900 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 260 0 0 {name=M1Dn L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l33 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l34 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l35 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum} 1220 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 260 0 0 {name=M1Dp L=0.35 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l37 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l38 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l39 sig_type=std_logic lab=vbref}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {PMOS half: lvt minimum L} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M2An L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 20 550 0 1 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {sense TGs: minimum} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 520 0 0 {name=M2Ap L=0.35 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 340 550 0 1 {name=l45 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 300 520 0 0 {name=l46 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 340 490 0 1 {name=l47 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 340 520 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {PMOS half: lvt minimum L} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 520 0 0 {name=M2Bn L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 660 490 0 1 {name=l49 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 620 520 0 0 {name=l50 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 660 550 0 1 {name=l51 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 660 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum} 580 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 520 0 0 {name=M2Bp L=0.35 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 980 550 0 1 {name=l53 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 940 520 0 0 {name=l54 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 980 490 0 1 {name=l55 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 980 520 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {PMOS half: lvt minimum L} 900 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 520 0 0 {name=M2Cn L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l57 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l58 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l59 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum} 1220 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 520 0 0 {name=M2Cp L=0.35 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l61 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l62 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {PMOS half: lvt minimum L} 1540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M2Dn L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l65 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} -20 780 0 0 {name=l66 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 20 810 0 1 {name=l67 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 20 780 0 1 {name=l68 sig_type=std_logic lab=vss}
T {minimum} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 780 0 0 {name=M2Dp L=0.35 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 340 810 0 1 {name=l69 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 300 780 0 0 {name=l70 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 340 750 0 1 {name=l71 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 340 780 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {PMOS half: lvt minimum L} 260 830 0 0 0.2 0.2 {}
