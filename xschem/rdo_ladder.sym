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
L 4 -100 340 100 340 {}
L 4 -100 -20 -100 340 {}
L 4 100 -20 100 340 {}
T {@symname} -60 345 0 0 0.3 0.3 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=tsel1 dir=in}
L 7 -120 0 -100 0 {}
T {tsel1} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=tsel2 dir=in}
L 7 -120 20 -100 20 {}
T {tsel2} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=tsel3 dir=in}
L 7 -120 40 -100 40 {}
T {tsel3} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=tsel4 dir=in}
L 7 -120 60 -100 60 {}
T {tsel4} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=tsel5 dir=in}
L 7 -120 80 -100 80 {}
T {tsel5} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=tsel6 dir=in}
L 7 -120 100 -100 100 {}
T {tsel6} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=tsel7 dir=in}
L 7 -120 120 -100 120 {}
T {tsel7} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=tsel8 dir=in}
L 7 -120 140 -100 140 {}
T {tsel8} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=tsel9 dir=in}
L 7 -120 160 -100 160 {}
T {tsel9} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=tsel10 dir=in}
L 7 -120 180 -100 180 {}
T {tsel10} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=tsel11 dir=in}
L 7 -120 200 -100 200 {}
T {tsel11} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=tsel12 dir=in}
L 7 -120 220 -100 220 {}
T {tsel12} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=tsel13 dir=in}
L 7 -120 240 -100 240 {}
T {tsel13} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=tsel14 dir=in}
L 7 -120 260 -100 260 {}
T {tsel14} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=tsel15 dir=in}
L 7 -120 280 -100 280 {}
T {tsel15} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=tsel16 dir=in}
L 7 -120 300 -100 300 {}
T {tsel16} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=pd dir=in}
L 7 -120 320 -100 320 {}
T {pd} -95 314 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vcm dir=out}
L 7 100 0 120 0 {}
T {vcm} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=thp dir=out}
L 7 100 20 120 20 {}
T {thp} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=thn dir=out}
L 7 100 40 120 40 {}
T {thn} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vinjl dir=out}
L 7 100 60 120 60 {}
T {vinjl} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vinjh dir=out}
L 7 100 80 120 80 {}
T {vinjh} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vdd dir=inout}
L 7 100 100 120 100 {}
T {vdd} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=vss dir=inout}
L 7 100 120 120 120 {}
T {vss} 95 114 0 1 0.2 0.2 {}
