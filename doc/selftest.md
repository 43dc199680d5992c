# Production self-test coverage

The self-test runs four double reads in test mode at N = 8, with `inj` = 00, 01, 10 and 11, and
expects equal, ridge-first, valley-first and equal. In test mode the TX drivers step exactly as
in a normal read, and each injection plate takes its timing from its own TX pin. Plate A (on `rx`)
sits at `vinjh` while `inj_rx` is set and `tx_a` is high, and plate B (on `rxd`) sits at `vinjh`
while `inj_rxd` is set and `tx_b` is low. Otherwise both sit at `vinjl`. Read 1 steps `tx_a` up and
`tx_b` down at phi2, so both plates rise then, and read 2 reverses both. A 9.2 fF plate stepped by
65 of the ladder's 300 units moves the charge of a 2 fF pixel difference, twice the threshold.

The test must run with no finger on the sensor. The rows step in test mode, so a finger's
difference adds to every pattern, and a healthy channel with more than about 1 fF of difference
under the pair fails.

## What it catches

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

## What it cannot catch

| Part | Failure | Why |
|---|---|---|
| TX rows | A row open or shorted beyond the driver's pin | The plates sense the pin, not the row |
| TX rows | A step that crosses mid-supply but falls short of the rail, or settles late in phi2 | The sense inverters see only which side of their threshold the pin is on |
| Array | Pixel capacitors, the RX line beyond the `rx` pin, row-to-row shorts | The injection enters at the `rx` and `rxd` pins |
| Integrator | Gain error under about half, and offset under about 1 fF | The injection is twice the threshold, so smaller errors still read right |
| Whole channel | Mismatch yield, noise, the parasitic rows | The self-test reads one 2 fF step, not the resolution |
| Finger | A finger left on the sensor | It fails a healthy channel, and the test cannot tell that from a fault |
