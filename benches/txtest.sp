* Self-test's injection step through the TX drivers: phase generator, TX driver, ladder and injection cell
* The rows are the array model's, with no finger. The RX and dummy lines are held at the ladder's
* VCM through kit transmission gates, as the integrator's reset switches hold them.

.param cp=121f cd=121f ctx=0.5p base_ff=0
.param c_a={max(base_ff * 1f, 1a)}
.param c_b={max(base_ff * 1f, 1a)}

* Wire loads of rdo_analog
.include $ROOT/spice/rdo_channel.spice

* Supply: 1 us ramp behind 1 Ohm
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vss vss 0 0

* Clock: rising edges at 1 us + k * 0.5 us, falling edges 0.25 us later
vclk clk_src 0 pulse(0 {vdd} 0.999u 2n 2n 248n 500n)
rclk clk_src clk 1k

* Enables, 3 ns after the falling edges as the sequencer sets them: two double reads, each read a
* reset clock, two integrating clocks and a decision clock. inj_rx alone is set for the first
* double read, inj_rxd alone for the second.
vrst rst_src 0 pwl(0 {vdd} 1.753u {vdd} 1.755u 0
+ 3.253u 0 3.255u {vdd} 3.753u {vdd} 3.755u 0
+ 5.253u 0 5.255u {vdd} 5.753u {vdd} 5.755u 0
+ 7.253u 0 7.255u {vdd} 7.753u {vdd} 7.755u 0)
vint int_src 0 pwl(0 0 1.753u 0 1.755u {vdd} 2.753u {vdd} 2.755u 0
+ 3.753u 0 3.755u {vdd} 4.753u {vdd} 4.755u 0
+ 5.753u 0 5.755u {vdd} 6.753u {vdd} 6.755u 0
+ 7.753u 0 7.755u {vdd} 8.753u {vdd} 8.755u 0)
vdec dec_src 0 pwl(0 0 2.753u 0 2.755u {vdd} 3.253u {vdd} 3.255u 0
+ 4.753u 0 4.755u {vdd} 5.253u {vdd} 5.255u 0
+ 6.753u 0 6.755u {vdd} 7.253u {vdd} 7.255u 0
+ 8.753u 0 8.755u {vdd} 9.253u {vdd} 9.255u 0)
vpol pol_src 0 pwl(0 0 3.253u 0 3.255u {vdd} 5.253u {vdd} 5.255u 0 7.253u 0 7.255u {vdd})
vinja inja_src 0 pwl(0 {vdd} 5.253u {vdd} 5.255u 0)
vinjb injb_src 0 pwl(0 0 5.253u 0 5.255u {vdd})
rrst rst_src rst_en 1k
rint int_src int_en 1k
rdec dec_src dec_en 1k
rpol pol_src pol 1k
rinja inja_src inj_rx 1k
rinjb injb_src inj_rxd 1k
vhi hi 0 {vdd}
vlo lo 0 0
rtxen hi tx_en 1k
rsel8 hi tsel8 1k
rsel_off lo tsel_off 1k
rpd lo pd 1k

* Blocks
xphase clk pd int_en rst_en dec_en p1 p1b p2 p2b c1 c1b c2 c2b rst rstb cmpclk vdd vss rdo_phasegen
xtx p2 p1 pol tx_en tx_a tx_b vdd vss rdo_txdrive
xinject rx rxd tx_a tx_b inj_rx inj_rxd vinjl vinjh vdd vss rdo_inject
xladder tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel8
+ tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off tsel_off
+ pd vcm thp thn vinjl vinjh vdd vss rdo_ladder

* Phase loads: the core's switch gates and 25 fF of wire, twice that on rst and rstb (the core
* bench's estimates), and the comparators' clock
cph_p1 p1 vss 50f
cph_p1b p1b vss 50f
cph_p2 p2 vss 50f
cph_p2b p2b vss 50f
cph_c1 c1 vss 50f
cph_c1b c1b vss 50f
cph_c2 c2 vss 50f
cph_c2b c2b vss 50f
cph_rst rst vss 100f
cph_rstb rstb vss 100f
cph_cmpclk cmpclk vss 50f

* Wire loads, as rdo_analog has them
cw_tx_a tx_a vss {cw_txdrive}
cw_tx_b tx_b vss {cw_txdrive}
cw_rx rx vss {cw_inject}
cw_rxd rxd vss {cw_inject}
cw_vcm vcm vss {cw_ladder}
cw_thp thp vss {cw_ladder}
cw_thn thn vss {cw_ladder}
cw_vinjl vinjl vss {cw_ladder}
cw_vinjh vinjh vss {cw_ladder}
cw_pol pol vss {cw_logic}
cw_tx_en tx_en vss {cw_logic}
cw_inj_rx inj_rx vss {cw_logic}
cw_inj_rxd inj_rxd vss {cw_logic}

* Array model
.include $ROOT/benches/array_model.inc

* Lines held at VCM: kit transmission gates, always on
xhrn rx vdd vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhrp rx vss vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdn rxd vdd vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdp rxd vss vcm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vpv pvdd 0 {vdd}
.tran 1n 9.3u 0 5n

.include $ROOT/benches/txtest_measure.inc
.end
