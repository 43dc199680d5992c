# The core bench on the drawn core alone

## Symptom

`core_parasitic` stood open with a `tool:` reason. Its bench fed the core from the channel's own
bias block, ladder, phase generator and TX drivers, and signoff holds a row to the schematic while
any cell of its bench has no layout. That is by design, so the row never judged the drawn core.

## Fix

`benches/core.sp` now holds only `rdo_integrator`. Each feed is a source with the level, output
impedance and edges that the channel's own block gives the extracted core in the parasitic deck
(`signoff sim signoff/readout.toml parasitic` with probes on every feed, run with signoff's own
ngspice start-up file). Each output is loaded with the comparators' input switch, 40 kOhm and
hold capacitor, as drawn in `rdo_comparator`. The figures differ by corner, so the bench picks
them by the corner's supply.

| Feed | ss | tt | ff | Source in the bench |
|---|---|---|---|---|
| ibo (ibi is half) | 7.88 uA | 10.01 uA | 13.30 uA | current sink, 48 MOhm, 30 fF |
| VCM, 0.5 VDD behind | 16.1 kOhm | 14.4 kOhm | 12.7 kOhm | two kit resistors, 5.4 pF, the ladder's three MIMs |
| p1 falling after the clock rises | 1.12 ns | 0.75 ns | 0.46 ns | pulse through the driver's resistance |
| Non-overlap, p1 falling to p2 rising | 7.52 ns | 5.20 ns | 4.02 ns | as above |
| Phase edges, 10 to 90% | 0.24 to 0.55 ns | 0.32 to 0.46 ns | 0.30 to 0.42 ns | as above, each edge its own |
| rst falling, rstb rising, after 3.75 us | 4.89, 5.16 ns | 4.57, 4.72 ns | 4.44, 4.50 ns | as above |
| Phase driver, up and down | 2.6, 1.1 kOhm | 2.0, 1.0 kOhm | 1.7, 0.96 kOhm | 1.8, 1.5 and 1.35 kOhm |
| TX edge into 0.5 pF, 10 to 90% | 2.4 to 3.1 ns | 2.0 to 2.2 ns | 1.8 to 1.9 ns | pulse through 1.4, 1.2 and 1.06 kOhm |

Probed in the core bench, every p and c edge lands within 0.02 ns of the channel's, rst and rstb
within 0.09 ns, the TX edges within 0.2 ns, and VCM's dip over a read within 0.4 mV.

## Agreement with the channel

| Corner | core_parasitic (core bench) | parasitic (channel) |
|---|---|---|
| tt | 3.26% | 3.14% |
| ss | 3.90% | 3.94% |
| ff | 2.47% | 4.20% |

Both columns are from the extracted core of the present drawing (`signoff run
signoff/integrator.toml` and `signoff sim signoff/readout.toml parasitic`). At ff the drawn core
is very sensitive to reset's edges. In the core bench, rstb 0.3 ns later reads 6.6%, rstb's edge
twice as slow reads 0.6%, and CMOS output stages of the phase generator's size in place of the
linear sources read 0.7 to 1.2%.

The channel's figure also depends on its time step, because the phase generator's edges set no
breakpoints and the deck allows 5 ns steps. The core bench's sources do set them, and its figure
holds within 0.02% for any step.

| Largest step | Channel at ff | Channel at tt | Crossing ff, res and cap high | Core bench at ff |
|---|---|---|---|---|
| 5 ns (the decks' own) | 4.20% | 3.14% | 5.03% | 2.47% |
| 0.5 ns | 3.49% | | 4.79% | 2.48% |
| 0.2 ns | 2.11% | 3.27% | 3.21% | 2.48% |
| 0.1 ns | 3.27% | | | |

These are reruns of the decks that signoff wrote, with only the `tran` line changed. The release
step behind this is the layout's, so the comparison is to be repeated on the symmetric redraw.
