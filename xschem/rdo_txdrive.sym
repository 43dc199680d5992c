v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 110 100 110 {}
L 4 -100 -10 -100 110 {}
L 4 100 -10 100 110 {}
B 5 -122.5 7.5 -117.5 12.5 {name=p2 dir=in}
L 4 -120 10 -100 10 {}
T {p2} -95 3 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=p1 dir=in}
L 4 -120 30 -100 30 {}
T {p1} -95 23 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=pol dir=in}
L 4 -120 50 -100 50 {}
T {pol} -95 43 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=txen dir=in}
L 4 -120 70 -100 70 {}
T {txen} -95 63 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=tx_a dir=out}
L 4 100 10 120 10 {}
T {tx_a} 95 3 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=tx_b dir=out}
L 4 100 30 120 30 {}
T {tx_b} 95 23 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=vdd dir=inout}
L 4 100 70 120 70 {}
T {vdd} 95 63 0 1 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=vss dir=inout}
L 4 100 90 120 90 {}
T {vss} 95 83 0 1 0.2 0.2 {}
T {@symname} -100 120 0 0 0.25 0.25 {}
T {@name} -100 -35 0 0 0.25 0.25 {}
