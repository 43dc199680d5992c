# Power-down of the analog blocks

A sensor waits for a finger most of the time, and the channel would draw its full current there.
The channel input `pd`, asserted high, turns off the bias, opens the ladder's string and stops the
phase generator. The analog blocks take `pd` straight from the channel pin, not through the logic,
so they are off even with the clock stopped. In the same state the logic holds `rst_en` high,
`int_en`, `dec_en`, `inj_rx`, `inj_rxd` and `tx_en` low, and after `pd` falls it waits for the
wake-up count of 8 clocks before it accepts a start.

| Block | New pin | Port order | Local complement |
|---|---|---|---|
| `rdo_analog` | `pd`, input | `clk pd int_en rst_en ...` | none |
| `rdo_bias` | `pd`, input | `pd ibo ibi vdd vss` | `pdb` |
| `rdo_ladder` | `pd`, input | `tsel1 ... tsel16 pd vcm ...` | `pdb` |
| `rdo_phasegen` | `pd`, input | `clk pd int_en ...` | `pdb` |

The comparators, TX driver, injection cell and core are unchanged. The comparators need no pin
of their own, because a low `cmpclk` already holds them precharged with their tails off. `pd`
carries a wire load for each of the three blocks it reaches.

## Normal operation

With `pd` low the new devices are off, except the ladder's string switch and the phase
generator's input gate, which are in the signal path.

The string switch (`MSW`, 8 fingers of 5/0.15 um, nfet_01v8) sits between the string's bottom and
vss. It is about 20 Ohm against the 55 kOhm string, so every tap rises by about 20/55k of its
distance from vdd. We put it at the bottom because an nfet gives the same resistance in about a
quarter of a pfet's width, and its leakage when off (3.5 nA at ff and 85 C) is the only current it
adds. An operating point of the ladder alone with N = 8 shows what it moves:

| Corner | VCM before | VCM after | thp - thn before | thp - thn after |
|---|---|---|---|---|
| tt | 900.000 mV | 900.349 mV | 96.000 mV | 95.963 mV |
| ss | 810.000 mV | 810.335 mV | 86.398 mV | 86.363 mV |

The tap 8 threshold (thp, tap 158) goes from 948.000 to 948.331 mV at tt and thn (tap 142) from
852.000 to 852.368 mV. The threshold span shrinks by 0.04%, so each threshold moves by 0.0004 fF
referred to the input. The 0.35 mV rise is shared by VCM, both thresholds and the outputs'
common mode, which the differential read does not see.

The phase generator's input inverter is now a NAND of `clk` and `pdb` (`MPCK1`, `MPCKG`, and
`MNCK1` over `MNCKG`, the series nfets at twice the old width). Every phase is timed from its
output, so a change in its delay shifts all phases together against `clk`.

The classify row's points at tt, with `pd` tied low, before and after the change (runs
`pda-base-classify` on commit de71ca0 and `pda-classify`, `signoff sim signoff/readout.toml
classify --corner tt --at base_ff=0,58 --at delta_ff=-2,0,2`, extracted core, other blocks
schematic). For the run after the change the `xana` line of `rdo_channel` had `pd` tied to vss
locally, because that line belongs to the logic's change. Both runs were stopped once the six
points had run, before the project rows' extra points.

| base_ff, delta_ff | vd1_mv before | vd1_mv after | vd2_mv before | vd2_mv after | offset_ff before | offset_ff after | idd_ua before | idd_ua after |
|---|---|---|---|---|---|---|---|---|
| 0, -2 | -181.671 | -181.547 | 183.828 | 182.798 | 0.0112 | 0.0065 | 108.724 | 108.718 |
| 0, 0 | 0.451 | 0.452 | 0.454 | 0.454 | 0.0047 | 0.0047 | 108.713 | 108.706 |
| 0, 2 | 182.555 | 182.427 | -182.929 | -181.904 | -0.0019 | 0.0027 | 108.723 | 108.714 |
| 58, -2 | -181.679 | -181.522 | 182.353 | 181.371 | 0.0035 | -0.0008 | 109.045 | 109.039 |
| 58, 0 | -0.317 | -0.280 | -0.063 | -0.023 | -0.0020 | -0.0016 | 109.034 | 109.028 |
| 58, 2 | 181.048 | 180.956 | -182.490 | -181.427 | -0.0075 | -0.0024 | 109.041 | 109.035 |

Every pair reads right before and after. The supply current drops by 6 to 9 nA, mostly in the
string, whose current the switch's 20 Ohm lowers by about 12 nA. The second read of the 2 fF
pairs moves by up to 1.06 mV, which looked like more than the change should give. The classify measurement takes the
output at the comparator clock's crossing, in the middle of the clock's kick on the outputs. A
probe of the (0, 2) run, taken 50 ns before each decision edge as the model's read deck does,
gives 185.565 and -184.749 mV before and 185.562 and -184.743 mV after, so the integrator's output
moved by under 0.01 mV and the rest is where on the kick the sample falls. The offsets move by
0.0051 fF at most, well inside `offset_systematic`'s 0.05 fF.

The bias's start-up from a zero supply keeps its figures (row `bias_startup`, run `pda-startup`,
schematic): 0.256 us at tt, 0.616 us at ss and 0.025 us at ff for the 1 us ramp, and 0 for the
100 us ramp, against 0.252 us at tt and 0.592 us at ss in the datasheet's run.

Every bench that places the blocks itself (`analog_read.inc`, `loop.sp`, `noise.sp`, `startup.sp`,
`model_hold.sp`, `model_references.sp`) ties `pd` low through 1 kOhm. At tt these benches give
72.17 and 64.59 deg of phase margin (runs `pda-loop`), 0.0396 fF of noise (`pda-noise`) and a
model agreement of 2.01% (`pda-model`), against 72.17 deg, 64.59 deg, 0.0396 fF and 2.03% in the
datasheet's run.

The parasitic rows at tt (runs `pda-base-parasitic` on commit de71ca0 and `pda-parasitic`,
`signoff sim signoff/readout.toml parasitic --corner tt --samples 0`, extracted core):

| Point | vd at 121 fF, before | after | vd at 484 fF, before | after | Change, before | after |
|---|---|---|---|---|---|---|
| 5 fF on 0 fF (`parasitic`) | 462.202 mV | 462.187 mV | 455.389 mV | 455.428 mV | 1.474% | 1.462% |
| 5 fF on 58 fF (`parasitic_58`) | 460.234 mV | 460.270 mV | 452.470 mV | 452.590 mV | 1.687% | 1.669% |
| -5 fF on 0 fF (`parasitic_negative`) | -461.282 mV | -461.263 mV | -454.388 mV | -454.325 mV | 1.495% | 1.504% |

The gain row (`integrator_gain`) reads 96.06% before and after.

## Power-down state

In the bias, `MPOFF` pulls `vbp` to vdd and `MNOFF` pulls `vbn` to vss, and `vcas` follows `vbn`
through R2, so every mirror and cascode gate sits at its off rail and `ibo` and `ibi` carry no
current. The start-up would fight the pull: with `vcas` low, MS1 pulls `nstart` up and MS3 ties
`vbp` to `vcas`. `MSE` therefore cuts MS1's source, which would otherwise pass 1.4 uA at tt and
2.2 uA at ff into the pull-down (an operating point of MS1 alone), and `MSD` holds `nstart` low. When `pd` falls the four devices let go together, and the start-up
kicks the core from the same zero state as at power-up.

In the ladder the open switch leaves the string without current, and every tap, the mux outputs
included, sits at vdd through the string. The capacitors on VCM, the thresholds and the injection
levels charge to vdd, and on waking they come back through the string.

In the phase generator the gated clock holds `ck` low, whatever the clock pin does. `int_en` is
low, so p1 is high and p2 low, the CMFB sits in its c1 half, and `cmpclk`, the AND of `ck`, c2 and
`dec_en`, is low whatever `dec_en` does. With `rst` high from the logic this is the core's reset
configuration in the clock's low half: the RX and dummy lines and the summing nodes on VCM, and
the OTA's gates on the opposite outputs. We chose `ck` low over `ck` high because it keeps
`cmpclk` low without relying on `dec_en`.

| Signal | Level in power-down (tt, clock running) |
|---|---|
| p1, c1, rst | VDD |
| p2, c2, cmpclk | 0 |
| vbp, vbn, vcas, nstart | VDD, 0, 0, 0 |
| vcm, thp, thn, rx | VDD |
| comparator nodes oa, ob | VDD (precharged) |

## Nodes left floating

The bias's pull devices, the open string and the static phase generator leave a few nodes with
no driver. The levels are from a probe of the tt power-down run after 24 us of power-down.

| Node | Level | Why it is harmless |
|---|---|---|
| `outp`, `outn`, with `gp`, `gn` and both Caz through the auto-zero switches | 0.47 V at tt and falling, 1.70 V at ff and rising | `rst` stays high through power-down and the wake-up count, so when the bias returns the OTA closes its unity-gain loop, Caz is stored again and the CMFB pulls the outputs back. The wake-up's output common mode covers it |
| CMFB node `cmfb` and its storage capacitors | 0.49 V | Refreshed on every clock of the wake-up count |
| `vbref` | 0.31 V | The OTA's own diode, back with `ibo` |
| ICMFB nodes `icm`, `ms`, `kx`, `x1`, `x2` | set by leakage | Zeroed again in reset, as after power-up |
| Comparator sampled inputs `inph`, `innh` | follow the outputs | They track the outputs in every p1, and no decision comes before the read |
| Bias inner nodes `n1` to `n4`, `nr`, `nsup` | near 0 | Between two off devices, with no gate on them |
| `ibo`, `ibi` | 1.65 V | Held by the core's diode-connected mirrors, off |

The comparators' SR latches and `qh`, `ql` hold their last state; the logic reads them only at a
decision. A power-down of seconds lets the floating nodes reach a rail, which the bench does not
simulate. Power-up starts every one of them at 0 V, and the channel reads right 2.75 us after the
supply ramp (the classify and parasitic schedules), so the wake-up count of 4 us leaves room for
that.

## Wake-up

`benches/powerdown.sp` runs the analog blocks with the logic's enables from sources through
1 kOhm with 2 ns edges, at the levels the logic gives in power-down, and the clock running
throughout. It powers up with reset clocks, asserts `pd` at 4.26 us, releases it at 28.26 us and
runs on for 20 us. The supply current is the mean over the last 4 us of power-down, and it must
not exceed the mean of the 4 us before by more than 5% and 5 nA, so it has stopped rising. The
wake-up samples the bias currents, VCM, both thresholds and the core's output common mode once a
clock, 10 ns before each rising edge, so that the CMFB's kicks at the edges stay out. It ends at
the first sample after which every one is within its band of its final value: 1% for the bias
currents, 1 mV for VCM and the thresholds (0.01 fF a threshold, referred to the input) and 2 mV
for the output common mode.

Runs `pda-powerdown-final` (tt, ss) and `pda-powerdown-ff` (ff), `signoff sim signoff/readout.toml
powerdown`, extracted core, other blocks schematic:

| Corner | Supply current, pd high | Active, reset clocks | Bias back | VCM, thresholds back | Output CM back | Wake-up |
|---|---|---|---|---|---|---|
| tt | 0.043 uA | 104.7 uA | 0.73 us | 2.23 us | 2.73 us | 2.73 us |
| ss | 0.018 uA | 81.7 uA | 0.73 us | 2.73 us | 3.23 us | 3.23 us |
| ff | 3.38 uA | 140.4 uA | 0.23 us | 1.23 us | 1.73 us | 1.73 us |

The bias itself is back well inside the first clock. VCM takes longer than its 34 ns time
constant because the core's loops draw on it while they recover. At ff the supply current misses
the 1 uA row by the leakage of the static logic at 85 C (`power-down-leakage-ff.md`).

The slowest corner needs 3.23 us, six and a half clocks at 2 MHz. The logic waits 8 clocks
(4 us, row `wake_time` holds the wake-up within it), which leaves 0.77 us of margin there, and a
start is taken 4 us after `pd` falls, well inside the 10 us allowed. A first version waited
12 clocks. The reads below show that the read itself is right long before the count ends, so the
count was cut to 8, which keeps the classify bench, which now wakes the channel before every
double read, 2 us longer than before instead of 4 us.

A deck `benches/powerdown_read.sp`, since folded into the classify bench, checked a read right
after the count. It released reset on the falling edge 12 clocks after `pd` fell, read a 2 fF
pair, and compared the output before the decision with the same read with `pd` never asserted.
The difference is referred to the input through the reference read's own output (run
`pda-read`, extracted core, other blocks schematic):

| Corner | Baseline | Output, pd never asserted | Output, 12 clocks after pd | Difference at the input |
|---|---|---|---|---|
| tt | 0 fF | 185.246 mV | 185.258 mV | +0.00013 fF |
| tt | 58 fF | 184.357 mV | 184.367 mV | +0.00010 fF |
| ss | 0 fF | 142.926 mV | 142.936 mV | +0.00014 fF |
| ss | 58 fF | 142.312 mV | 142.322 mV | +0.00013 fF |
| ff | 0 fF | 237.267 mV | 237.276 mV | +0.00007 fF |
| ff | 58 fF | 234.523 mV | 234.536 mV | +0.00011 fF |

Every difference is under 0.0002 fF against the row's 0.05 fF, so the read after the count is the
read after a long reset. The read has margin beyond the count as well: with reset released 4 and
2 clocks after `pd` falls, at ss on the 0 fF baseline, the difference is -0.0001 fF and
+0.0027 fF (run `pda-read-short`, `--at wake_clocks=2,4`). The count is set by the wake-up
figures, not by the read, because a read started early would meet a common mode and references
that are still moving.

With the count at 8 the classify bench powers the channel up in power-down, releases `pd` after
`rst_n`, and starts its double read just after `ready`. Its rows at tt (run `int-cls`, extracted
core, other blocks schematic) read every pair right 3.99 us after `pd` falls (`ready_time`),
with offsets of -0.0023 to +0.0049 fF, against -0.0075 to +0.0112 fF after the long reset
before.

## Crossings

Runs `x-pd` and `x-tx` (`signoff sim crossings/crossings.toml powerdown` and `txtest` at the nine
crossings, extracted core, other blocks schematic) give a wake-up of 1.73 to 3.23 us, the longest
at ss, 1.62 V and 85 C, so the count of 8 clocks holds there too. The current in power-down is
0.016 to 0.086 uA at the cold and the slow hot crossings, and misses 1 uA at the fast hot ones:
1.75 uA at ff, 1.62 V, 85 C, 1.61 uA at fs, 1.62 V, 85 C and 3.30 uA at ff, 1.98 V, 85 C with
res and cap high, the same leakage as at ff.
