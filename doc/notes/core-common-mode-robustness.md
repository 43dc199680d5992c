# Common mode of the core from wrong starts and extra couplings

## How the common mode is held

The OTA's gates float on Caz through a read. In reset the auto-zero switches tie each gate to
the opposite output, so the gates' common mode is the outputs' common mode at the moment rst
falls, and nothing restores it afterwards: the input common-mode loop holds the summing nodes,
not the gates. The outputs' common mode in reset is set by the switched-capacitor CMFB. Its
floating island (cmfb and the sampling capacitors' top plates tp and tn) settles where each cycle
leaves its charge unchanged, which puts cmfb below the outputs' common mode by VCM - vbref, plus any charge that clock edges
put on the island each cycle, divided by the two 200 fF sampling capacitors.

## Symptom on a lost drawing

A redrawn core, LVS-clean and differing from the present one only in its parasitics, settled at
an output common mode of 0.57 V at tt with cmfb 0.34 V against vbref 0.62 V, the OTA's gates at
0.58 V and its tail node at 0.09 V, and the comparators missed 2 fF pairs. Its extraction showed
4.3 fF from rstb onto the input loop's node x2, 20 fF between vbref and vcn, and 10 to 13 fF
between the CMFB's P and N sampling capacitors' plates.

## Wrong starts

Probe deck: the core bench (`signoff sim signoff/integrator.toml core --schematic`) with its
supplies, bias currents and VCM at their final values from t = 0, `.ic` on the nodes below, reset
released 750 ns later on the bench's falling clock edge, then four integrating clocks of the
5 fF pair. Schematic core, tt. The read with no `.ic` gives 262.4 mV after four clocks.

| Start | Outputs at reset's end | Gates in the read | Output after 4 clocks |
|---|---|---|---|
| Operating point only | 0.833 V | 0.827 V | 262.4 mV |
| Outputs at 0.3 V | 0.841 V | 0.836 V | 262.4 mV |
| Outputs at 1.5 V | 0.862 V | 0.859 V | 262.4 mV |
| cmfb at 0.1 V | 0.930 V | 0.935 V | 262.3 mV |
| cmfb at 1.4 V | 0.694 V | 0.689 V | 261.8 mV |
| Gates at 0.3 V | 0.841 V | 0.836 V | 262.4 mV |
| Gates at 1.5 V | 0.859 V | 0.856 V | 262.4 mV |
| icm at 0.1 V | 0.834 V | 0.828 V | 262.4 mV |
| ms at 1.6 V, mr at 0.2 V | 0.638 V | 0.632 V | 261.5 mV |
| The lost drawing's state (outputs 0.57 V, cmfb 0.34 V, gates 0.58 V) | 0.945 V | 0.946 V | 262.5 mV |
| tp, tn at 1.6 V and bp, bn at 0 V | 0.304 V | 0.299 V | 34.5 mV |
| Every node above high | 0.540 V | 0.528 V | 258.8 mV |
| Every node above low | 1.142 V | 1.137 V | 263.1 mV |

The outputs return to VCM within the first clock after release from every start, because the
CMFB acts on them while the gates float. No start settles anywhere but VCM. The slowest recovery
is that of the CMFB island itself: with the plates' charge wrong by 1.6 V the outputs first reach VCM
after 3.5 clocks of reset and settle after about 5 (2.75 us), because cmfb carries an estimated
0.3 pF of sink gates beside the 0.4 pF of sampling capacitors and the OTA's tail collapses while the outputs (and
so the gates) sit below 0.6 V. A release during that recovery leaves the gates low for the whole
read, which then loses most of its output. The channel keeps the core in reset while idle, with
the CMFB clocks running, so a read never starts from such a state. The same starts at ss and ff
behave alike (lost drawing's state: 0.857 V and 1.024 V at reset's end, full output).

Against the gates' common mode the read is tolerant: at tt it loses 1.4% with the gates at 0.53 V
and 80% at 0.30 V.

## Couplings

The bench itself (power-up, 3.75 us of reset, eight clocks) with one capacitor added to a copy of
the schematic netlist, tt. Figures are shifts per fF against the deck without it.

| Coupling | Outputs' CM in reset | Gates' CM in the read | Summing nodes' mean | Read |
|---|---|---|---|---|
| rstb to x2 (4.3 and 21.5 fF) | 0 | 0 | -0.004 mV | 0 |
| vbref to vcn (20 and 100 fF) | 0 | 0 | 0 | 0 |
| tp to tn, bp to bn (13 and 65 fF) | 0 | 0 | 0 | -0.03% at 13 fF |
| c2 onto tp and onto tn | -6.1 mV | -5.9 mV | 0 | +0.07% |
| c1 onto tp and onto tn | +6.6 mV | +6.6 mV | 0 | 0 |
| c1b onto tp and onto tn | -7.6 mV | -7.7 mV | 0 | 0 |
| c2b onto tp and onto tn | +6.7 mV | +6.6 mV | +0.01 mV | -0.05% |
| c2 onto tp alone | -3.0 mV | -2.9 mV | 0 | 0 |
| c1, c2b onto cmfb | -1.7 mV | -2.1, -2.8 mV | -0.05 mV | 0 |
| c1b, c2 onto cmfb | +1.3, +1.2 mV | +1.6, +1.8 mV | +0.05, +0.01 mV | -0.11% |
| p2 onto cmfb | 0 | 0 | 0 | -0.11% |
| rst onto ms | 0 | +8.3 mV | +8.8 mV | -0.5% |
| rst onto mr | 0 | -8.2 mV | -8.7 mV | +0.5% |
| rstb onto both gates | 0 | +5.6 mV | 0 | 0 |
| c2 onto vcp | 0 | +1.1 mV | +0.15 mV | -0.01% |
| c1, c2, rst onto vbref, vcn or ibo, c1 and rst onto vcp | below 0.1 mV | below 0.5 mV | below 0.05 mV | 0 |

The three candidates of the lost drawing move nothing. The P and N plates of the CMFB are always
at the same potential (tp and tn) or switched in antiphase between the outputs (bp and bn), so a
capacitor between them carries no common-mode charge. The sizeable terms are a clock's charge on
the CMFB island, which shifts its fixed point (1.8 V times 1 fF over 400 fF is 4.5 mV, of which
3 mV a plate is kept), and reset's edge on one of the input loop's stored nodes. Both act
linearly: 40 fF of c2 on each plate takes the outputs to 0.64 V in reset and the gates to 0.63 V
(tail 0.14 V), and the read still holds.

## Conclusion

The schematic core has no second stable state, its CMFB keeps control from every start tried,
and none of the candidates moves a bias. The lost drawing's state needs cmfb 0.28 V below vbref
with the outputs low, that is, output branches' sources that deliver less than the sinks' fixed
two thirds, and the schematic leaves that state within one reset. Shifting the common mode by
330 mV through the terms above would take about 40 fF from reset onto one stored node of the loop
or about 50 fF of one CMFB clock on each sampling plate, so the cause was not in the couplings
listed and was not found. The schematic is unchanged. A redraw should keep clocks off tp, tn and
cmfb and give ms and mr equal reset edges, which the present drawing already does.

The probe decks were scratch copies of the bench's `run.sp`, run with signoff's `.spiceinit`.
