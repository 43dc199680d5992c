# Input common-mode loop oscillated in its auto-zero reset

The input common-mode loop stores its offset by closing its two-stage amplifier in unity gain during reset (sense node ms to the output icm), with 400 fF of return and coupling capacitors on icm. With the integrating design's 100 fF Miller capacitor and 2.5 uA second stage, the reset loop crossed at 20 MHz and had 11 to 31 deg of phase margin in a standalone AC check (loop broken between icm and the auto-zero switch), and the design review of the change found the channel oscillating through reset, leaving the stored offset wherever the oscillation was when rst fell.

Fix: 530 fF of extra Miller capacitance (CCX) switched in on rst only, and the second stage raised to 10 uA (MDRV 4/1, MPL 64/4) to move its pole above the reset crossover. The reset loop then had 69 to 75 deg in the standalone check at tt and ss, and the integrating loop, which keeps the 100 fF, crosses at 8 to 9 MHz with 77 deg, fast enough to settle the summing nodes' mean within phi2. The tail current went from 2.5 to 5 uA and the return capacitors from 100 to 200 fF to the same end.
