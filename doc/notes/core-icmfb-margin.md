# Input common-mode loop margin with the lines disconnected

The two-stage ICMFB amplifier with 50 fF of Miller capacitance had 32 to 40 deg of phase margin, worst in phi1, when the lines leave the summing nodes and the loop's capacitive divider is largest. Doubling the Miller capacitor to 100 fF brought the crossover to 4 to 9 MHz and the margin to 55 to 66 deg. That still settles the summing-node mean well within phi2.
