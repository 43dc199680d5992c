v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=p2}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=p1}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=pol}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=txen}
C {devices/opin.sym} -200 -180 0 0 {name=p5 lab=tx_a}
C {devices/opin.sym} -200 -150 0 0 {name=p6 lab=tx_b}
C {devices/iopin.sym} -200 -90 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -60 0 0 {name=p9 lab=vss}
T {Input buffers} 140 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=p2}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=p2n}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vdd}
T {input inverter} 130 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l5 lab=p2n}
C {devices/lab_pin.sym} 480 200 0 0 {name=l6 lab=p2}
C {devices/lab_pin.sym} 520 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l8 lab=vss}
T {p/n 2:1} 430 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l11 lab=p1n}
C {devices/lab_pin.sym} 820 200 0 1 {name=l12 lab=vdd}
T {input inverter} 730 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MNP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l13 lab=p1n}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l14 lab=p1}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l16 lab=vss}
T {p/n 2:1} 1030 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPTE1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l18 lab=txen}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l19 lab=ten}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l20 lab=vdd}
T {input inverter} 1330 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MNTE1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l21 lab=ten}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 lab=txen}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l24 lab=vss}
T {p/n 2:1} 1630 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPTE2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l26 lab=ten}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l27 lab=te}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l28 lab=vdd}
T {logic size} 1930 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MNTE2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l29 lab=te}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l30 lab=ten}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l32 lab=vss}
T {p/n 2:1} 2230 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 430 0 0 {name=MPPO1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 400 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 180 430 0 0 {name=l34 lab=pol}
C {devices/lab_pin.sym} 220 460 0 1 {name=l35 lab=poln}
C {devices/lab_pin.sym} 220 430 0 1 {name=l36 lab=vdd}
T {input inverter} 130 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 430 0 0 {name=MNPO1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 400 0 1 {name=l37 lab=poln}
C {devices/lab_pin.sym} 480 430 0 0 {name=l38 lab=pol}
C {devices/lab_pin.sym} 520 460 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 430 0 1 {name=l40 lab=vss}
T {p/n 2:1} 430 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 430 0 0 {name=MPPO2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 400 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 430 0 0 {name=l42 lab=poln}
C {devices/lab_pin.sym} 820 460 0 1 {name=l43 lab=polp}
C {devices/lab_pin.sym} 820 430 0 1 {name=l44 lab=vdd}
T {logic size} 730 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 430 0 0 {name=MNPO2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l45 lab=polp}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l46 lab=poln}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l48 lab=vss}
T {p/n 2:1} 1030 475 0 0 0.2 0.2 {}
T {Step latch: set by p2, reset by p1} 140 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 660 0 0 {name=MPLSa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 660 0 0 {name=l50 lab=p2n}
C {devices/lab_pin.sym} 220 690 0 1 {name=l51 lab=q}
C {devices/lab_pin.sym} 220 660 0 1 {name=l52 lab=vdd}
T {NAND: series nfets 2x} 130 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 660 0 0 {name=MPLSb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 630 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 480 660 0 0 {name=l54 lab=qb}
C {devices/lab_pin.sym} 520 690 0 1 {name=l55 lab=q}
C {devices/lab_pin.sym} 520 660 0 1 {name=l56 lab=vdd}
T {parallel pfet} 430 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=MNLSa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l57 lab=q}
C {devices/lab_pin.sym} 780 660 0 0 {name=l58 lab=p2n}
C {devices/lab_pin.sym} 820 690 0 1 {name=l59 lab=x_ls}
C {devices/lab_pin.sym} 820 660 0 1 {name=l60 lab=vss}
T {series nfets 2x} 730 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 660 0 0 {name=MNLSb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l61 lab=x_ls}
C {devices/lab_pin.sym} 1080 660 0 0 {name=l62 lab=qb}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l64 lab=vss}
T {series nfets 2x} 1030 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 660 0 0 {name=MPLRa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l66 lab=p1n}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l67 lab=qb}
C {devices/lab_pin.sym} 1420 660 0 1 {name=l68 lab=vdd}
T {NAND: series nfets 2x} 1330 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 660 0 0 {name=MPLRb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l71 lab=qb}
C {devices/lab_pin.sym} 1720 660 0 1 {name=l72 lab=vdd}
T {parallel pfet} 1630 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=MNLRa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l73 lab=qb}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l74 lab=p1n}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l75 lab=x_lr}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l76 lab=vss}
T {series nfets 2x} 1930 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 660 0 0 {name=MNLRb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l77 lab=x_lr}
C {devices/lab_pin.sym} 2280 660 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 2320 690 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2320 660 0 1 {name=l80 lab=vss}
T {series nfets 2x} 2230 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 890 0 0 {name=MPSGa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 860 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 180 890 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 220 920 0 1 {name=l83 lab=sn}
C {devices/lab_pin.sym} 220 890 0 1 {name=l84 lab=vdd}
T {step gated by txen} 130 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 890 0 0 {name=MPSGb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 860 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 480 890 0 0 {name=l86 lab=te}
C {devices/lab_pin.sym} 520 920 0 1 {name=l87 lab=sn}
C {devices/lab_pin.sym} 520 890 0 1 {name=l88 lab=vdd}
T {parallel pfet} 430 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 890 0 0 {name=MNSGa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 860 0 1 {name=l89 lab=sn}
C {devices/lab_pin.sym} 780 890 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 820 920 0 1 {name=l91 lab=x_sg}
C {devices/lab_pin.sym} 820 890 0 1 {name=l92 lab=vss}
T {series nfets 2x} 730 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 890 0 0 {name=MNSGb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 860 0 1 {name=l93 lab=x_sg}
C {devices/lab_pin.sym} 1080 890 0 0 {name=l94 lab=te}
C {devices/lab_pin.sym} 1120 920 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1120 890 0 1 {name=l96 lab=vss}
T {series nfets 2x} 1030 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 890 0 0 {name=MPSG L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1380 890 0 0 {name=l98 lab=sn}
C {devices/lab_pin.sym} 1420 920 0 1 {name=l99 lab=sp}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l100 lab=vdd}
T {logic size} 1330 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 890 0 0 {name=MNSG L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 860 0 1 {name=l101 lab=sp}
C {devices/lab_pin.sym} 1680 890 0 0 {name=l102 lab=sn}
C {devices/lab_pin.sym} 1720 920 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1720 890 0 1 {name=l104 lab=vss}
T {p/n 2:1} 1630 935 0 0 0.2 0.2 {}
T {Matched row drivers: two equal AOI22 gates, swapped step inputs} 140 1290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1350 0 0 {name=MPXAa1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l122 lab=polp}
C {devices/lab_pin.sym} 220 1380 0 1 {name=l123 lab=x_xap}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l124 lab=vdd}
T {XOR: 2-stacks 2x} 130 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1350 0 0 {name=MPXAa2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 1320 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 480 1350 0 0 {name=l126 lab=sp}
C {devices/lab_pin.sym} 520 1380 0 1 {name=l127 lab=x_xap}
C {devices/lab_pin.sym} 520 1350 0 1 {name=l128 lab=vdd}
T {2-stack pfets 2x} 430 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1350 0 0 {name=MPXAb1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l129 lab=x_xap}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l130 lab=poln}
C {devices/lab_pin.sym} 820 1380 0 1 {name=l131 lab=ya}
C {devices/lab_pin.sym} 820 1350 0 1 {name=l132 lab=vdd}
T {2-stack pfets 2x} 730 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1350 0 0 {name=MPXAb2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1320 0 1 {name=l133 lab=x_xap}
C {devices/lab_pin.sym} 1080 1350 0 0 {name=l134 lab=sn}
C {devices/lab_pin.sym} 1120 1380 0 1 {name=l135 lab=ya}
C {devices/lab_pin.sym} 1120 1350 0 1 {name=l136 lab=vdd}
T {2-stack pfets 2x} 1030 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1350 0 0 {name=MNXAa1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 1320 0 1 {name=l137 lab=ya}
C {devices/lab_pin.sym} 1380 1350 0 0 {name=l138 lab=polp}
C {devices/lab_pin.sym} 1420 1380 0 1 {name=l139 lab=x_xaa}
C {devices/lab_pin.sym} 1420 1350 0 1 {name=l140 lab=vss}
T {2-stack nfets 2x} 1330 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1350 0 0 {name=MNXAa2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 1320 0 1 {name=l141 lab=x_xaa}
C {devices/lab_pin.sym} 1680 1350 0 0 {name=l142 lab=sp}
C {devices/lab_pin.sym} 1720 1380 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1720 1350 0 1 {name=l144 lab=vss}
T {2-stack nfets 2x} 1630 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1350 0 0 {name=MNXAb1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 1320 0 1 {name=l145 lab=ya}
C {devices/lab_pin.sym} 1980 1350 0 0 {name=l146 lab=poln}
C {devices/lab_pin.sym} 2020 1380 0 1 {name=l147 lab=x_xab}
C {devices/lab_pin.sym} 2020 1350 0 1 {name=l148 lab=vss}
T {2-stack nfets 2x} 1930 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1350 0 0 {name=MNXAb2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 1320 0 1 {name=l149 lab=x_xab}
C {devices/lab_pin.sym} 2280 1350 0 0 {name=l150 lab=sn}
C {devices/lab_pin.sym} 2320 1380 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2320 1350 0 1 {name=l152 lab=vss}
T {2-stack nfets 2x} 2230 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1580 0 0 {name=MPXBa1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 180 1580 0 0 {name=l154 lab=polp}
C {devices/lab_pin.sym} 220 1610 0 1 {name=l155 lab=x_xbp}
C {devices/lab_pin.sym} 220 1580 0 1 {name=l156 lab=vdd}
T {XNOR: same gate as XA} 130 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1580 0 0 {name=MPXBa2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 1550 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 480 1580 0 0 {name=l158 lab=sn}
C {devices/lab_pin.sym} 520 1610 0 1 {name=l159 lab=x_xbp}
C {devices/lab_pin.sym} 520 1580 0 1 {name=l160 lab=vdd}
T {2-stack pfets 2x} 430 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1580 0 0 {name=MPXBb1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 1550 0 1 {name=l161 lab=x_xbp}
C {devices/lab_pin.sym} 780 1580 0 0 {name=l162 lab=poln}
C {devices/lab_pin.sym} 820 1610 0 1 {name=l163 lab=yb}
C {devices/lab_pin.sym} 820 1580 0 1 {name=l164 lab=vdd}
T {2-stack pfets 2x} 730 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1580 0 0 {name=MPXBb2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1550 0 1 {name=l165 lab=x_xbp}
C {devices/lab_pin.sym} 1080 1580 0 0 {name=l166 lab=sp}
C {devices/lab_pin.sym} 1120 1610 0 1 {name=l167 lab=yb}
C {devices/lab_pin.sym} 1120 1580 0 1 {name=l168 lab=vdd}
T {2-stack pfets 2x} 1030 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1580 0 0 {name=MNXBa1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 1550 0 1 {name=l169 lab=yb}
C {devices/lab_pin.sym} 1380 1580 0 0 {name=l170 lab=polp}
C {devices/lab_pin.sym} 1420 1610 0 1 {name=l171 lab=x_xba}
C {devices/lab_pin.sym} 1420 1580 0 1 {name=l172 lab=vss}
T {2-stack nfets 2x} 1330 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1580 0 0 {name=MNXBa2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 1550 0 1 {name=l173 lab=x_xba}
C {devices/lab_pin.sym} 1680 1580 0 0 {name=l174 lab=sn}
C {devices/lab_pin.sym} 1720 1610 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1720 1580 0 1 {name=l176 lab=vss}
T {2-stack nfets 2x} 1630 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1580 0 0 {name=MNXBb1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 1550 0 1 {name=l177 lab=yb}
C {devices/lab_pin.sym} 1980 1580 0 0 {name=l178 lab=poln}
C {devices/lab_pin.sym} 2020 1610 0 1 {name=l179 lab=x_xbb}
C {devices/lab_pin.sym} 2020 1580 0 1 {name=l180 lab=vss}
T {2-stack nfets 2x} 1930 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1580 0 0 {name=MNXBb2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 1550 0 1 {name=l181 lab=x_xbb}
C {devices/lab_pin.sym} 2280 1580 0 0 {name=l182 lab=sp}
C {devices/lab_pin.sym} 2320 1610 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2320 1580 0 1 {name=l184 lab=vss}
T {2-stack nfets 2x} 2230 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1810 0 0 {name=MPPA L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 1780 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 180 1810 0 0 {name=l186 lab=ya}
C {devices/lab_pin.sym} 220 1840 0 1 {name=l187 lab=yan}
C {devices/lab_pin.sym} 220 1810 0 1 {name=l188 lab=vdd}
T {predriver} 130 1855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1810 0 0 {name=MNPA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 1780 0 1 {name=l189 lab=yan}
C {devices/lab_pin.sym} 480 1810 0 0 {name=l190 lab=ya}
C {devices/lab_pin.sym} 520 1840 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 520 1810 0 1 {name=l192 lab=vss}
T {p/n 2:1} 430 1855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1810 0 0 {name=MPDA L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 1780 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 780 1810 0 0 {name=l194 lab=yan}
C {devices/lab_pin.sym} 820 1840 0 1 {name=l195 lab=tx_a}
C {devices/lab_pin.sym} 820 1810 0 1 {name=l196 lab=vdd}
T {row driver: 0.56 pF, 0.1% in 30 ns at ss} 730 1855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1810 0 0 {name=MNDA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1780 0 1 {name=l197 lab=tx_a}
C {devices/lab_pin.sym} 1080 1810 0 0 {name=l198 lab=yan}
C {devices/lab_pin.sym} 1120 1840 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1120 1810 0 1 {name=l200 lab=vss}
T {p/n 3:1, faster rise} 1030 1855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1810 0 0 {name=MPPB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 1780 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1380 1810 0 0 {name=l202 lab=yb}
C {devices/lab_pin.sym} 1420 1840 0 1 {name=l203 lab=ybn}
C {devices/lab_pin.sym} 1420 1810 0 1 {name=l204 lab=vdd}
T {predriver, as PA} 1330 1855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1810 0 0 {name=MNPB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 1780 0 1 {name=l205 lab=ybn}
C {devices/lab_pin.sym} 1680 1810 0 0 {name=l206 lab=yb}
C {devices/lab_pin.sym} 1720 1840 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1720 1810 0 1 {name=l208 lab=vss}
T {p/n 2:1} 1630 1855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1810 0 0 {name=MPDB L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 1780 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1980 1810 0 0 {name=l210 lab=ybn}
C {devices/lab_pin.sym} 2020 1840 0 1 {name=l211 lab=tx_b}
C {devices/lab_pin.sym} 2020 1810 0 1 {name=l212 lab=vdd}
T {row driver, as DA} 1930 1855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1810 0 0 {name=MNDB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 1780 0 1 {name=l213 lab=tx_b}
C {devices/lab_pin.sym} 2280 1810 0 0 {name=l214 lab=ybn}
C {devices/lab_pin.sym} 2320 1840 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2320 1810 0 1 {name=l216 lab=vss}
T {p/n 3:1, faster rise} 2230 1855 0 0 0.2 0.2 {}
