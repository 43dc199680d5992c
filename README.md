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
               rdo_sequencer (SystemVerilog, ngspice d_cosim) <-------------------+
                       |
                  code, code1, code2, valid, busy, err
```

## Results

All figures are from the transistor schematics (no layout is drawn yet), from the
`signoff run signoff/readout.toml` of `.ci/run` on a clean clone on 2026-12-22, which ended in
SIGNOFF OPEN, over the corners tt (1.8 V, 27 C), ss (1.62 V, -20 C, cap and res high) and ff
(1.98 V, 85 C, cap and res low). Every row not met is listed, with its reason, in
`signoff/pending`. Rows marked *project* are the project's own, from the design review.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| classify_typical: 6 pairs right over both reads, tt | at least 1 | 1 | tt | schematic | met |
| classify: 6 pairs right over both reads, every corner | at least 1 | 1 | all | schematic | met (extracted core not drawn yet) |
| read_time: start to valid | at most 11 us | 10.742 us | all | schematic | met |
| supply_current: average over a double read | at most 180 uA | 75.3 uA | tt | schematic | met |
| parasitic: output change, Cp 121 to 484 fF, 5 fF | at most 5% | 5.35% | ss | schematic | **missed**, pending |
| noise: input-referred, 8 integrations | at most 0.1 fF | 0.026 fF | ss | schematic (.noise estimate) | met |
| noise_stretch | at most 0.05 fF | 0.026 fF | ss | schematic (.noise estimate) | met (stretch) |
| dm_stability: differential loop phase margin | at least 60 deg | 72.2 deg | ff | schematic | met |
| cm_stability: CMFB and input common-mode loops | at least 45 deg | 50.0 deg | ff | schematic | met |
| bias_startup: 1 and 100 us ramps | at most 20 us | 0.58 us | ss | schematic | met |
| mismatch_yield | at least 0.99 | - | ss | model | not built, pending |
| model_agreement | at most 5% | - | - | model vs extracted core | not built, pending |
| selftest_open_path, logic_bench, logic_reset | - | - | - | logic | not built, pending |
| flow_violations, flow_setup_slack, flow_hold_slack | - | - | - | flow | not built, pending |
| *project* parasitic_58: as parasitic, 58 fF baseline | at most 5% | 5.83% | ss | schematic | **missed**, pending |
| *project* classify_nint: 2 fF at nint = 4 and 15 | at least 1 | 1 | tt | schematic | met |
| *project* inject_classify: test mode, inj = 00 to 11 | at least 1 | 1 | all | schematic | met |
| *project* integrator_gain: output against 8 dC VDD / Cint | 90 to 110% | 96.3% | ss | schematic | met |
| *project* icmfb_offset: sigma of the summing nodes' mean, 30 samples | at most 2 mV | 4.14 mV | ss | schematic | **missed**, pending |

At the slow corner the threshold is 1.137 fF and the offset on the 58 fF baseline 0.002 fF
(no mismatch), which leaves 0.861 fF of margin on a 2 fF pair (`classify.sp` at ss, same run).
The two planted faults in `tests/faults/` were both caught by the rows they aim at.

`.ci/run` on a clean clone took 10 min 33 s on 8 cores (69 min of CPU), of which the signoff run
was 10.5 min: 6.6 min for the rows and 3.8 min for the two planted faults. The longest single ngspice run is the classify deck at nint = 15, tt:
95 s of CPU, timed alone with /usr/bin/time.

## Use

Both commands install what they need (Debian and PyPI packages) on a fresh machine. The kit
(`PDK_ROOT` with sky130A), ngspice, xschem, Icarus Verilog and `signoff` come with the machine
image; a missing one stops the build with a message that names it.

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
| `rtl/` | `rdo_sequencer.sv`, run in ngspice's d_cosim through Icarus |
| `benches/` | ngspice decks for the signoff rows |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | The project's own tests; `tests/cases/` holds their inputs |
| `doc/` | Design review table and design notes |
