# Power-down in the channel logic

The `pd` pin powers the channel down while the sensor waits for a finger. The analog blocks take
`pd` straight from the pin. The logic's part is to end any read or self-test at once, to hold
the analog side at rest, and to keep starts out until the analog blocks have had enough reset
clocks after `pd` falls. That wait is the parameter `WAKE_CLOCKS` of `rdo_logic` (default 8,
3 to 20), and the new output `ready` tells the host when it is over.

## Pins

| Port | Direction | Meaning | Level |
|---|---|---|---|
| `pd` | input | Power-down, asserted asynchronously, released on the second falling clock edge. Ends a read or self-test, holds the analog side at rest and `busy` low, and ignores `start` and `bist_start` | 0 / VDD |
| `ready` | output | A `start` or `bist_start` edge is taken. Rises on the `WAKE_CLOCKS`-th falling edge after `pd` falls, and with the reset's release; low in power-down and reset | 0 / VDD |

In `rdo_logic`, `pd` follows `bist_start` and `ready` follows `bist_fail`. In
`spice/rdo_channel.spice` the subcircuit takes `pd` after `bist_start` and `ready` after
`bist_fail`, each with its d_cosim bridge. `benches/classify.sp` powers the channel up with `pd`
high, releases it after `rst_n` and starts its double read just after `ready`.

## Normal operation

Outside power-down nothing changes for a read or a self-test, except that `tx_en` is now high in
test mode too, so the TX rows step in every mode but power-down. A self-test is therefore run
with no finger on the sensor, as intended. A 2 fF difference under the pair now adds to the
injected charge, so the `inj` = 00 read is no longer equal and `bist_fail` is set.

`ready` is high whenever the channel is awake, during reads as well. After a reset with `pd` low
it rises on the same edge as the internal reset's release, so a `start` 1 us after `rst_n` rises
is taken as before.

## Entering power-down

`pd` clears the sequencer's and the self-test's state through their asynchronous pins, so the
outputs below take their values at once, with or without a clock. The clock may be stopped
while `pd` is high.

| Output | In power-down |
|---|---|
| `busy`, `ready` | 0 |
| `rst_en` | 1 |
| `int_en`, `dec_en`, `pol`, `inj_rx`, `inj_rxd`, `tx_en` | 0 |
| `tsel` | tap 8, as in reset |
| `code`, `code1`, `code2`, `valid`, `err`, `bist_done`, `bist_fail` | held |

The results are cleared by `rst_n` alone, so they hold through power-down and a host can read
the last whole result with the clock stopped. A read that `pd` cuts has already cleared `valid`
and `err` at its start edge, and they stay low. `code` and `code2` keep the last whole read, and
`code1` holds the cut read's read 1 if its decision was taken before `pd` rose, so `code1` is only
meaningful with `valid` high. `bist_done` and `bist_fail` now clear on the edge where a self-test
takes the channel (one clock earlier than before, when `busy` rises), so a self-test cut by `pd`
leaves both low. A `start` or `bist_start` in power-down starts nothing.

## Wake-up

`pd` is released through a two-flop synchroniser on the falling edge, as `rst_n` is. A counter
then runs from the second edge, and `ready` rises on the `WAKE_CLOCKS`-th falling edge after `pd`
falls. That is between `WAKE_CLOCKS - 1` and `WAKE_CLOCKS` clocks later, at most 10 us at
`WAKE_CLOCKS` = 20 and 2 MHz. A release inside a falling edge's recovery window can add one
clock.

The start detectors are held at "seen high" until `ready`, so a `start` edge counts only when
`start` is low at a rising edge at which `ready` is already high and high at a later one. Under
the pin timing (inputs change 5 to 100 ns after a rising edge) that is any `start` raised after
the host has seen `ready` high. Earlier edges are dropped, not queued, and a `start` held high
across `ready` starts nothing until it has been low. The same holds for `bist_start`.

For example, at `WAKE_CLOCKS` = 8 with falling edges at 0, 0.5, 1.0 us and so on, a `pd` that
falls at 0.1 us gives `ready` at 4.0 us. The host sees it at the rising edge of 4.25 us and raises
`start` at 4.26 us, the read's reset clock begins at 5.0 us and `valid` rises at 15.0 us for
N = 8. The earliest read therefore has at least `WAKE_CLOCKS` whole idle reset clocks ahead of its
own reset clock.

## Reset and power-down together

`rst_n` and `pd` each clear the registers they own, and either holds the channel idle. In reset
with `pd` high the TX drivers are off as well. The wake count cannot carry a `pd` across a
reset. A register that `rst_n` initialises forgets it, and one that `rst_n` leaves alone is
unknown at power-up, which would hold `ready` low for up to `WAKE_CLOCKS` clocks after the first
reset and drop a `start` 1 us after it. A reset therefore takes the analog blocks as awake, and
its release edges load the count as finished. A `pd` that falls while `rst_n` is low must be
followed by `WAKE_CLOCKS` clocks of reset before `rst_n` is released.

Each register has a single asynchronous control, because the flow's SystemVerilog front end
(slang) rejects a flop with both an asynchronous set and reset. `pd` sets the power-down
synchroniser, and `rst_n & ~pd` clears a second synchroniser whose output clears the sequence.

The power-down synchroniser has no reset, so the clock must give at least one falling edge while
`rst_n` is low (the power-up conditions keep `rst_n` low until the clock runs). Until then
`reset_n` masks it, and `tx_en` follows `pd` alone.

## Timing constraints

`pd` is in the SDC's input list with the same window as the other pins (5 to 100 ns after the
rising edge, 1.2 ns transition) and `ready` in its output list (20 ns before the rising edge,
50 fF). Its assertion acts through asynchronous pins and needs no timing, but it is not declared
false. The window times its release at the synchronisers and at the flops it clears (recovery
and removal against the falling edge, which OpenSTA reports) and the two-gate path from `pd` to
`tx_en`.

## Verification

| Run | Result |
|---|---|
| Logic bench and reset test, `signoff sim signoff/readout.toml logic --corner tt` | 0 failed checks of 12885, `open_path_flagged` = 1, no unknown output (Icarus on the model) |
| Flow, `signoff sim signoff/readout.toml flow --corner tt -j 1` | No violation, worst setup slack +149.18 ns, worst hold slack +0.155 ns (fast corner), 343 cells, 5.52 uA at tt (routed logic) |
| Classify smoke, `signoff sim signoff/readout.toml classify --corner tt -j 2 --at base_ff=58 --at delta_ff=-2,2` | Both pairs (2 fF each way on 58 fF) read right, 10.742 us from `start` to `valid`, 109.04 and 109.05 uA, offset -0.0075 and +0.0035 fF (tt, extracted core, other blocks schematic) |

The logic bench (cocotb on Icarus, the behavioural model as the analog side) raises `pd` in idle
and in every clock of a double read, 10 ns after each rising and each falling edge, and releases
it 1 ns either side of each edge and in the middle of each phase (288 cases). It does the same in
every clock of a self-test (186 cases), which covers SETUP, FIRE and WAIT with the sequencer in
each of its states. In each case it checks the outputs in power-down, that `start` and
`bist_start` are ignored in power-down and just before `ready`, that `ready` rises on exactly
the `WAKE_CLOCKS`-th falling edge, that a cut read leaves `valid` low and a cut self-test
`bist_done` low, and that the next read or self-test is whole and right. Further tests hold the
results of a finished read and self-test through power-down, stop the clock in power-down, and
run `pd` with `rst_n`. The model's stand-in gives 11 on both comparators and integrates nothing
while `pd` is high, and flags any read that starts before `WAKE_CLOCKS` reset clocks have passed
since `pd` fell. The reset test checks every output for X and Z in reset, in power-down with the
other inputs unknown and the clock stopped, and after each release.

The bench is built at the default `WAKE_CLOCKS`. Its five power-down tests also pass with the
RTL built at 3 and at 20.

The classify smoke run also takes the project rows' test-mode points at the same pairs, and
`inject_classify` misses there (6 of 8 wrong). That is the TX rows stepping in test mode, not
`pd`: with a 2 fF difference under the pair, `inj` = 01 reads 362 mV where the finger and the
injection add and 0.7 mV where they cancel. The row itself runs with no finger, and its
`inj` = 01 point (`signoff sim signoff/readout.toml classify --corner tt --at base_ff=0
--at delta_ff=0 --at test=1 --at inj=1`) reads ridge-first with the TX rows stepping, at
183.0 and -183.3 mV, as does its N = 4 point. The N = 1 and 15 points of that run were stopped
before they finished.

The flow's power report at tt (1.8 V, 25 C, routed logic) gives 1.56 nW of leakage, 0.86 nA at
1.8 V, out of 9.94 uW in all. That leakage is what the logic draws in power-down with the clock
stopped. With the clock running the clock tree and the flops' clock pins add their switching
power.
