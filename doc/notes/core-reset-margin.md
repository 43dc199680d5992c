# Differential phase margin in the reset configuration

With a 16/1 PMOS cascode carrying 5 uA, the folding node's pole sat near 80 MHz and the reset configuration (beta near 1) had 57 deg of phase margin at ff, 85 C. The cascode was cut to 8/1 and current moved from the input pair to the output branches (tail 15 to 10 uA, output branches 5 to 7.5 uA), which raises the cascode's gm and lowers the crossover. The reset margin is now 64.6 to 71 deg, and the integrating one above 82 deg.
