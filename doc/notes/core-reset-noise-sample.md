# Reset noise counted at the wrong node

## Symptom

The noise bench read 0.057 fF at ss against the 0.05 fF stretch row, and more than half of the
variance was the reset's sample, which the bench took as the differential output's noise in the
reset configuration (`reset_out_uv`, 337 uV at ss) and counted both on Cint and as the summing
nodes' offset that the lines carry away in every clock.

## Cause

What a read keeps from the reset is not the output's noise. When rst falls each Caz keeps its gate
less its summing node, and each Cint keeps the paired output less the gate. The auto-zero switch
(about 5 kOhm) against Caz and the gate (about 370 fF) is a low-pass inside the reset loop, so the
output's noise above its corner never reaches Caz. On the extracted core at ss the Caz voltage
carries 146 uV and the gates 178 uV, against 337 uV at the outputs.

After release the gates return to the OTA's balance. Caz keeps its voltage, so each summing node
moves by its gate's sample, and the charge that this takes from the rest of the summing node (the
input common-mode loop's CF and CS and the wiring, about 500 fF on the drawn core) passes through
Cint. The output after N clocks therefore carries

    (v_out - v_gate) + C_sum / Cint v_gate + N (C_rx + C_rxd) / (2 Cint) v_Caz

in each half, with the output and the gate paired as the auto-zero switch pairs them (outn with
gp). The hold switch's own kT/C on the summing node drops out of the output and stays only in
v_Caz.

## Fix

`benches/noise_measure.inc` now takes the reset's sample as that sum, with the terms correlated as
the `.noise` run gives them (`reset_read_uv`, the output's noise after 8 clocks), and prints the
Caz voltage (`reset_caz_uv`) and the step on Cint (`reset_step_uv`) beside the old
`reset_out_uv`. C_sum is the CF and CS of the schematic at the corner plus 100 fF of wiring, 408 fF
at tt, where the present extraction holds 460 to 500 fF; taking 500 fF raises the figure at ss by
under 2%.

| Corner | reset_out_uv | reset_caz_uv | reset_step_uv | input_ff, before | input_ff |
|---|---|---|---|---|---|
| tt | 275 | 192 | 693 | 0.0432 | 0.0400 |
| ss | 337 | 146 | 551 | 0.0572 | 0.0413 |
| ff | 297 | 229 | 827 | 0.0388 | 0.0377 |

(`signoff sim -j 2 signoff/readout.toml noise --corner tt,ss,ff`, extracted core, before and after
the change of the measurement; the circuit is the same.)

## Weaker or stronger auto-zero switches

Scratch runs of the ss noise deck on the present extraction (C_sum / Cint taken as 2.8), with the
four auto-zero switches and their dummies resized together:

| Switches (n, p) | Caz (uV) | Gates (uV) | Output less gate (uV) | input_ff |
|---|---|---|---|---|
| 4/0.15, 4/0.35 | 155 | 212 | 194 | 0.043 |
| 1/0.15, 1/0.35 (drawn) | 145 | 178 | 284 | 0.041 |
| 0.42/0.15, 0.42/0.35 | 131 | 145 | 349 | 0.040 |
| 0.42/1, 0.42/2 | 135 | 147 | 366 | 0.040 |

The Caz voltage sits near kT/C of Caz and the gate (137 uV differential at -20 C), so weaker
switches buy a few percent, while the wider output noise that they leave on Cint takes most of it
back. The drawn sizes stay. A larger gain here needs a larger Caz.
