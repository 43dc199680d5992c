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
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=sump dir=in}
L 7 -120 0 -100 0 {}
T {sump} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=sumn dir=in}
L 7 -120 20 -100 20 {}
T {sumn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vcm dir=in}
L 7 -120 40 -100 40 {}
T {vcm} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ibi dir=inout}
L 7 100 0 120 0 {}
T {ibi} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=rst dir=in}
L 7 -120 60 -100 60 {}
T {rst} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=rstb dir=in}
L 7 -120 80 -100 80 {}
T {rstb} -95 74 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
L 7 100 20 120 20 {}
T {vdd} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 7 100 40 120 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
