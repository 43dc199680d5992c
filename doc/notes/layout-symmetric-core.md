# Symmetric drawing of the integrator core

## Design

`layout/rdo_integrator.tcl` draws the core as two mirror halves about a vertical axis at
x = 24.75 um. The core is 48.5 x 344.6 um. Every row is a list of items from left to right, and
item i and item n - 1 - i are the same generated device, the right one flipped, so every pin and
every route of the left half has its mirror image on the right.

The left half carries the P side of the integrator and the right half its partner:

| Left | Right |
|---|---|
| rx and its switches | rxd and its switches |
| sump, CINTP (sump to outn), CAZP (gp to sump), CFP | sumn, CINTN, CAZN, CFN |
| gp, outn, fa, sa | gn, outp, fb, sb |
| CMFB N half (bn, tn, CSN, CCN) | CMFB P half (bp, tp, CSP, CCP) |
| CS1, CR1 | CS2, CR2 |
| loop switches on ms (MZS, MZY) | loop switches on mr (MZR, MZX) |

Devices that both halves share are split into two mirrored halves where their fingers allow (the
OTA tail 2 + 2, the OTA and loop current sources and loads), and otherwise sit as one device
centred on the axis (the vbref and cascode bias devices, the loop's driver and kick switch,
CCX, CC). Caz, Cint and the CMFB's CS are common-centroid quads, and the input pair is one as
well: two rows of A B A B and B A B A, which are also mirror images of each other with A and B
swapped. The input pair rows carry a dummy at each end.

From the bottom, the rows are the input common-mode loop (CF, CCX, CC, its load, tail and pair,
its switches, CR and CS), Cint, the line switches, the summing nodes' hold switches, the OTA's
auto-zero switches, Caz, the OTA, the CMFB switches and the CMFB capacitors.

## Routing

Routing is explicit. Each transistor row sends its terminals up on metal2 into a channel of
metal3 tracks above it, and each capacitor row sends its plates down on metal4 into the channel
below it. The script lists the tracks of every channel from the bottom up. A pair of nets shares
one track (sump on the left, sumn on the right), each reaching only the trunks on its own side.
Where both nets of a pair cross the axis, in the common-centroid rows and at the auto-zero
dummies (gp to outp), they take their own tracks, nested (sump and sumn between outn and outp,
or between gp and gn) or swapped from one channel to the next (fa and fb beside the OTA tail),
so that each net of a pair has the same neighbours.

Nets that reach more than one channel have metal4 trunks at fixed columns, 0.8 um apart, in the
margins beside the capacitor rows. Shared nets have a trunk on each side, so a clock or VCM
trunk beside the left summing node has its twin beside the right one.

| Column | x from each edge (um) | Left | Right |
|---|---|---|---|
| 0 | 0.7 | vss | vss |
| 1 | 1.5 | outn | outp |
| 2 | 2.3 | vdd | vdd |
| 3 | 3.1 | vcm | vcm |
| 4 | 3.9 | ms (loop); sump above the loop | mr; sumn above the loop |
| 5 | 4.7 | sump in the loop; gp (OTA) | sumn; gn |
| 6 | 5.5 | mr (loop); bn (CMFB) | ms; bp |
| 7 to 14 | 6.3 to 11.9 | tn, icm_tail, fa, icm, vbref, rst, vcn, rstb, vcp, x2, ibo, kx | the same, with partners |

The OTA tail, ibi and cmfb run on the axis. The loop's sense node ms and its reference node mr
swap columns 4 and 6 from one side to the other with the sump trunk between them, so each of
them sees sump and sumn, rst and rstb, and icm alike.

The script checks its own tables before it draws: every finger placed once, mirror items of the
same size, every pin with a track, no two tracks of a slot touching, and no trunk through a
capacitor. It keeps the separation rules of the channel router it replaces: no clock track
beside a quiet net (summing nodes, gates, lines, outputs, ms, mr, VCM), no swinging net (outputs,
icm, kx, x2, the CMFB's switched nodes, cmfb, vbref, fa, fb, the OTA tail) beside a floating one
(gp, gn, ms, mr), and trunks of such pairs at least 3 um apart.

## Bias devices split narrower than the schematic

The first cut was DRC and LVS clean, with every device's total width as in the schematic, but
its outputs sat low at tt. In a classify deck (0 fF pair, N = 8) with the extracted core, the
OTA gates, which follow the outputs in reset, sat at 0.58 V against 0.90 V on the schematic
core, the CMFB node at 0.34 V against 0.60 V and the OTA tail at 0.09 V against 0.37 V. vbref
read 0.621 V against 0.606 V.

Removing every extracted coupling capacitor from the netlist left the fault in place, so it was
not a coupling. To put the OTA's single-finger bias devices on the axis, the first cut had drawn
them as two mirrored fingers of half the width: vbref's diode and source (8 um as 2 x 4 um), the
cascode bias devices and the loop's driver. The kit's models are binned in width, so a 4 um
finger does not carry half the current of an 8 um one, and vbref rose by 15 mV against the
sinks and the tail it sets, whose fingers are 8 um wide. The sinks then pulled the outputs below
the range of the CMFB, and in reset the OTA gates followed them, which starved the tail. Merging
the two halves of vbref's diode and of its source back into single 8 um devices in the extracted
netlist, and nothing else, brought the operating point back (CMFB node 0.608 V, gates 0.883 V,
tail 0.356 V).

The fix is in the drawing: every device keeps the schematic's finger width, and a shared device
with one finger sits on the axis as one device. The final drawing, extracted, in the same deck
at 2.9 us (idle, in reset):

| Node | Extracted core | Schematic core |
|---|---|---|
| OTA gates (= outputs' common mode) | 0.8996 V | 0.9010 V |
| CMFB node | 0.6060 V | 0.6017 V |
| vbref | 0.6058 V | 0.6059 V |
| OTA tail | 0.3703 V | 0.3714 V |
| ms, mr | 0.8992, 0.8996 V | 0.8993, 0.8997 V |
| summing nodes | 0.8996 V | 0.8997 V |

## Reset edges on the loop's stored nodes

With the core symmetric, making every mirror pair of extracted couplings equal no longer moves
the parasitic row, but removing the couplings between signal nets took it at ss on the 58 fF
baseline from 4.8% to 1.8% (the schematic core reads 1.3%). Most of that came from the couplings
of ms and mr. When CR and CS were first moved above the loop's switches, ms saw 0.48 fF of rst
against 0.28 fF on mr, and the row read 8.8%; removing only the ms-to-rst coupling swung it to
-4.9%. A difference in reset coupling leaves ms and mr apart when rst falls, the loop then holds
the summing nodes' mean off VCM to match, and the 363 fF of extra line carries that error into
Cint every clock. The columns of ms and mr now swap from one side to the other, which brought
rst and rstb on them to 0.78/0.76 and 0.59/0.59 fF.

Two clock couplings in the CMFB moved the outputs' common mode in the same way: c1b beside vbref
(3.4 fF against 1.4 fF of c1) and c2b beside cmfb (2.5 fF against 1.1 fF of c2). With the
clocks on the outer tracks of their channels the row at ss improved by about 0.7%.

## The loop's kick switch and the fast corner

With the reset and CMFB clocks balanced, the row at ff still read 4.0%, and the pair's reversed
sign read 0.27%, so most of it was a constant error of the summing nodes' mean. A probe copy of
signoff's ff deck (extracted core, Cp = 121 fF) showed the mean 0.56 mV above VCM 230 ns after
rst falls and 0.85 mV at the end of the eighth phi2, against 0.19 and 0.35 mV at tt. The loop
returns ms - mr to its value in reset (-0.54 mV at ff, which is the loop amplifier's own offset,
stored), so the mean is set by the charge that the release and the read leave on ms against mr.
Single couplings changed in the same deck, ff, 0 fF baseline:

| Change to the extraction | Mean after release | parasitic |
|---|---|---|
| None | 0.564 mV | 4.02% |
| rst on ms (0.777 fF) set to that on mr (0.756 fF) | 0.350 mV | 3.26% |
| icm on ms (1.87 fF) set to that on mr (1.67 fF) | 0.567 mV | 3.64% |
| Both | 0.352 mV | 2.87% |
| kx on ms (1.91 fF) set to that on mr (0.51 fF) | 0.564 mV | 4.01% |
| ms to mr (9.1 fF) removed | 0.552 mV | 3.97% |

The kick switch sits on the axis as one device, with kx on its source side and icm on its
drain side, and it was drawn the same way round in both switch rows. ms, on the lowest track
of CR's channel, also ran right above the kx and icm tracks that end the pfet switches' channel.
Two changes took these differences out:

- The pfet switches' channel ends in an extra vdd track (attempt 10). ms and mr then see kx at
  0.53/0.50 fF and icm at 1.65/1.67 fF.
- The kick switch is drawn flipped in the nfet row (attempt 11), so each of its sides is beside
  ms in one row and beside mr in the other. rst on ms and mr went from 0.788/0.772 fF to
  equal within the listing's last digits.

A difference of 0.016 fF of rst is 1/10000 of the loop's stored-node capacitance, but rst swings
the full supply at the instant both nodes are let go, and the loop turns the resulting step of
ms against mr into about 10 mV per fF of summing-node mean at ff. Removing every other coupling of
ms and mr (all but those to the summing nodes and VCM) in attempt 10's extraction took the row
at ff only from 3.50% to 2.75%, so the rest of the ff figure lies elsewhere. The schematic core
reads 1.57% at ff in the same deck.

## Attempts

Figures are `change_pct` of the parasitic bench with the extracted core and the other blocks
from their schematics (`--samples 0`). Rows marked by hand are the ss decks that
`signoff sim signoff/readout.toml parasitic --corner ss,ff` wrote, rerun in ngspice with the
core's subcircuit replaced by the new extraction and signoff's `.spiceinit`; the unchanged deck
reproduces signoff's figure exactly.

| Attempt | Change | parasitic tt / ss / ff | parasitic_58 tt / ss / ff | Crossing ff, 0 / 58 fF | Crossing ss, 0 / 58 fF |
|---|---|---|---|---|---|
| 1 | First cut, bias devices split | 2.16 / - / - | 2.30 / - / - | - | - |
| 2 | Schematic finger widths | 2.32 / 3.80 / 2.44 | 2.84 / 4.83 / 2.84 | 3.18 / 3.85 | 3.46 / 4.24 |
| 3 | Nested and swapped track orders | - | ss 4.54 by hand | 3.00 / 3.63 | 3.24 / 3.98 |
| 4 | CR and CS above the loop's switches | ss 7.94 by hand | ss 8.78 by hand | - | - |
| 5 | ms and mr swap columns, CF as single squares | ss 3.52 by hand | ss 4.25 by hand | - | - |
| 6 | c2 and c2b off cmfb | ss 3.04 by hand | ss 3.64 by hand | - | - |
| 7 | c1 and c1b off vbref (kept) | 2.48 / 2.91 / 4.02 | 2.68 / 3.47 / 4.15 | 3.73 / 4.04 | 3.02 / 3.43 |
| 8 | icm trunk between rst and rstb | ss 2.96 by hand | ss 3.53 by hand | - | - |
| 9 | Loop's kick switch moved out of the switch rows | ff 9.05 by hand | ss 5.16 by hand | - | - |
| 10 | vdd track on top of the pfet loop switches' channel | 2.05 / 2.58 / 3.50 | 2.26 / 3.17 / 3.64 | - | - |
| 11 | As 10, kick switch flipped in the nfet row (kept) | 1.47 / 2.06 / 2.85 | 1.69 / 2.64 / 2.99 | 2.90 / 3.22 | 2.19 / 2.60 |

Attempts 8 and 9 were not kept. Attempt 9 removed the kick switch's 1.4 fF difference of kx on ms
and mr, but left icm 1.7 fF nearer ms than mr, which is worse. Between attempts 2 and 7 the row
improved at ss and got worse at ff, where the read with the pair's sign reversed
(`parasitic_negative`, 0.27%) showed that most of the 4% was a constant error of the summing
nodes' mean rather than a loss of gain. Its source was the kick switch, as described above.

Attempts 10 and 11 are `signoff sim signoff/readout.toml parasitic --corner tt,ss,ff --samples 0`
and `signoff sim signoff/crossing.toml parasitic --samples 0`, extracted core. With the pair's
sign reversed attempt 11 reads 1.49%, 2.54% and 0.09% at tt, ss and ff (attempt 7: 1.10%, 2.15%
and 0.27%), and the gain 96.1%, 94.0% and 97.2%. The ff crossing on the 58 fF baseline (3.22%) is
the one figure above 3%.
