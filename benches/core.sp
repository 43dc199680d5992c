* Integrator core alone: one read of a 5 fF pair with the RX line at 121 fF, then at 484 fF

.param base_ff=0 delta=5
.param cp=121f cd=121f ctx=0.5p
.param c_a={(base_ff + delta) * 1f}
.param c_b={base_ff * 1f}

* Parameters as nodes, for the control section. Cint is the 150 fF that the ladder's thresholds
* assume, the kit's MIM at 8.5 um at this corner (spice/rdo_integrator.spice).
.param cint_ff={sw_cap_mim_ca * 1e15 * (8.5 + sw_cap_mim_dw * 1e6) * (8.5 + sw_cap_mim_dw * 1e6)}
vpc pcint 0 {cint_ff}
vpv pvdd 0 {vdd}
vpd pdelta 0 {delta}

* Feeds, as measured in the channel
* The sources copy the channel's own blocks as its parasitic deck drives the extracted core at the
* corners of signoff/integrator.limits.toml (signoff sim signoff/readout.toml parasitic, with probes
* on every feed). Those three corners have three different supplies, so the supply picks each
* corner's figure, and another corner needs figures of its own.
.func pick(slow, typical, fast) {vdd < 1.7 ? slow : (vdd > 1.9 ? fast : typical)}

* Phase generator. Each phase's mid-supply crossings after the clock's rising edge (up, down) and
* its 10 to 90% edges (rise, fall) at the core's pin, from the fourth integrating clock; the CMFB
* phases keep the same timing from the first clock. The output stages (2/1 um) are 2.6, 2.0 and
* 1.7 kOhm up and 1.1, 1.0 and 0.96 kOhm down. Reset's edges are timed from the clock's falling
* edge at 3.75 us. The drawn core's parasitic figure moves by several percent for 0.1 ns between
* rst and rstb, so every phase keeps its own edges.
* Pin loads for the sources' lead are estimates: the core's switch gates and 25 fF of wire, twice
* that on rst and rstb.
.param r_phase={pick(1.8k, 1.5k, 1.35k)} c_phase=50f c_reset=100f
.param p1_up={pick(258.754n, 255.896n, 254.492n)} p1_down={pick(1.118n, 0.749n, 0.463n)}
+ p1_rise={pick(0.486n, 0.414n, 0.391n)} p1_fall={pick(0.251n, 0.327n, 0.306n)}
.param p1b_up={pick(1.097n, 0.735n, 0.459n)} p1b_down={pick(258.603n, 255.833n, 254.473n)}
+ p1b_rise={pick(0.415n, 0.373n, 0.359n)} p1b_fall={pick(0.303n, 0.348n, 0.352n)}
.param p2_up={pick(8.638n, 5.949n, 4.478n)} p2_down={pick(251.175n, 250.759n, 250.53n)}
+ p2_rise={pick(0.452n, 0.373n, 0.381n)} p2_fall={pick(0.238n, 0.329n, 0.306n)}
.param p2b_up={pick(251.132n, 250.737n, 250.512n)} p2b_down={pick(8.49n, 5.823n, 4.407n)}
+ p2b_rise={pick(0.357n, 0.351n, 0.304n)} p2b_fall={pick(0.335n, 0.333n, 0.319n)}
.param c1_up={pick(258.563n, 255.83n, 254.453n)} c1_down={pick(0.996n, 0.599n, 0.454n)}
+ c1_rise={pick(0.507n, 0.406n, 0.375n)} c1_fall={pick(0.326n, 0.366n, 0.308n)}
.param c1b_up={pick(0.984n, 0.602n, 0.441n)} c1b_down={pick(258.399n, 255.709n, 254.347n)}
+ c1b_rise={pick(0.49n, 0.426n, 0.407n)} c1b_fall={pick(0.354n, 0.317n, 0.3n)}
.param c2_up={pick(8.596n, 5.841n, 4.507n)} c2_down={pick(250.979n, 250.598n, 250.394n)}
+ c2_rise={pick(0.554n, 0.458n, 0.415n)} c2_fall={pick(0.356n, 0.378n, 0.378n)}
.param c2b_up={pick(250.935n, 250.571n, 250.401n)} c2b_down={pick(8.367n, 5.71n, 4.426n)}
+ c2b_rise={pick(0.475n, 0.414n, 0.408n)} c2b_fall={pick(0.364n, 0.327n, 0.325n)}
.param rst_edge={pick(0.531n, 0.49n, 0.453n)} rst_time={pick(4.887n, 4.573n, 4.436n)}
.param rstb_edge={pick(0.864n, 0.637n, 0.583n)} rstb_time={pick(5.156n, 4.72n, 4.503n)}

* TX driver. Crossings after the clock's rising edge and edges into its 0.5 pF row, as for the
* phases. The output stage (3/1 um) is 1.7, 1.3 and 1.2 kOhm up and 1.1, 1.0 and 0.96 kOhm down.
.param r_tx={pick(1.4k, 1.2k, 1.06k)}
.param txa_up={pick(10.705n, 7.332n, 5.412n)} txa_down={pick(260.849n, 257.423n, 255.641n)}
+ txa_rise={pick(3.082n, 2.186n, 1.85n)} txa_fall={pick(2.446n, 2.026n, 1.789n)}
.param txb_up={pick(261.137n, 257.411n, 255.604n)} txb_down={pick(10.679n, 7.493n, 5.64n)}
+ txb_rise={pick(3.048n, 2.169n, 1.827n)} txb_fall={pick(2.426n, 2.006n, 1.767n)}

* Sources lead the pin by their resistor's RC, and their ramps are shortened by it
.func phase_ramp(edge) {1.25 * sqrt(max(edge * edge - (2.2 * r_phase * c_phase) * (2.2 * r_phase * c_phase), 0.25 * edge * edge))}
.func reset_ramp(edge) {1.25 * sqrt(max(edge * edge - (2.2 * r_phase * c_reset) * (2.2 * r_phase * c_reset), 0.25 * edge * edge))}
.func tx_ramp(edge) {1.25 * sqrt(max(edge * edge - (2.2 * r_tx * ctx) * (2.2 * r_tx * ctx), 0.25 * edge * edge))}
.param phase_lead={r_phase * c_phase} reset_lead={r_phase * c_reset} tx_lead={r_tx * ctx}

* Bias block. Sinks of 7.88, 10.01 and 13.30 uA into ibo (ibi half), 43 to 53 MOhm and about
* 10 fF at each output.
.param i_ota={pick(7.88u, 10.01u, 13.30u)}
.param i_loop={i_ota / 2}

* Supply
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vss vss 0 0

* Bias currents
* The sinks start as the bias block does, 0.3 us into the supply ramp, and the core's own diodes
* set the pins' voltage.
iibo ibo vss pwl(0 0 0.3u 0 1u {i_ota})
iibi ibi vss pwl(0 0 0.3u 0 1u {i_loop})
rbo ibo vss 48meg
rbi ibi vss 48meg
cbo ibo vss 10f
cbi ibi vss 10f
cw_ibo ibo vss 20f
cw_ibi ibi vss 20f

* VCM from the ladder
* Its middle tap is 0.5 VDD behind 16.1, 14.4 and 12.7 kOhm (ss, tt, ff), with the string's own
* capacitance spread along it and the ladder's three 20 um MIMs on the tap (ladder alone, .ac).
* Two of the kit's resistors with 5.4 pF on their joint match that within 3% up to 100 MHz at tt
* and ff and within 21% at ss, and the resistors follow the corner.
vvcm vcm_src 0 pwl(0 0 1u {vdd / 2})
XRVCM1 vcm_src vcm_string vss sky130_fd_pr__res_high_po W=4 L=154.9 mult=1 m=1
cvcm_string vcm_string vss 5.4p
XRVCM2 vcm_string vcm vss sky130_fd_pr__res_high_po W=4 L=20.3 mult=1 m=1
XCV1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCV2 vcm vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCV3 vcm vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
cw_vcm vcm vss 30f

* Phases
* Clock rising at 1 us + k * 0.5 us. A level that is high from the start follows the supply ramp,
* and its pulses are taken off it.
vramp ramp 0 pwl(0 0 1u {vdd})

* Integrating phases, for the eight integrating clocks from 4 us
vp1 p1_src ramp pulse(0 {-vdd} {4u + p1_down - phase_lead - phase_ramp(p1_fall) / 2}
+ {phase_ramp(p1_fall)} {phase_ramp(p1_rise)}
+ {p1_up - p1_down - (phase_ramp(p1_fall) + phase_ramp(p1_rise)) / 2} 500n 8)
vp1b p1b_src 0 pulse(0 {vdd} {4u + p1b_up - phase_lead - phase_ramp(p1b_rise) / 2}
+ {phase_ramp(p1b_rise)} {phase_ramp(p1b_fall)}
+ {p1b_down - p1b_up - (phase_ramp(p1b_rise) + phase_ramp(p1b_fall)) / 2} 500n 8)
vp2 p2_src 0 pulse(0 {vdd} {4u + p2_up - phase_lead - phase_ramp(p2_rise) / 2}
+ {phase_ramp(p2_rise)} {phase_ramp(p2_fall)}
+ {p2_down - p2_up - (phase_ramp(p2_rise) + phase_ramp(p2_fall)) / 2} 500n 8)
vp2b p2b_src ramp pulse(0 {-vdd} {4u + p2b_down - phase_lead - phase_ramp(p2b_fall) / 2}
+ {phase_ramp(p2b_fall)} {phase_ramp(p2b_rise)}
+ {p2b_up - p2b_down - (phase_ramp(p2b_fall) + phase_ramp(p2b_rise)) / 2} 500n 8)

* CMFB phases run free from the first clock: c2 with the clock high, c1 with it low
vc1 c1_src ramp pulse(0 {-vdd} {1u + c1_down - phase_lead - phase_ramp(c1_fall) / 2}
+ {phase_ramp(c1_fall)} {phase_ramp(c1_rise)}
+ {c1_up - c1_down - (phase_ramp(c1_fall) + phase_ramp(c1_rise)) / 2} 500n)
vc1b c1b_src 0 pulse(0 {vdd} {1u + c1b_up - phase_lead - phase_ramp(c1b_rise) / 2}
+ {phase_ramp(c1b_rise)} {phase_ramp(c1b_fall)}
+ {c1b_down - c1b_up - (phase_ramp(c1b_rise) + phase_ramp(c1b_fall)) / 2} 500n)
vc2 c2_src 0 pulse(0 {vdd} {1u + c2_up - phase_lead - phase_ramp(c2_rise) / 2}
+ {phase_ramp(c2_rise)} {phase_ramp(c2_fall)}
+ {c2_down - c2_up - (phase_ramp(c2_rise) + phase_ramp(c2_fall)) / 2} 500n)
vc2b c2b_src ramp pulse(0 {-vdd} {1u + c2b_down - phase_lead - phase_ramp(c2b_fall) / 2}
+ {phase_ramp(c2b_fall)} {phase_ramp(c2b_rise)}
+ {c2b_up - c2b_down - (phase_ramp(c2b_fall) + phase_ramp(c2b_rise)) / 2} 500n)

* Reset ends on the falling clock edge at 3.75 us
vrst rst_src ramp pwl(0 0 {3.75u + rst_time - reset_lead - reset_ramp(rst_edge) / 2} 0
+ {3.75u + rst_time - reset_lead + reset_ramp(rst_edge) / 2} {-vdd})
vrstb rstb_src 0 pwl(0 0 {3.75u + rstb_time - reset_lead - reset_ramp(rstb_edge) / 2} 0
+ {3.75u + rstb_time - reset_lead + reset_ramp(rstb_edge) / 2} {vdd})

rp1 p1_src p1 {r_phase}
rp1b p1b_src p1b {r_phase}
rp2 p2_src p2 {r_phase}
rp2b p2b_src p2b {r_phase}
rc1 c1_src c1 {r_phase}
rc1b c1b_src c1b {r_phase}
rc2 c2_src c2 {r_phase}
rc2b c2b_src c2b {r_phase}
rrst rst_src rst {r_phase}
rrstb rstb_src rstb {r_phase}
cw_p1 p1 vss 25f
cw_p1b p1b vss 25f
cw_p2 p2 vss 25f
cw_p2b p2b vss 25f
cw_c1 c1 vss 25f
cw_c1b c1b vss 25f
cw_c2 c2 vss 25f
cw_c2b c2b vss 25f
cw_rst rst vss 25f
cw_rstb rstb vss 25f

* TX rows, read 1 polarity: tx_a steps up after p2 rises and returns after p1 rises, tx_b the other way
vtxa txa_src 0 pulse(0 {vdd} {4u + txa_up - tx_lead - tx_ramp(txa_rise) / 2}
+ {tx_ramp(txa_rise)} {tx_ramp(txa_fall)} {txa_down - txa_up - (tx_ramp(txa_rise) + tx_ramp(txa_fall)) / 2} 500n 8)
vtxb txb_src ramp pulse(0 {-vdd} {4u + txb_down - tx_lead - tx_ramp(txb_fall) / 2}
+ {tx_ramp(txb_fall)} {tx_ramp(txb_rise)} {txb_up - txb_down - (tx_ramp(txb_fall) + tx_ramp(txb_rise)) / 2} 500n 8)
rtxa txa_src tx_a {r_tx}
rtxb txb_src tx_b {r_tx}

* Core under test
xint rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss rdo_integrator

* Next stage: each output tracks onto a hold capacitor of both comparators through their input
* switch (closed in p1) and 40 kOhm, as in rdo_comparator. The pair's gates behind each hold
* capacitor are left out, a few percent of it.
XTGPHN outp p1 trk_hp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XTGPHP outp p1b trk_hp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRHP hold_hp trk_hp vss sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1
XCHP hold_hp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XTGPLN outp p1 trk_lp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XTGPLP outp p1b trk_lp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRLP hold_lp trk_lp vss sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1
XCLP hold_lp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XTGNHN outn p1 trk_hn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XTGNHP outn p1b trk_hn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRHN hold_hn trk_hn vss sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1
XCHN hold_hn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XTGNLN outn p1 trk_ln vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XTGNLP outn p1b trk_ln vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRLN hold_ln trk_ln vss sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1
XCLN hold_ln vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* Array model
.include $ROOT/benches/array_model.inc

.include $ROOT/benches/parasitic_measure.inc
.end
