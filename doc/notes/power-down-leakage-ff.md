# Power-down current at ff

## Symptom

With pd high the analog blocks draw 0.043 uA at tt and 0.018 uA at ss, but 3.38 uA at ff
(1.98 V, 85 C), against the row's 1 uA (`powerdown_current`, run `pda-powerdown-ff` of
`signoff sim signoff/readout.toml powerdown --corner ff`, extracted core, other blocks
schematic). The window 4 us earlier reads 3.42 uA, so the figure is settled and not a transient.

## Cause

Nothing conducts on purpose in power-down: the bias currents read 15 pA and 7.5 pA and the
ladder's string is open. The current is the off-state leakage of the static CMOS gates, which
at ff and 85 C is about 45 nA for every micrometre of off pfet_01v8 with the full supply across
it. A scratch copy of the ff deck stopped at the end of power-down and listed every transistor
(`show m : id : vds : vgs`). Summing the devices with more than 0.5 V across them gives 2.64 uA:

| Block | Leakage |
|---|---|
| rdo_phasegen | 0.77 uA |
| rdo_txdrive | 0.64 uA |
| rdo_comparator, both | 0.68 uA |
| rdo_integrator | 0.25 uA |
| rdo_inject | 0.19 uA |
| rdo_ladder | 0.08 uA |
| rdo_bias | 0.04 uA |

The rest of the 3.38 uA is junction and gate leakage of devices that are on.

## Fix

Not made. The blocks that may not be changed here (the TX driver, the injection cell and the core)
already leak 1.07 uA, so no change to the bias, ladder and phase generator alone can meet 1 uA at
ff. The ways open are high-Vt devices (pfet_01v8_hvt) in the static logic of the phase
generator, comparators, TX driver and injection cell, where the timing allows them, or a supply
switch for the TX driver and injection cell, whose outputs the logic holds at rest anyway. The row
is listed in `signoff/pending` with this figure.

## Second attempt: high-Vt pfets

In a scratch copy every pfet_01v8 of the phase generator, TX driver, injection cell and
comparators was made a pfet_01v8_hvt of the same size (the comparators' lvt track switches and
the bias's lvt mirror kept). `signoff sim signoff/readout.toml powerdown --corner ff` then read
1.01 uA. With the ladder's and the bias's pfet_01v8 made high-Vt as well it read 0.35 uA, and the
wake-up stayed at 1.73 us. Those blocks' edges are slower with high-Vt pfets, and the phase
generator's non-overlap, the comparators' decision and the TX edges feed every row, so the change
is not taken until a whole signoff run has shown that every row still holds. The row stays in
`signoff/pending` until then.
