* Known answers for the noise measurements with the summing nodes following half of their gates,
* so the reset's terms are correlated. Each other node is a resistor on a capacitor, so its noise
* integrated over the band is sqrt(kT / C). The capacitors follow the configuration (rst_on, int_on)
* as the bench's switches do, so each configuration reads its own node.

.param vdd=1.8 rst_on=0 int_on=0 crx_ff=200 crxd_ff=120.125 cint_ff=150
.param sw_cap_mim_ca=2e-15 mim_dw=0.15
.param c_hold_rx=100f c_int_rx=50f c_hold_rxd=80f c_int_rxd=40f c_decide=200f c_reset=25f c_icm=400f
.param c_gate=300f c_sum=600f
.param hold={(1 - rst_on) * (1 - int_on)} integ={int_on * (1 - rst_on)}
.param c_rx={hold * c_hold_rx + integ * c_int_rx + rst_on * 1p}
.param c_rxd={hold * c_hold_rxd + integ * c_int_rxd + rst_on * 1p}
.param c_out={hold * c_decide + integ * 1p + rst_on * c_reset}

vdd vdd 0 {vdd}
vpcrx pcrx 0 {crx_ff}
vpcrxd pcrxd 0 {crxd_ff}
vpcint pcint 0 {cint_ff}
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
rrx rx 0 100k
crx rx 0 {c_rx}
rrxd rxd 0 100k
crxd rxd 0 {c_rxd}
rop outp 0 100k
cop outp 0 {c_out}
ron outn 0 100k
con outn 0 {c_out}

* The input common-mode loop's stored nodes, inside the core as in the channel
.subckt stand_in_icmfb
rms ms 0 100k
cms ms 0 {c_icm}
rmr mr 0 100k
cmr mr 0 {c_icm}
.ends
.subckt stand_in_core
xicmfb stand_in_icmfb
rgp gp 0 100k
cgp gp 0 {c_gate}
rgn gn 0 100k
cgn gn 0 {c_gate}
esp sump 0 gp 0 0.5
esn sumn 0 gn 0 0.5
.ends
xint stand_in_core

.include ../../benches/noise_measure.inc
.end
