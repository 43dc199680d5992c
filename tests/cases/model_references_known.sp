* Known answer for the references measurement: behavioural sources stand in for the ladder and
* the comparators. Tap N selects thp - thn = 2 N VDD / 300 about VCM = 0.9 V, the injection
* levels are 65 units apart, and comparator H trips offset_h above the threshold, L offset_l.

.param vdd=1.8 offset_h=3m offset_l=-2m

vpv pvdd 0 {vdd}
vsup vdd 0 {vdd}
vsel1 s1 0 dc 0
vsel2 s2 0 dc 0
vsel3 s3 0 dc 0
vsel4 s4 0 dc 0
vsel5 s5 0 dc 0
vsel6 s6 0 dc 0
vsel7 s7 0 dc 0
vsel8 s8 0 dc {vdd}
vsel9 s9 0 dc 0
vsel10 s10 0 dc 0
vsel11 s11 0 dc 0
vsel12 s12 0 dc 0
vsel13 s13 0 dc 0
vsel14 s14 0 dc 0
vsel15 s15 0 dc 0
vsel16 s16 0 dc 0
.func on(x) {x > 0.9 ? 1 : 0}
bsum units 0 v = on(v(s1)) + 2 * on(v(s2)) + 3 * on(v(s3)) + 4 * on(v(s4)) + 5 * on(v(s5))
+ + 6 * on(v(s6)) + 7 * on(v(s7)) + 8 * on(v(s8)) + 9 * on(v(s9)) + 10 * on(v(s10))
+ + 11 * on(v(s11)) + 12 * on(v(s12)) + 13 * on(v(s13)) + 14 * on(v(s14)) + 15 * on(v(s15))
+ + 16 * on(v(s16))
vvcm vcm 0 0.9
bthp thp 0 v = 0.9 + v(units) * 1.8 / 300
bthn thn 0 v = 0.9 - v(units) * 1.8 / 300
vinjh vinjh 0 {0.9 + 33 * 1.8 / 300}
vinjl vinjl 0 {0.9 - 32 * 1.8 / 300}

vhp inhp 0 dc 0.9
vhn inhn 0 dc 0.9
vlp inlp 0 dc 0.9
vln inln 0 dc 0.9
bqh qh 0 v = (v(inhp) - v(inhn) > v(thp) - v(thn) + {offset_h}) ? 1.8 : 0
bql ql 0 v = (v(inlp) - v(inln) > v(thp) - v(thn) + {offset_l}) ? 1.8 : 0

.include ../../benches/model_references_measure.inc
.end
