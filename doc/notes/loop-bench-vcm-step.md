# The loop bench's VCM kick and a stiffer ladder

## Symptom

With the ladder at a quarter of its resistance (`layout-floating-node-coupling.md`) the loop
bench failed at ss: the input common-mode loop's reset step gave no third lobe, and the measure
that looks for it read a window outside the run. At tt and ff it printed the bound of 72.2 deg.

## Cause

The bench kicked VCM with charge through a 50 fF capacitor and divided the loop's output by VCM's
own motion. At 221 kOhm VCM kept the kick for about 130 ns; at 55 kOhm it decays in 33 ns,
faster than the loop rings. A known-answer case with the same fast decay showed the danger: a
reset loop of damping 0.3 (33 deg) read the bound of 72 deg, a false pass.

## Fix

`benches/loop.sp` now holds VCM from a source at the ladder's own level through 1 kOhm and steps
it by 3 mV, so the step rises in 2 ns and stays. `benches/loop_measure.inc` takes the reset loop's
decrement between the second and third lobes of the ratio's slope, and prints the bound when the
steepest fall after the first lobe is at the window's end (an overdamped loop). The known-answer
deck `tests/cases/loop_known.sp` now models that step, and `tests/test_loop_measure.py` holds a
ringing loop with a step of 1 and 5 ns and an overdamped one.

`signoff sim signoff/readout.toml loop`: the reset loop reads 64.8 deg at tt, 62.0 deg at ff, and
no ringing at ss (the bound), where its output rises to VCM's step without overshoot.
