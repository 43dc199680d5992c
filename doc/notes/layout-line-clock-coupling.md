# Clock coupling onto the RX and dummy lines in the drawn core

## Symptom

The first mismatch runs of the model's yield bench (`model_mismatch`, ss, extracted core) read
6 of 87 samples wrong. Every sample carried a steady offset of about 0.30 fF on the 0 fF baseline
and 0.40 fF on the 58 fF baseline, on top of a sigma of 0.04 fF. The classify run at ss on the
58 fF baseline showed the same thing: read 1 gave +148 mV and read 2 only -90 mV against a
threshold of 86.4 mV, a margin of 0.045 fF. The schematic's offset at ss with no mismatch was
zero (`signoff sim ... offset --schematic --samples 0`), so the layout put it there.

## Cause

Between phi1 and phi2 each line floats, so any clock edge that couples into it while it floats
ends up on the summing node. A charge of C_k * VDD per clock reads exactly like a pixel
difference of C_k. In the first drawn core the channel router gave the RX line a track next to
p1, and the switch tracks of p2 and p2b ran closer to the RX side than to the dummy side:

| Coupling (fF) | rx | rxd |
|---|---|---|
| p1 | 1.56 | 1.59 |
| p2 | 0.52 | 0.12 |
| p2b | 0.40 | 0.26 |

Making the extracted netlist's couplings to p2 and p2b equal on both lines (and nothing else)
took the offset at ss from 0.26 fF to 0.05 fF; making every mirror pair equal took it to zero.

## Fix

In `layout/rdo_integrator.tcl` the two lines now take the lowest track of their channel, right
above their own switches, so each line's track sees only its own group's risers, and both groups
are placed in the same order (a translated copy, not a mirror). The lines are also on the list of
nets that no clock track may run beside. Extracted couplings after the change:

| Coupling (fF) | rx | rxd |
|---|---|---|
| p1 | 0.05 | 0.04 |
| p1b | 0.13 | 0.13 |
| p2 | 0.12 | 0.12 |
| p2b | 0.14 | 0.14 |

`signoff sim signoff/readout.toml offset --corner ss --samples 0` then read 0.024 fF on the
0 fF baseline and 0.114 fF on the 58 fF baseline (it was 0.26 and about 0.38), and the classify
margin at ss on the 58 fF baseline went from 0.045 fF to 0.30 fF. Magic's DRC and the LVS match
are clean (`signoff run signoff/integrator.toml --only drc,lvs`).

## What the offset had been hiding

The same couplings had also flattered the parasitic row. With the lines balanced, the parasitic
row at ff reads 5.09% at +5 fF instead of 2.94% (`signoff sim ... parasitic --corner ff`), and
the apparent gain falls from 86.6% to 81.9%, because the old figure included about 0.26 fF of
offset. We also ran the parasitic deck with the 5 fF difference on pixel B: the change at ff is
15.4% with the new layout and 18.5% with the old one. The input common-mode loop holds the
summing nodes' mean within about 2 to 3 mV at Cp = 484 fF while its output climbs from 0.99 to
1.14 V over the read, and that residue times the 363 fF difference between the lines is the
error. So the loop's gain, not the layout, sets the parasitic sensitivity, and it is worse in the
direction where its output rises. The project row `parasitic_negative` now runs that case and
stays open in `signoff/pending`.

Two quick experiments on the extracted netlist at ff (not design changes) point at the cure:
doubling the length of the OTA's output cascodes took the +5 fF change from 4.27% to 3.72% in
the same deck, and halving the summing nodes' capacitance to the supplies did nothing.

Later work showed that reading wrong: the loop's gain was not the limit. Couplings in the drawn
core from the outputs onto the OTA's floating gates, and from the loop's output and reset's edges
onto its stored nodes, set that residue; see `layout-floating-node-coupling.md`.
