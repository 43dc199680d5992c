# The input common-mode loop in the hold configuration

## Symptom

`cm_stability` took the input common-mode loop in reset and while integrating, but not in phi1,
where the lines are off the summing nodes and the loop's capacitive divider is largest. An
earlier comparator load had brought that configuration to 44.7 deg at ff
(`comparator-kickback.md`), so it is the one to watch.

## Cause

The loop bench only stepped the lines, the outputs and VCM in reset. In phi1 no line reaches the
summing nodes, but VCM does reach the loop, through the reference capacitors on its node mr.

## Fix

`benches/loop.sp` now releases reset into phi1 at 8 us and steps VCM by another 3 mV at 8.3 us.
The loop then moves its output icm to a new level, which `benches/loop_measure.inc` reads like a
step into the lines, and `cm_stability` takes the worst of all three configurations. The
known-answer deck has a hold loop of its own, driven by a second VCM step.

| Corner | Hold (deg) | Reset (deg) | cm_stability (deg) |
|---|---|---|---|
| tt | 70.7 | 64.8 | 64.8 |
| ss | 68.1 | 72.2 (bound) | 68.1 |
| ff | 69.1 | 62.0 | 62.0 |

These are from `signoff sim signoff/readout.toml loop --corner tt,ss,ff` on the extracted core.
The hold margins agree with the overshoot of a 3 mV step in phi1 (0.7% at ff, 0.8% at ss).
