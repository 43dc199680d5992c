# rdo_channel datasheet

`rdo_channel` reads one RX column of a capacitive fingerprint array on SKY130 at 1.8 V. For the
pixels of two adjacent TX rows (A above B) it tells whether row A couples more to the column
(ridge-first, code 10), less (valley-first, 01) or about the same (equal, 00). It is designed
to resolve a 2 fF difference on baselines from 0 to 58 fF, and is simulated at 0 and 58 fF.

The two rows are stepped by VDD in opposite directions while the RX line sits at the virtual
ground of a fully differential switched-capacitor integrator, so the pair's common coupling and
the line's parasitic cancel and only VDD (C_A - C_B) is integrated. After N clocks (8 unless a
row says otherwise) two StrongARM comparators test the output against ratiometric thresholds at the
equivalent of +-1 fF with the typical MIM. Cint follows the kit's MIM corner and the finger does
not, so referred to the finger the thresholds are higher with cap high (ss) and lower with cap low
(ff). Each pair is read twice with the TX polarity reversed, and a ridge or valley code needs both
reads to agree, so the integrator's own offset can turn a class into equal but never into the
opposite class. A production self-test injects known charges with no finger present and flags a
channel that reads wrong.

The integrator core (`rdo_integrator`) is drawn. The bias, ladder, phase generator, TX drivers,
injection cell and comparators are schematics. The sequencer and self-test are SystemVerilog,
simulated in ngspice's d_cosim and taken through the stock OpenROAD flow on sky130hd.

## Pins

The SPICE subcircuit flattens the buses, so bit 1 of `code` is the port `code1` and bit 1 of the
raw code `code1` is the port `code11`. In simulation the digital inputs are read at VDD/2, and
the digital outputs swing from rail to rail.

| Port | Direction | Meaning | Level |
|---|---|---|---|
| `clk` | input | Channel clock. phi2 (integration) is its high half | 0 / VDD, 2 MHz |
| `rst_n` | input | Reset, asserted asynchronously, released on the second falling clock edge | 0 / VDD |
| `start` | input | A rising edge starts a double read, ignored while `busy` | 0 / VDD |
| `nint3` to `nint0` | input | Integration count N, 1 to 15, with 0 read as 16. 2 fF is resolved at a yield of 0.99 at ss from N = 2 (model) | 0 / VDD |
| `test_en` | input | Test mode: injection by `inj`, with the TX rows stepping as in a read | 0 / VDD |
| `inj1`, `inj0` | input | Injection in test mode: 00 none, 01 +2 fF, 10 -2 fF, 11 both capacitors (reads equal) | 0 / VDD |
| `bist_start` | input | A rising edge runs the production self-test | 0 / VDD |
| `pd` | input | Power-down, asserted asynchronously, released on the second falling clock edge. Turns off the bias, the ladder's string, the phases and the comparators, ends a read or self-test, and ignores `start` and `bist_start` | 0 / VDD |
| `tx_a`, `tx_b` | output | TX row drivers of rows A and B | steps of VDD |
| `rx` | analog | RX column line | VCM = VDD/2 |
| `rxd` | analog | Dummy line, with the RX line's nominal parasitic | VCM = VDD/2 |
| `code1`, `code0` | output | Result: 10 ridge-first, 01 valley-first, 00 equal | 0 / VDD |
| `code11`, `code10` | output | Raw comparator code of read 1 (H, L) | 0 / VDD |
| `code21`, `code20` | output | Raw comparator code of read 2 (H, L) | 0 / VDD |
| `valid` | output | Result ready, until the next read starts | 0 / VDD |
| `busy` | output | A read or a self-test is running | 0 / VDD |
| `err` | output | A raw 11 was seen in either read | 0 / VDD |
| `bist_done` | output | Self-test finished | 0 / VDD |
| `bist_fail` | output | A self-test read gave the wrong code or `err` | 0 / VDD |
| `ready` | output | A `start` or `bist_start` edge is taken. Rises on the eighth falling clock edge after `pd` falls (at most 4 us at 2 MHz), and with the reset's release; low in power-down and reset | 0 / VDD |
| `vdd`, `vss` | supply | Supply and ground | 1.62 to 1.98 V |

## Operating conditions

The channel is simulated and timed under the conditions below, and the characteristics hold
there.

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Clock | 2 MHz, 50% duty |
| Input edges | 2 ns through 1 kOhm, changed 5 to 100 ns after a rising clock edge |
| Output load | 50 fF on each digital output, as the logic is timed |
| RX line parasitic | 121 fF, and up to 484 fF for the parasitic rows, as two RC sections of 1 kOhm in all |
| Dummy line | 121 fF, two RC sections of 1 kOhm in all |
| Finger | 0 to 60 fF from each TX row to the RX line |
| TX row load | 0.5 pF on each row besides its pixel |
| Power-up | Supply ramp of 1 to 100 us, `rst_n` low until the clock runs, first `start` 1 us after its release, or after `ready` when `pd` is released after `rst_n` |

The phases run freely from power-up, so the output common-mode loop is settled before the first
read. An RX line above 484 fF has not been simulated.

## Using a read

Set `nint` (and `test_en`, `inj`) and raise `start`. The edge passes one flop on the rising clock
edge and is taken on the next falling edge, where read 1's reset clock begins. Each read is one
reset clock, N integration clocks and one decision clock, and read 2 reverses the TX steps. `busy`
is high from the first reset clock to the end of read 2, and `valid` then rises with `code`,
`code1`, `code2` and `err`. For N clocks a double read takes 2 (N + 2) clocks, so `valid` rises
10.25 to 10.75 us after `start` at N = 8, depending on where `start` falls in the clock. The
result is held until the next `start` edge clears `valid`. `nint`, `test_en` and `inj` are
registered at the start edge, so changing them during a read has no effect on it.

| Read 1 (raw) | Read 2 (raw) | `code` |
|---|---|---|
| 10 | 01 | 10 ridge-first |
| 01 | 10 | 01 valley-first |
| any other pair | | 00 equal |

The ladder's taps follow N, so the thresholds stay at the equivalent of +-1 fF at any count, with
the typical MIM. Cint follows the kit's MIM corner and the finger does not, so referred to the
finger the thresholds are higher with cap high (ss) and lower with cap low (ff). A raw 11 is
impossible on a working channel and sets `err`.

In test mode (`test_en` high) the TX rows step as in a read, and two injection capacitors on `rx`
and `rxd` step with them. Each plate is timed from its own TX pin: plate A follows `tx_a` and plate
B follows `tx_b` inverted, so a TX output that does not step, or steps the wrong way, moves its
plate the same way. With no finger, `inj` = 00, 01, 10 and 11 read equal, ridge-first,
valley-first and equal. A finger on the sensor adds its difference to every pattern, so the test
must run with none.

A rising edge on `bist_start` while the channel is idle runs the production self-test: four
double reads in test mode at N = 8, with `inj` = 00, 01, 10 and 11. `busy` stays high from the
first read to the last, and `bist_done` then rises with `bist_fail` set if any read gave the wrong
code or `err`. Both hold until the next self-test or reset. The pins `start`, `nint`, `test_en`
and `inj` are ignored during a self-test, and a `start` still high at its end must fall before it
can start a read. `code`, `code1`, `code2` and `valid` show each self-test read as it finishes.

### What the self-test catches

| Block | Failure | How it shows |
|---|---|---|
| `rdo_txdrive` | `tx_a` or `tx_b` stuck at rest (an open pull-up or pull-down, a dead output stage) | Its plate stays still, so 01 (`tx_a`) or 10 (`tx_b`) reads equal |
| `rdo_txdrive` | `tx_a` or `tx_b` stepping with the wrong polarity | Its plate steps the wrong way, so 01 reads valley-first or 10 reads ridge-first |
| `rdo_txdrive` | No step at all (step latch dead) | Both plates stay still, so 01 and 10 read equal |
| `rdo_inject` | Either injection capacitor open | 01 or 10 reads equal, 11 reads the other class |
| `rdo_inject` | Ladder taps swapped on the plate switches | 01 reads valley-first and 10 reads ridge-first |
| `rdo_inject` | Sense inverter or plate logic dead | Its plate stays still, as for a stuck TX output |
| `rdo_integrator` | Dead, saturated, or gain below about half | 01 and 10 read equal or 00 reads a class |
| `rdo_integrator` | Offset above about 1 fF | 01 and 10 read equal |
| `rdo_comparator` | Either comparator stuck high or low | A wrong code in at least one pattern, or `err` |
| `rdo_logic` | Decision table, polarity or injection enables wrong | A wrong code in at least one pattern |

The TX faults are held in three places. The logic bench runs the self-test on the model with each
TX output stuck at rest or inverted, on the 0 and 58 fF baselines (`selftest_tx_faults`). The
block rows `tx_plate_a_read1` to `tx_plate_still` measure each plate's step at phi2 through the
real phase generator, TX driver and ladder at every corner (`benches/txtest.sp`). The whole
channel's row `inject_classify` runs the four patterns on transistors at every corner. The planted
fault `tx_pullup_open` (the pull-up of `tx_a` disconnected) fails `tx_plate_a_read1`.

### What it cannot catch

| Part | Failure | Why |
|---|---|---|
| TX rows | A row open or shorted beyond the driver's pin | The plates sense the pin, not the row |
| TX rows | A step that crosses mid-supply but falls short of the rail, or settles late in phi2 | The sense inverters see only which side of their threshold the pin is on |
| Array | Pixel capacitors, the RX line beyond the `rx` pin, row-to-row shorts | The injection enters at the `rx` and `rxd` pins |
| Integrator | Gain error under about half, and offset under about 1 fF | The injection is twice the threshold, so smaller errors still read right |
| Whole channel | Mismatch yield, noise, the parasitic rows | The self-test reads one 2 fF step, not the resolution |
| Finger | A finger left on the sensor | It fails a healthy channel, and the test cannot tell that from a fault |

## Power-down

While `pd` is high the bias is off, the ladder's string is open at its foot (its taps sit at VDD
through the string), the phase generator's clock is gated with every phase static in the reset
configuration (p1, c1 and rst high, p2, c2 and `cmpclk` low), so both comparators sit precharged
with their tails off. The logic holds `busy` and `ready` low, drives the analog side to rest
(TX rows at rest, no injection) and ignores `start` and `bist_start`. A read or self-test that
`pd` cuts leaves `valid` (or `bist_done`) low, and the results of the last whole read are held,
since only `rst_n` clears them. The clock may be stopped in power-down.

After `pd` falls the channel needs a few reset clocks: the bias is back within a clock, and VCM,
the thresholds and the output common mode within 3.23 us at ss (`wake_time`). The logic counts
eight falling clock edges (4 us at 2 MHz) before `ready` rises, and a `start` before that is
dropped. The classify bench powers up in power-down and starts its double read just after
`ready`, so every classify row, and `wake_classify` and `ready_time`, are the first read after a
wake-up. The transistor benches run the logic in d_cosim, which draws no current, so the supply
current in power-down counts the analog blocks only. The placed logic's leakage at tt is 1.6 nW
(0.9 nA) in the flow's power report.

![Double read](datasheet_timing.png)

The timing diagram is a transistor simulation: the signoff run's own classify deck at tt, a
+2 fF pair on the 0 fF baseline, run again by `make datasheet` with its waveforms written out.
The rerun's printed figures must equal the run's, or the plot is not made. Read 1 integrates the
pair upwards past +Vth, read 2 with the TX steps reversed downwards past -Vth, and the code is
10 (ridge-first). Half the sum of the two reads is the channel's untrimmed offset.

## Resolution against N

The thresholds follow N, but the integrator's untrimmed offset does not. Part of it is a fixed
step that the reset's release and the last clock leave once in every read, and the rest grows by
a fixed amount each clock. Referred to the input, the offset therefore grows as N falls, and at
small N a 2 fF pair can read equal. The table below is the model's share of mismatch samples
that classify the six pairs of the classify rows (2 fF and equal, on the 0 and 58 fF baselines)
over both reads at ss, with each sample's offset taken at its own N (`doc/model.md`). On
transistors the row `classify_nint_short` holds a 2 fF pair at N = 1 and 2 at tt and ss without
mismatch. Where the two differ the row holds, because the model is optimistic at small N
(`doc/model.md`, Known limits).

<!-- begin: resolution against N, generated by scripts/datasheet.py (make datasheet) -->
From the model sweeps made 2026-12-23 19:22 UTC, core GDS sha1 1bdee2a94bd3 (`make model-sweeps`), at ss: 1000 model samples for each N, with each sample's offset line drawn from 20 mismatch runs of the `model_mismatch` bench on transistors.

| N | 2 fF classified right | Meets 0.99 |
|---|---|---|
| 1 | 0.819 | **no** |
| 2 | 0.998 | yes |
| 3 | 1 | yes |
| 4 | 1 | yes |
| 5 | 1 | yes |
| 6 | 1 | yes |
| 7 | 1 | yes |
| 8 | 1 | yes |
| 9 | 1 | yes |
| 10 | 1 | yes |
| 11 | 1 | yes |
| 12 | 1 | yes |
| 13 | 1 | yes |
| 14 | 1 | yes |
| 15 | 1 | yes |
| 16 | 1 | yes |

The channel meets the specification's yield of 0.99 at ss from N = 2 on.
<!-- end: resolution against N -->

## Characteristics

The table is generated from the `spec/values.csv` and `report.json` of the named signoff runs.
Min and Max are the least and greatest value of a row over every corner and condition that it
runs. Typ is the value at tt, the worst of its conditions there where the row runs several, and
is empty for a row that runs at ss alone. Rows marked * are the project's own, from the design
review, and the others are the specification's. A row that did not run or did not meet its limit
says so in the Status column.

Note that the `netlist` column of `values.csv` reads `schematic` for every simulated row, because
signoff marks a bench as schematic when any block in it is one. Every row that names
`rdo_integrator` runs the Magic extraction of the drawn core (capacitance only), with the other
blocks as schematics with estimated wire loads. The Source column gives that, and `bias_startup`
runs the bias schematic alone. The noise rows are `.noise` estimates, because ngspice has no
periodic noise analysis.

<!-- begin: generated by scripts/datasheet.py (make datasheet); edit the script, not this region -->
Generated from `signoff run signoff/readout.toml`, finished 2026-12-24 01:18 UTC, verdict SIGNOFF OPEN, and for the drawn core from `signoff run signoff/integrator.toml`, finished 2026-12-24 00:58 UTC, verdict SIGNOFF PASS. The corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, res and cap high) and ff (1.98 V, 85 C, res and cap low).

| Characteristic | Row | Min | Typ | Max | Limit | Unit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Pixel pairs classified right over both reads at the typical corner, 2 fF on 0 and 58 fF baselines (transistors) | `classify_typical` | 1 | 1 | 1 | at least 1 |  | tt, 6 runs | extracted core, other blocks schematic | met |
| Pixel pairs classified right over both reads at every corner, 2 fF on 0 and 58 fF baselines (transistors, extracted core) | `classify` | 1 | 1 | 1 | at least 1 |  | tt ss ff, 18 runs | extracted core, other blocks schematic | met |
| Both reads finished, reset and decisions included, from start to valid at 2 MHz (transistors) | `read_time` | 10.74 | 10.74 | 10.74 | at most 11 | us | tt ss ff, 18 runs | extracted core, other blocks schematic | met |
| Average supply current over a double read (transistors) | `supply_current` | 108.8 | 109.1 | 109.1 | at most 180 | uA | tt, 6 runs | extracted core, other blocks schematic | met |
| Change of the output after 8 integrations at a 5 fF difference as the RX parasitic goes from 121 to 484 fF (transistors) | `parasitic` | 1.464 | 1.464 | 3.098 | at most 5 | % | tt ss ff, 3 runs | extracted core, other blocks schematic | met |
| Input-referred noise after 8 integrations, rms (.noise estimate) | `noise` | 0.03731 | 0.03956 | 0.04054 | at most 0.1 | fF | tt ss ff, 3 runs | extracted core, other blocks schematic | met |
| Input-referred noise after 8 integrations, rms, stretch goal (.noise estimate) | `noise_stretch` | 0.03731 | 0.03956 | 0.04054 | at most 0.05 | fF | tt ss ff, 3 runs | extracted core, other blocks schematic | stretch, met, gates nothing |
| Share of 100 mismatch samples that classify 2 fF right at 1.62 V, slow corner, -20 C (model, with each sample's block offsets from transistors) | `mismatch_yield` | 1 | - | 1 | at least 0.99 |  | ss, mean of 100 samples | model, each sample's offsets from block runs on the extracted core | met |
| Model against transistors on the output after 8 integrations at 2 fF on the 58 fF baseline (extracted core) | `model_agreement` | 1.348 | 2.017 | 2.359 | at most 5 | % | tt ss ff, 3 runs | model, parameters from block runs on the extracted core | met |
| Phase margin of the integrator's differential loop, worst of its reset and integrating configurations | `dm_stability` | 69.43 | 72.17 | 72.17 | at least 60 | deg | tt ss ff, 3 runs | extracted core, other blocks schematic | met |
| Phase margin of the common-mode loops (output CMFB and input common-mode loop), worst of the reset and integrating configurations | `cm_stability` | 61.83 | 64.59 | 69.28 | at least 45 | deg | tt ss ff, 3 runs | extracted core, other blocks schematic | met |
| Time from the supply reaching 90% to the bias current staying within 5% of its final value, for 1 us and 100 us supply ramps from zero | `bias_startup` | 0 | 0.2562 | 0.6158 | at most 20 | us | tt ss ff, 6 runs | schematic | met |
| The production test flags a channel whose injection path is open (logic bench on the model) | `selftest_open_path` | 1 | 1 | 1 | at least 1 |  | none, one run | logic bench in Icarus, analog side from the model | met |
| Failed checks in the self-checking logic bench on the model | `logic_bench` | 0 | 0 | 0 | at most 0 |  | none, one run | logic bench in Icarus, analog side from the model | met |
| Outputs unknown after reset in Icarus | `logic_reset` | 0 | 0 | 0 | at most 0 |  | none, one run | logic bench in Icarus, analog side from the model | met |
| Routing, DRC and antenna violations left by the OpenROAD flow | `flow_violations` | 0 | 0 | 0 | at most 0 |  | none, one run | routed logic (OpenROAD, sky130hd) | met |
| Worst setup slack at the slow and fast corners with a 5% derate | `flow_setup_slack` | 149.2 | 149.2 | 149.2 | at least 0 | ns | none, one run | routed logic (OpenROAD, sky130hd) | met |
| Worst hold slack at the slow and fast corners with a 5% derate | `flow_hold_slack` | 0.155 | 0.155 | 0.155 | at least 0 | ns | none, one run | routed logic (OpenROAD, sky130hd) | met |
| Change of the output at 5 fF on the 58 fF baseline as the RX parasitic goes from 121 to 484 fF (transistors) | `parasitic_58`* | 1.67 | 1.67 | 3.244 | at most 5 | % | tt ss ff, 3 runs | extracted core, other blocks schematic | met |
| As the parasitic row with the 5 fF difference on pixel B, so the charge and the input common-mode loop's correction change sign (transistors) | `parasitic_negative`* | 0.1418 | 1.503 | 2.394 | at most 5 | % | tt ss ff, 3 runs | extracted core, other blocks schematic | met |
| The parasitic row held to 3%, so that the drawn core keeps 2 points of the limit for the crossings (transistors, extracted core) | `parasitic_margin`* | 1.464 | 1.464 | 3.098 | at most 3 | % | tt ss ff, 3 runs | extracted core, other blocks schematic | **not met**, pending |
| The parasitic_58 row held to 3%, as parasitic_margin (transistors, extracted core) | `parasitic_58_margin`* | 1.67 | 1.67 | 3.244 | at most 3 | % | tt ss ff, 3 runs | extracted core, other blocks schematic | **not met**, pending |
| Offset of one read at zero difference on both baselines without mismatch, within 0.05 fF of zero: the drawn core's fixed error, apart from the mismatch that offset_0 and offset_58 hold (transistors, extracted core) | `offset_systematic`* | -0.01805 | 0.004724 | 0.01016 | -0.05 to 0.05 | fF | tt ss ff, 6 runs | extracted core, other blocks schematic | met |
| 2 fF pairs on the 0 fF baseline classified right at nint = 4 and 15 (transistors) | `classify_nint`* | 1 | 1 | 1 | at least 1 |  | tt, 4 runs | extracted core, other blocks schematic | met |
| 2 fF pairs on the 0 fF baseline classified right at nint = 1 and 2, where the step at reset's release weighs most against the signal (transistors) | `classify_nint_short`* | 1 | 1 | 1 | at least 1 |  | tt ss, 8 runs | extracted core, other blocks schematic | met |
| Pairs of 58 fF difference on the 58 fF baseline, which drive the integrator into saturation, classified right (transistors) | `classify_saturated`* | 1 | - | 1 | at least 1 |  | ss, 2 runs | extracted core, other blocks schematic | met |
| Test mode with no finger: inj = 00, 01, 10 and 11 read equal, ridge-first, valley-first and equal (transistors) | `inject_classify`* | 1 | 1 | 1 | at least 1 |  | tt ss ff, 12 runs | extracted core, other blocks schematic | met |
| Plate A's step at phi2 in read 1 with inj_rx set, timed from tx_a through the TX driver, in % of vinjh - vinjl (transistors, block bench) | `tx_plate_a_read1`* | 100 | 100.1 | 100.2 | 80 to 120 | % | tt ss ff, 3 runs | schematic | met |
| Plate A's step at phi2 in read 2 with inj_rx set, as tx_plate_a_read1: it must fall (transistors, block bench) | `tx_plate_a_read2`* | -100.1 | -99.9 | -99.9 | -120 to -80 | % | tt ss ff, 3 runs | schematic | met |
| Plate B's step at phi2 in read 1 with inj_rxd set, timed from tx_b through the TX driver, in % of vinjh - vinjl (transistors, block bench) | `tx_plate_b_read1`* | 99.95 | 100.1 | 100.1 | 80 to 120 | % | tt ss ff, 3 runs | schematic | met |
| Plate B's step at phi2 in read 2 with inj_rxd set, as tx_plate_b_read1: it must fall (transistors, block bench) | `tx_plate_b_read2`* | -100.1 | -99.9 | -99.9 | -120 to -80 | % | tt ss ff, 3 runs | schematic | met |
| Largest step of a plate whose inj bit is clear while the other plate steps, in % of vinjh - vinjl (transistors, block bench) | `tx_plate_still`* | 0.004104 | 0.004104 | 0.01166 | at most 10 | % | tt ss ff, 3 runs | schematic | met |
| Differential output after 8 integrations at 5 fF, Cp = 121 fF, against the charge-transfer equation 8 dC VDD / Cint with the corner's own Cint, which follows the kit's MIM corner (transistors) | `integrator_gain`* | 93.98 | 96.06 | 97.18 | 90 to 110 | % | tt ss ff, 3 runs | extracted core, other blocks schematic | met |
| Offset of the input common-mode loop, sigma over mismatch samples; it holds the lines off VCM, which on the 58 fF baseline adds 0.07 fF of offset a mV (transistors) | `icmfb_offset`* | 0.06914 | - | 0.06914 | at most 2 | mV | ss, sigma of 30 samples | extracted core, other blocks schematic | met |
| The parasitic row's change with mismatch at tt: every one of 10 samples within the limit (transistors) | `parasitic_mismatch`* | 0.6915 | 2.343 | 2.343 | at most 5 | % | tt, 10 mismatch samples | extracted core, other blocks schematic | met |
| Untrimmed offset of one read at zero difference on the 0 fF baseline, referred to the input, sigma over the mismatch yield's 100 samples (transistors) | `offset_0`* | 0.04218 | - | 0.04218 | at most 0.25 | fF | ss, sigma of 100 samples | model, each sample's offsets from block runs on the extracted core | met |
| Untrimmed offset of one read at zero difference on the 58 fF baseline, referred to the input, sigma over the mismatch yield's 100 samples (transistors) | `offset_58`* | 0.04252 | - | 0.04252 | at most 0.25 | fF | ss, sigma of 100 samples | model, each sample's offsets from block runs on the extracted core | met |
| Supply current of the analog blocks with pd high, mean over 4 us after 20 us of power-down (transistors) | `powerdown_current`* | 0.01841 | 0.04199 | 3.226 | at most 1 | uA | tt ss ff, 3 runs | extracted core, other blocks schematic | **not met**, pending |
| From pd falling until the bias currents are within 1%, VCM and the thresholds within 1 mV and the core's output common mode within 2 mV, sampled once a clock: within the logic's wake-up count of 8 clocks at 2 MHz (transistors) | `wake_time`* | 1.729 | 2.729 | 3.229 | at most 4 | us | tt ss ff, 3 runs | extracted core, other blocks schematic | met |
| From pd falling until ready rises and a start is taken: the logic's wake-up count of 8 clocks at 2 MHz (transistors, whole channel) | `ready_time`* | 3.992 | 3.992 | 3.992 | at most 10 | us | tt ss ff, 3 runs | extracted core, other blocks schematic | met |
| The first double read after pd falls and ready rises classifies each of the six pixel pairs (transistors, whole channel) | `wake_classify`* | 1 | 1 | 1 | at least 1 |  | tt ss ff, 18 runs | extracted core, other blocks schematic | met |

| Characteristic | Row | Min | Typ | Max | Limit | Unit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Change of the core's differential output after 8 integrations at a 5 fF difference as the RX parasitic goes from 121 to 484 fF, the core driven alone (extracted core) | `core_parasitic` | 1.862 | 1.908 | 1.925 | at most 5 | % | tt ss ff, 3 runs | extracted core | met |
| Width of the drawn integrator core | `core_width`* | 48.5 | 48.5 | 48.5 | at most 50 | um | none | drawn layout | met |

| Check | Cell | Result | Status |
|---|---|---|---|
| DRC | rdo_integrator | no violation | met |
| LVS | rdo_integrator | 92 devices and 19 ports match | met |
| PEX | rdo_integrator | 1611 fF and 0 resistors of wiring in build/signoff/integrator/netlists/rdo_integrator.spice | met |

Rows not met in these runs, with the first sentence of their pending reason:

| Row | Status | Reason |
|---|---|---|
| `parasitic_margin` | **not met**, pending | not met at ff: 3.10% against 3% (1.46% at tt. |
| `parasitic_58_margin` | **not met**, pending | not met at ff: 3.24% against 3% on the 58 fF baseline (1.67% at tt. |
| `powerdown_current` | **not met**, pending | not met at ff: 3.23 uA against 1 uA (0.042 uA at tt, 0.018 uA at ss). |
<!-- end: generated by scripts/datasheet.py -->

The reasons in the last table are the run's own, and `signoff/pending` gives them in full.

## Curves

The curves are made by `scripts/datasheet_plots.py` (`make datasheet`) from the signoff run, the
model's sweeps (`doc/model/sweeps.csv`, written by `make model-sweeps`) and the rerun above. Each
one names its sources below the plot.

![Transfer curve](datasheet_transfer.png)

The transfer curve is the model's output after 8 integrations in read 1 against the pair's
difference, with the thresholds of each corner. The points are read 1 of the transistor runs of
the classify rows (0 and +-2 fF on both baselines, +-58 fF on 58 fF at ss). At 0 fF their
distance from zero is read 1's untrimmed offset, which the model leaves out. Well beyond the
thresholds the integrator saturates, and the class stays right (`classify_saturated`).

![Output against the RX parasitic](datasheet_parasitic.png)

The output at 5 fF as the RX line's parasitic goes from 121 to 484 fF. The lines are the model,
and the points are the transistor runs of the `parasitic` and `parasitic_58` rows, whose changes
the legend gives. Where the two differ, only the points are figures for the rows, and the
model's known limits are in `doc/model.md`.

These figures are of read 1's TX polarity. Read 2, with the TX steps reversed, changes more at ss,
and these rows do not measure it. `parasitic_mismatch` runs at tt, and at ss the second read of
mismatched parts exceeds 5% in some samples.

![Offset over mismatch samples](datasheet_offset.png)

The untrimmed offset at ss over the 100 mismatch samples of the `model_mismatch` bench: one read
of the channel's analog blocks on transistors at zero difference, on each baseline, which the
`offset_0` and `offset_58` rows also take. A 2 fF pair still reads right while the offset stays
inside the dashed lines, which are the smallest signal of the ss classify runs less their
threshold, both referred to the input.

## Layout

![Integrator core](rdo_integrator_layout.png)

The integrator core is drawn by `layout/rdo_integrator.tcl` in Magic with the kit's device
generators. Its width is held by `core_width` so that it tiles at the column pitch.

![Channel logic](rdo_logic_layout.png)

The sequencer and self-test (`rdo_logic`) are placed and routed by the stock OpenROAD flow on
sky130hd (`flow/run.sh`).
