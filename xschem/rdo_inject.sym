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
B 5 117.5 -2.5 122.5 2.5 {name=rx dir=inout}
L 7 100 0 120 0 {}
T {rx} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=rxd dir=inout}
L 7 100 20 120 20 {}
T {rxd} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=tx_a dir=in}
L 7 -120 0 -100 0 {}
T {tx_a} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=tx_b dir=in}
L 7 -120 20 -100 20 {}
T {tx_b} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inj_rx dir=in}
L 7 -120 40 -100 40 {}
T {inj_rx} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=inj_rxd dir=in}
L 7 -120 60 -100 60 {}
T {inj_rxd} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vinjl dir=in}
L 7 -120 80 -100 80 {}
T {vinjl} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vinjh dir=in}
L 7 -120 100 -100 100 {}
T {vinjh} -95 94 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 7 100 40 120 40 {}
T {vdd} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 7 100 60 120 60 {}
T {vss} 95 54 0 1 0.2 0.2 {}
