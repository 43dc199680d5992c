# Comparator input filter loaded the integrator in phi2

With the offset cancellation in place, the parasitic row still read 4 to 5% at tt. At Cp = 484 fF the summing nodes differed by 1.5 mV at the end of each phi2, and the difference decayed with a time constant of about 100 ns instead of the loop's 30 ns. Each phi1 the lines then carried that difference back, in proportion to their capacitance.

Cause: each comparator took its signal inputs through 120 kOhm onto a 0.8 pF hold capacitor. Every integration step left the hold capacitor behind the output, and the OTA had to supply (Vout - Vhold) / R through the end of phi2, which needs a differential input of I / gm. With the comparators removed from a scratch copy of the parasitic deck, the summing-node difference at the end of phi2 fell to 0.03 mV and the change to 2.0%.

Fix: a transmission gate (lvt 1/0.15 and 2/0.35) in series with each input resistor, closed on p1. The hold capacitors now follow the outputs only while the lines are off the summing nodes, so no load current flows in phi2. The resistor went from 120 to 40 kOhm (tau 32 ns), so the last step has settled to well under 0.1% within the decision clock's first half. The kickback still lands on the hold capacitor, behind the resistor.
