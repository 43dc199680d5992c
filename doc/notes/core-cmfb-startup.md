# Output common mode still settling at the first read

After the offset cancellation, the parasitic row read 4.1% with the read starting at 3.75 us and 2.0% with the same read started 4 us later. The ladder's VCM tap sagged by 8 mV during the reset clock and recovered by 2 mV through the first integration clocks, and every mV of VCM drift between phi1 and the end of phi2 moves (C_rx - C_d) times that drift through Cint.

Cause: the switched-capacitor CMFB had its refresh capacitors equal to its sense capacitors, so a start-up error shrank by only half each clock, and the outputs' common mode came down from 1.27 V at 2.5 us to 0.94 V at 3.9 us. Before the change that drift went nowhere. With the summing nodes now held at VCM in reset, the drift through Caz and Cint (about 0.9 pF in all) pushed 200 nA into the VCM tap.

Fix: the refresh capacitors CSP and CSN went from 25 to 200 fF, eight times the sense capacitors, so a start-up error shrinks ninefold each clock. The parasitic row then read 2.25% at tt with the read at 3.75 us (`signoff sim signoff/readout.toml parasitic --corner tt`, schematic).
