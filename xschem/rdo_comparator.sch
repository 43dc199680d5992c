v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=clk}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=trk}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=trkb}
C {devices/opin.sym} -400 150 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MK1p L=0.15 W=0.84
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
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MK1n L=0.15 W=0.42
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
C {devices/lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {clock input: minimum, 2 ns edges in} 60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MK2p L=0.15 W=2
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
C {devices/lab_pin.sym} 320 -570 0 1 {name=l9 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MK2n L=0.15 W=1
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l13 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {clock driver: tail and 4 precharge gates, 1 ns edge} 360 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIP L=1 W=8
nf=2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=inph}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {signal: 8/1, offset sigma 3.3 mV with the latch} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MRN L=1 W=8
nf=2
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l21 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 280 0 0 0 {name=l22 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l23 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {reference: same size as the signal pair} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MIN L=1 W=8
nf=2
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=innh}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {signal: matched to MIP} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MRP L=1 W=8
nf=2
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l29 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l31 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 920 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {reference: matched to MRN} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 250 0 0 {name=MT L=0.15 W=4
nf=2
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
C {devices/lab_pin.sym} 470 220 0 1 {name=l33 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 430 250 0 0 {name=l34 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 470 280 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 250 0 1 {name=l36 sig_type=std_logic lab=vss}
T {tail: decides in 3 ns at ss with 2 mV} 510 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MLA L=0.5 W=3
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
C {devices/lab_pin.sym} 20 -280 0 1 {name=l37 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l38 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l39 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l40 sig_type=std_logic lab=vss}
T {latch n: L 0.5 for matching} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MLB L=0.5 W=3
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
C {devices/lab_pin.sym} 320 -280 0 1 {name=l41 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l42 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l43 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l44 sig_type=std_logic lab=vss}
T {latch n: matched to MLA} 360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MPA L=0.5 W=3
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
C {devices/lab_pin.sym} 620 -220 0 1 {name=l45 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l46 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {latch p: L 0.5 for matching} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=MPB L=0.5 W=3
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
C {devices/lab_pin.sym} 920 -220 0 1 {name=l49 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l50 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {latch p: matched to MPA} 960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MCA L=0.15 W=1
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
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l53 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l54 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {precharge: resets oa well inside clk low} 1260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=MCB L=0.15 W=1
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
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l57 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l58 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {precharge: matched to MCA} 1560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MCXA L=0.15 W=1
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
C {devices/lab_pin.sym} 1220 30 0 1 {name=l61 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l62 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {precharge: xa high, no memory} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MCXB L=0.15 W=1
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
C {devices/lab_pin.sym} 1520 30 0 1 {name=l65 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l66 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {precharge: matched to MCXA} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -650 0 0 {name=MBA1p L=0.15 W=0.84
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
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l69 sig_type=std_logic lab=oab}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l70 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -550 0 0 {name=MBA1n L=0.15 W=0.42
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
C {devices/lab_pin.sym} 1820 -580 0 1 {name=l73 sig_type=std_logic lab=oab}
C {devices/lab_pin.sym} 1780 -550 0 0 {name=l74 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1820 -520 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l76 sig_type=std_logic lab=vss}
T {isolation: equal load on oa and ob in either state} 1860 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -650 0 0 {name=MBB1p L=0.15 W=0.84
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
C {devices/lab_pin.sym} 2120 -620 0 1 {name=l77 sig_type=std_logic lab=obb}
C {devices/lab_pin.sym} 2080 -650 0 0 {name=l78 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2120 -680 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -650 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -550 0 0 {name=MBB1n L=0.15 W=0.42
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
C {devices/lab_pin.sym} 2120 -580 0 1 {name=l81 sig_type=std_logic lab=obb}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=l82 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2120 -520 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -550 0 1 {name=l84 sig_type=std_logic lab=vss}
T {isolation: matched to MBA1} 2160 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -650 0 0 {name=MBA2p L=0.15 W=0.84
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
C {devices/lab_pin.sym} 2420 -620 0 1 {name=l85 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2380 -650 0 0 {name=l86 sig_type=std_logic lab=oab}
C {devices/lab_pin.sym} 2420 -680 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -650 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -550 0 0 {name=MBA2n L=0.15 W=0.42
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
C {devices/lab_pin.sym} 2420 -580 0 1 {name=l89 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2380 -550 0 0 {name=l90 sig_type=std_logic lab=oab}
C {devices/lab_pin.sym} 2420 -520 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -550 0 1 {name=l92 sig_type=std_logic lab=vss}
T {minimum} 2460 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -650 0 0 {name=MBB2p L=0.15 W=0.84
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
C {devices/lab_pin.sym} 2720 -620 0 1 {name=l93 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2680 -650 0 0 {name=l94 sig_type=std_logic lab=obb}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -650 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -550 0 0 {name=MBB2n L=0.15 W=0.42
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
C {devices/lab_pin.sym} 2720 -580 0 1 {name=l97 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2680 -550 0 0 {name=l98 sig_type=std_logic lab=obb}
C {devices/lab_pin.sym} 2720 -520 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -550 0 1 {name=l100 sig_type=std_logic lab=vss}
T {minimum} 2760 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=MSP1 L=0.15 W=0.84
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
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l101 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l102 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {NAND: minimum} 1860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -250 0 0 {name=MSP2 L=0.15 W=0.84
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
C {devices/lab_pin.sym} 2120 -220 0 1 {name=l105 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l106 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {NAND: minimum} 2160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MSN1 L=0.15 W=0.84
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l109 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l110 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l111 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l112 sig_type=std_logic lab=vss}
T {NAND: series pair at twice minimum} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MSN2 L=0.15 W=0.84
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
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l113 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l114 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l116 sig_type=std_logic lab=vss}
T {NAND: series pair at twice minimum} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -250 0 0 {name=MRP1 L=0.15 W=0.84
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
C {devices/lab_pin.sym} 2420 -220 0 1 {name=l117 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l118 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2420 -280 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {NAND: matched to MSP1} 2460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -250 0 0 {name=MRP2 L=0.15 W=0.84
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
C {devices/lab_pin.sym} 2720 -220 0 1 {name=l121 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 2680 -250 0 0 {name=l122 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 2720 -280 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {NAND: minimum} 2760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MRN1 L=0.15 W=0.84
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
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l125 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l126 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l127 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l128 sig_type=std_logic lab=vss}
T {NAND: matched to MSN1} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MRN2 L=0.15 W=0.84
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
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l129 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l130 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l132 sig_type=std_logic lab=vss}
T {NAND: series pair at twice minimum} 2760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MOQp L=0.15 W=2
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
C {devices/lab_pin.sym} 1820 330 0 1 {name=l133 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l134 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MOQn L=0.15 W=1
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
C {devices/lab_pin.sym} 1820 370 0 1 {name=l137 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l138 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l140 sig_type=std_logic lab=vss}
T {output: 15 fF in 1 ns} 1860 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MOQBp L=0.15 W=2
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
C {devices/lab_pin.sym} 2120 330 0 1 {name=l141 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l142 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MOQBn L=0.15 W=1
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
C {devices/lab_pin.sym} 2120 370 0 1 {name=l145 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l146 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l148 sig_type=std_logic lab=vss}
T {output: matched to MOQ} 2160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 -900 0 0 {name=RIP
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -930 0 1 {name=l149 sig_type=std_logic lab=inpt}
C {devices/lab_pin.sym} -300 -870 0 1 {name=l150 sig_type=std_logic lab=inph}
C {devices/lab_pin.sym} -320 -900 0 0 {name=l151 sig_type=std_logic lab=vss}
T {input hold: about 40 k, tau 32 ns with CIP: isolates the integrator from the kickback} -240 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -900 0 0 {name=RIN
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -930 0 1 {name=l152 sig_type=std_logic lab=innt}
C {devices/lab_pin.sym} 300 -870 0 1 {name=l153 sig_type=std_logic lab=innh}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l154 sig_type=std_logic lab=vss}
T {input hold: matched to RIP} 360 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -900 0 0 {name=CIP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -930 0 1 {name=l155 sig_type=std_logic lab=inph}
C {devices/lab_pin.sym} 900 -870 0 1 {name=l156 sig_type=std_logic lab=vss}
T {input hold: 0.8 pF, the ladder tap's 1.6 pF shared by two comparators, so signal and reference gates take the same common-mode kick} 960 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -900 0 0 {name=CIN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -930 0 1 {name=l157 sig_type=std_logic lab=innh}
C {devices/lab_pin.sym} 1500 -870 0 1 {name=l158 sig_type=std_logic lab=vss}
T {input hold: matched to CIP} 1560 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -1200 0 0 {name=MTPn L=0.15 W=1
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
C {devices/lab_pin.sym} -280 -1230 0 1 {name=l159 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -320 -1200 0 0 {name=l160 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} -280 -1170 0 1 {name=l161 sig_type=std_logic lab=inpt}
C {devices/lab_pin.sym} -280 -1200 0 1 {name=l162 sig_type=std_logic lab=vss}
T {track switch: open in phi2, so the hold capacitor draws no current while the lines are on the summing nodes; lvt, passes mid-rail at 1.62 V} -360 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1200 0 0 {name=MTPp L=0.35 W=2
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
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l163 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l164 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 320 -1230 0 1 {name=l165 sig_type=std_logic lab=inpt}
C {devices/lab_pin.sym} 320 -1200 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {track switch: PMOS half} 240 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -1200 0 0 {name=MTNn L=0.15 W=1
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
C {devices/lab_pin.sym} 920 -1230 0 1 {name=l167 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l168 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 920 -1170 0 1 {name=l169 sig_type=std_logic lab=innt}
C {devices/lab_pin.sym} 920 -1200 0 1 {name=l170 sig_type=std_logic lab=vss}
T {track switch: matched to MTPn} 840 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1200 0 0 {name=MTNp L=0.35 W=2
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
C {devices/lab_pin.sym} 1520 -1170 0 1 {name=l171 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=l172 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1520 -1230 0 1 {name=l173 sig_type=std_logic lab=innt}
C {devices/lab_pin.sym} 1520 -1200 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {track switch: matched to MTPp} 1440 -1150 0 0 0.2 0.2 {}
