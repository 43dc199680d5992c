# Differential capacitive readout channel (SKY130)

This is a transistor-level readout channel for a capacitive fingerprint sensor, on SKY130 at
1.8 V. It reads one RX column and decides, for the pixels of two adjacent TX rows (A above B),
whether row A couples more (ridge-first, code 10), less (valley-first, 01) or about the same
(equal, 00). It is designed to resolve a 2 fF difference on baselines from 0 to 58 fF, and is
simulated at 0 and 58 fF.

The two TX rows are stepped by VDD in opposite directions while the RX line sits at the virtual
ground of a fully differential switched-capacitor integrator, so the pair's common coupling and the
line's parasitic cancel and only VDD * (C_A - C_B) is integrated. After 8 clocks two StrongARM
comparators test the output against ratiometric ladder thresholds at +-1 fF. Each pair is read
twice with the TX polarity reversed; the two reads must agree for a ridge or valley code, so the
integrator's own offset cannot flip a class, only turn it into equal.

```
          tx_a  tx_b                                    +-------------+
  rdo_txdrive --+----+-- finger (C_A, C_B) --+ rx       | rdo_ladder  |--- vcm, +-Vth taps, injection levels
                                             |          +-------------+
  rdo_inject ---------------------------- rx, rxd            |
                                             v               v
  rdo_bias --> rdo_integrator (inswitch, OTA, CMFB, ICMFB, 2 x 150 fF) --> outp/outn
                       ^                                            |
  clk --> rdo_phasegen (p1, p2, c1, c2, rst, cmpclk)                +--> rdo_comparator H, L --> qh, ql
                       ^                                                          |
     rdo_logic: rdo_sequencer + rdo_selftest (SystemVerilog, d_cosim) <----------+
                       |
                  code, code1, code2, valid, busy, err, bist_done, bist_fail
```

## Results

The integrator core (`rdo_integrator`) is drawn by `layout/rdo_integrator.tcl` and every row that
names it runs on its extracted netlist (Magic, capacitance only); the other blocks are
schematics with estimated wire loads. The figures below are from the `signoff run
signoff/readout.toml` of `.ci/run` on a clean clone of commit 1ec6e9a on 2026-12-22, which ended
in SIGNOFF OPEN, over the corners tt (1.8 V, 27 C), ss (1.62 V, -20 C, cap and res high) and ff
(1.98 V, 85 C, cap and res low). Every row not met is listed, with its reason, in
`signoff/pending`. Rows marked *project* are the project's own, from the design review.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| classify_typical: 6 pairs right over both reads, tt | at least 1 | 1 | tt | extracted core | met |
| classify: 6 pairs right over both reads, every corner | at least 1 | 1 | all | extracted core | met |
| read_time: start to valid | at most 11 us | 10.742 us | all | extracted core | met |
| supply_current: average over a double read | at most 180 uA | 86.1 uA | tt | extracted core | met |
| parasitic: output change, Cp 121 to 484 fF, 5 fF | at most 5% | 5.09% | ff | extracted core | **missed**, pending |
| noise: input-referred, 8 integrations | at most 0.1 fF | 0.058 fF | ss | extracted core (.noise estimate) | met |
| noise_stretch | at most 0.05 fF | 0.058 fF | ss | extracted core (.noise estimate) | missed (stretch, gates nothing) |
| mismatch_yield: 2 fF classified right, 100 samples | at least 0.99 | 1.00 | ss | model, offsets from the extracted core | met |
| model_agreement: output after 8 integrations, 2 fF on 58 fF | at most 5% | 2.06% | ss | model against extracted core | met |
| dm_stability: differential loop phase margin | at least 60 deg | 69.5 deg | ss | extracted core | met |
| cm_stability: CMFB and input common-mode loops | at least 45 deg | 66.6 deg | ff | extracted core | met |
| bias_startup: 1 and 100 us ramps | at most 20 us | 0.59 us | ss | schematic | met |
| selftest_open_path: open RX-side injection flagged | at least 1 | 1 | - | logic bench on the model | met |
| logic_bench: failed checks | at most 0 | 0 | - | logic bench on the model | met |
| logic_reset: outputs unknown after reset | at most 0 | 0 | - | Icarus | met |
| flow_violations | at most 0 | 0 | - | routed logic | met |
| flow_setup_slack, slow and fast, 5% derate | at least 0 | +149.0 ns | - | routed logic | met |
| flow_hold_slack, slow and fast, 5% derate | at least 0 | +0.204 ns | - | routed logic | met |
| *project* parasitic_58: as parasitic, 58 fF baseline | at most 5% | 4.94% | ff | extracted core | met |
| *project* parasitic_negative: as parasitic, difference on pixel B | at most 5% | 14.57% | ff | extracted core | **missed**, pending |
| *project* parasitic_mismatch: parasitic, 10 mismatch samples, tt | every one at most 5% | 2.17% | tt | extracted core | met |
| *project* offset_0: one read at zero difference, 0 fF, sigma of 100 samples | at most 0.25 fF | 0.049 fF | ss | extracted core | met |
| *project* offset_58: as offset_0 on the 58 fF baseline | at most 0.25 fF | 0.051 fF | ss | extracted core | met |
| *project* icmfb_offset: sigma of the summing nodes' mean, 30 samples | at most 2 mV | 0.135 mV | ss | extracted core | met |
| *project* classify_nint: 2 fF at nint = 4 and 15 | at least 1 | 1 | tt | extracted core | met |
| *project* classify_saturated: 58 fF pairs on the 58 fF baseline | at least 1 | 1 | ss | extracted core | met |
| *project* inject_classify: test mode, inj = 00 to 11 | at least 1 | 1 | all | extracted core | met |
| *project* integrator_gain: output against 8 dC VDD / Cint | 90 to 110% | 81.3% | ss | extracted core | **missed**, pending |

`make model-sweeps` (outside CI, 2026-12-23, on the same layout) gives a yield of 1.00 at each of
tt, ss and ff over 1000 model samples, with the offsets' spread from 20 mismatch runs a corner;
its transfer curve, parasitic sweep and the offset histogram of the CI run are the curves of
`doc/datasheet.md`.

The noise rows are from `signoff sim signoff/readout.toml noise` of 2026-12-23, after the noise and
loop benches' RX load was corrected from 200 fF to the 237 fF (121 fF plus 116 fF of pixels) that
their comments name; the CI run above read 0.051 fF with the smaller load, and the loop rows did
not move. `doc/datasheet.md` still carries the CI run's 0.051 fF until `make datasheet` runs on
a newer signoff run.

The logic's flow reports 4.5 uA at tt (8.1 uW at 1.8 V with every net but the clock toggling once
in ten clocks), which d_cosim does not draw; with it the channel takes about 90.6 uA at tt.

The drawn core (`signoff run signoff/integrator.toml`, same CI run) is 43.85 um wide and
302.95 um tall, with zero DRC errors in Magic's and the kit's KLayout rules and an LVS match.
Its locked row `core_parasitic` reads 2.2% at tt and 4.46% at ff on the extracted core and stays
open with a `tool:` reason, because signoff fails a bench that also holds undrawn blocks. The
core's width is held by the project row `core_width` (at most 50 um).

The model's mismatch bench found a steady layout offset of 0.26 fF on the 0 fF baseline and 0.37
fF on 58 fF in the first drawn core, from clock edges coupled unequally into the floating RX and
dummy lines, which left the 2 fF pair at ss on the 58 fF baseline 0.045 fF from reading equal and
gave a yield of 0.94. The lines now take their own tracks beside their switches; the offset's mean
over the 100 samples is 0.014 fF on 0 fF and 0.10 fF on 58 fF, and the yield is 1.00. With that
offset gone the parasitic row shows the loss that it had hidden (5.09% at ff), and the same deck
with the difference on pixel B reads 14 to 15% at every corner, because the input common-mode loop
loses gain as its output rises (`doc/notes/layout-line-clock-coupling.md`). The classify rows hold
at every corner, but the parasitic insensitivity is not met for that sign. On the schematic the
channel rows read 97 to 98% for the gain and 2.2 to 3.6% for the parasitic change (`signoff sim
... --schematic`, outside CI, before this layout change).

The offset is cancelled in the reset clock: each OTA gate sits behind a 300 fF storage capacitor
and is switched to the opposite output while the summing nodes are held at VCM, and the input
common-mode loop is closed on itself in the same clock. The residual offset keeps its sign in
both reads, so it can still only turn a class into equal. The crossing corners (ss and ff at
1.62 V and 85 C, ff at 1.98 V and -20 C, sf and fs, and the passives against the transistors)
were run once on the schematic outside CI by `make crossings` and all passed; the results are in
`doc/crossings.md`, and the worst parasitic change there is 4.1% (fs, 1.62 V, 85 C). They were
not run again after the layout change.

The planted faults were all caught: `inject_taps_swapped` by `inject_classify`,
`decide_valley_same_phase` (an RTL slip in the decision table) by `logic_bench` (57 failed
checks), `cint_size_model` (the schematic's Cint resized without the layout) by `model_agreement`
(22.9% at ff), and in the core's configuration `cint_plates_swapped` (a layout slip) and
`cint_size` by LVS.

signoff's own table words every status "on the schematic", since most blocks are schematics; the
run's `build/signoff/readout/netlists/rdo_integrator.spice` is the Magic extraction that the
rows simulated.

`.ci/run` on a clean clone with an empty HOME took 46 min 23 s on 8 cores, over the 30 minutes
aimed at: the channel's rows took 33.8 min and its three planted faults 11.8 min. Most of it is
the mismatch bench, 100 samples of 91 s of CPU each on average (69 to 124 s) (two reads of the
whole analog channel, a hold run of the core and a run of the ladder and comparators); a shorter
settle or capacitor loads in place of the comparators moved the offsets by 0.07 to 0.1 fF and were
not kept. The longest single ngspice run is the classify deck at nint = 15, tt, on the extracted
core: about 156 s of CPU.

## Use

Both commands install what they need (Debian and PyPI packages) on a fresh machine. The kit
(`PDK_ROOT` with sky130A), ngspice, xschem, Magic, Icarus Verilog and `signoff` come with the
machine image; a missing one stops the build with a message that names it. The layout is built
by `make layout` (its picture by `make layout-png`), and `make crossings` runs the crossing
corners outside CI. `make flow` runs the logic's OpenROAD flow on its own, `make model-sweeps`
runs the model's transfer curve, parasitic sweep and 1000-sample yields at each corner (outside
CI, from signoff's own runs of the model's benches), and `make datasheet`, after a `signoff run`
of both configurations, regenerates the characteristics in `doc/datasheet.md` and its curves.

```
make demo     # a double read of the six pixel pairs at the typical corner
make test     # the project's tests, then signoff run on every configuration in signoff/
```

`make demo` prints, for each pair (`base_ff`, `delta_ff`), the `code`, both raw reads (`read1`,
`read2`), both reads' differential outputs (`vd1_mv`, `vd2_mv`) and the offset in fF; the same
run also holds the project rows' points at tt (nint = 4 and 15, and the four injection codes).

## signoff

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). CI
runs `signoff run` whole on each configuration in `signoff/`. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints: the rows not met yet with their best figures, and the parts
of the specification not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one block a file, with symbols |
| `spice/` | `rdo_integrator` (the core) and `rdo_channel` (the top level, with estimated wire loads) |
| `layout/` | `rdo_integrator.tcl`, the Magic script that draws the core (GDS is built, not committed) |
| `crossings/` | The crossing corners' configuration, run outside CI |
| `rtl/` | `rdo_sequencer.sv` (read sequence), `rdo_selftest.sv` (production self-test) and `rdo_logic.sv` (both, as one block), run in ngspice's d_cosim through Icarus |
| `model/` | The behavioural model in Python, with its two signoff benches (`python3 -m model.agreement`, `python3 -m model.mismatch`) and the sweeps |
| `flow/` | The logic through the stock OpenROAD flow on sky130hd (`flow/run.sh`) |
| `benches/` | ngspice decks for the signoff rows |
| `signoff/` | The configurations (`readout` for the channel, `integrator` for the drawn core), the locked limits and the pending list |
| `tests/` | The project's own tests; `tests/cases/` holds their inputs, `tests/logic/` the cocotb logic bench, `tests/faults/` the planted faults |
| `doc/` | Datasheet, model note, design review table, design notes, the crossing record and the layout pictures |
