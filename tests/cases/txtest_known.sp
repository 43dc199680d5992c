* Known answer for the txtest measurement: sources stand in for the clock, the ladder's injection levels and the plates
* vinjh - vinjl is vinj. Plate A steps by a1 and a2 at the clock's rising edges at 2.5 and 4.5 us,
* plate B by b1 and b2 at 6.5 and 8.5 us, each 5 ns after the edge and back 255 ns after it.
* The other plate moves by still at the same edges. A step lands late_ns after the edge instead,
* and the run ends at tstop.

.param vdd=1.8 vinj=0.4 a1=0.36 a2=-0.4 b1=0.44 b2=-0.34 still=0.02 late_ns=5 tstop=9.3u

vpv pvdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.999u 2n 2n 248n 500n)
vvh vinjh 0 {0.7 + vinj}
vvl vinjl 0 0.7

.param t1={late_ns * 1n} t2={late_ns * 1n + 1n} t3=255n t4=256n

.subckt stand_in_inject
va platea 0 pwl(0 0.7
+ {2.5u + t1} 0.7 {2.5u + t2} {0.7 + a1} {2.5u + t3} {0.7 + a1} {2.5u + t4} 0.7
+ {4.5u + t1} 0.7 {4.5u + t2} {0.7 + a2} {4.5u + t3} {0.7 + a2} {4.5u + t4} 0.7
+ {6.5u + t1} 0.7 {6.5u + t2} {0.7 + still} {6.5u + t3} {0.7 + still} {6.5u + t4} 0.7
+ {8.5u + t1} 0.7 {8.5u + t2} {0.7 - still} {8.5u + t3} {0.7 - still} {8.5u + t4} 0.7)
vb plateb 0 pwl(0 0.7
+ {2.5u + t1} 0.7 {2.5u + t2} {0.7 - still} {2.5u + t3} {0.7 - still} {2.5u + t4} 0.7
+ {4.5u + t1} 0.7 {4.5u + t2} {0.7 + still / 2} {4.5u + t3} {0.7 + still / 2} {4.5u + t4} 0.7
+ {6.5u + t1} 0.7 {6.5u + t2} {0.7 + b1} {6.5u + t3} {0.7 + b1} {6.5u + t4} 0.7
+ {8.5u + t1} 0.7 {8.5u + t2} {0.7 + b2} {8.5u + t3} {0.7 + b2} {8.5u + t4} 0.7)
.ends

xinject stand_in_inject
.tran 1n {tstop} 0 5n

.include ../../benches/txtest_measure.inc
.end
