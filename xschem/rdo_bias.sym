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
L 4 -100 90 100 90 {}
L 4 -100 -10 -100 90 {}
L 4 100 -10 100 90 {}
B 5 -122.5 7.5 -117.5 12.5 {name=pd dir=in}
L 4 -120 10 -100 10 {}
T {pd} -95 3 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=ibo dir=out}
L 4 100 10 120 10 {}
T {ibo} 95 3 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=ibi dir=out}
L 4 100 30 120 30 {}
T {ibi} 95 23 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=vdd dir=inout}
L 4 100 50 120 50 {}
T {vdd} 95 43 0 1 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=vss dir=inout}
L 4 100 70 120 70 {}
T {vss} 95 63 0 1 0.2 0.2 {}
T {@symname} -100 100 0 0 0.25 0.25 {}
T {@name} -100 -35 0 0 0.25 0.25 {}
