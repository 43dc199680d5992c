v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=rx}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=rxd}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=tx_a}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=tx_b}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=inj_rx}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=inj_rxd}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=vinjl}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=vinjh}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTAp L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=txan}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tx_a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MTAn L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=txan}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=tx_a}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sense inverters: minimum, 1.6 fF on each 0.5 pF row} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MTBp L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=txbn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=tx_b}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MTBn L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 sig_type=std_logic lab=txbn}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=tx_b}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MTCp L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 sig_type=std_logic lab=txbp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=txbn}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MTCn L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l21 sig_type=std_logic lab=txbp}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 sig_type=std_logic lab=txbn}
C {devices/lab_pin.sym} 620 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {restores tx_b's sense: minimum} 660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MIAp L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=injab}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=inj_rx}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MIAn L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 70 0 1 {name=l29 sig_type=std_logic lab=injab}
C {devices/lab_pin.sym} 880 100 0 0 {name=l30 sig_type=std_logic lab=inj_rx}
C {devices/lab_pin.sym} 920 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {input buffers: minimum, logic only} 960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MIBp L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l33 sig_type=std_logic lab=injbb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=inj_rxd}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MIBn L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l37 sig_type=std_logic lab=injbb}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l38 sig_type=std_logic lab=inj_rxd}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MNaP1 L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 530 0 1 {name=l41 sig_type=std_logic lab=nora}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 sig_type=std_logic lab=txan}
C {devices/lab_pin.sym} 20 470 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {NOR: minimum} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MNaP2 L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 530 0 1 {name=l45 sig_type=std_logic lab=stepa}
C {devices/lab_pin.sym} 280 500 0 0 {name=l46 sig_type=std_logic lab=injab}
C {devices/lab_pin.sym} 320 470 0 1 {name=l47 sig_type=std_logic lab=nora}
C {devices/lab_pin.sym} 320 500 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNaN1 L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 1 {name=l49 sig_type=std_logic lab=stepa}
C {devices/lab_pin.sym} 580 500 0 0 {name=l50 sig_type=std_logic lab=txan}
C {devices/lab_pin.sym} 620 530 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNaN2 L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 0 1 {name=l53 sig_type=std_logic lab=stepa}
C {devices/lab_pin.sym} 880 500 0 0 {name=l54 sig_type=std_logic lab=injab}
C {devices/lab_pin.sym} 920 530 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MDa1p L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l81 sig_type=std_logic lab=selba}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l82 sig_type=std_logic lab=stepa}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {plate switch drivers: minimum} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MDa1n L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l85 sig_type=std_logic lab=selba}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=stepa}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MDa2p L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l89 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l90 sig_type=std_logic lab=selba}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MDa2n L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l93 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l94 sig_type=std_logic lab=selba}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MHaN L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=platea}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=vinjh}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {plate switches: minimum, plate settles in 1 ns} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MHaP L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l101 sig_type=std_logic lab=platea}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l102 sig_type=std_logic lab=selba}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l103 sig_type=std_logic lab=vinjh}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MLaN L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l105 sig_type=std_logic lab=platea}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l106 sig_type=std_logic lab=selba}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l107 sig_type=std_logic lab=vinjl}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MLaP L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l109 sig_type=std_logic lab=platea}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l110 sig_type=std_logic lab=sela}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l111 sig_type=std_logic lab=vinjl}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1200 0 0 {name=CA model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l113 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l114 sig_type=std_logic lab=platea}
T {Cinj: kit minimum, 9.2 fF; a step of 65 of the ladder's 300 units, 0.217 VDD, gives 2 fF VDD} 1360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MNbP1 L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l115 sig_type=std_logic lab=norb}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l116 sig_type=std_logic lab=txbp}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {NOR: minimum} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MNbP2 L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l119 sig_type=std_logic lab=stepb}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l120 sig_type=std_logic lab=injbb}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l121 sig_type=std_logic lab=norb}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MNbN1 L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l123 sig_type=std_logic lab=stepb}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l124 sig_type=std_logic lab=txbp}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MNbN2 L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l127 sig_type=std_logic lab=stepb}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l128 sig_type=std_logic lab=injbb}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MDb1p L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l155 sig_type=std_logic lab=selbb}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l156 sig_type=std_logic lab=stepb}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {plate switch drivers: minimum} 1260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=MDb1n L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l159 sig_type=std_logic lab=selbb}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l160 sig_type=std_logic lab=stepb}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=MDb2p L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l163 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l164 sig_type=std_logic lab=selbb}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1900 0 0 {name=MDb2n L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1870 0 1 {name=l167 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l168 sig_type=std_logic lab=selbb}
C {devices/lab_pin.sym} 1520 1930 0 1 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1900 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MHbN L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l171 sig_type=std_logic lab=plateb}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l172 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l173 sig_type=std_logic lab=vinjh}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=MHbP L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l175 sig_type=std_logic lab=plateb}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l176 sig_type=std_logic lab=selbb}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l177 sig_type=std_logic lab=vinjh}
C {devices/lab_pin.sym} 320 2200 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MLbN L=0.15 W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l179 sig_type=std_logic lab=plateb}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l180 sig_type=std_logic lab=selbb}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l181 sig_type=std_logic lab=vinjl}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2200 0 0 {name=MLbP L=0.15 W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l183 sig_type=std_logic lab=plateb}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l184 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l185 sig_type=std_logic lab=vinjl}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2200 0 0 {name=CB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2170 0 1 {name=l187 sig_type=std_logic lab=rxd}
C {devices/lab_pin.sym} 1300 2230 0 1 {name=l188 sig_type=std_logic lab=plateb}
T {Cinj: matched to CA} 1360 2240 0 0 0.2 0.2 {}
