v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=tsel1}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=tsel2}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=tsel3}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=tsel4}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=tsel5}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=tsel6}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=tsel7}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=tsel8}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=tsel9}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=tsel10}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=tsel11}
C {devices/ipin.sym} -400 330 0 0 {name=p12 lab=tsel12}
C {devices/ipin.sym} -400 360 0 0 {name=p13 lab=tsel13}
C {devices/ipin.sym} -400 390 0 0 {name=p14 lab=tsel14}
C {devices/ipin.sym} -400 420 0 0 {name=p15 lab=tsel15}
C {devices/ipin.sym} -400 450 0 0 {name=p16 lab=tsel16}
C {devices/ipin.sym} -400 465 0 0 {name=p24 lab=pd}
C {devices/opin.sym} -400 480 0 0 {name=p17 lab=vcm}
C {devices/opin.sym} -400 510 0 0 {name=p18 lab=thp}
C {devices/opin.sym} -400 540 0 0 {name=p19 lab=thn}
C {devices/opin.sym} -400 570 0 0 {name=p20 lab=vinjl}
C {devices/opin.sym} -400 600 0 0 {name=p21 lab=vinjh}
C {devices/iopin.sym} -400 630 0 0 {name=p22 lab=vdd}
C {devices/iopin.sym} -400 660 0 0 {name=p23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=R[300:1]
W=4
L=1.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l1 sig_type=std_logic lab=vdd,t[299:184],vinjh,t[182:151],vcm,t[149:119],vinjl,t[117:1]}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l2 sig_type=std_logic lab=t[299:184],vinjh,t[182:151],vcm,t[149:119],vinjl,t[117:1],sbot}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l3 sig_type=std_logic lab=vss}
T {string: 300 units of 4/1.1, about 185 ohm each, 55 k (33 uA): VCM sees 14 kOhm, so the reset-time load and each clock's line charge move it a quarter as far as at 221 k, which the summing nodes and both loops' stored references took from it; vinjl, vcm and vinjh are taps 118, 150 and 183} 60 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MBAp[16:1] L=0.15 W=0.84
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
C {devices/lab_pin.sym} 20 3030 0 1 {name=l4 sig_type=std_logic lab=selb[16:1]}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l5 sig_type=std_logic lab=tsel16,tsel15,tsel14,tsel13,tsel12,tsel11,tsel10,tsel9,tsel8,tsel7,tsel6,tsel5,tsel4,tsel3,tsel2,tsel1}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {select buffers: minimum inverters, p/n 2:1} -60 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3000 0 0 {name=MBAn[16:1] L=0.15 W=0.42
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
C {devices/lab_pin.sym} 320 2970 0 1 {name=l8 sig_type=std_logic lab=selb[16:1]}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l9 sig_type=std_logic lab=tsel16,tsel15,tsel14,tsel13,tsel12,tsel11,tsel10,tsel9,tsel8,tsel7,tsel6,tsel5,tsel4,tsel3,tsel2,tsel1}
C {devices/lab_pin.sym} 320 3030 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 3000 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 3000 0 0 {name=MBBp[16:1] L=0.15 W=0.84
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
C {devices/lab_pin.sym} 620 3030 0 1 {name=l12 sig_type=std_logic lab=sel[16:1]}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l13 sig_type=std_logic lab=selb[16:1]}
C {devices/lab_pin.sym} 620 2970 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3000 0 0 {name=MBBn[16:1] L=0.15 W=0.42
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
C {devices/lab_pin.sym} 920 2970 0 1 {name=l16 sig_type=std_logic lab=sel[16:1]}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l17 sig_type=std_logic lab=selb[16:1]}
C {devices/lab_pin.sym} 920 3030 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 3000 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3700 0 0 {name=MUN[16:1] L=0.15 W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3670 0 1 {name=l20 sig_type=std_logic lab=t[166:151]}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l21 sig_type=std_logic lab=sel[16:1]}
C {devices/lab_pin.sym} 20 3730 0 1 {name=l22 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 20 3700 0 1 {name=l23 sig_type=std_logic lab=vss}
T {upper mux: tap 150 + N onto thp, lvt TGs} -60 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3700 0 0 {name=MUP[16:1] L=0.35 W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 3730 0 1 {name=l24 sig_type=std_logic lab=t[166:151]}
C {devices/lab_pin.sym} 280 3700 0 0 {name=l25 sig_type=std_logic lab=selb[16:1]}
C {devices/lab_pin.sym} 320 3670 0 1 {name=l26 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 320 3700 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3700 0 0 {name=MDN[16:1] L=0.15 W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 3670 0 1 {name=l28 sig_type=std_logic lab=t[134:149]}
C {devices/lab_pin.sym} 580 3700 0 0 {name=l29 sig_type=std_logic lab=sel[16:1]}
C {devices/lab_pin.sym} 620 3730 0 1 {name=l30 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 620 3700 0 1 {name=l31 sig_type=std_logic lab=vss}
T {lower mux: tap 150 - N onto thn} 540 3750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3700 0 0 {name=MDP[16:1] L=0.35 W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 3730 0 1 {name=l32 sig_type=std_logic lab=t[134:149]}
C {devices/lab_pin.sym} 880 3700 0 0 {name=l33 sig_type=std_logic lab=selb[16:1]}
C {devices/lab_pin.sym} 920 3670 0 1 {name=l34 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 920 3700 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5000 0 0 {name=CV1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4970 0 1 {name=l36 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 5030 0 1 {name=l37 sig_type=std_logic lab=vss}
T {vcm: 2.4 pF, hold charge of a few fC moves it 2 mV, back in 33 ns} 60 5040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 5000 0 0 {name=CV2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 4970 0 1 {name=l38 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 300 5030 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 5000 0 0 {name=CV3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 4970 0 1 {name=l40 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 600 5030 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 5000 0 0 {name=CTP1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 4970 0 1 {name=l42 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 900 5030 0 1 {name=l43 sig_type=std_logic lab=vss}
T {thp: 1.6 pF, two comparators' gates: 0.8 pF a gate, as each comparator's input hold, so both take the same kick} 960 5040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 5000 0 0 {name=CTP2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 4970 0 1 {name=l44 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 1200 5030 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 5000 0 0 {name=CTN1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 4970 0 1 {name=l46 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1500 5030 0 1 {name=l47 sig_type=std_logic lab=vss}
T {thn: matched to thp} 1560 5040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 5000 0 0 {name=CTN2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 4970 0 1 {name=l48 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1800 5030 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 5000 0 0 {name=CIL1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 4970 0 1 {name=l50 sig_type=std_logic lab=vinjl}
C {devices/lab_pin.sym} 2100 5030 0 1 {name=l51 sig_type=std_logic lab=vss}
T {vinjl: 0.8 pF, 5 fC a step settles 200 ns before sampling} 2160 5040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 5000 0 0 {name=CIH1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 4970 0 1 {name=l52 sig_type=std_logic lab=vinjh}
C {devices/lab_pin.sym} 2400 5030 0 1 {name=l53 sig_type=std_logic lab=vss}
T {vinjh: matched to vinjl} 2460 5040 0 0 0.2 0.2 {}
T {Power-down} -60 5600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5700 0 0 {name=MPPD L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 5670 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} -20 5700 0 0 {name=l55 lab=pd}
C {devices/lab_pin.sym} 20 5730 0 1 {name=l56 lab=pdb}
C {devices/lab_pin.sym} 20 5700 0 1 {name=l57 lab=vdd}
T {pd inverter: minimum, MSW's gate only switches with pd} -70 5745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 5700 0 0 {name=MNPD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 5670 0 1 {name=l58 lab=pdb}
C {devices/lab_pin.sym} 280 5700 0 0 {name=l59 lab=pd}
C {devices/lab_pin.sym} 320 5730 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 320 5700 0 1 {name=l61 lab=vss}
T {p/n 2:1} 230 5745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 5700 0 0 {name=MSW L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 5670 0 1 {name=l62 lab=sbot}
C {devices/lab_pin.sym} 580 5700 0 0 {name=l63 lab=pdb}
C {devices/lab_pin.sym} 620 5730 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 620 5700 0 1 {name=l65 lab=vss}
T {string switch, off in pd: 8 x 5/0.15, about 20 Ohm against 55 k, so VCM rises 0.35 mV and thp - thn shrinks 0.04% at tt} 530 5745 0 0 0.2 0.2 {}
