# Systematic offset of the input common-mode loop

The summing-node mean sat 0.25 to 0.4 mV above vcm during integration. At Cp = 484 fF that residual, times the difference between the RX and dummy line capacitances, removes charge every clock and cost about 1% of the parasitic figure. Most of it came from the ICMFB's PMOS tail and second-stage load, which carry the same current at very different source-drain voltages. The ICMFB's PMOS bias devices were lengthened to L=4 (same W/L), which cut the parasitic change at ss from 3.4% to 2.7% in the scratch transient.
