v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=line}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=sum}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=p1}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=p1b}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=p2}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=p2b}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MHOLDn L=0.15 W=1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=line}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {hold: 4 kOhm at ss, lvt for mid-rail} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MHOLDp L=0.35 W=2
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
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=line}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS half: lvt minimum L} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=MINTn L=0.15 W=1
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
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=line}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {integrate: 4 kOhm at ss, lvt for mid-rail} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MINTp L=0.35 W=2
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
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 sig_type=std_logic lab=line}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS half: lvt minimum L} 900 50 0 0 0.2 0.2 {}
