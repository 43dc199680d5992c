# Differential capacitive readout channel (SKY130)

This is a transistor-level readout channel for a capacitive fingerprint sensor, on SKY130 at
1.8 V. It reads one RX column and decides, for the pixels of two adjacent TX rows (A above B),
whether row A couples more (ridge-first, code 10), less (valley-first, 01) or about the same
(equal, 00). It resolves a 2 fF difference on any baseline from 0 to 58 fF.

The two TX rows are stepped by VDD in opposite directions while the RX line sits at the virtual
ground of a fully differential switched-capacitor integrator, so the pair's common coupling and the
line's parasitic cancel and only VDD * (C_A - C_B) is integrated. After 8 clocks two StrongARM
comparators test the output against ratiometric ladder thresholds at +-1 fF. Each pair is read
twice with the TX polarity reversed; the two reads must agree for a ridge or valley code, which
keeps the integrator's own offset from ever flipping a class.

```
          tx_a  tx_b                                    +-------------+
  rdo_txdrive --+----+-- finger (C_A, C_B) --+ rx       | rdo_ladder  |--- vcm, +-Vth taps, injection levels
                                             |          +-------------+
  rdo_inject ---------------------------- rx, rxd            |
                                             v               v
  rdo_bias --> rdo_integrator (inswitch, OTA, CMFB, ICMFB, 2 x 150 fF) --> outp/outn
                       ^                                            |
  clk --> rdo_phasegen (p1, p2, c1, c2, rst, cmpclk)                +--> rdo_comparator H, L --> qh, ql
                       ^                                                          |
               rdo_sequencer (SystemVerilog, ngspice d_cosim) <-------------------+
                       |
                  code, code1, code2, valid, busy, err
```

## Results

RESULTS_TABLE

## Use

Both commands install what they need (Debian and PyPI packages) on a fresh machine. The kit
(`PDK_ROOT` with sky130A), ngspice, xschem, Icarus Verilog and `signoff` come with the machine
image; a missing one stops the build with a message that names it.

```
make demo     # a double read of the six pixel pairs at the typical corner
make test     # the project's tests, then signoff run on every configuration in signoff/
```

`make demo` prints, for each pair (`base_ff`, `delta_ff`), the `code`, both raw reads (`read1`,
`read2`), both reads' differential outputs (`vd1_mv`, `vd2_mv`) and the offset in fF.

## signoff

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). CI
runs `signoff run` whole on each configuration in `signoff/`. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints: the rows not met yet with their best figures, and the parts
of the specification not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one block a file, with symbols |
| `spice/` | `rdo_integrator` (the core) and `rdo_channel` (the top level, with estimated wire loads) |
| `rtl/` | `rdo_sequencer.sv`, run in ngspice's d_cosim through Icarus |
| `benches/` | ngspice decks for the signoff rows |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | The project's own tests; `tests/cases/` holds their inputs |
| `doc/` | Design review table and design notes |
