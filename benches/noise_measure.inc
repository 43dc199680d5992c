* Measurements of the noise bench: the lines' and outputs' sampled noise in each configuration,
* as charge per clock, referred to the input after 8 integrations

* Summing node's capacitance other than Cint and Caz, in fF: the input common-mode loop's CF and
* CS (10 and 7 um) and about 100 fF of wiring and coupling on the drawn core
.param csum_ff={sw_cap_mim_ca * 1e15 * ((10 + mim_dw) * (10 + mim_dw) + (7 + mim_dw) * (7 + mim_dw)) + 100}
vpcsum pcsum 0 {csum_ff}

* What the reset leaves in a read. When rst falls, each Caz keeps its gate less its summing node
* (caz), and each Cint the paired output less the gate. The gates then return to the OTA's
* balance, which moves the summing nodes and the charge of their other capacitance through Cint
* (step). From then on the summing nodes sit off by caz, and each phi2 the lines take that away.
* The switch's resistance against Caz filters the gates, so the output's own noise is not the
* sample that the lines see.
bcaz reset_caz 0 v = v(xint.gp) - v(xint.sump) - v(xint.gn) + v(xint.sumn)
bstep reset_step 0 v = v(outp) - v(xint.gn) - v(outn) + v(xint.gp) + v(pcsum) / v(pcint) * (v(xint.gp) - v(xint.gn))
bread reset_read 0 v = v(reset_step) + 4 * (v(pcrx) + v(pcrxd)) / v(pcint) * v(reset_caz)
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let crx = v(pcrx) * 1e-15
set crx = "$&crx"
let crxd = v(pcrxd) * 1e-15
set crxd = "$&crxd"
let cint = v(pcint) * 1e-15
set cint = "$&cint"

* phi1: the lines settle to vcm through the hold switches
alterparam rst_on=0
alterparam int_on=0
reset
noise v(rx) vnin dec 20 10k 10g
set hold_rx = "$&onoise_total"
noise v(rxd) vnin dec 20 10k 10g
set hold_rxd = "$&onoise_total"
noise v(outp, outn) vnin dec 20 10k 10g
set decide_out = "$&onoise_total"

* phi2: the lines on the summing nodes
alterparam rst_on=0
alterparam int_on=1
reset
noise v(rx) vnin dec 20 10k 10g
set int_rx = "$&onoise_total"
noise v(rxd) vnin dec 20 10k 10g
set int_rxd = "$&onoise_total"

* reset: OTA in unity gain on its offset-storage capacitors, input common-mode loop on its own
alterparam rst_on=1
alterparam int_on=0
reset
noise v(outp, outn) vnin dec 20 10k 10g
set reset_out = "$&onoise_total"
noise v(xint.xicmfb.ms, xint.xicmfb.mr) vnin dec 20 10k 10g
set reset_icm = "$&onoise_total"
noise v(reset_caz) vnin dec 20 10k 10g
set reset_caz = "$&onoise_total"
noise v(reset_step) vnin dec 20 10k 10g
set reset_step = "$&onoise_total"
noise v(reset_read) vnin dec 20 10k 10g
set reset_read = "$&onoise_total"

* Charge per clock, then referred to the input through nint * vdd. The reset's sample is read at
* the output after 8 clocks. The loop's sample moves the summing nodes' mean, which the lines'
* difference turns into charge.
let q2_clock = $crx^2 * ($hold_rx^2 + $int_rx^2) + $crxd^2 * ($hold_rxd^2 + $int_rxd^2)
let q_reset = $cint * $reset_read
let q_icm = 8 * ($crx - $crxd) * $reset_icm
let q2_once = q_reset^2 + q_icm^2 + $cint^2 * $decide_out^2
let input_ff = sqrt(8 * q2_clock + q2_once) / (8 * $supply) * 1e15
let hold_rx_uv = $hold_rx * 1e6
let int_rx_uv = $int_rx * 1e6
let reset_out_uv = $reset_out * 1e6
let reset_icm_uv = $reset_icm * 1e6
let reset_caz_uv = $reset_caz * 1e6
let reset_step_uv = $reset_step * 1e6
let reset_read_uv = $reset_read * 1e6
echo "hold_rx_uv = $&hold_rx_uv"
echo "int_rx_uv = $&int_rx_uv"
echo "reset_out_uv = $&reset_out_uv"
echo "reset_icm_uv = $&reset_icm_uv"
echo "reset_caz_uv = $&reset_caz_uv"
echo "reset_step_uv = $&reset_step_uv"
echo "reset_read_uv = $&reset_read_uv"
echo "input_ff = $&input_ff"
.endc
