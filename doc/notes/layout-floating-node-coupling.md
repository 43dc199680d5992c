# Outputs and reset edges coupled onto the core's floating nodes

## Symptom

With the lines' clock coupling balanced (`layout-line-clock-coupling.md`), the drawn core still
lost 14 to 15% of its output at every corner when the RX parasitic went from 121 to 484 fF with
the 5 fF difference on pixel B (`parasitic_negative`), and 1.6 to 5.1% with it on pixel A
(`parasitic`). The schematic in the same deck loses 1.1 to 3.1%. The apparent gain at
Cp = 121 fF was 81 to 82% on the drawn core against 98% on the schematic.

## How it was found

The parasitic deck that `signoff sim signoff/readout.toml parasitic` writes was rerun directly in
ngspice with the probes below, once with the extracted core and once with its schematic, and
then with single coupling capacitors of the extraction removed or changed. The first of these
runs lacked the `.spiceinit` that signoff gives ngspice (`ngbehavior=hsa`), and read the change
up to 0.8% apart from signoff's own run of the same deck. The figures under Causes and in the
first three items under What did not work come from runs without it, which compare layouts with
each other only; the last two items come from runs with it, and the result table from signoff.

At Cp = 484 fF and tt, the summing nodes' difference grew with the output: 3.5 mV at -339 mV of
output on the drawn core (1/111 of it), 0.4 mV at -470 mV on the schematic (1/1100). The summing
nodes' mean sat 1.1 to 2.3 mV below VCM on the drawn core and within 0.01 mV of it on the
schematic. Each phi1 resets the lines to VCM and each phi2 joins them to the summing nodes, so a
line keeps C_line times the summing node's error every clock, and the 363 fF between RX and the
dummy line turns every 0.1 mV of error into about 2 mV (0.5%) of output after eight clocks.

## Causes

| Extracted coupling | fF | What it does |
|---|---|---|
| OTA gate gp to outn, gn to outp | 2.9, 2.3 | A second feedback path onto the gates, which float on Caz after reset: the OTA keeps its gates equal, so the summing nodes follow the output by C/Caz = 1/110. |
| Loop sense node ms to the loop's output icm | 2.1 | icm moves 150 mV over a read (it carries half the signal charge as common mode); 1 mV of it reached ms, and the loop then moved the summing nodes' mean by about 1.5 mV to undo it. |
| ms and mr to rst, rstb | 0.21 to 0.42 | Unequal reset-edge kicks on the two stored nodes of the loop. |
| VCM to rst | 5.2 | Reset's falling edge pulled VCM down by mV at the instant every stored node took its level from it. |
| VCM to sump, to sumn | 8.9, 3.3 | VCM's motion reached one summing node more than the other. |

Removing the first two from the extracted netlist, and nothing else, took the change at tt from
1.6% and 14.3% to 5.4% and 8.5% and the gain from 81% to 88%; removing the third as well took it
to 0.65% and 3.7%.

The gate couplings were the switches' own geometry: each auto-zero switch joins a gate to an
output, and its two metal2 risers ran 13 um side by side up to tracks high in a channel that also
served the row's tall current sources. Zeroing them in the extraction proved the point, but
shorter risers alone left about 1 fF of contact and strap coupling inside the 1 um switch.

## Fix

In `layout/rdo_integrator.tcl`, `spice/rdo_integrator.spice` and `xschem/rdo_icmfb.sch`:

- The auto-zero and reset switches have rows of their own, so their risers end in a channel
  right above them; the floating gates (gp, gn, ms, mr) take the lowest tracks after the lines.
- Each auto-zero switch has a dummy twin beside it, always off, from the same gate to the other
  output (gp to outp, gn to outn), and the loop's two stored nodes each carry the same four
  devices: ms its two switches to icm and two dummies to VCM, mr its two switches to VCM and two
  dummies to icm. What an output or icm couples onto one stored node it now couples equally onto
  its partner, so the OTA and the loop see it as common mode; the dummies' leakage cancels the
  switches' in the same way.
- The groups are translated copies, so each stored node has the same neighbours: gp and gn see
  rstb and rst risers alike, as do ms and mr.
- Floating gates keep a track's distance (3 um for trunks) from outp, outn, icm, the CMFB's
  switched nodes, cmfb, vbref and the OTA's folding and tail nodes, as clocks do from quiet nets;
  VCM is now a quiet net, and it may not run beside a summing node.

Two circuit changes came with it (`doc/design_review.rst`, R5-2 and R5-3):

- The ladder's string is a quarter of the resistance (55 kOhm, 33 uA), so VCM sees 14 kOhm. At
  55 kOhm the load of reset and each clock's line charge moved VCM by 1 to 3 mV after reset, and
  the summing nodes and the loop's reference, which took their level from it at reset, followed
  it only in part. On an earlier drawing of this core the change at ss with the difference on
  pixel B went from 4.9% to 4.1% with the stiffer string alone.
- Cint is drawn at 8.0 um (133 fF): with the 12 to 14 fF of wiring the drawn core puts beside
  each, it makes the 150 fF that the ladder's thresholds assume
  (`layout-extracted-gain.md`, attempt 4).

Extracted after the change: gp to outp/outn 1.16/0.96 fF, gn 1.02/1.15 fF; ms and mr to icm
1.07/1.19 fF; ms rst/rstb 0.21/0.23 fF against mr 0.24/0.23 fF. The core is 45.0 x 320.3 um
(was 43.85 x 303.0); Magic's DRC and the LVS match are clean (`signoff run
signoff/integrator.toml`).

## Result

`signoff run signoff/readout.toml` of 2026-12-23 (SIGNOFF PASS), against the clean-clone CI run
of commit 6c53531 before these changes (the same figures as that of 1ec6e9a), extracted core
both:

| Row | tt, before | tt | ss, before | ss | ff, before | ff |
|---|---|---|---|---|---|---|
| `parasitic` (+5 fF) | 1.61% | 3.14% | 0.35% | 3.94% | 5.09% | 4.20% |
| `parasitic_negative` (-5 fF) | 14.4% | 0.71% | 14.0% | 0.79% | 14.6% | 2.34% |
| `parasitic_58` | 1.65% | 3.50% | 0.73% | 4.68% | 4.94% | 4.46% |
| `integrator_gain` | 82.2% | 94.1% | 81.3% | 92.0% | 81.9% | 96.7% |

`parasitic_mismatch` (10 samples at tt) reads 1.8 to 3.9%, and `core_parasitic` 3.41%, 3.19%
and 2.85%. The two signs of the pair now read alike within a few percent instead of one of them
losing 14%; what is left is spread over both signs and all corners, within 0.3% of the limit at
ss on the 58 fF baseline.

## What did not work

- Moving the switches into one row of their own, with the floating gates on the lowest tracks
  but the switches in their old order and no dummies, wrapped the rx and dummy switch groups into
  two rows, and left gp with two rstb neighbours and gn with two rst ones. At zero signal the
  output stepped by 32 mV at reset's release and the summing nodes settled 1.6 mV apart; the
  change read 5.8% and 17.4% at tt.
- Keeping clocks two tracks away from quiet nets instead of one made the core 13 um taller and
  the parasitic change at ff worse (7.9%), because other couplings moved.
- Balancing the line switches' channel charge (pfet 0.42 um instead of 2 um) made the change
  slightly worse (6.0% instead of 5.5% at tt, -5 fF, on an intermediate layout).

- Counting cmfb as a floating net as well (it is the CMFB's capacitively driven control node)
  moved other couplings: the gain fell by 5% and the change at ff rose to 5.0%.
- Each redraw moves sub-fF couplings that this deck reads. With Cint at 8.5 um (and the CMFB
  and folding nodes not yet on the kept-off list) the change at ss read 4.1% with the difference
  on pixel B and 0.3% on pixel A; with Cint at 8.0 um the two swap, 0.8% and 3.9%. The 8.0 um
  drawing also carries a steady offset of about -0.15 fF that the 8.5 um one did not. Removing
  groups of couplings from the extraction put most of that offset on the outputs' couplings to
  other nets; it was not traced further. The double read cancels it, and the offset rows bound
  its spread, not its mean.
