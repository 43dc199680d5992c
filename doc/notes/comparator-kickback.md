# Comparator kickback moved the threshold

In the first whole-channel run at tt, both comparators read 0 after every read, so every pair came out equal although the integrator's outputs were right (about ±185 mV at 2 fF against a 96 mV threshold). The comparator cell alone, driven by stiff sources, decided correctly.

Cause: when the StrongARM fires, its 8/1 input devices turn on and draw their channel charge from the gates. The integrator's outputs are high-impedance nodes of about 150 fF at that time scale, so they fell by about 200 mV within 300 ps, and the signal difference shrank by a third; the ladder taps, held by 1.6 pF each, moved 20 mV. A four-input StrongARM on a shared tail compares (a d) with (b r), where a and b are the overdrives of the signal and reference pairs, so the threshold grew by b/a and 2 fF read as equal. A 1.15 fF pair read equal at tt (threshold designed at 1.0 fF), and shrinking the input devices to 2/0.5 only moved the failure to between 1.15 and 2 fF.

Fix: each comparator takes its signal inputs through a 120 kOhm res_high_po (0.35 by 120 um) onto a 0.8 pF cap_mim_m3_1, the same capacitance per gate as the ladder taps' 1.6 pF shared by two comparators. Signal and reference gates now take the same common-mode kick (both about 27 mV) and the integrator never sees the edge. The time constant, about 100 ns, leaves about 1% of the last integration step at the decision, 250 ns later.

A first try with 13 kOhm (1 by 40 um) tracked within 0.01 mV but loaded the OTA with the 1.6 pF up to 15 MHz: the input common-mode loop's hold configuration fell to 44.7 deg of phase margin at ff (limit 45). At 120 kOhm the load is resistive above 2 MHz and the hold margin is 52.5, 54.7 and 50.0 deg at tt, ss and ff (loop bench, schematic, scratch runs).

Check: in the channel at tt with 120 kOhm, 1.05 fF reads ridge-first and -0.95 fF equal at nint = 4, 8 and 15, where the threshold is designed at 1.0 fF (classify deck with delta changed, schematic, a run of `signoff sim` outside the configuration's points). The input devices keep 8/1 for offset.

The input resistor was later cut to 40 kOhm behind a track switch that is open in phi2, because the filter's load current cost the parasitic row about 2 points (`core-comparator-load.md`).
