# Offset step of the drawn core at reset's release

## Symptom

On the drawn core a read's offset grows with the integration count N as a + bN, and at small N
the fixed part dominates. At ss a 2 fF pair on the 0 fF baseline reads equal at N = 1: read 1
gives +9.45 mV and read 2 -21.43 mV against a threshold of 10.8 mV (margin -0.14 fF). N = 2 reads
right with 0.25 fF of margin, and the schematic core reads both counts right with 0.84 fF
(`classify_nint_short`).

Offsets at zero difference, as (vd1 + vd2) / 2 at the decision clock, from `signoff sim -j 2
signoff/readout.toml classify --corner tt,ss --at nint_value=1,2,4,8 --at base_ff=0,58 --at
delta_ff=0` on the extracted core:

| Corner, baseline | N = 1 | N = 2 | N = 4 | N = 8 | a | b (a clock) |
|---|---|---|---|---|---|---|
| tt, 0 fF | -9.33 mV | -10.79 mV | -13.25 mV | -18.54 mV | -8.08 mV | -1.31 mV |
| tt, 58 fF | -9.64 mV | -11.51 mV | -14.83 mV | -21.60 mV | -8.02 mV | -1.70 mV |
| ss, 0 fF | -5.98 mV | -6.96 mV | -8.71 mV | -12.13 mV | -5.17 mV | -0.87 mV |
| ss, 58 fF | -6.18 mV | -7.30 mV | -9.46 mV | -13.58 mV | -5.18 mV | -1.05 mV |

The line fits every point within 0.1 mV. Referred to the input at its own N, the offset on the
0 fF baseline is -0.78, -0.45, -0.28 and -0.19 fF at tt and -0.63, -0.37, -0.23 and -0.16 fF
at ss.

## Where the fixed part comes from

A scratch copy of the classify deck with probes on the summing nodes (extracted core, zero
difference, N = 8) follows the output through the read:

| Point of read 1 | tt | ss |
|---|---|---|
| In reset | 0.00 mV | 0.00 mV |
| 230 ns after rst falls, before the first phi2 | -3.87 mV | -2.21 mV |
| End of the first phi2 | -3.17 mV | -1.90 mV |
| End of the eighth phi2 | -12.47 mV | -7.80 mV |
| 2 ns before the decision clock | -15.57 mV | -9.68 mV |
| At the decision clock (the classify figure) | -18.66 mV | -12.06 mV |

So only about 40% of a is the step at reset's release. The rest arrives in the last phi1 and at
the decision clock's edge. On the schematic core all of it together reads 0.000 fF at N = 1. At ss with the +2 fF pair
at N = 1 the last phi1 moves read 1 by -4.86 mV and read 2 by +1.53 mV, which is -1.7 mV of offset
and a loss of 3.2 mV (17%) of the last step, and the decision edge adds -2.4 mV to both reads.
The apparent signal at N = 1 is therefore 1.63 fF at ss against 1.76 fF at N = 2.

The summing nodes 5 ns before the end of each phi2 sit steadily at a mean of -0.14 mV (tt) and
-0.07 mV (ss) against VCM, and apart by +1.02 mV (tt) and +0.60 mV (ss). Right after the release
they are -0.34 and -0.24 mV off VCM and +0.83 and +0.43 mV apart. The lines' difference (363 fF)
turns the mean into 0.016 fC a clock at tt, about 0.1 mV of output, while the difference, carried
by both lines (179 fF on average), gives 0.18 fC, about 1.2 mV. The slope b is therefore the
offset that the gates keep on Caz at the release, not the common-mode error.

## Release order

The same scratch deck was run with the reset switches in two groups, one of them opened late
through four inverters of 0.42/1.6 (a gap of 4.7 ns at tt and 6.6 ns at ss), standing in for a
second clock pair from the phase generator. N = 1, 0 fF baseline:

| Opened first | Offset, tt, 0 fF pair | Step, tt | Offset, ss, +2 fF pair | Margin, ss |
|---|---|---|---|---|
| All together (drawn) | -0.776 fF | -3.87 mV | -0.631 fF | -0.142 fF |
| OTA auto-zero and loop switches, summing nodes' hold switches late | -0.835 fF | -4.51 mV | -0.627 fF | -0.141 fF |
| OTA auto-zero switches alone, hold and loop switches late | -0.847 fF | -4.60 mV | - | - |
| Summing nodes' hold switches and loop switches, auto-zero switches late | -0.666 fF | -2.86 mV | -0.664 fF | -0.173 fF |
| Summing nodes' hold switches, auto-zero and loop switches late | -0.690 fF | -3.06 mV | - | - |

Neither order helps at ss, where the row fails, and opening the auto-zero switches first makes
the tt step 0.6 mV larger. Opening the input common-mode loop's switches later than the OTA's
auto-zero switches also leaves the summing nodes' mean 1.3 to 3.6 mV off VCM after the release,
against 0.3 mV. The
split would cost two ports on `rdo_integrator` (a late rst and rstb for the hold switches), two
outputs and four inverters on `rdo_phasegen`, and the edit of every bench that instantiates the
core, so the core keeps one reset clock.

## What couples the release into the reads

The schematic core has no share in a or b with equal lines, and the drawn core's share comes from
its outputs. The figures below are from scratch copies of the core bench's deck (`signoff sim
signoff/integrator.toml core --corner tt`, with and without `--schematic`) at zero difference, both
lines at 121 fF, eight clocks. The extracted rows drop groups of the extraction's coupling
capacitors. The fit takes the output at the end of each clock's phi1, and the summing nodes are
read 5 ns before the end of phi2.

| Core | Step, 230 ns after release | a | b (a clock) | Summing nodes apart | Their mean against VCM |
|---|---|---|---|---|---|
| Schematic | 0.00 mV | 0.00 mV | 0.000 mV | 0.00 mV | +0.02 mV |
| Extracted | -3.26 mV | -3.85 mV | -1.20 mV | +0.92 mV | -0.10 mV |
| Extracted, every coupling capacitor removed | 0.00 mV | 0.00 mV | 0.000 mV | 0.00 mV | +0.02 mV |
| Extracted, couplings of gp and gn removed | -2.37 mV | -2.78 mV | -1.04 mV | +0.76 mV | -0.09 mV |
| Extracted, rst and rstb onto gates and summing nodes removed | -3.30 mV | -3.91 mV | -1.15 mV | +0.87 mV | -0.09 mV |
| Extracted, couplings of icm, ms and mr removed | -3.21 mV | -3.71 mV | -1.19 mV | +0.92 mV | +0.18 mV |
| Extracted, couplings of outp and outn removed | -0.26 mV | -0.22 mV | -0.62 mV | +0.10 mV | -0.19 mV |
| Extracted, cmfb and c1, c1b, c2, c2b onto outp and outn removed (10 capacitors) | +0.46 mV | +0.23 mV | -0.36 mV | -0.18 mV | -0.22 mV |
| Extracted, CMFB clocks a quarter period later | +0.71 mV | +0.99 mV | -0.51 mV | +0.08 mV | -0.10 mV |

rst falls on the clock's falling edge, which is also where the CMFB's c2 opens and c1 closes. On
the drawn core cmfb reaches outn through 15.8 fF of wiring and outp through 5.4 fF (beside the two
sense capacitors of about 25 fF), and c2b reaches outp through 2.5 fF and outn through 0.44 fF.
The outputs therefore take a differential kick while the auto-zero switches turn off, and the
gates keep part of it on Caz. Because the OTA then holds its gates at its offset, the stored
difference appears between the summing nodes (0.9 mV), every phi2 each line carries its
capacitance times its own node's error, which is most of b, and the redistribution at the release
is most of a. This is likely also why the release orders above did not help, since each of them
still opened its switches within a few ns of the CMFB's edge (c2 opens 4 ns before rst falls and
c1 closes 1 ns after it at tt).

On the schematic the same sensitivities read as follows (tt, one capacitor added):

| Added coupling | a | b (a clock) | Summing nodes apart | Their mean |
|---|---|---|---|---|
| 0.1 fF of rst onto gp alone | -3.28 mV | -0.57 mV | +0.59 mV | 0 |
| 0.1 fF of rst onto sump alone | -1.34 mV | 0 | 0 | 0 |
| 0.1 fF of rst onto ms | 0 | 0 | 0 | +0.90 mV |
| RX line at 237 fF against 121 fF, no added coupling | +0.01 mV | -0.075 mV | 0 | +0.02 mV |

The switches' own charge injection, the input loop's offset and the line switches are common mode
on the schematic, so they leave a and b at zero with equal lines. With the RX line 116 fF heavier,
as on the 58 fF baseline, the mean of +0.02 mV and the line switches' unequal charge split give
b = -0.075 mV a clock in this deck. The channel reads the same way: `signoff sim
signoff/readout.toml classify --corner tt --schematic --at nint_value=1,2,4,8 --at base_ff=0,58
--at delta_ff=0` gives offsets below 1e-8 mV on the 0 fF baseline, and on the 58 fF baseline
-0.040, -0.078, -0.146 and -0.310 mV at N = 1, 2, 4 and 8, that is a = +0.001 mV and b = -0.039 mV
a clock (-0.003 fF at every N), against -8.02 mV and -1.70 mV on the drawn core. No schematic
change of the core removes a measurable part of a or b. The symmetric redraw must balance cmfb and
the four CMFB clocks on the two outputs; failing that, the phase generator could release reset a
quarter clock away from the CMFB's edges, which the last extracted row models.

## Status

The fixed part came from the drawn core's unequal couplings of the reset, phase and decision
clocks. On the symmetric redraw (`layout-symmetric-core.md`) the offset of one read at zero
difference is +0.45 mV at N = 1, 2 and 8 at tt (0.005 fF at N = 8), and `classify_nint_short`
is met with 0.72 fF of margin at tt and 0.49 fF at ss, nint = 1 (`signoff sim
signoff/readout.toml classify --at nint_value=1,2 --at base_ff=0 --at delta_ff=-2,2`, extracted
core). The drawing with the loop's kick switch flipped in the nfet row
(attempt 11 in `layout-symmetric-core.md`) reads the same: +0.45 mV (0.005 fF) at N = 8 and tt,
and 0.72 fF and 0.49 fF of margin at nint = 1.
