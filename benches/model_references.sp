* Ladder taps and both comparators' offsets against them, for the behavioural model
* The caller exports ROOT, SIGNOFF_HEADER and SIGNOFF_NETLIST.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vss vss 0 0
vpv pvdd 0 {vdd}

* Tap select pins, one at a time from the control section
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
rsel1 s1 tsel1 1k
rsel2 s2 tsel2 1k
rsel3 s3 tsel3 1k
rsel4 s4 tsel4 1k
rsel5 s5 tsel5 1k
rsel6 s6 tsel6 1k
rsel7 s7 tsel7 1k
rsel8 s8 tsel8 1k
rsel9 s9 tsel9 1k
rsel10 s10 tsel10 1k
rsel11 s11 tsel11 1k
rsel12 s12 tsel12 1k
rsel13 s13 tsel13 1k
rsel14 s14 tsel14 1k
rsel15 s15 tsel15 1k
rsel16 s16 tsel16 1k
xladder tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12
+ tsel13 tsel14 tsel15 tsel16 pd vcm thp thn vinjl vinjh vdd vss rdo_ladder
rpd vss pd 1k

* Comparators on the ladder's thresholds, each with its own static input pair through 1 kOhm. H
* sees vd and L sees -vd, as in the channel.
vhp hp 0 dc {vdd / 2}
vhn hn 0 dc {vdd / 2}
vlp lp 0 dc {vdd / 2}
vln ln 0 dc {vdd / 2}
rhp hp inhp 1k
rhn hn inhn 1k
rlp lp inlp 1k
rln ln inln 1k

* One decision a run. The operating point has the inputs tracked already, so the track switches
* open at 5 ns and the clock rises at 10 ns.
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 100n 1u)
vtrk trk_src 0 pulse({vdd} 0 5n 2n 2n 105n 1u)
vtrkb trkb_src 0 pulse(0 {vdd} 5n 2n 2n 105n 1u)
rclk clk_src cmpclk 1k
rtrk trk_src trk 1k
rtrkb trkb_src trkb 1k
xcmph inhp inhn thp thn cmpclk trk trkb qh qhb vdd vss rdo_comparator
xcmpl inlp inln thp thn cmpclk trk trkb ql qlb vdd vss rdo_comparator

.include $ROOT/benches/model_references_measure.inc
.end
