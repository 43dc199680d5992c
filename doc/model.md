# Behavioural model of the readout channel

The model in `model/` follows one read of the channel clock by clock. Each integrating clock moves a charge into the RX line and the dummy line, the integrator adds the difference to its output with the losses of a finite gain and of the input common-mode loop, and after N clocks the output meets the two comparators at the ladder's thresholds. Two reads with opposite polarity go through the decision table. Every number in it comes from a block simulation at the signoff corner or from a capacitor in the netlists that signoff simulates, so the model moves with the corner, with a mismatch sample and with a planted fault.

## Terms

The charge of one clock is `q = VDD (C_A - C_B)` into the RX line in read 1 and its negative in read 2. In test mode the TX rows stay at rest and each injection capacitor steps by the ladder's injection levels, `q = Cinj (vinjh - vinjl)`, with the sign of the polarity as the TX has it. The lines are `C_L = Cp + C_A + C_B + Cinj + C_wire` and `C_D = Cd + Cinj + C_wire`, where `C_wire` is the extraction's own capacitance on the core's rx pin.

The integrator conserves differential charge each clock:

    Cfb (vd[k] - vd[k-1]) = q_rx - q_rxd - (C_L - C_D) m[k] - (C_L + C_D)/2 d_end[k] - (Cfb + C_s)(d[k] - d[k-1])

Here `d = vd / A` is the summing nodes' difference at a gain A measured at those nodes, `d_end` the same when phi2 ends (the step not quite settled), and `m = R Q_cm` the summing nodes' mean, with R the input common-mode loop's residual against the common-mode charge that it holds. The lines take `C_L x` away each phi1, which is what makes finite gain and the loop's residual depend on the RX parasitic. The output is clipped at the swing that the hold run measured.

The feedback capacitance is the schematic's Cint plus what the layout adds beside it. We take Cint from the schematic netlist (`build/netlist/rdo_integrator.spice`) and never from the extraction, because the design's capacitors are the schematic's and the extraction only tells us about the wiring. The layout adds two things: the extraction's plain capacitors between a summing node and its own output, less those to the opposite output, and the extra edge of drawing each Cint as 2 x 2 squares instead of one. For the current core at tt this is 149.6 fF of Cint and 15.3 fF from the layout, close to the 20 fF in `doc/notes/layout-extracted-gain.md`. `C_s` is every other capacitance on the summing node (offset storage, loop capacitors, wiring), with the other summing node counted twice.

The ladder gives `thp - thn` for each of the 16 taps, ideally `2 N VDD / 300`, and the tap error is the measured threshold at tap 8 against that. Comparator H fires when `vd > th + Vos_H`, L when `-vd > th + Vos_L`. The decision table is the sequencer's: raw codes 10 then 01 give 10, 01 then 10 give 01, any other pair gives 00, and a raw 11 in either read sets `err`.

The untrimmed offset is not predicted. The zero-difference read on transistors measures it, and the model adds it as `N VDD offset_ff / Cint`, the referral of the offset rows. It keeps its sign in both reads, so it can turn a class into equal but never into the opposite one (`tests/test_model_equations.py` sweeps it from -3 to +3 fF).

The offset does not grow in proportion to N. The zero-difference read also prints its output at the same point of each earlier clock (`read_0_mv` to `read_8_mv`) and at the decision clock's edge (`decide_mv`). A line `a + b N` fitted to the outputs after 1 to 8 clocks gives a step `a`, which the reset's release and the last clock leave once, and a slope `b` for each clock, and the kick of the decision clock's edge (about -2.4 mV on the earlier drawing of the core) is added to the step: the comparators see it, because at ss a 2 fF pair at N = 1 reads equal on transistors with 1.2 mV to spare before the edge. The output before the first clock is left out, because the first phi2 moves it by a fixed amount that belongs to the step. For a read of N clocks the model then takes `offset_ff = (a + b N) Cint / (N VDD)`. On the earlier drawing the step was about half of the offset at N = 8, so referred to the input the offset at N = 1 was about four times that at N = 8. On the symmetric core both are near zero without mismatch (0.45 mV at N = 1, 2 and 8 at tt), and their spread over mismatch (sigma 2.3 mV for the step and 0.21 mV a clock at ss, 20 runs of `make model-sweeps`) sets the yield at small N (`doc/notes/core-reset-release-step.md`).

Noise (`model/noise.py`) is kT/C of both lines each clock plus the OTA's sampled noise in phi2, in reset and on the input common-mode loop, as the `.noise` bench (`benches/noise.sp`) prints them. The reset's sample enters as the voltage it leaves on Caz, which the lines carry in every clock, and the step it leaves on Cint (`doc/notes/core-reset-noise-sample.md`); the model adds the two in full at any N, a bound for their correlation that the bench resolves at N = 8. `make model-sweeps` takes those figures from the noise bench's own runs. Like that bench's figure, it is an estimate from `.noise`, and only the sweeps' yields use it.

## Where each parameter comes from

| Parameter | Run | What is measured |
|---|---|---|
| `c_int`, `c_int_layout`, `c_summing`, `c_rx_switch`, `c_inject` | `model_mim` (generated AC deck) | every MIM size of the schematic, the extraction and the injection cell at the corner; plain capacitors read from the signoff netlist |
| `thresholds`, `v_inject` | `benches/model_references.sp` | the ladder's operating point with each tap selected alone |
| `offset_high`, `offset_low` | `benches/model_references.sp` | each comparator's trip point at tap 8, bisection to 0.2 mV, on the real ladder |
| `gain_settled`, `gain_phi2`, `icm_residual`, `swing_high`, `swing_low` | `benches/model_hold.sp` | the core held in phi2 with its bias, ladder and comparator loads: a differential charge step (summing nodes against output, settled and 240 ns after), a common-mode step (mean against charge), steps past either rail |
| untrimmed offset, its step and slope | `benches/model_read.sp` at zero difference | one read of the channel's analog blocks with the offset bench's stimulus, the output before the decision and after each clock |

The block decks include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so they run the corner's models and the extracted core. The benches name all seven analog cells in `cell`, so that signoff supplies each one's netlist. The stimulus values (Cp = 121 fF, the baselines, dC, N = 8, the 2 MHz clock) are the benches' own and are passed to the decks. Their measurements are in `benches/model_*_measure.inc`, with known-answer decks in `tests/cases/model_*_known.sp`.

## Benches

`model` (`python3 -m model.agreement`) runs the block simulations, a read at 2 fF on the 58 fF baseline on transistors and the same read at zero difference for the offset. It prints `agreement_pct` (model against transistors), `gain_pct` (the model's output without offset against `8 dC VDD / Cint`), both outputs in mV, the offset and the capacitances. It also writes `params.json` in its run folder, which `make model-sweeps` reads.

`model_mismatch` (`python3 -m model.mismatch`) runs the same block simulations with the sample's mismatch and the zero-difference reads on the 0 and 58 fF baselines. The model then reads the six pairs of the classify rows twice each, with each baseline's own offset, and prints `correct` with the offsets, both comparators' offsets and the tap error. It also prints each baseline's offset line (`offset_0_step_mv`, `offset_0_clock_mv`, `offset_58_step_mv`, `offset_58_clock_mv`), from the same two reads at no extra cost. Each block run draws its own mismatch from the sample's seed, which is a fair sample of the channel because the blocks' mismatches are independent.

The planted fault `cint_size_model` resizes the schematic's Cint to 7.0 um while the layout keeps 8.0 um. The model then takes 102 fF and the transistors still run the drawn 133 fF, so the agreement row fails.

## Results

The figures of the current core are from the clean-clone CI run of commit 045051a (2026-12-24,
`signoff run signoff/readout.toml`) on the extracted symmetric core
(`doc/notes/layout-symmetric-core.md`). The rows marked as earlier are from earlier drawings:
the CI run of commit 1ec6e9a (2026-12-22), and `signoff sim signoff/readout.toml BENCH --corner X`
on the first drawn core, whose RX line took unequal clock coupling
(`doc/notes/layout-line-clock-coupling.md`).

| Run | Corner | Figure | Source |
|---|---|---|---|
| `model` | tt | agreement 2.02%, gain 86.6%, model 188.3 mV, transistors 184.6 mV, offset +0.004 fF | model against extracted core |
| `model` | ss | agreement 2.36%, gain 84.9%, model 145.3 mV, transistors 141.9 mV, offset +0.001 fF | model against extracted core |
| `model` | ff | agreement 1.35%, gain 87.1%, model 236.4 mV, transistors 233.3 mV, offset -0.018 fF | model against extracted core |
| fault `cint_size_model` | tt, ss, ff | row fails, fault caught | model against extracted core |
| `model_mismatch`, 100 samples | ss | yield 1.00 (100 of 100) | model, offsets from the extracted core |
| `model` on the earlier core (CI run of 1ec6e9a) | tt, ss, ff | agreement 1.70 to 2.06%, gain 80.4 to 81.3% | model against extracted core |
| `model_mismatch`, 100 samples, first drawn core | ss | yield 0.94 (94 of 100) | model, offsets from the extracted core |

The mismatch run gave these spreads at ss over its 100 samples:

| Figure | Mean | Sigma | Range |
|---|---|---|---|
| Offset, 0 fF baseline | -0.007 fF | 0.042 fF | -0.143 to +0.095 fF |
| Offset, 58 fF baseline | -0.008 fF | 0.043 fF | -0.154 to +0.090 fF |
| Comparator H | 0.13 mV | 2.74 mV | -8.3 to 7.5 mV |
| Comparator L | -0.21 mV | 2.89 mV | -6.3 to 7.3 mV |
| Tap error at tap 8 | -0.09% | 0.39% | -1.0 to 1.0% |

On the symmetric core the offset's mean is within 0.008 fF of zero. Its sigma was 0.036 fF on
both baselines in the run of 74c93e5 and is 0.042 fF in the run of 045051a, which added the
power-down devices, the TX sense inverters and the model's two-read deck at 20 ns; the two-read
deck moved four samples' offsets by under 0.001 fF, and the rest of the change is not yet traced. The drawing before it read
-0.123 fF and -0.147 fF with a sigma of 0.046 fF, the one before that 0.014 fF and 0.103 fF
(`doc/notes/layout-floating-node-coupling.md`), and the first drawn core 0.261 fF and 0.370 fF.
The double read cancels the mean, since both reads of a pair carry it with the same sign. On the
first drawn core six samples failed, all on read 2 of the ridge-first pair on the 58 fF
baseline: the model's gain on that baseline was then 80.6% of `8 dC VDD / Cint`, so a 2 fF pair
gave 123 mV against a threshold of 86.5 mV, and the mean offset (76 mV per fF at the output) took
28 mV of that margin, which left 1.6 sigma. The offset rows bound only the offset's sigma, so the
row `offset_systematic` holds the mean without mismatch. The ladder's wider string halves the tap
error's sigma.

A sample runs four decks: the capacitors, the references, the hold run and both zero-difference
reads, which share one ngspice run so that the netlist with its mismatch draws is expanded once
and both baselines read the same devices. The reads run at 20 ns steps (against 10 ns the offsets
of four samples moved by under 0.001 fF), the hold run at 3 ns (against 1 ns its figures move by
0.5% or less) and each comparator trip run ends 14 ns after the clock's edge. A sample cost 41 to
46 s of CPU in a four-sample run at ss (`signoff sim ... model_mismatch --samples 4`, four at a
time), and 46 s on average in the clean-clone CI run of de71ca0. The same deck's CPU time on this
machine varied by up to 1.7 times from hour to hour, so these costs hold for their runs only.

Signoff runs a bench once for rows with the same samples and corners, so the rows `offset_0` and
`offset_58` take `model_mismatch.offset_0_ff` and `offset_58_ff` over the same 100 samples, from
the offset bench's own stimulus.

## Known limits

At small N the model may be optimistic. On the earlier drawing of the core the last phi1 of a read took back about 17% of the last clock's step at ss (`doc/notes/core-reset-release-step.md`), which the hold run's gain does not see; at N = 8 that is about 2% of the output and inside the agreement row, but at N = 1 it is 17% of the signal. On the symmetric core the transistors read a 2 fF pair at N = 1 right at tt and ss without mismatch, with 0.49 fF of margin at ss (`classify_nint_short`), and the model's yield over mismatch at ss is 0.819 at N = 1 and 0.998 at N = 2 (`doc/model/sweeps.csv`). The last-phi1 loss was not measured again on this drawing, so the count from which the datasheet's table meets the yield (N = 2) rests on the model, with `classify_nint_short` as its check without mismatch.

The model reads the output's change with the RX parasitic at 5 fF as about 7 to 9% from 121 to 484 fF, where the transistors read 0.4 to 5.1% in the CI run (and 14 to 15% with the difference on pixel B). The hold run sees the input common-mode loop's residue only in its small-signal settling, not the offset of the summing nodes' mean during a read, and the measured offset is taken at Cp = 121 fF only, so the model's parasitic curve in `doc/model/sweeps.csv` is not a figure for the parasitic rows.

The offset reads use the whole 8 us read of the offset bench. A shorter settle before the read (reset released 1 or 1.5 us earlier) moved the offsets by up to 0.1 fF from sample to sample, and a core deck with MIM loads in place of the comparators moved them by 0.07 fF, so neither was kept. The sample therefore costs more than the minute that was its budget.

`doc/model/sweeps.csv` is made by `make model-sweeps` outside CI, with 20 mismatch runs a corner for the offsets' spread and 1000 model samples for each yield; its header names the runs and the core's GDS that made it. At ss it also holds the yield against N from 1 to 16 (`yield_nint`). For that, each model sample draws its two offset lines together from the mean and covariance of the 20 runs' lines, reads them at N, takes the thresholds of tap N and the noise of N clocks, and classifies the six pairs of the classify rows. `doc/datasheet.md` states the result.
