v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=sump}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=sumn}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -400 90 0 0 {name=p4 lab=ibi}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=rstb}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB L=4 W=32
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibi}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibi}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {bias diode: 5 uA from ibi} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MPT L=4 W=32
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
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ibi}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {tail: 5 uA, integrating loop crosses at 8 to 9 MHz} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MSA L=2 W=4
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
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=tail}
T {sense: offset stored on CS1, CS2} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MSB L=2 W=4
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
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=tail}
T {sense: offset stored on CS1, CS2} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=MRA L=2 W=4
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
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=mr}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=tail}
T {reference: as the sense devices} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MRB L=2 W=4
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
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=mr}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=tail}
T {reference: as the sense devices} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MMA L=4 W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {mirror: long for matching} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=MMB L=4 W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l29 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 300 260 0 0 {name=l30 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 340 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {mirror: long for matching} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MDRV L=1 W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l33 sig_type=std_logic lab=icm}
C {devices/lab_pin.sym} 620 260 0 0 {name=l34 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 660 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {second stage: 10 uA, fast for the reset loop} 580 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 260 0 0 {name=MPL L=4 W=64
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 980 290 0 1 {name=l37 sig_type=std_logic lab=icm}
C {devices/lab_pin.sym} 940 260 0 0 {name=l38 sig_type=std_logic lab=ibi}
C {devices/lab_pin.sym} 980 230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {second stage load: 10 uA} 900 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 260 0 0 {name=CC model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l41 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l42 sig_type=std_logic lab=icm}
T {Miller: 100 fF} 1220 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 260 0 0 {name=MPKn L=0.15 W=0.42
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
C {devices/lab_pin.sym} 1620 230 0 1 {name=l43 sig_type=std_logic lab=icm}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l44 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l45 sig_type=std_logic lab=kx}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l46 sig_type=std_logic lab=vss}
T {reset Miller switch: lvt minimum} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPKp L=0.35 W=0.42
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
C {devices/lab_pin.sym} 20 550 0 1 {name=l47 sig_type=std_logic lab=icm}
C {devices/lab_pin.sym} -20 520 0 0 {name=l48 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=kx}
C {devices/lab_pin.sym} 20 520 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {PMOS half} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 520 0 0 {name=CFP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l51 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 320 550 0 1 {name=l52 sig_type=std_logic lab=icm}
T {return: 200 fF, twice the charge per volt of icm} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 520 0 0 {name=CFN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 490 0 1 {name=l53 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 640 550 0 1 {name=l54 sig_type=std_logic lab=icm}
T {return: 200 fF} 580 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 520 0 0 {name=CCX model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 490 0 1 {name=l55 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 960 550 0 1 {name=l56 sig_type=std_logic lab=kx}
T {reset Miller: 530 fF, in reset only, unity-gain reset loop at 69 to 75 deg} 900 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 520 0 0 {name=CS1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l57 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l58 sig_type=std_logic lab=sump}
T {sense coupling: 100 fF, about 0.8 of the mean reaches the 60 fF of sense gates} 1220 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 520 0 0 {name=CS2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 490 0 1 {name=l59 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 1600 550 0 1 {name=l60 sig_type=std_logic lab=sumn}
T {sense coupling: matched to CS1} 1540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CR1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 1 {name=l61 sig_type=std_logic lab=mr}
C {devices/lab_pin.sym} 0 810 0 1 {name=l62 sig_type=std_logic lab=vcm}
T {reference coupling: matched to CS1} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 780 0 0 {name=CR2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l63 sig_type=std_logic lab=mr}
C {devices/lab_pin.sym} 320 810 0 1 {name=l64 sig_type=std_logic lab=vcm}
T {reference coupling: matched to CS1} 260 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 780 0 0 {name=MZSn L=0.15 W=0.42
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
C {devices/lab_pin.sym} 660 750 0 1 {name=l65 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 620 780 0 0 {name=l66 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 660 810 0 1 {name=l67 sig_type=std_logic lab=icm}
C {devices/lab_pin.sym} 660 780 0 1 {name=l68 sig_type=std_logic lab=vss}
T {auto-zero: minimum, as MZRn so their injection cancels} 580 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 780 0 0 {name=MZSp L=0.35 W=0.42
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
C {devices/lab_pin.sym} 980 810 0 1 {name=l69 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 940 780 0 0 {name=l70 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 980 750 0 1 {name=l71 sig_type=std_logic lab=icm}
C {devices/lab_pin.sym} 980 780 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {auto-zero: PMOS half} 900 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 780 0 0 {name=MZRn L=0.15 W=0.42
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
C {devices/lab_pin.sym} 1300 750 0 1 {name=l73 sig_type=std_logic lab=mr}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l74 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l75 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {reference to vcm: matched to MZSn} 1220 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 780 0 0 {name=MZRp L=0.35 W=0.42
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
C {devices/lab_pin.sym} 1620 810 0 1 {name=l77 sig_type=std_logic lab=mr}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l78 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l79 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {reference to vcm: matched to MZSp} 1540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 780 0 0 {name=MZXn L=0.15 W=0.42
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
C {devices/lab_pin.sym} 1940 750 0 1 {name=l81 sig_type=std_logic lab=mr}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 810 0 1 {name=l83 sig_type=std_logic lab=icm}
C {devices/lab_pin.sym} 1940 780 0 1 {name=l84 sig_type=std_logic lab=vss}
T {dummy, always off: gives mr the coupling from icm that MZSn gives ms} 1860 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 780 0 0 {name=MZXp L=0.35 W=0.42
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
C {devices/lab_pin.sym} 2260 810 0 1 {name=l85 sig_type=std_logic lab=mr}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 750 0 1 {name=l87 sig_type=std_logic lab=icm}
C {devices/lab_pin.sym} 2260 780 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {dummy, always off: as MZSp, onto mr} 2180 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 1040 0 0 {name=MZYn L=0.15 W=0.42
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
C {devices/lab_pin.sym} 1940 1010 0 1 {name=l89 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 1900 1040 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l91 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1940 1040 0 1 {name=l92 sig_type=std_logic lab=vss}
T {dummy, always off: gives ms the coupling from vcm that MZRn gives mr} 1860 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1040 0 0 {name=MZYp L=0.35 W=0.42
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
C {devices/lab_pin.sym} 2260 1070 0 1 {name=l93 sig_type=std_logic lab=ms}
C {devices/lab_pin.sym} 2220 1040 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 1010 0 1 {name=l95 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2260 1040 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {dummy, always off: as MZRp, onto ms} 2180 1090 0 0 0.2 0.2 {}
