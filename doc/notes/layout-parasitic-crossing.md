# Parasitic row at the passives-against-transistors crossing

## Symptom

On the extracted core the parasitic row misses at ff transistors, 1.98 V and 85 C with res and
cap high: the output changes 5.03% on the 0 fF baseline and 5.50% on 58 fF (limit 5%). At ss,
1.62 V and 85 C with res and cap high it reads 4.17% and 4.73%. CI's ff corner has res and cap
low and reads 4.20% and 4.46%, and the crossings had only been run on the schematic, where the
same crossing read under 2%.

| Crossing | parasitic | parasitic_58 | Run |
|---|---|---|---|
| ff, 1.98 V, 85 C, res and cap high | 5.03% | 5.50% | `signoff run signoff/crossing.toml`, extracted core |
| ss, 1.62 V, 85 C, res and cap high | 4.17% | 4.73% | the same run |

The figure near the limit is not settled in time step. The same deck rerun with a largest step of
0.5 and 0.2 ns instead of 5 ns reads 4.79% and 3.21% at the ff crossing
(`core-bench-sources.md`), so the rows judge the decks' own step.

## Cause

The signal itself changes about 1.9% between 121 and 484 fF. The rest is the read's offset: the
RX summing node ends each phi2 about 0.9 mV from the level the line is reset to, and the extra
363 fF of line carries that error into the integrator every clock. The schematic core has no such
error, so it comes from the drawing.

## Fix

Symmetric redraw of the core (`layout-symmetric-core.md`). On the redrawn core the crossings
read as follows (`signoff sim signoff/crossing.toml parasitic --samples 0`, extracted core):

| Crossing | parasitic | parasitic_58 |
|---|---|---|
| ff, 1.98 V, 85 C, res and cap high | 2.90% | 3.22% |
| ss, 1.62 V, 85 C, res and cap high | 2.19% | 2.60% |

These are from the drawing with the loop's kick switch flipped in the nfet row and a vdd track
above the pfet loop switches (attempt 11 in `layout-symmetric-core.md`). Before those two
changes the redrawn core read 3.73% and 4.04% at ff and 3.02% and 3.43% at ss.
