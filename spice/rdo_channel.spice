* Readout channel top level: analog blocks, the logic in d_cosim, estimated wire loads

* Estimated wire loads, one for each block's nets to the others (F). The integrator core is drawn,
* and its extraction carries its own.
.param cw_bias=20f cw_comparator=10f cw_ladder=30f
+ cw_phasegen=25f cw_txdrive=30f cw_inject=10f cw_logic=10f

* Logic boundary: threshold at mid-supply, so a slow edge never reads as unknown
.model rdo_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model rdo_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model rdo_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rdo_logic.vvp"]

.subckt rdo_channel clk rst_n start nint3 nint2 nint1 nint0 test_en inj1 inj0 bist_start pd
+ tx_a tx_b rx rxd code1 code0 code11 code10 code21 code20 valid busy err bist_done bist_fail ready
+ vdd vss

* Logic: ports in the order of rdo_logic's declaration, buses most significant bit first
alogic_in [clk rst_n start nint3 nint2 nint1 nint0 test_en inj1 inj0 bist_start pd qh ql]
+ [d_clk d_rst_n d_start d_nint3 d_nint2 d_nint1 d_nint0 d_test_en d_inj1 d_inj0 d_bist_start d_pd
+  d_qh d_ql]
+ rdo_logic_in
alogic [d_clk d_rst_n d_start d_nint3 d_nint2 d_nint1 d_nint0 d_test_en d_inj1 d_inj0 d_bist_start d_pd
+  d_qh d_ql]
+ [d_rst_en d_int_en d_dec_en d_pol d_tx_en d_inj_rx d_inj_rxd
+  d_tsel16 d_tsel15 d_tsel14 d_tsel13 d_tsel12 d_tsel11 d_tsel10 d_tsel9
+  d_tsel8 d_tsel7 d_tsel6 d_tsel5 d_tsel4 d_tsel3 d_tsel2 d_tsel1
+  d_code1 d_code0 d_code11 d_code10 d_code21 d_code20 d_valid d_busy d_err d_bist_done d_bist_fail
+  d_ready]
+ rdo_logic
alogic_out [d_rst_en d_int_en d_dec_en d_pol d_tx_en d_inj_rx d_inj_rxd
+  d_tsel16 d_tsel15 d_tsel14 d_tsel13 d_tsel12 d_tsel11 d_tsel10 d_tsel9
+  d_tsel8 d_tsel7 d_tsel6 d_tsel5 d_tsel4 d_tsel3 d_tsel2 d_tsel1
+  d_code1 d_code0 d_code11 d_code10 d_code21 d_code20 d_valid d_busy d_err d_bist_done d_bist_fail
+  d_ready]
+ [rst_en int_en dec_en pol tx_en inj_rx inj_rxd
+  tsel16 tsel15 tsel14 tsel13 tsel12 tsel11 tsel10 tsel9
+  tsel8 tsel7 tsel6 tsel5 tsel4 tsel3 tsel2 tsel1
+  code1 code0 code11 code10 code21 code20 valid busy err bist_done bist_fail ready] rdo_logic_out

* Analog blocks
xana clk pd int_en rst_en dec_en pol tx_en inj_rx inj_rxd
+ tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 tsel16
+ tx_a tx_b rx rxd qh ql outp outn cmpclk vdd vss rdo_analog
.ends rdo_channel

* The analog blocks of the channel and their wire loads, driven by the logic's pins and pd;
* outp, outn and cmpclk are brought out for the benches' probes
.subckt rdo_analog clk pd int_en rst_en dec_en pol tx_en inj_rx inj_rxd
+ tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 tsel16
+ tx_a tx_b rx rxd qh ql outp outn cmpclk vdd vss

* Bias and references
xbias pd ibo ibi vdd vss rdo_bias
xladder tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12
+ tsel13 tsel14 tsel15 tsel16 pd vcm thp thn vinjl vinjh vdd vss rdo_ladder

* Clocking and row drive
xphase clk pd int_en rst_en dec_en p1 p1b p2 p2b c1 c1b c2 c2b rst rstb cmpclk vdd vss rdo_phasegen
xtx p2 p1 pol tx_en tx_a tx_b vdd vss rdo_txdrive
xinject rx rxd tx_a tx_b inj_rx inj_rxd vinjl vinjh vdd vss rdo_inject

* Integrator core
xint rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss rdo_integrator

* Comparators: H fires above +Vth, L below -Vth; their inputs track the outputs in phi1 only
xcmph outp outn thp thn cmpclk p1 p1b qh qhb vdd vss rdo_comparator
xcmpl outn outp thp thn cmpclk p1 p1b ql qlb vdd vss rdo_comparator

* Wire loads
cw_ibo ibo vss {cw_bias}
cw_ibi ibi vss {cw_bias}
cw_qh qh vss {cw_comparator}
cw_ql ql vss {cw_comparator}
cw_vcm vcm vss {cw_ladder}
cw_thp thp vss {cw_ladder}
cw_thn thn vss {cw_ladder}
cw_vinjl vinjl vss {cw_ladder}
cw_vinjh vinjh vss {cw_ladder}
cw_p1 p1 vss {cw_phasegen}
cw_p1b p1b vss {cw_phasegen}
cw_p2 p2 vss {cw_phasegen}
cw_p2b p2b vss {cw_phasegen}
cw_c1 c1 vss {cw_phasegen}
cw_c1b c1b vss {cw_phasegen}
cw_c2 c2 vss {cw_phasegen}
cw_c2b c2b vss {cw_phasegen}
cw_rst rst vss {cw_phasegen}
cw_rstb rstb vss {cw_phasegen}
cw_cmpclk cmpclk vss {cw_phasegen}
cw_tx_a tx_a vss {cw_txdrive}
cw_tx_b tx_b vss {cw_txdrive}
cw_rx rx vss {cw_inject}
cw_rxd rxd vss {cw_inject}
cw_pol pol vss {cw_logic}
cw_tx_en tx_en vss {cw_logic}
cw_int_en int_en vss {cw_logic}
cw_rst_en rst_en vss {cw_logic}
cw_dec_en dec_en vss {cw_logic}
cw_inj_rx inj_rx vss {cw_logic}
cw_inj_rxd inj_rxd vss {cw_logic}
cw_pd_bias pd vss {cw_bias}
cw_pd_ladder pd vss {cw_ladder}
cw_pd_phasegen pd vss {cw_phasegen}
.ends rdo_analog
