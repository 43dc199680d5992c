# Differential capacitive readout channel (SKY130)

This is a transistor-level readout channel for a capacitive fingerprint sensor, on SKY130 at
1.8 V. It reads one RX column and decides, for the pixels of two adjacent TX rows (A above B),
whether row A couples more (ridge-first, code 10), less (valley-first, 01) or about the same
(equal, 00). It is designed to resolve a 2 fF difference on baselines from 0 to 58 fF, and is
simulated at 0 and 58 fF.

The two TX rows are stepped by VDD in opposite directions while the RX line sits at the virtual
ground of a fully differential switched-capacitor integrator, so the pair's common coupling and the
line's parasitic cancel and only VDD * (C_A - C_B) is integrated. After 8 clocks two StrongARM
comparators test the output against ratiometric ladder thresholds at +-1 fF with the typical MIM.
Cint follows the kit's MIM corner and the finger does not, so referred to the finger the
thresholds are higher with cap high (ss) and lower with cap low (ff). Each pair is read
twice with the TX polarity reversed; the two reads must agree for a ridge or valley code, so the
integrator's own offset cannot flip a class, only turn it into equal.

A production self-test (`bist_start`) injects known charges with no finger present. Its
injection plates take their timing from the TX pins themselves, so a TX output that is stuck or
steps the wrong way fails it. While `pd` is high the bias, the ladder's string, the phases and
the comparators are off, and `ready` rises eight clocks after `pd` falls, when the channel takes
a `start` again.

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
                  code, code1, code2, valid, busy, err, bist_done, bist_fail, ready
```

## Results

The integrator core (`rdo_integrator`) is drawn by `layout/rdo_integrator.tcl` and every row that
names it runs on its extracted netlist (Magic, capacitance only); the other blocks are
schematics with estimated wire loads. The figures below are from the clean-clone `.ci/run` of
commit 045051a on 2026-12-24 (`signoff run` of `signoff/readout.toml`, `signoff/integrator.toml`
and `signoff/crossing.toml`), over the corners tt (1.8 V, 27 C), ss (1.62 V, -20 C, cap and res
high) and ff (1.98 V, 85 C, cap and res low), and for the crossing configuration the four
crossings of the specification's ranges with least margin on the parasitic rows. The run of 0512f1f,
which changes only `signoff/pending` and the docs, gave the same figures. Later commits change
only the docs, not a circuit or a deck. Rows marked *project* are the project's own, from the design review. The core's
configuration ends in SIGNOFF PASS. The channel's and the crossing configurations end in SIGNOFF
OPEN: the 3% margin rows of the parasitic row at ff and at the fast, hot crossings, and the
supply current in power-down at ff, are not met and are listed in `signoff/pending` with their
figures. The 3% rows' earlier figure at ff (2.85%) was the trapezoidal rule's step error, not the
circuit's (`doc/notes/parasitic-ff-integration.md`).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| classify_typical: 6 pairs right over both reads, tt | at least 1 | 1 | tt | extracted core | met |
| classify: 6 pairs right over both reads, every corner | at least 1 | 1 | all | extracted core | met |
| read_time: start to valid | at most 11 us | 10.742 us | all | extracted core | met |
| supply_current: average over a double read | at most 180 uA | 109.1 uA | tt | extracted core | met |
| parasitic: output change, Cp 121 to 484 fF, 5 fF | at most 5% | 3.10% | ff | extracted core | met |
| noise: input-referred, 8 integrations | at most 0.1 fF | 0.041 fF | ss | extracted core (.noise estimate) | met |
| noise_stretch | at most 0.05 fF | 0.041 fF | ss | extracted core (.noise estimate) | met (stretch) |
| mismatch_yield: 2 fF classified right, 100 samples | at least 0.99 | 1.00 | ss | model, offsets from the extracted core | met |
| model_agreement: output after 8 integrations, 2 fF on 58 fF | at most 5% | 2.36% | ss | model against extracted core | met |
| dm_stability: differential loop phase margin | at least 60 deg | 69.4 deg | ss | extracted core | met |
| cm_stability: CMFB and input common-mode loops, reset, integrating and hold | at least 45 deg | 61.8 deg | ff | extracted core | met |
| bias_startup: 1 and 100 us ramps | at most 20 us | 0.62 us | ss | schematic | met |
| selftest_open_path: open RX-side injection flagged | at least 1 | 1 | - | logic bench on the model | met |
| logic_bench: failed checks | at most 0 | 0 | - | logic bench on the model | met |
| logic_reset: outputs unknown after reset | at most 0 | 0 | - | Icarus | met |
| flow_violations | at most 0 | 0 | - | routed logic | met |
| flow_setup_slack, slow and fast, 5% derate | at least 0 | +149.2 ns | - | routed logic | met |
| flow_hold_slack, slow and fast, 5% derate | at least 0 | +0.155 ns | - | routed logic | met |
| *project* parasitic_58: as parasitic, 58 fF baseline | at most 5% | 3.24% | ff | extracted core | met |
| *project* parasitic_negative: as parasitic, difference on pixel B | at most 5% | 2.39% | ss | extracted core | met |
| *project* parasitic_margin, parasitic_58_margin: both held to 3% | at most 3% | 3.10%, 3.24% | ff | extracted core | missed, pending |
| *project* parasitic_mismatch: parasitic, 10 mismatch samples, tt. At ss the second read of mismatched parts exceeds 5% in some samples | every one at most 5% | 2.34% | tt | extracted core | met |
| *project* offset_systematic: one read at zero difference, no mismatch, 0 and 58 fF | within 0.05 fF | -0.018 fF | ff, 58 fF | extracted core | met |
| *project* offset_0: one read at zero difference, 0 fF, sigma of 100 samples | at most 0.25 fF | 0.042 fF | ss | extracted core | met |
| *project* offset_58: as offset_0 on the 58 fF baseline | at most 0.25 fF | 0.043 fF | ss | extracted core | met |
| *project* icmfb_offset: sigma of the summing nodes' mean, 30 samples | at most 2 mV | 0.069 mV | ss | extracted core | met |
| *project* classify_nint: 2 fF at nint = 4 and 15 | at least 1 | 1 | tt | extracted core | met |
| *project* classify_nint_short: 2 fF on 0 fF at nint = 1 and 2, tt and ss | at least 1 | 1 | all | extracted core | met |
| *project* classify_saturated: 58 fF pairs on the 58 fF baseline | at least 1 | 1 | ss | extracted core | met |
| *project* inject_classify: test mode, inj = 00 to 11, TX rows stepping | at least 1 | 1 | all | extracted core | met |
| *project* tx_plate_a_read1 to tx_plate_b_read2: each plate's step, timed from its TX pin | 80 to 120% (read 1), -120 to -80% (read 2) | 99.9 to 100.2%, -100.1 to -99.9% | all | schematic | met |
| *project* tx_plate_still: a plate whose inj bit is clear | at most 10% | 0.012% | ff | schematic | met |
| *project* wake_classify: 6 pairs right in the first double read after pd falls | at least 1 | 1 | all | extracted core | met |
| *project* ready_time: pd falling to ready | at most 10 us | 3.99 us | all | extracted core, logic in d_cosim | met |
| *project* wake_time: analog blocks settled after pd falls | at most 4 us | 3.23 us | ss | extracted core | met |
| *project* powerdown_current: supply current with pd high, analog blocks | at most 1 uA | 3.23 uA | ff (0.042 uA tt, 0.018 uA ss) | extracted core | missed, pending |
| *project* integrator_gain: output against 8 dC VDD / Cint, with the corner's own Cint | 90 to 110% | 94.0% | ss | extracted core | met |
| core_parasitic (`integrator.toml`): as parasitic, the core driven alone | at most 5% | 1.93% | ss | extracted core | met |
| *project* core_width (`integrator.toml`) | at most 50 um | 48.5 um | - | drawn core | met |
| *project* parasitic at four crossings (`crossing.toml`) | at most 5% | 3.81% | ff, 1.62 V, 85 C | extracted core | met |
| *project* parasitic_58 at the same crossings (`crossing.toml`) | at most 5% | 3.98% | ff, 1.62 V, 85 C | extracted core | met |
| *project* parasitic_margin at the same crossings (`crossing.toml`) | at most 3% | 3.81% | ff, 1.62 V, 85 C (also 3.03% at ff, 1.98 V, 85 C) | extracted core | missed, pending |
| *project* parasitic_58_margin at the same crossings (`crossing.toml`) | at most 3% | 3.98% | ff, 1.62 V, 85 C (also 3.35% at ff, 1.98 V, 85 C) | extracted core | missed, pending |

The parasitic figures in this table, at the corners, the crossings and over mismatch, are of read
1's TX polarity. Read 2, with the TX steps reversed, changes more at ss, and these rows do not
measure it.

`make model-sweeps` (outside CI, 2026-12-23, on the symmetric core, 25 min) gives a yield of 1.00
at each of tt, ss and ff over 1000 model samples, with the offsets' spread from 20 mismatch runs a
corner; its transfer curve, parasitic sweep and the offset histogram of the signoff run are the
curves of `doc/datasheet.md`.

The logic's flow reports 5.5 uA at tt (every net but the clock toggling once in ten clocks),
which d_cosim does not draw; with it the channel takes about 114.7 uA at tt (limit 180 uA). Its
leakage at tt is 1.6 nW (0.9 nA), which adds to the supply current in power-down.

The drawn core is 48.5 um wide and 344.6 um tall, with zero DRC errors in Magic's and the kit's
KLayout rules and an LVS match. It is drawn as two mirror halves about its centre line
(`doc/notes/layout-symmetric-core.md`): the left half holds the P side (RX, sump, gp, outn) and
the right half its partner, and the devices that both sides share are split across the axis or
centred on it. The script lists every row, every channel's track order and every trunk's column,
with no router, so each net of a pair has the same neighbours. Its locked row `core_parasitic`
runs on the drawn core alone: the core bench holds only `rdo_integrator` and feeds its bias
currents, VCM, phases and TX steps from sources with the levels, output impedances and edges
measured in the channel (`doc/notes/core-bench-sources.md`). It reads 1.91% at tt, 1.92% at ss
and 1.86% at ff. The core's width is held by the project row `core_width` (at most 50 um).

A review of the finished channel found the earlier drawing's systematic error, not its mismatch,
behind two misses (`doc/design_review.rst`, R6-1 and R6-2). At ff transistors with res and cap
high, 1.98 V and 85 C, the parasitic row read 5.03% on 0 fF and 5.50% on 58 fF, because the RX
summing node ended each phi2 about 0.9 mV from the level the line is reset to. And one read's
offset fitted a + bN with a = -8.1 mV and b = -1.3 mV a clock at tt, so a 2 fF pair at nint = 1
read equal at ss. The CMFB's node and clocks reached the two outputs unequally just as reset
released the auto-zero switches (`doc/notes/core-reset-release-step.md`). The schematic core
shows neither, and has no second common-mode state from any start tried
(`doc/notes/core-common-mode-robustness.md`). The symmetric drawing removes the error: one
read's offset is 0.45 mV at N = 1, 2 and 8 at tt (row `offset_systematic`), and
`classify_nint_short` is met with 0.49 fF of margin at ss. Its first cut halved single-finger
bias devices to centre them, and since the kit's models are binned in width, vbref rose by
15 mV and the outputs' common mode fell to 0.57 V, so every device now keeps the schematic's
finger width. At fast, hot corners a fixed error of the summing nodes' mean after reset's release
remains. In read 1's TX polarity the parasitic rows meet the specification's 5% at every corner
and crossing, and the project's 3% margin at tt and ss but not at ff nor at the ff crossings
(results table above), pending after ten recorded attempts.

The datasheet states the resolution against the integration count from the model's yield over
mismatch at ss, with each sample's offset taken as a + bN from its transistor reads (`make
model-sweeps` of 2026-12-23, 20 transistor samples, 1000 model samples, symmetric core): 0.819 at
N = 1, 0.998 at N = 2 and 1.0 from N = 3 to 16, so the channel meets the specification's yield
from N = 2.

Three findings on the first drawn core shaped the drawing before it (`doc/notes/`,
`doc/design_review.rst` R5-1 to R5-3). First, clock edges coupled unequally into the floating
RX and dummy lines gave a steady offset of 0.26 to 0.38 fF; the lines take their own tracks
beside their switches (`layout-line-clock-coupling.md`). Second, about 1 to 3 fF from the
outputs onto the OTA's floating gates, from the input common-mode loop's output onto its sense
node, and from reset's edges onto the loop's stored nodes and VCM held the summing nodes 1 to
3 mV off where the lines are reset, and the 363 fF between the RX and dummy lines turned that
into a 14 to 15% change of the output with the difference on pixel B. The switches have rows of
their own, each auto-zero switch has an always-off dummy to the other output, and floating gates
keep a track's distance from moving nets (`layout-floating-node-coupling.md`). Third, the
ladder's string is a quarter of its old resistance (33 uA), so VCM moves a quarter as far, and
Cint is drawn at 8.0 um so that with its wiring it makes the 150 fF the ladder's thresholds
assume (`layout-extracted-gain.md`). With VCM stiffer, the loop bench's charge kick on VCM
decayed faster than the loop rings, so the bench steps VCM through 1 kOhm
(`doc/notes/loop-bench-vcm-step.md`).

The offset is cancelled in the reset clock: each OTA gate sits behind a 300 fF storage capacitor
and is switched to the opposite output while the summing nodes are held at VCM, and the input
common-mode loop is closed on itself in the same clock. The residual offset keeps its sign in
both reads, so it can still only turn a class into equal. The crossing corners (ss and ff at
1.62 V and 85 C, ff at 1.98 V and -20 C, sf and fs, and the passives against the transistors)
run on the extracted core outside CI by `make crossings`, and all pass
(`doc/crossings.md`, run of 2026-12-23 on the symmetric core).

The noise row's reset term changed in its measurement, not in the circuit
(`doc/notes/core-reset-noise-sample.md`). The bench used to take the outputs' whole noise in the
reset configuration as the sample that Caz stores, but the auto-zero switch against Caz filters
it. It now takes, as one correlated .noise quantity, what a read keeps after 8 clocks: Caz's
voltage carried by the lines and what Cint keeps when reset opens. The summing node's capacitance
in that sum is an estimate (408 fF at tt against 460 to 500 fF in the extraction, under 2% of the
figure at ss). The figure at ss went from 0.057 to 0.041 fF, so `noise_stretch` is now met.

The planted faults were all caught: `inject_taps_swapped` and `tx_pullup_open` (the pull-up of
`tx_a` left unconnected) by the block row `tx_plate_a_read1`,
`decide_valley_same_phase` (an RTL slip in the decision table) by `logic_bench`,
`cint_size_model` (the schematic's Cint resized without the layout) by `model_agreement`, and in
the core's configuration `cint_plates_swapped` (a layout slip) and `cint_size` by LVS.

signoff's own table words every status "on the schematic", since most blocks are schematics; the
run's `build/signoff/readout/netlists/rdo_integrator.spice` is the Magic extraction that the
rows simulated.

`.ci/run` on a clean clone of commit 0512f1f (the circuits and decks of 045051a, with the 3% rows
at ff listed) with an empty HOME took 22 min 23 s on 8 cores on 2026-12-24 (rc 0; `time`:
157.6 CPU-minutes user), and the run of 045051a itself 25 min 40 s and 184.6 CPU-minutes. That
is within the 30 minutes aimed at, but over the 150 CPU-minutes that would let a 2-core
machine finish within CI's two hours. The CPU time of the same work on this machine varies by up
to 1.7 times from hour to hour: one model read deck took 12.7 to 21.7 s of CPU in seven runs on
an idle machine on 2026-12-23, and the run of de71ca0, with less work than 74c93e5's, took
192.6 CPU-minutes where 74c93e5 had taken 180.8 and its docs-only successor 155.8. In that run the
100 mismatch samples of `model_mismatch` took 78 CPU-minutes (47 s a sample), the 44 classify
runs, each now 2 us longer for the wake-up from power-down, about 65 minutes of simulation, and
the planted faults 3 minutes, down from 8 in the run before, since the injection faults are now
caught by the short block bench. The model's two reads of a sample share one
ngspice run at 20 ns steps and its comparator trip runs end 14 ns after the clock's edge, which
took a fifth off a sample (`doc/model.md`). ngspice's KLU solver (`[spice] options = "klu"`) and
10 ns steps in the classify deck are kept from before.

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
| `signoff/` | The configurations (`readout` for the channel, `integrator` for the drawn core, `crossing` for the channel's parasitic rows at the four crossings with least margin), the locked limits and the pending list |
| `tests/` | The project's own tests; `tests/cases/` holds their inputs, `tests/logic/` the cocotb logic bench, `tests/faults/` the planted faults |
| `doc/` | Datasheet, model note, design review table, design notes, the crossing record and the layout pictures |
