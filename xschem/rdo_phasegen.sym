v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -10 120 -10 {}
L 4 -120 270 120 270 {}
L 4 -120 -10 -120 270 {}
L 4 120 -10 120 270 {}
B 5 -142.5 7.5 -137.5 12.5 {name=clk dir=in}
L 4 -140 10 -120 10 {}
T {clk} -115 3 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=pd dir=in}
L 4 -140 30 -120 30 {}
T {pd} -115 23 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=int_en dir=in}
L 4 -140 50 -120 50 {}
T {int_en} -115 43 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=rst_en dir=in}
L 4 -140 70 -120 70 {}
T {rst_en} -115 63 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=dec_en dir=in}
L 4 -140 90 -120 90 {}
T {dec_en} -115 83 0 0 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=p1 dir=out}
L 4 120 10 140 10 {}
T {p1} 115 3 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=p1b dir=out}
L 4 120 30 140 30 {}
T {p1b} 115 23 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=p2 dir=out}
L 4 120 50 140 50 {}
T {p2} 115 43 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=p2b dir=out}
L 4 120 70 140 70 {}
T {p2b} 115 63 0 1 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=c1 dir=out}
L 4 120 90 140 90 {}
T {c1} 115 83 0 1 0.2 0.2 {}
B 5 137.5 107.5 142.5 112.5 {name=c1b dir=out}
L 4 120 110 140 110 {}
T {c1b} 115 103 0 1 0.2 0.2 {}
B 5 137.5 127.5 142.5 132.5 {name=c2 dir=out}
L 4 120 130 140 130 {}
T {c2} 115 123 0 1 0.2 0.2 {}
B 5 137.5 147.5 142.5 152.5 {name=c2b dir=out}
L 4 120 150 140 150 {}
T {c2b} 115 143 0 1 0.2 0.2 {}
B 5 137.5 167.5 142.5 172.5 {name=rst dir=out}
L 4 120 170 140 170 {}
T {rst} 115 163 0 1 0.2 0.2 {}
B 5 137.5 187.5 142.5 192.5 {name=rstb dir=out}
L 4 120 190 140 190 {}
T {rstb} 115 183 0 1 0.2 0.2 {}
B 5 137.5 207.5 142.5 212.5 {name=cmpclk dir=out}
L 4 120 210 140 210 {}
T {cmpclk} 115 203 0 1 0.2 0.2 {}
B 5 137.5 227.5 142.5 232.5 {name=vdd dir=inout}
L 4 120 230 140 230 {}
T {vdd} 115 223 0 1 0.2 0.2 {}
B 5 137.5 247.5 142.5 252.5 {name=vss dir=inout}
L 4 120 250 140 250 {}
T {vss} 115 243 0 1 0.2 0.2 {}
T {@symname} -120 280 0 0 0.25 0.25 {}
T {@name} -120 -35 0 0 0.25 0.25 {}
