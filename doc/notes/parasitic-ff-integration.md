# The parasitic row at ff and the integration rule

## Symptom

After the power-down change the rows `parasitic_margin` and `parasitic_58_margin` read 3.10% and
3.24% at ff in the clean-clone CI run of 045051a, against 2.85% and 2.99% before. Putting the
phase generator's earlier netlist back (an inverter at the clock input, not the gate with `pdb`)
gave 2.86% again, and matching the gate's clock edges to the inverter's within 20 ps did not
(3.11%). Removing the bias's power-down devices or shorting the ladder's foot switch moved
nothing.

## Cause

The bench's figure at ff is not converged in time. The parasitic deck runs ngspice's default
trapezoidal rule at 5 ns steps, and at ff the read at Cp = 484 fF moves by several mV with the
step, while the read at 121 fF moves by under 0.2 mV (`build/signoff/fixpg` and the earlier
netlist in a scratch copy, ff, 0 fF baseline):

| Netlist | Trapezoidal, 5 ns | 2 ns | 1 ns | 0.5 ns | Gear, 5 ns | Gear, 2 ns | Gear, 1 ns |
|---|---|---|---|---|---|---|---|
| earlier phase generator | 2.86% | 2.92% | 1.89% | | 3.15% | 3.19% | |
| current | 3.11% | 3.06% | 2.24% | 2.97% | 3.16% | 3.11% | 3.17% |

Gear integration gives the same figure within 0.06 points at every step on both netlists, so the
power-down change did not move the row: both channels read about 3.15% at ff, and the 2.85% of
the earlier runs was the trapezoidal rule's error at that step falling the right way.

## Fix

Not made yet. The rows stay in `signoff/pending` at their current figures (the specification's
5% is met with 1.8 points to spare). The next step is to move the parasitic decks to Gear
integration, or to a step at which the trapezoidal rule converges, after checking every corner
and the crossings against a fine-step reference; the crossing figures of `crossing.toml` carry
the same error.
