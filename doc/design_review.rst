Design review of the readout channel
====================================

The channel plan was reviewed before design work began, by reading and hand calculation.
A second review of the plan later added two cases (R2-1 and R2-2). Measurements of the first
whole circuit added R3-1 and R3-2, and the offset cancellation that answers R3-1 changed the
architecture, so it was reviewed in turn before it was built, by simulation of the proposed
reset clock (R4-1 to R4-5). Each finding that holds is listed here with the case that fails
without its fix, and the run that covers it. Rows marked *pending* name a part that is not
built yet; they stand in ``signoff/pending``. The first drawn core's layout offset, found by the
model's mismatch bench, is described in ``doc/notes/layout-line-clock-coupling.md``. Measurements
of the drawn core with the parasitic deck added R5-1 to R5-3
(``doc/notes/layout-floating-node-coupling.md``). A review of the drawn core inside the finished
channel added the R6 cases.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - 5 fF on 0 fF, RX parasitic 121 to 484 fF, dummy 121 fF. Half the pair's charge is common
       mode and nothing holds the summing nodes' mean, so each phi1 the unequal lines carry
       away a differential share. The output at 484 fF falls to about 45% of its value at 121 fF.
     - serious
     - Input common-mode loop (``rdo_icmfb``) holds the mean of the summing nodes at VCM while
       integrating, parked in the reset clock.
     - ``parasitic`` row; project row ``parasitic_58`` (5 fF on 58 fF); ``cm_stability``;
       ``classify`` at 58 fF.
   * - DR-02
     - TX return launched by phi2's fall races the opening of the summing-node switch. On the
       58 fF baseline the race leaves about -4 fF of offset of one sign in both reads, so every
       2 fF pair reads equal.
     - serious
     - TX lines and injection plates step at phi2's rising edge and return at phi1's rising
       edge, when the lines are back on VCM (step latch in ``rdo_txdrive``, which the plates follow
       through the TX pins).
     - ``classify`` at 58 fF on every corner; ``classify.sp`` prints ``offset_ff`` (half sum of
       both reads, in fF) on both baselines.
   * - DR-03
     - A threshold fixed for N = 8 is 8/N fF at the input: at N = 1 a 2 fF pair reads equal, at
       N = 15 a 0.6 fF pair reads ridge.
     - serious
     - ``nint`` selects the ladder taps VCM +- N * VDD / 300 through two one-hot muxes.
     - project row ``classify_nint`` (2 fF at N = 4 and 15, typical corner).
   * - DR-04
     - At the cap-high corner Cint is 171 fF, so the ratiometric threshold is 1.14 fF and a
       2 fF pair reads right only while the offset stays under 0.86 fF.
     - serious
     - Offset budget of 0.25 fF sigma; the model takes the threshold as Cint / 150 fF.
     - ``classify.sp`` prints ``threshold_ff`` and ``margin_ff`` at every corner (the slow
       corner is the cap-high one); ``mismatch_yield``.
   * - DR-05
     - The lvt pair's gate-source voltage is about 0.6 V with body effect at ss, -20 C, which
       leaves under 0.1 V for the tail at VCM = 0.81 V.
     - minor
     - Low overdrive in the pair, a wide tail device.
     - ``classify`` and ``loop`` at ss.
   * - DR-06
     - Gain error accumulates over 8 clocks (about 11/A); beta must include Cgs; the load must
       include (1 - beta) * Cint.
     - minor
     - Open-loop gain of at least 1000 designed; GBW of at least 27 MHz.
     - ``parasitic``, project row ``integrator_gain`` and ``classify``. The 5.0 to 5.4% first
       measured came from the comparators' input filter, not the OTA's gain (R4-2). On the
       extracted core the gain read 81 to 82% until R5-1 to R5-3.
   * - DR-07
     - A two-flop synchroniser on the falling edge for ``start`` adds up to 1 us and breaks 11 us.
     - minor
     - One rising-edge flop, then the falling-edge state register: valid 10.25 to 10.75 us after
       start.
     - ``read_time`` (start placed just after a rising edge, the worst phase).
   * - DR-08
     - Mode changes in the sequencer: ``nint`` lowered mid-read, ``test_en`` changed mid-read,
       ``start`` held through reset, reset released near a falling edge, start while busy.
     - minor
     - ``nint``, ``test_en`` and ``inj`` registered at the start edge; the start detector resets
       to "seen high"; synchronised reset release; start while busy ignored.
     - logic bench mode-change cases (``logic_bench``) and ``logic_reset``.
   * - DR-09
     - Phases gated by the sequencer would give the CMFB one refresh a read, from 0 V.
     - minor
     - Free-running phases from power-up; the read starts at 4 us.
     - ``classify``; ``bias_startup``.
   * - DR-10
     - Injection capacitors on the summing nodes would lose their charge in phi1. With the
       RX-side capacitor open, ``inj`` = 01 reads equal and 11 reads valley-first.
     - minor
     - Injection capacitors on the ``rx`` and ``rxd`` pins, outside the input switches; the
       self-test compares all four codes.
     - project row ``inject_classify`` on transistors; ``selftest_open_path`` in the logic bench.
   * - DR-11
     - Smaller budget corrections: offset charge ((C_rx + C_d) / 2) * Vos, 2.9 sigma for 99 of
       100 samples, TX row loads of about 3 uA, CI time, a VCM buffer when tiled.
     - minor
     - Carried in the plan's budgets.
     - ``supply_current``; ``mismatch_yield``; CI run time in the README.
   * - R2-1
     - ``rdo_inject`` with its two ladder taps swapped steps the wrong way, and no transistor
       bench uses injection, so a broken production test would pass every row.
     - serious
     - Whole-channel transistor runs in test mode, no finger, ``inj`` = 00, 01, 10 and 11, held
       to their expected codes at every corner.
     - project row ``inject_classify`` at every corner; planted fault
       ``tests/faults/inject_taps_swapped.patch`` (taps swapped) must fail it.
   * - R2-2
     - ICMFB mismatch holds the summing nodes' mean off VCM. On the 58 fF baseline the lines
       differ by 116 fF, so each mV adds about 0.07 fF of offset; a 5 mV sigma takes the yield
       margin from 3.4 to 2.0 sigma. At 0 fF the term vanishes.
     - serious
     - ICMFB offset budgeted at 2 mV sigma or less. The mismatch run takes each sample's core
       offset on the 58 fF baseline as well as at 0 fF.
     - project row ``icmfb_offset`` (sigma of the summing nodes' mean less VCM over 30
       mismatch samples, at most 2 mV), met once the loop auto-zeroes (R3-1); project row
       ``offset_58`` and ``mismatch_yield``, both from the ``model_mismatch`` bench.
   * - R3-1
     - Offset under mismatch: the classify deck at ss with mismatch, pair at zero difference,
       gave 0.61 fF sigma on the 58 fF baseline and 0.28 fF on 0 fF, against the 0.86 fF
       margin of a 2 fF pair. The OTA's offset sat on the summing nodes, so every phi2 the
       lines took (C_rx + C_d) / 2 times it, and the input common-mode loop's 4.1 mV held the
       lines off VCM.
     - serious
     - Offset cancellation in the reset clock. Each OTA gate sits behind a 300 fF storage
       capacitor and is switched to the opposite output while the summing nodes are switched
       to VCM. The input common-mode loop senses the summing nodes through coupling capacitors
       and is closed on itself in reset, with a matched reference node on VCM.
     - project rows ``offset_0`` and ``offset_58`` (one read at zero difference, 20 mismatch
       samples at ss, at most 0.25 fF sigma); ``icmfb_offset``; ``classify`` at 58 fF.
   * - R3-2
     - The loop bench built a copy of the core from its leaves and set its DC point with
       inductors on inner nets, so once the core is drawn ``dm_stability`` and
       ``cm_stability`` would still judge the schematic.
     - serious
     - ``loop.sp`` drives the ``rdo_integrator`` cell through its ports only: real phases until
       the loops settle, then each configuration held and stepped with charge through kit
       capacitors, and the margin taken from the ringing's decrement as a second-order
       estimate. In the hold configuration (p1) a VCM step reaches the input common-mode loop
       through its reference capacitors, so that loop is stepped there too (R6-3).
     - ``dm_stability`` in the reset and integrating configurations, ``cm_stability`` in those
       and the hold; the loop measurement's own tests.
   * - R4-1
     - The input common-mode loop's new unity-gain reset: its two-stage amplifier with the
       integrating design's 100 fF Miller capacitor and 400 fF on its output had -7 to +1 deg
       of phase margin at every corner and crossing, and the channel oscillated through reset.
     - serious
     - 530 fF of extra Miller capacitance switched in on rst only, and a 10 uA second stage.
     - ``cm_stability`` (the loop bench's reset step of the common-mode loop); the offset rows.
   * - R4-2
     - The parasitic row at tt read 7.5% with the storage capacitors in, since they divide the
       OTA's gain by 0.755. Measured further, the larger causes were the comparators' input
       filter drawing current through the end of phi2 and the output CMFB still settling
       from power-up, which pumped VCM through the held summing nodes.
     - serious
     - Comparator inputs track through a switch open in phi2 (40 kOhm, 32 ns); CMFB refresh
       capacitors at eight times its sense capacitors.
     - ``parasitic``, ``parasitic_58`` at every corner; project row ``parasitic_mismatch``.
   * - R4-3
     - With the oscillation of R4-1 the stored offset took the oscillation's phase: -3.5 fF
       or +4.0 fF on the 58 fF baseline depending on the start time, and different in the two
       reads of one pair, so a ridge could read as the opposite class.
     - serious
     - As R4-1: with the reset loop stable the residual offset is the same in both reads.
     - ``classify`` at 58 fF on every corner; the offset rows.
   * - R4-4
     - The loop bench parked the common-mode loop in reset, so CI would not have seen R4-1.
     - minor
     - The port bench steps VCM in reset and reads the loop's output; a loop that does not
       follow VCM leaves the common-mode figure out, which fails its row.
     - ``cm_stability``; the loop measurement's test of a parked loop.
   * - R4-5
     - At ss the summing nodes' mean was still 2 mV off VCM at the first phi2 after reset.
     - minor
     - Faster integrating loop (tail 5 uA, 200 fF return capacitors) and the CMFB start-up fix
       of R4-2.
     - ``parasitic`` at ss; the crossing runs (``doc/crossings.md``).
   * - R5-1
     - On the drawn core the summing nodes followed the output by 1/110 and their mean sat 1 to
       2 mV off VCM, because 2.3 to 2.9 fF from each output reached the opposite OTA gate along
       the auto-zero switches' risers, 2.1 fF from the loop's output reached its sense node, and
       reset's edges reached the loop's two stored nodes and VCM unequally. Each phi2 the
       lines keep C_line times that error, and the 363 fF between RX and the dummy line made the
       parasitic change 14 to 15% with the difference on pixel B.
     - serious
     - Auto-zero and reset switches in rows of their own, floating gates on the lowest tracks
       and kept a track away from outputs and the CMFB's nodes; each auto-zero switch has an
       always-off dummy to the other output, and ms and mr carry the same four devices, so
       what one stored node picks up its partner picks up too; VCM is a quiet net.
     - ``parasitic``, ``parasitic_58`` and project rows ``parasitic_negative`` and
       ``parasitic_mismatch`` on the extracted core.
   * - R5-2
     - The ladder's 221 kOhm left VCM at 55 kOhm: the reset-time load and each clock's line
       charge moved it by 1 to 3 mV after reset, and the stored references followed it only in
       part.
     - serious
     - Ladder string at a quarter of the resistance (33 uA); VCM at 14 kOhm.
     - ``parasitic_negative`` at ss (4.9% before, 4.1% after, in the same deck on an earlier
       drawing of the core); ``supply_current``.
   * - R5-3
     - About 13 to 15 fF of drawn wiring beside each Cint put the thresholds 13% off.
     - minor
     - Cint drawn at 8.0 um (133 fF), so that with its wiring it makes the 150 fF the ladder
       assumes; the schematic alone reads 13% high.
     - project row ``integrator_gain`` on the extracted core.
   * - R6-1
     - Extracted core, ff transistors at 1.98 V and 85 C with res and cap high, 5 fF pair, RX
       line 121 to 484 fF: the parasitic row reads 5.03% on the 0 fF baseline and 5.50% on
       58 fF, and ss at 1.62 V and 85 C with res and cap high reads 4.73% on 58 fF. CI's ff
       corner has res and cap low (4.20% and 4.46%), and the crossings had been run on the
       schematic, so neither saw it. The signal itself changes 1.9%. The rest is the read's
       offset, because the RX summing node ends each phi2 about 0.9 mV from the level the line
       is reset to, and the extra 363 fF of line carries that into the integrator every clock.
     - serious
     - The core is drawn as two mirror halves about its centre line, with explicit rows,
       tracks and trunks in place of the channel router (``doc/notes/layout-symmetric-core.md``).
       Every device keeps the schematic's finger width, because halving a bias device's fingers
       to centre it moved vbref by 15 mV and pulled the outputs' common mode to 0.57 V. The
       input common-mode loop's sense and reference nodes swap trunk columns from side to side
       and its kick switch is flipped in one row, so both see reset's edges alike. The crossing
       now reads 2.90% and 3.22%, ss at 1.62 V and 85 C 2.19% and 2.60%, and the new least
       margin, ff at 1.62 V and 85 C, 3.41% and 3.56%. The project's 3% margin is still missed
       at those two ff crossings and on 58 fF at fs, 1.62 V and -20 C (3.17%), pending.
     - Project rows ``parasitic``, ``parasitic_58`` and their 3% margins
       ``parasitic_margin`` and ``parasitic_58_margin`` of ``signoff/crossing.toml`` at the
       four crossings with least margin, on the extracted core, and the same margins at tt, ss and ff in the
       channel; every crossing on the extracted core in ``doc/crossings.md``.
   * - R6-2
     - Classify deck on the extracted core, 2 fF on 0 fF, nint = 1, no mismatch: at ss read 1
       gives +9.45 mV and read 2 -21.4 mV against a 10.8 mV threshold, so the pair reads equal
       (margin -0.14 fF). One read's offset fits a + bN with a = -8.1 mV and b = -1.3 mV a clock
       at tt (-5.2 and -0.9 at ss), and referred to the input it grows as 1/N. The schematic
       core reads no offset at any N.
     - serious
     - The step and the slope came from the drawing, not the schematic: the CMFB's node and
       clocks reached the two outputs unequally just as the auto-zero switches opened, and the
       gates kept the difference (``doc/notes/core-reset-release-step.md``). On the symmetric
       core one read's offset is +0.45 mV at N = 1, 2 and 8 at tt, and a 2 fF pair at nint = 1
       reads right with 0.72 fF of margin at tt and 0.49 fF at ss. The phase generator is
       unchanged. The datasheet states the model's yield against ``nint``.
     - Project rows ``classify_nint_short`` (2 fF at nint = 1 and 2, tt and ss) and
       ``offset_systematic`` (one read's offset at zero difference within 0.05 fF on both
       baselines at every corner).
   * - R6-3
     - ``cm_stability`` left out phi1, which an earlier measurement had found to be the input
       common-mode loop's worst configuration (44.7 deg at ff under a heavier comparator load,
       ``doc/notes/comparator-kickback.md``). R3-2 said no port reaches that loop, but a VCM
       step reaches it through its reference capacitors.
     - minor
     - The loop bench releases reset into phi1 at the end of its run and steps VCM by 3 mV
       there. The loop's output is read as for a step into the lines, and ``cm_stability``
       takes the worst of all three configurations. On the extracted core the hold reads
       70.7, 68.1 and 69.1 deg at tt, ss and ff (``signoff sim signoff/readout.toml loop``).
     - ``cm_stability``; the loop measurement's tests of the hold step (either sign, slow and
       fast VCM steps, and a loop that does not move).
   * - R6-4
     - ``integrator:spec:core_parasitic`` stood in ``signoff/pending`` with a ``tool:`` reason.
       The core bench held the channel's bias, ladder, phase generator and TX drivers, which
       have no layout, and signoff holds a row to the schematic while any cell of its bench is
       undrawn, by design. The row therefore never judged the drawn core.
     - minor
     - ``benches/core.sp`` holds only ``rdo_integrator``. Its bias currents, VCM, phases and TX
       steps come from sources with the levels, output impedances and edges measured in the
       channel, and the comparators' input networks load its outputs
       (``doc/notes/core-bench-sources.md``).
     - ``core_parasitic`` on the extracted core at tt, ss and ff (``signoff/integrator.toml``):
       1.91, 1.92 and 1.86% at tt, ss and ff on the symmetric core, against the channel's 1.47,
       2.06 and 2.85% (3.26, 3.90 and 2.47% on the earlier drawing).
   * - R6-5
     - The production self-test never switched the TX drivers. In test mode ``tx_en`` was low, so
       both TX outputs sat at rest, and the injection plates took their timing from the TX
       driver's latch, before its XOR and output stages. With the pull-up of ``tx_a`` open the
       self-test still read 00, 10, 01, 00 and passed, while in use on the 58 fF baseline every
       pair read valley-first.
     - serious for a production test
     - The TX drivers step in test mode as in a read, and each injection plate is timed from its
       own TX pin through a sense inverter (plate A follows ``tx_a``, plate B ``tx_b`` inverted),
       so a TX output stuck at rest leaves its plate still and one stepping the wrong way steps
       its plate the wrong way. The lines' capacitance is unchanged; each TX pin carries 1.6 fF
       more gate and the 30 fF wire estimate (``doc/notes/selftest-tx-path.md``).
     - Logic bench ``selftest_tx_faults`` (each TX output stuck at rest or inverted, on the 0 and
       58 fF baselines, fails the self-test). Block rows ``tx_plate_a_read1`` to
       ``tx_plate_still`` (``benches/txtest.sp``, every corner) measure each plate's step through
       the real phase generator, TX driver and ladder, and the planted fault ``tx_pullup_open``
       fails ``tx_plate_a_read1``. ``inject_classify`` runs the four patterns on the whole
       channel at every corner.
   * - R6-6
     - Documents gave +-1 fF thresholds at every corner, read 1's parasitic change as the worst,
       and margin for mismatch.
     - minor
     - README, datasheet and row texts name the typical MIM and read 1's polarity.
     - None. No row measures read 2.
