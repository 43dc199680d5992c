v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
T {@symname} -60 145 0 0 0.3 0.3 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
L 7 -120 0 -100 0 {}
T {inp} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 7 -120 20 -100 20 {}
T {inn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=refp dir=in}
L 7 -120 40 -100 40 {}
T {refp} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=refn dir=in}
L 7 -120 60 -100 60 {}
T {refn} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=clk dir=in}
L 7 -120 80 -100 80 {}
T {clk} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=trk dir=in}
L 7 -120 100 -100 100 {}
T {trk} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=trkb dir=in}
L 7 -120 120 -100 120 {}
T {trkb} -95 114 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=q dir=out}
L 7 100 0 120 0 {}
T {q} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=qb dir=out}
L 7 100 20 120 20 {}
T {qb} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 7 100 40 120 40 {}
T {vdd} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 7 100 60 120 60 {}
T {vss} 95 54 0 1 0.2 0.2 {}
