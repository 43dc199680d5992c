# The self-test through the TX drivers

## Failure

The production self-test never switched the TX drivers. In test mode the sequencer drove `tx_en`
low, which held both TX outputs at rest, and the injection plates took their timing from the TX
driver's step latch (`stp`), ahead of its XOR and output stages. A part with the pull-up of `tx_a`
open still read 00, 10, 01 and 00 and passed. In use, on the 58 fF baseline, only row B stepped, so
every pair read valley-first.

## Design

`tx_en` now stays high in test mode (`assign tx_en = 1'b1;`), so the TX rows step as in a normal
read. The port is kept for a power-down mode that will drive it low. `rdo_inject` senses the TX pins
with two minimum inverters and no longer takes `stp` and `pol`:

| Plate | Line | At `vinjh` while | Read 1 at phi2 | Read 2 at phi2 |
|---|---|---|---|---|
| A | `rx` | `inj_rx` set and `tx_a` high | rises | falls |
| B | `rxd` | `inj_rxd` set and `tx_b` low | rises | falls |

That is exactly what the old plates did. A TX output stuck at rest leaves its plate still, so its
pattern reads equal, and one that steps the wrong way steps its plate the wrong way, so ridge reads
valley. Plate B's sense goes through a second inverter so that both plates keep the same NOR gate,
and it follows its pin about 0.4 ns later than plate A does. Both plates cross mid-supply within 1
ns of their pin (0.3 ns for A and 0.7 ns for B at tt in the txtest bench). Nothing else used `stp`,
so `rdo_txdrive` lost it with its predriver and 20 fF driver.

Between reads the plates follow the pins' rest levels, as the old plates followed `pol`. After a
read `pol` stays 1, so `tx_a` rests high and plate A sits at `vinjh` while idle if `inj_rx` is still
set. When the next read starts, `pol` and the injection bits change on the same falling edge, and a
plate can go to `vinjh` for about 1.5 ns (seen on plate B in the txtest bench). Both happen while
the lines are held at VCM, idle or in the reset clock.

## Cost

The RX and dummy lines keep the same plates and switches, so their capacitance is unchanged. Each TX
line gains its sense inverter's gate, measured as the charge into the pin over a 2 ns step through 1
kOhm (schematic, `rdo_inject` alone in a deck run by hand with the txtest run's models):

| Corner | `tx_a` rising, falling | `tx_b` rising, falling |
|---|---|---|
| tt | 1.62, 1.61 fF | 1.62, 1.61 fF |
| ss | 1.47, 1.50 fF | 1.48, 1.50 fF |
| ff | 1.72, 1.73 fF | 1.72, 1.73 fF |

The sense wire runs between the same two blocks as the `stp` wire did, so `rdo_channel.spice` moves
that wire's estimate (`cw_txdrive`, 30 fF) onto each TX line. Each row therefore carries about 32 fF
more, 6% of its 0.5 pF. Normal reads do not move. The classify bench at tt on commit de71ca0 and
after the change (`signoff sim signoff/readout.toml classify --corner tt --at base_ff=0,58 --at
delta_ff=-2,2`, after with `--at nint_value=8 --at test=0 --at inj=0`, transistors, extracted core
and schematic blocks):

| Pair | vd1_mv before, after | vd2_mv before, after | margin_ff before, after | idd_ua before, after |
|---|---|---|---|---|
| 0 fF, -2 fF | -181.671, -181.677 | 183.828, 183.831 | 0.8903, 0.8904 | 108.72, 108.82 |
| 0 fF, +2 fF | 182.555, 182.556 | -182.929, -182.928 | 0.8995, 0.8995 | 108.72, 108.82 |
| 58 fF, -2 fF | -181.679, -181.678 | 182.353, 182.360 | 0.8904, 0.8904 | 109.05, 109.15 |
| 58 fF, +2 fF | 181.048, 181.073 | -182.490, -182.413 | 0.8838, 0.8841 | 109.04, 109.15 |

The reads move by at most 0.08 mV (under 0.001 fF), every pair is still classified right, and the
supply current rises by 0.1 uA.

## Checks

| Check | What it holds | Where |
|---|---|---|
| Model | Each row's charge (A by +VDD in read 1, B by -VDD), plates from their TX output, `tx_a_fault` and `tx_b_fault` (`"stuck"` or `"inverted"`) | `model/charge.py`, `model/channel.py`, `tests/test_model_equations.py` |
| Logic bench | The self-test fails with each of the four TX faults on the 0 and 58 fF baselines, and passes on a healthy channel. A finger of 2 fF fails it | `selftest_tx_faults`, `selftest_finger_present` |
| Block rows | Each plate's step at phi2 in both reads, in % of `vinjh - vinjl`, within 80 to 120% with its sign, and a plate with its bit clear within 10% of still | `tx_plate_a_read1` to `tx_plate_still`, `benches/txtest.sp` |
| Whole channel | inj = 00 to 11 through the real TX drivers | `inject_classify` |
| Planted fault | `tx_a`'s pull-up (XMPDA) off the pin | `tests/faults/tx_pullup_open.patch`, fails `tx_plate_a_read1` |

Two expectations of the logic bench changed with `tx_en`. The read checks now expect `tx_en` high in
test mode, and `selftest_healthy` runs on 58 fF under both rows instead of 60 and 58 fF, since a
finger's difference now reaches the reads.

The txtest bench holds the RX and dummy lines at the ladder's VCM through kit transmission gates (1
and 2 um, always on), as the integrator's reset switches hold them, and loads the phase generator's
outputs with the core bench's estimates (50 fF, 100 fF on `rst` and `rstb`). Its known-answer case
is `tests/cases/txtest_known.sp` (`tests/test_txtest_measure.py`).

## Figures

Block rows, `signoff sim signoff/readout.toml txtest --corner tt,ss,ff` (transistors, schematic):

| Corner | plate_a1_pct | plate_a2_pct | plate_b1_pct | plate_b2_pct | still_pct | vinj_mv |
|---|---|---|---|---|---|---|
| tt | 99.93 | -99.92 | 100.11 | -100.11 | 0.001 | 389.99 |
| ss | 100.04 | -100.02 | 100.04 | -100.02 | 0.008 | 351.00 |
| ff | 100.10 | -100.14 | 100.06 | -100.14 | 0.003 | 428.99 |

The same bench on scratch copies with a planted fault (`patch -p1`, `make all`):

| Fault | plate_a1_pct | plate_a2_pct | plate_b1_pct | plate_b2_pct | Rows missed |
|---|---|---|---|---|---|
| `tx_pullup_open`, tt, ss, ff | -0.0002, 0.0011, -0.0008 | -0.0001, 0.0004, 0.0004 | 100.05, 100.04, 100.09 | -100.05, -100.05, -100.15 | `tx_plate_a_read1`, `tx_plate_a_read2` |
| `inject_taps_swapped`, tt, ss, ff | -100.10, -100.05, -99.92 | 100.12, 100.07, 99.90 | -99.91, -100.04, -99.99 | 99.89, 100.07, 99.90 | all four step rows |

`inject_taps_swapped` therefore fails the block rows in three runs of about 20 s, against the twelve
whole-channel runs of `inject_classify`.

Whole channel, `signoff sim signoff/readout.toml classify --corner tt,ss,ff --at test=1 --at
inj=0,1,2,3 --at base_ff=0 --at delta_ff=0 --at nint_value=8` (`inject_classify`, transistors,
extracted core and schematic blocks). Without `nint_value=8` the same command also runs the nint
rows' counts in test mode. Every run is correct:

| Corner | inj | code | vd1_mv | vd2_mv | margin_ff |
|---|---|---|---|---|---|
| tt | 00 | 00 | 0.451 | 0.455 | 0.993 |
| tt | 01 | 10 | 182.926 | -183.299 | 0.903 |
| tt | 10 | 01 | -182.051 | 184.241 | 0.894 |
| tt | 11 | 00 | 0.417 | 0.457 | 0.993 |
| ss | 00 | 00 | 0.365 | 0.370 | 1.132 |
| ss | 01 | 10 | 173.547 | -173.652 | 1.147 |
| ss | 10 | 01 | -172.798 | 174.544 | 1.137 |
| ss | 11 | 00 | 0.369 | 0.370 | 1.132 |
| ff | 00 | 00 | 0.531 | 0.547 | 0.864 |
| ff | 01 | 10 | 188.056 | -187.240 | 0.671 |
| ff | 10 | 01 | -187.168 | 188.580 | 0.671 |
| ff | 11 | 00 | 0.535 | 0.382 | 0.864 |

The lower margin at ff is the injection's own, not the TX path's. The same four runs at ff on commit
de71ca0, before this change (plates timed from `stp`, TX rows at rest), give margins of 0.864,
0.672, 0.671 and 0.864 fF (vd1_mv 0.532, 188.198, -187.245 and 0.532).

`inject_classify` at tt on the `tx_pullup_open` copy fails too: 01 reads equal (0.451 and 0.454 mV,
margin -1.002 fF) and 11 reads valley-first (-182.051 and 184.233 mV, margin -0.917 fF), while 00
and 10 read right.

The logic's flow after the `tx_en` change (`signoff sim signoff/readout.toml flow --corner tt`,
routed logic) reports no violations, +149.05 ns of setup slack, +0.205 ns of hold slack and 307
cells.

At the nine crossings of `crossings/crossings.toml` (run `x-tx`, `signoff sim
crossings/crossings.toml txtest`, after the power-down change) every plate step lies between
99.8% and 100.2% of vinjh - vinjl, with the right sign.
