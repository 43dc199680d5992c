# Extracted core reads 13% low in gain

On the first drawn core the channel's integrator gain reads 86 to 87% at every corner against 97 to 98% on the schematic (parasitic bench, `signoff sim signoff/readout.toml parasitic --samples 0`, extracted core), so the ladder's thresholds sit near 1.15 fF instead of 1 fF. The extracted netlist carries about 20 fF in parallel with each 150 fF Cint. Three parts were found by deleting capacitors from the extracted netlist and simulating again: Magic counts the metal4 over each MIM top plate as wiring to the metal3 bottom plate (about 5% of every MIM), the 2 x 2 squares add 3.5% of edge capacitance against one 8.5 um square, and the summing-node wiring runs next to the outputs (sump to outn about 11 fF).

Three attempts were made and none is kept:

| Attempt | Extracted gain | Parasitic change | Why not kept |
|---|---|---|---|
| First cut, Cint 2 x 2 squares of 4.25 um | 86 to 87% | 0.03% tt, 0.9% ss, 2.9% ff | gain row missed |
| Cint drawn at 2 x 2 squares of 4.05 um | 91 to 94% | 4.6% tt, 4.2% ss, 7.5% ff | parasitic row missed at ff |
| Compact redraw, capacitors over the transistors, 48.5 x 237 um | 96 to 99% | 12 to 20% | parasitic row missed everywhere |

The parasitic row turned out to hang on the input common-mode loop's two stored nodes rather than on the gain. The reset clocks couple onto the sense node ms and the reference node mr, and 0.7 fF more rstb than rst on ms than on mr leaves a few millivolts between them when rst falls. That holds the summing nodes' mean off VCM, which the RX line's extra capacitance turns into a differential charge every clock. Deleting only the ms and mr couplings from the extracted netlist brought the compact redraw to 0.16%.

The first cut is kept, since it meets every binding row, and the gain row stays open. A fix needs ms and mr drawn as an exact mirror, switches and wiring included, before Cint is trimmed for the extracted value.

Attempt 4, after the floating-node fix (`layout-floating-node-coupling.md`): with ms and mr
drawn alike and the other floating nodes kept off the outputs, Cint is drawn at 8.0 um (133 fF)
and the extracted gain reads 92 to 97% (`integrator_gain`, signoff run of 2026-12-23), with the
parasitic rows at 4.7% or less. The schematic alone now reads 13% high, which no row judges: every
row that names the core runs its extraction.
