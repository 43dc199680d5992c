# Integrator core, drawn as two mirror halves about a vertical axis

# Device sizes, as in the schematic (um). A transistor is drawn in that many fingers of W / fingers;
# a capacitor in units x units squares of W / units.
set sizes {
  sw.MHOLDn   {nfet_01v8_lvt 1    0.15 1}
  sw.MHOLDp   {pfet_01v8_lvt 2    0.35 1}
  sw.MINTn    {nfet_01v8_lvt 1    0.15 1}
  sw.MINTp    {pfet_01v8_lvt 2    0.35 1}
  ota.MPB     {pfet_01v8_lvt 32   2    4}
  ota.MPFA    {pfet_01v8_lvt 40   2    6}
  ota.MPFB    {pfet_01v8_lvt 40   2    6}
  ota.MPCA    {pfet_01v8_lvt 8    1    2}
  ota.MPCB    {pfet_01v8_lvt 8    1    2}
  ota.MINA    {nfet_01v8_lvt 20   0.5  4}
  ota.MINB    {nfet_01v8_lvt 20   0.5  4}
  ota.MTAIL   {nfet_01v8     32   2    4}
  ota.MNCA    {nfet_01v8     8    1    1}
  ota.MNCB    {nfet_01v8     8    1    1}
  ota.MNSA    {nfet_01v8     8    2    1}
  ota.MNSB    {nfet_01v8     8    2    1}
  ota.MNFA    {nfet_01v8     16   2    2}
  ota.MNFB    {nfet_01v8     16   2    2}
  ota.MPNB    {pfet_01v8_lvt 8    2    1}
  ota.MNB     {nfet_01v8     8    2    1}
  ota.MPCN    {pfet_01v8_lvt 8    2    1}
  ota.MNCN    {nfet_01v8     0.5  1.5  1}
  ota.MNCP    {nfet_01v8     8    2    1}
  ota.MPCP    {pfet_01v8_lvt 1    3    1}
  cmfb.CC     {cap_mim_m3_1  3.4  3.4  1}
  cmfb.CS     {cap_mim_m3_1  10   10   2}
  cmfb.Mn     {nfet_01v8_lvt 0.42 0.15 1}
  cmfb.Mp     {pfet_01v8_lvt 0.42 0.35 1}
  icm.MPB     {pfet_01v8_lvt 32   4    4}
  icm.MPT     {pfet_01v8_lvt 32   4    4}
  icm.MSA     {pfet_01v8_lvt 4    2    1}
  icm.MSB     {pfet_01v8_lvt 4    2    1}
  icm.MRA     {pfet_01v8_lvt 4    2    1}
  icm.MRB     {pfet_01v8_lvt 4    2    1}
  icm.MMA     {nfet_01v8     2    4    1}
  icm.MMB     {nfet_01v8     2    4    1}
  icm.MDRV    {nfet_01v8     4    1    1}
  icm.MPL     {pfet_01v8_lvt 64   4    8}
  icm.CC      {cap_mim_m3_1  7    7    1}
  icm.MPKn    {nfet_01v8_lvt 0.42 0.15 1}
  icm.MPKp    {pfet_01v8_lvt 0.42 0.35 1}
  icm.CF      {cap_mim_m3_1  10   10   1}
  icm.CCX     {cap_mim_m3_1  16   16   1}
  icm.CS      {cap_mim_m3_1  7    7    1}
  icm.CR      {cap_mim_m3_1  7    7    1}
  icm.MZn     {nfet_01v8_lvt 0.42 0.15 1}
  icm.MZp     {pfet_01v8_lvt 0.42 0.35 1}
  top.CINT    {cap_mim_m3_1  8.0  8.0  2}
  top.CAZ     {cap_mim_m3_1  12.1 12.1 2}
  top.Mn      {nfet_01v8_lvt 1    0.15 1}
  top.Mp      {pfet_01v8_lvt 1    0.35 1}
}

# Devices: size, then drain gate source body, or top and bottom plate
set devices {
  rx_HOLDn   sw.MHOLDn  {rx p1 vcm vss}
  rx_HOLDp   sw.MHOLDp  {rx p1b vcm vdd}
  rx_INTn    sw.MINTn   {rx p2 sump vss}
  rx_INTp    sw.MINTp   {rx p2b sump vdd}
  rxd_HOLDn  sw.MHOLDn  {rxd p1 vcm vss}
  rxd_HOLDp  sw.MHOLDp  {rxd p1b vcm vdd}
  rxd_INTn   sw.MINTn   {rxd p2 sumn vss}
  rxd_INTp   sw.MINTp   {rxd p2b sumn vdd}

  ota_MPB    ota.MPB    {ibo ibo vdd vdd}
  ota_MPFA   ota.MPFA   {fa ibo vdd vdd}
  ota_MPFB   ota.MPFB   {fb ibo vdd vdd}
  ota_MPCA   ota.MPCA   {outn vcp fa vdd}
  ota_MPCB   ota.MPCB   {outp vcp fb vdd}
  ota_MINA   ota.MINA   {fa gp ota_tail vss}
  ota_MINB   ota.MINB   {fb gn ota_tail vss}
  ota_MTAIL  ota.MTAIL  {ota_tail vbref vss vss}
  ota_MNCA   ota.MNCA   {outn vcn sa vss}
  ota_MNCB   ota.MNCB   {outp vcn sb vss}
  ota_MNSA   ota.MNSA   {sa cmfb vss vss}
  ota_MNFA   ota.MNFA   {sa vbref vss vss}
  ota_MNSB   ota.MNSB   {sb cmfb vss vss}
  ota_MNFB   ota.MNFB   {sb vbref vss vss}
  ota_MPNB   ota.MPNB   {vbref ibo vdd vdd}
  ota_MNB    ota.MNB    {vbref vbref vss vss}
  ota_MPCN   ota.MPCN   {vcn ibo vdd vdd}
  ota_MNCN   ota.MNCN   {vcn vcn vss vss}
  ota_MNCP   ota.MNCP   {vcp vbref vss vss}
  ota_MPCP   ota.MPCP   {vcp vcp vdd vdd}

  cmfb_CCP   cmfb.CC    {cmfb outp}
  cmfb_CCN   cmfb.CC    {cmfb outn}
  cmfb_CSP   cmfb.CS    {tp bp}
  cmfb_CSN   cmfb.CS    {tn bn}
  cmfb_M1An  cmfb.Mn    {bp c1 vcm vss}
  cmfb_M1Ap  cmfb.Mp    {bp c1b vcm vdd}
  cmfb_M1Bn  cmfb.Mn    {tp c1 vbref vss}
  cmfb_M1Bp  cmfb.Mp    {tp c1b vbref vdd}
  cmfb_M1Cn  cmfb.Mn    {bn c1 vcm vss}
  cmfb_M1Cp  cmfb.Mp    {bn c1b vcm vdd}
  cmfb_M1Dn  cmfb.Mn    {tn c1 vbref vss}
  cmfb_M1Dp  cmfb.Mp    {tn c1b vbref vdd}
  cmfb_M2An  cmfb.Mn    {bp c2 outp vss}
  cmfb_M2Ap  cmfb.Mp    {bp c2b outp vdd}
  cmfb_M2Bn  cmfb.Mn    {tp c2 cmfb vss}
  cmfb_M2Bp  cmfb.Mp    {tp c2b cmfb vdd}
  cmfb_M2Cn  cmfb.Mn    {bn c2 outn vss}
  cmfb_M2Cp  cmfb.Mp    {bn c2b outn vdd}
  cmfb_M2Dn  cmfb.Mn    {tn c2 cmfb vss}
  cmfb_M2Dp  cmfb.Mp    {tn c2b cmfb vdd}

  icm_MPB    icm.MPB    {ibi ibi vdd vdd}
  icm_MPT    icm.MPT    {icm_tail ibi vdd vdd}
  icm_MSA    icm.MSA    {x1 ms icm_tail icm_tail}
  icm_MSB    icm.MSB    {x1 ms icm_tail icm_tail}
  icm_MRA    icm.MRA    {x2 mr icm_tail icm_tail}
  icm_MRB    icm.MRB    {x2 mr icm_tail icm_tail}
  icm_MMA    icm.MMA    {x1 x1 vss vss}
  icm_MMB    icm.MMB    {x2 x1 vss vss}
  icm_MDRV   icm.MDRV   {icm x2 vss vss}
  icm_MPL    icm.MPL    {icm ibi vdd vdd}
  icm_CC     icm.CC     {x2 icm}
  icm_MPKn   icm.MPKn   {icm rst kx vss}
  icm_MPKp   icm.MPKp   {icm rstb kx vdd}
  icm_CFP    icm.CF     {sump icm}
  icm_CFN    icm.CF     {sumn icm}
  icm_CCX    icm.CCX    {x2 kx}
  icm_CS1    icm.CS     {ms sump}
  icm_CS2    icm.CS     {ms sumn}
  icm_CR1    icm.CR     {mr vcm}
  icm_CR2    icm.CR     {mr vcm}
  icm_MZSn   icm.MZn    {ms rst icm vss}
  icm_MZSp   icm.MZp    {ms rstb icm vdd}
  icm_MZRn   icm.MZn    {mr rst vcm vss}
  icm_MZRp   icm.MZp    {mr rstb vcm vdd}
  icm_MZXn   icm.MZn    {mr vss icm vss}
  icm_MZXp   icm.MZp    {mr vdd icm vdd}
  icm_MZYn   icm.MZn    {ms vss vcm vss}
  icm_MZYp   icm.MZp    {ms vdd vcm vdd}

  CINTP      top.CINT   {sump outn}
  CINTN      top.CINT   {sumn outp}
  CAZP       top.CAZ    {gp sump}
  CAZN       top.CAZ    {gn sumn}
  MHPN       top.Mn     {sump rst vcm vss}
  MHPP       top.Mp     {sump rstb vcm vdd}
  MHNN       top.Mn     {sumn rst vcm vss}
  MHNP       top.Mp     {sumn rstb vcm vdd}
  MZPN       top.Mn     {gp rst outn vss}
  MZPP       top.Mp     {gp rstb outn vdd}
  MZNN       top.Mn     {gn rst outp vss}
  MZNP       top.Mp     {gn rstb outp vdd}
  MZDPN      top.Mn     {gp vss outp vss}
  MZDPP      top.Mp     {gp vdd outp vdd}
  MZDNN      top.Mn     {gn vss outn vss}
  MZDNP      top.Mp     {gn vdd outn vdd}
}

set table $devices
set devices [dict create]
foreach {name key nets} $table {dict set devices $name [list $key $nets]}

# Outline and pitches (um)
set width 49.5
set axis [expr {$width / 2}]
set margin 0.5
set gap_mos 1.4
set gap_cap 1.65
set track 0.4
set track_pitch 0.7
set trunk 0.4
set trunk_pitch 0.8
set cap_clear 1.5

# The left half carries the P side of the integrator: RX, sump, gp, outn (Cint joins sump to
# outn), the folding node fa, and the CMFB's N half, which samples outn.
set partner {rx rxd sump sumn gp gn outn outp fa fb sa sb bn bp tn tp}
set mirror [dict create]
foreach {a b} $partner {dict set mirror $a $b; dict set mirror $b $a}
proc other {net} {
  expr {[dict exists $::mirror $net] ? [dict get $::mirror $net] : $net}
}

# Rows, bottom to top: name, kind, gap at the axis, items from left to right. Item i and item
# n - 1 - i are a mirror pair of the same size; the right one is drawn flipped. An odd row has its
# middle item centred on the axis. A transistor item is DEVICE:FINGERS, a capacitor item one unit,
# and a dummy takes its device's size with every terminal on its body.
set rows {
  cf    cap 1.65 {icm_CFP icm_CFN}
  ccx   cap 0    {icm_CCX}
  cc    cap 0    {icm_CC}
  lload mos 1.4  {icm_MPL:4 icm_MPL:4}
  lbias mos 1.4  {icm_MPT:2 icm_MPB:2 icm_MPB:2 icm_MPT:2}
  lpair mos 1.4  {icm_MMA:1 icm_MSA:1 icm_MSB:1 icm_MDRV:1 icm_MRB:1 icm_MRA:1 icm_MMB:1}
  lswn  mos 1.4  {icm_MZYn:1 icm_MZSn:1 icm_MPKn:1 icm_MZRn:1 icm_MZXn:1}
  lswp  mos 1.4  {icm_MZYp:1 icm_MZSp:1 icm_MPKp:1 icm_MZRp:1 icm_MZXp:1}
  cr    cap 1.65 {icm_CR1 icm_CR2}
  cs    cap 1.65 {icm_CS1 icm_CS2}
  cint1 cap 1.65 {CINTP CINTN CINTP CINTN}
  cint2 cap 1.65 {CINTN CINTP CINTN CINTP}
  insw  mos 1.4  {rx_HOLDn:1 rx_HOLDp:1 rx_INTp:1 rx_INTn:1 rxd_INTn:1 rxd_INTp:1 rxd_HOLDp:1 rxd_HOLDn:1}
  hold  mos 1.4  {MHPN:1 MHPP:1 MHNP:1 MHNN:1}
  az    mos 1.4  {MZPN:1 MZPP:1 MZDPN:1 MZDPP:1 MZDNP:1 MZDNN:1 MZNP:1 MZNN:1}
  caz1  cap 1.65 {CAZP CAZN CAZP CAZN}
  caz2  cap 1.65 {CAZN CAZP CAZN CAZP}
  in1   mos 1.4  {dummy:ota_MINA:1 ota_MINA:1 ota_MINB:1 ota_MINA:1 ota_MINB:1 dummy:ota_MINB:1}
  in2   mos 1.4  {dummy:ota_MINA:1 ota_MINB:1 ota_MINA:1 ota_MINB:1 ota_MINA:1 dummy:ota_MINB:1}
  tail  mos 1.4  {ota_MTAIL:2 ota_MNB:1 ota_MTAIL:2}
  vcn   mos 1.4  {ota_MNCN:1}
  sink  mos 1.4  {ota_MNSA:1 ota_MNFA:2 ota_MNCA:1 ota_MNCP:1 ota_MNCB:1 ota_MNFB:2 ota_MNSB:1}
  pcas  mos 1.4  {ota_MPCA:2 ota_MPCN:1 ota_MPCB:2}
  fold  mos 1.4  {ota_MPFA:6 ota_MPCP:1 ota_MPFB:6}
  pbias mos 1.4  {ota_MPB:2 ota_MPNB:1 ota_MPB:2}
  csw1  mos 1.4  {cmfb_M1Cn:1 cmfb_M1Cp:1 cmfb_M1Dn:1 cmfb_M1Dp:1 cmfb_M1Bp:1 cmfb_M1Bn:1 cmfb_M1Ap:1 cmfb_M1An:1}
  csw2  mos 1.4  {cmfb_M2Cn:1 cmfb_M2Cp:1 cmfb_M2Dn:1 cmfb_M2Dp:1 cmfb_M2Bp:1 cmfb_M2Bn:1 cmfb_M2Ap:1 cmfb_M2An:1}
  cs1   cap 1.65 {cmfb_CSN cmfb_CSP cmfb_CSN cmfb_CSP}
  cs2   cap 1.65 {cmfb_CSP cmfb_CSN cmfb_CSP cmfb_CSN}
  cc2   cap 1.65 {cmfb_CCN cmfb_CCP}
}

# Rows whose middle item is drawn flipped. The loop's kick switch has kx on one side and icm on
# the other, and flipping it in the nfet row puts each side beside ms in one row and beside mr in
# the other. Unflipped, ms saw 0.016 fF more of rst than mr, which cost 0.6% of the parasitic row
# at ff.
set flip_middle {lswn}

# Capacitor rows that keep a channel of their own above a transistor row. CR's plates would
# otherwise cross the loop's switch channel, where ms and mr share a track as mirror images.
set own_channel {cr}

# Channels: the tracks of each channel from the bottom up, one net per track, or a mirror pair
# sharing a track when neither crosses the axis (each then reaches only the trunks on its own
# side). A transistor row's channel is above it; a capacitor row sends its plates down into the
# channel below it, which it shares with a transistor row there. Names are those of the rows
# they serve. A net written NET+ is an extra track of NET between its trunks, with no pins, to
# keep two other tracks apart.
# Where both nets of a pair cross the axis they cannot share a track, so their order is nested
# (sump and sumn between outn and outp, or between gp and gn) or swapped from one channel to the
# next (fa and fb beside the tail, ms and mr under CR and CS), to give each the same neighbours.
# Clocks take the outer tracks of the CMFB channels, away from cmfb and vbref, and vcm the
# lowest: with a clock beside them, 1.4 to 1.9 fF more of c1b than c1 on vbref and of c2b than
# c2 on cmfb moved the outputs' common mode and cost about 0.7% of the parasitic row at ss.
# The pfet loop switches' channel ends in a vdd track under CR's channel. Without it ms, on the
# lowest track there, saw 1.4 fF of kx and 0.2 fF of icm more than mr did, which held the
# summing nodes' mean off VCM and cost about 0.5% of the parasitic row at ff.
set channels {
  cf    {{icm} {sump sumn}}
  ccx   {{kx} {x2}}
  cc    {{x2} {icm}}
  lload {{ibi} {icm} {vdd}}
  lbias {{ibi} {vdd} {icm_tail}}
  lpair {{icm} {x2} {x1} {vss} {ms mr} {icm_tail}}
  lswn  {{ms mr} {vcm} {vss} {rst} {icm} {kx}}
  lswp  {{ms mr} {vcm} {vdd} {rstb} {icm} {kx} {vdd+}}
  cr    {{ms} {mr} {vcm}}
  cs    {{mr} {ms} {sump sumn}}
  cint1 {{vss+} {outn} {sump} {sumn} {outp} {vss+}}
  cint2 {{outn} {sump} {sumn} {outp}}
  insw  {{rx rxd} {sump sumn} {vcm} {vdd} {vss} {p1} {p1b} {p2} {p2b}}
  hold  {{rst} {rstb} {vss} {vdd} {vcm} {sump sumn}}
  az    {{rst} {rstb} {vss} {outn} {vdd} {outp} {vss+} {gp} {sump} {sumn} {gn} {vss+}}
  caz2  {{gp} {sump} {sumn} {gn}}
  in1   {{gp} {gn} {vss} {ota_tail} {fa} {fb}}
  in2   {{gn} {gp} {vss} {ota_tail} {fb} {fa}}
  tail  {{vss} {vbref} {ota_tail}}
  vcn   {{vss} {vcn}}
  sink  {{vss} {vbref} {vcp} {cmfb} {vcn} {sa sb} {outn outp}}
  pcas  {{vdd} {vcp} {vcn} {ibo} {fa fb} {outn outp}}
  fold  {{vdd} {ibo} {vcp} {fa fb}}
  pbias {{vdd} {ibo} {vbref}}
  csw1  {{vcm} {vss} {c1} {c1b} {vdd} {vbref} {bn bp} {tn tp}}
  csw2  {{c2} {c2b} {vdd} {vss} {cmfb} {outn outp} {vss+} {bn} {tn} {tp} {bp}}
  cs2   {{bn} {tn} {tp} {bp}}
  cc2   {{outn outp} {cmfb}}
}

# Trunks on metal4, at column k of the left edge ($margin + 0.2 + k * trunk_pitch) or on the
# axis. A pair is the left net's trunk, mirrored for its partner; both puts a shared net's trunk
# at column k on each side; left and right put it on one side only; a trunk may be bounded by two
# channels. The loop's sense node ms and reference node mr swap columns 4 and 6 from one side to
# the other, with the sump trunk between them, so each sees sump, sumn, rst, rstb and icm alike:
# 0.2 fF more of rst on ms than on mr doubled the parasitic row at ss. The sump trunk steps to
# column 4 in the channel under Cint to pass Caz.
set trunks {
  vss      {both 0}
  outn     {pair 1}
  vdd      {both 2}
  vcm      {both 3}
  ms       {{left 4} {right 6}}
  mr       {{right 4} {left 6}}
  sump     {{pair 5 cf cint1} {pair 4 cint1 caz2}}
  gp       {pair 5}
  icm_tail {both 8}
  icm      {both 10}
  rst      {both 11}
  rstb     {both 12}
  x2       {both 13}
  kx       {both 14}
  ibi      {axis}
  fa       {pair 9}
  vbref    {both 10}
  vcn      {both 11}
  vcp      {both 12}
  ibo      {both 13}
  ota_tail {axis}
  cmfb     {axis}
  bn       {pair 6}
  tn       {pair 7}
}

# Separation. Clock edges coupled unequally into the summing nodes read as signal, so no clock
# track runs beside a quiet net, and clock trunks keep $shield from one. The floating gates and
# the loop's stored nodes keep apart from the swinging nets in the same way, because a fF from an
# output onto one of them is a second feedback path.
set quiet {sump sumn gp gn outp outn ms mr rx rxd vcm}
set noisy {p1 p1b p2 p2b rst rstb c1 c1b c2 c2b}
set floating {gp gn ms mr}
set swinging {outp outn icm kx bp bn tp tn cmfb vbref fa fb ota_tail x2}
set shield 3.0
proc apart {a b one other} {
  expr {([lsearch $a $one] >= 0 && [lsearch $b $other] >= 0) ||
        ([lsearch $b $one] >= 0 && [lsearch $a $other] >= 0)}
}
proc clash {one other} {
  expr {[apart $::quiet $::noisy $one $other] || [apart $::floating $::swinging $one $other]}
}

set root [pwd]
set out [file join $root build layout rdo_integrator.gds]
set scratch [file join $root build layout cells]
file delete -force $out
file delete -force $scratch
file mkdir $scratch
cd $scratch
load rdo_integrator

proc on_grid {v} {expr {round($v / 0.005) * 0.005}}
proc in_um {v} {format %.3fum [on_grid $v]}
proc draw {layer x0 y0 x1 y1} {
  box values [in_um $x0] [in_um $y0] [in_um $x1] [in_um $y1]
  paint $layer
}

# Vias go in last, so that no metal painted later can cover a cut
set vias {}
proc add_via {type x y} {
  set half [dict get {via1 0.13 via2 0.14 via3 0.16} $type]
  lappend ::vias [list $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Shapes of a generated cell, read back from its file: {layer {x0 y0 x1 y1} ...} in um
proc read_shapes {def} {
  writeall force $def
  set file [open $def.mag]
  set text [read $file]
  close $file
  set layer ""
  set found {}
  foreach line [split $text \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1] && $layer ne "checkpaint"} {
      dict lappend found $layer [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
    }
  }
  return $found
}

proc extent {rects} {
  set b [lindex $rects 0]
  foreach r $rects {
    set b [list [expr {min([lindex $b 0], [lindex $r 0])}] [expr {min([lindex $b 1], [lindex $r 1])}] \
               [expr {max([lindex $b 2], [lindex $r 2])}] [expr {max([lindex $b 3], [lindex $r 3])}]]
  }
  return $b
}

# Generate one item away from the drawing: {name shapes bbox}
set count 0
set cache [dict create]
proc make_item {model params} {
  incr ::count
  set name I$::count
  select clear
  box values [in_um [expr {$::count * 50}]] -1000um [in_um [expr {$::count * 50}]] -1000um
  if {$model eq "cap_mim_m3_1"} {
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
  } else {
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params guard 1 viagt 100 botc 0
  }
  set def [instance list celldef $name]
  if {![dict exists $::cache $def]} {dict set ::cache $def [read_shapes $def]}
  set found [dict get $::cache $def]
  set all {}
  dict for {layer rects} $found {lappend all {*}$rects}
  return [list $name $found [extent $all]]
}

proc item_of {token} {
  global sizes devices
  set parts [split $token :]
  set dummy [expr {[lindex $parts 0] eq "dummy"}]
  if {$dummy} {set parts [lrange $parts 1 end]}
  lassign $parts device fingers
  if {![dict exists $devices $device]} {error "rows: no device $device"}
  lassign [dict get $devices $device] key nets
  lassign [dict get $sizes $key] model w l split
  if {$model eq "cap_mim_m3_1"} {
    return [list cap $device $dummy $model [list w [on_grid [expr {$w / $split}]] l [on_grid [expr {$l / $split}]]] 1 $nets]
  }
  if {$fingers eq ""} {set fingers $split}
  if {$dummy} {set nets [lrepeat 4 [lindex $nets 3]]}
  return [list mos $device $dummy $model [list w [on_grid [expr {double($w) / $split}]] l $l nf $fingers] $fingers $nets]
}

# Every finger and unit placed once
set placed [dict create]
foreach {row kind gap items} $rows {
  foreach token $items {
    lassign [item_of $token] kind device dummy model params fingers
    if {!$dummy} {dict incr placed $device $fingers}
  }
}
dict for {device entry} $devices {
  lassign $entry key
  lassign [dict get $sizes $key] model w l split
  set want [expr {$model eq "cap_mim_m3_1" ? $split * $split : $split}]
  set have [expr {[dict exists $placed $device] ? [dict get $placed $device] : 0}]
  if {$have != $want} {error "rows: $device has $have of $want fingers or units"}
}

# Pins and straps of an item in its own frame (lower left of its cell at 0 0): {net x y layer}.
# Transistor: metal1 gate bar, metal2 straps on sources (bottom) and drains (top), via1 pins on
# the gate bar and the guard ring. Capacitor: the two plates' metal4 contacts.
proc local_pins {found bbox nets} {
  lassign $bbox bx0 by0
  set dx [expr {-$bx0}]
  set dy [expr {-$by0}]
  set pins {}
  set straps {}
  if {[dict exists $found mimcap]} {
    lassign $nets top bottom
    lassign [extent [dict get $found mimcapcontact]] cx0 cy0 cx1 cy1
    lassign [extent [dict get $found via3]] vx0 vy0 vx1 vy1
    lappend pins [list $top [expr {($cx0 + $cx1) / 2 + $dx}] [expr {$cy0 + 0.1 + $dy}] metal4]
    lappend pins [list $bottom [expr {($vx0 + $vx1) / 2 + $dx}] [expr {$vy0 + $dy}] metal4]
    return [list $pins $straps]
  }
  lassign $nets drain gate source body
  set contacts [expr {[dict exists $found ndiffc] ? "ndiffc" : "pdiffc"}]
  set ring [expr {[dict exists $found psubdiffcont] ? "psubdiffcont" : "nsubdiffcont"}]
  set strips [lsort -real -index 0 [dict get $found $contacts]]
  set xs {}
  foreach strip $strips {lappend xs [expr {([lindex $strip 0] + [lindex $strip 2]) / 2 + $dx}]}
  set ys0 [expr {[lindex $strips 0 1] - 0.06 + $dy}]
  set ys1 [expr {[lindex $strips 0 3] + 0.06 + $dy}]
  lassign [extent [dict get $found polycont]] gx0 gy0 gx1 gy1
  set gy0 [expr {$gy0 - 0.03 + $dy}]
  set gy1 [expr {$gy1 + 0.03 + $dy}]
  set gx1 [expr {$gx1 + 0.06 + $dx}]
  set top [lindex [lsort -real -index 3 [dict get $found $ring]] end]
  set ry0 [expr {[lindex $top 1] - 0.03 + $dy}]
  set xg [expr {[lindex $xs 0] - 0.45}]
  set xb [expr {[lindex $xs end] + 0.45}]

  foreach {layer x0 y0 x1 y1} [list \
      metal1 [expr {$xg - 0.13}] $gy0 $gx1 $gy1 \
      metal1 [expr {$xg - 0.13}] $gy0 [expr {$xg + 0.13}] [expr {$gy0 + 0.36}] \
      metal1 [expr {$xb - 0.13}] $ry0 [expr {$xb + 0.13}] [expr {$ry0 + 0.36}] \
      metal2 [expr {$xg - 0.13}] $gy0 [expr {$xg + 0.13}] [expr {$gy0 + 0.36}] \
      metal2 [expr {$xb - 0.13}] $ry0 [expr {$xb + 0.13}] [expr {$ry0 + 0.36}]] {
    lappend straps [list $layer $x0 $y0 $x1 $y1]
  }
  lappend pins [list $gate $xg [expr {$gy0 + 0.18}] via1] [list $body $xb [expr {$ry0 + 0.18}] via1]

  set sources {}
  set drains {}
  set index 0
  foreach strip_x $xs {
    if {$index % 2 == 0} {
      lappend sources $strip_x
      set y0 $ys0
    } else {
      lappend drains $strip_x
      set y0 [expr {$ys1 - 0.36}]
    }
    lappend straps [list metal1 [expr {$strip_x - 0.13}] $y0 [expr {$strip_x + 0.13}] [expr {$y0 + 0.36}]]
    lappend straps [list metal2 [expr {$strip_x - 0.13}] $y0 [expr {$strip_x + 0.13}] [expr {$y0 + 0.36}]]
    lappend straps [list via1 [expr {$strip_x - 0.13}] [expr {$y0 + 0.05}] [expr {$strip_x + 0.13}] [expr {$y0 + 0.31}]]
    incr index
  }
  lappend straps [list metal2 [expr {[lindex $sources 0] - 0.13}] $ys0 [expr {[lindex $sources end] + 0.13}] [expr {$ys0 + 0.36}]]
  lappend straps [list metal2 [expr {[lindex $drains 0] - 0.13}] [expr {$ys1 - 0.36}] [expr {[lindex $drains end] + 0.13}] $ys1]
  lappend pins [list $source [lindex $sources 0] $ys0 metal2] [list $drain [lindex $drains 0] [expr {$ys1 - 0.36}] metal2]
  return [list $pins $straps]
}

# Placement in x. Each item: {name found bbox nets x flip}
set placement [dict create]
foreach {row kind gap tokens} $rows {
  set made {}
  foreach token $tokens {
    lassign [item_of $token] kind device dummy model params fingers nets
    lassign [make_item $model $params] name found bbox
    lappend made [list $name $found $bbox $nets [expr {[lindex $bbox 2] - [lindex $bbox 0]}] $token]
  }
  set n [llength $made]
  set xs [lrepeat $n 0]
  set half [expr {$n / 2}]
  if {$n % 2} {
    set w [lindex $made $half 4]
    lset xs $half [expr {$axis - $w / 2}]
    set edge [expr {$axis - $w / 2 - $gap_mos}]
    if {$kind eq "cap"} {set edge [expr {$axis - $w / 2 - $gap_cap}]}
  } else {
    set edge [expr {$axis - $gap / 2}]
  }
  set spacing [expr {$kind eq "cap" ? $gap_cap : $gap_mos}]
  for {set i [expr {$half - 1}]} {$i >= 0} {incr i -1} {
    set j [expr {$n - 1 - $i}]
    set w [lindex $made $i 4]
    if {abs($w - [lindex $made $j 4]) > 0.001} {error "rows: $row items [lindex $made $i 5] and [lindex $made $j 5] differ in size"}
    lset xs $i [on_grid [expr {$edge - $w}]]
    lset xs $j [on_grid [expr {2 * $axis - $edge}]]
    set edge [expr {$edge - $w - $spacing}]
  }
  if {[lindex $xs 0] < $margin} {error "rows: $row is [expr {2 * ($axis - [lindex $xs 0])}] um wide"}
  set items {}
  for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $made $i] name found bbox nets w
    set flip [expr {$i >= $n - $half || ($n % 2 && $i == $half && $row in $flip_middle)}]
    lappend items [list $name $found $bbox $nets [lindex $xs $i] $flip]
  }
  dict set placement $row [list $kind $items]
}

# Pins of a placed item, with the row's base at 0: flipped items mirror their frame
proc placed_shapes {item} {
  lassign $item name found bbox nets x flip
  set w [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
  lassign [local_pins $found $bbox $nets] pins straps
  set out_pins {}
  foreach pin $pins {
    lassign $pin net px py layer
    lappend out_pins [list $net [expr {$flip ? $x + $w - $px : $x + $px}] $py $layer]
  }
  set out_straps {}
  foreach strap $straps {
    lassign $strap layer x0 y0 x1 y1
    if {$flip} {
      lappend out_straps [list $layer [expr {$x + $w - $x1}] $y0 [expr {$x + $w - $x0}] $y1]
    } else {
      lappend out_straps [list $layer [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1]
    }
  }
  return [list $out_pins $out_straps]
}

# Stack: rows with their channels. A transistor row's channel is above it; a capacitor row uses
# the channel below it, shared with a transistor row beneath.
set stack {}
set previous ""
set previous_row ""
foreach {row kind gap tokens} $rows {
  if {$kind eq "cap" && $previous eq "mos" && $row in $own_channel} {set previous ""}
  if {$kind eq "cap" && $previous ne "mos"} {lappend stack [list channel $row]}
  lappend stack [list $kind $row [expr {$kind eq "cap" && $previous eq "mos" ? $previous_row : $row}]]
  if {$kind eq "mos"} {lappend stack [list channel $row]}
  set previous $kind
  set previous_row $row
}

# Pins by channel
set channel_pins [dict create]
set channel_index [dict create]
set row_shapes [dict create]
set cap_blocks [dict create]
for {set i 0} {$i < [llength $stack]} {incr i} {
  lassign [lindex $stack $i] kind row served
  if {$kind eq "channel"} {
    dict set channel_index $row $i
    continue
  }
  lassign [dict get $placement $row] kind items
  set all {}
  set straps {}
  foreach item $items {
    lassign [placed_shapes $item] pins item_straps
    lappend all {*}$pins
    lappend straps {*}$item_straps
    if {$kind eq "cap"} {
      lassign $item name found bbox nets x flip
      lassign [extent [dict get $found metal4]] mx0 my0 mx1 my1
      set w [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
      set a [expr {$mx0 - [lindex $bbox 0]}]
      set b [expr {$mx1 - [lindex $bbox 0]}]
      if {$flip} {lassign [list [expr {$w - $b}] [expr {$w - $a}]] a b}
      dict lappend cap_blocks $row [list [expr {$x + $a}] [expr {$x + $b}]]
    }
  }
  if {$kind eq "cap"} {
    foreach pin $all {
      set px [lindex $pin 1]
      dict lappend cap_blocks channel:$served [list [expr {$px - $trunk / 2}] [expr {$px + $trunk / 2}] [lindex $pin 0]]
    }
  }
  dict set row_shapes $i [list $all $straps $served]
  dict lappend channel_pins $served {*}$all
}

# Slots of each channel's nets
set slot_of [dict create]
set extra [dict create]
dict for {c slots} $channels {
  if {![dict exists $channel_index $c]} {error "channels: no channel $c"}
  set s 0
  foreach group $slots {
    foreach net $group {
      if {[string index $net end] eq "+"} {
        dict lappend extra $c [list [string range $net 0 end-1] $s]
      } else {
        if {[dict exists $slot_of $c $net]} {error "channels: $net twice in $c"}
        dict set slot_of $c $net $s
      }
    }
    incr s
  }
}
dict for {c pins} $channel_pins {
  foreach pin $pins {
    set net [lindex $pin 0]
    if {![dict exists $slot_of $c $net]} {error "channels: $c has no track for $net"}
  }
}

# Trunk x positions, and the channels each net spans
set span [dict create]
dict for {c entries} $slot_of {
  set i [dict get $channel_index $c]
  dict for {net s} $entries {
    if {![dict exists $span $net]} {dict set span $net [list $i $i]}
    lassign [dict get $span $net] lo hi
    dict set span $net [list [expr {min($lo, $i)}] [expr {max($hi, $i)}]]
  }
}
proc column {k} {expr {$::margin + $::trunk / 2 + $k * $::trunk_pitch}}
set trunk_x [dict create]
set trunk_span [dict create]
proc add_trunk {net x from to} {
  dict lappend ::trunk_x $net $x
  if {$from ne ""} {
    dict set ::trunk_span "$net $x" [list [dict get $::channel_index $from] [dict get $::channel_index $to]]
  }
}
dict for {net specs} $trunks {
  if {[llength [lindex $specs 0]] == 1} {set specs [list $specs]}
  foreach spec $specs {
    lassign $spec how k from to
    if {$how ne "axis"} {
      set x [column $k]
      set mirrored [expr {$width - $x}]
    }
    switch $how {
      both {add_trunk $net $x $from $to; add_trunk $net $mirrored $from $to}
      pair {add_trunk $net $x $from $to; add_trunk [other $net] $mirrored $from $to}
      left {add_trunk $net $x $from $to}
      right {add_trunk $net $mirrored $from $to}
      axis {add_trunk $net $axis $from $to}
    }
  }
}
proc trunk_range {net x} {
  if {[dict exists $::trunk_span "$net $x"]} {return [dict get $::trunk_span "$net $x"]}
  return [dict get $::span $net]
}
proc reaches {net x i} {
  lassign [trunk_range $net $x] lo hi
  expr {$i >= $lo && $i <= $hi}
}
dict for {net range} $span {
  lassign $range lo hi
  if {$lo != $hi && ![dict exists $trunk_x $net]} {error "trunks: $net spans channels $lo to $hi without a trunk"}
  if {$lo == $hi && [dict exists $trunk_x $net]} {dict unset trunk_x $net}
}

# Track extents: a net's pins in the channel and its trunks
set tracks [dict create]
dict for {c entries} $slot_of {
  set i [dict get $channel_index $c]
  set ranges [dict create]
  foreach pin [expr {[dict exists $channel_pins $c] ? [dict get $channel_pins $c] : {}}] {
    lassign $pin net px
    dict lappend ranges $net $px
  }
  set shared [dict create]
  dict for {net s} $entries {dict incr shared $s}
  dict for {net s} $entries {
    set xs [expr {[dict exists $ranges $net] ? [dict get $ranges $net] : {}}]
    if {[dict exists $trunk_x $net]} {
      foreach x [dict get $trunk_x $net] {
        if {[dict get $shared $s] > 1 && [llength $xs] && ([lindex $xs 0] - $axis) * ($x - $axis) < 0} continue
        if {![reaches $net $x $i]} continue
        lappend xs $x
      }
    }
    if {![llength $xs]} {error "channels: $net in $c has neither pins nor trunk"}
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$b - $a < 1.4} {set b [expr {$a + 1.4}]}
    dict lappend tracks $c [list $net $s $a $b 1]
  }
  if {[dict exists $extra $c]} {
    foreach entry [dict get $extra $c] {
      lassign $entry net s
      set xs {}
      foreach x [dict get $trunk_x $net] {if {[reaches $net $x $i]} {lappend xs $x}}
      dict lappend tracks $c [list $net $s [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0]
    }
  }
}

# Checks: tracks of one slot apart, clashing nets not in neighbouring slots where they overlap
dict for {c list} $tracks {
  foreach one $list {
    lassign $one net s a b
    foreach two $list {
      lassign $two onet os oa ob
      if {$one eq $two || $ob <= $a || $oa >= $b} {
        if {$one ne $two && $os == $s && ($ob > $a - 0.3 && $oa < $b + 0.3)} {error "channels: $net and $onet meet in $c"}
        continue
      }
      if {$os == $s} {error "channels: $net and $onet overlap in $c"}
      if {abs($os - $s) == 1 && [clash $net $onet]} {error "channels: $net beside $onet in $c"}
    }
  }
}

# Heights of the stack
set y $margin
set base {}
for {set i 0} {$i < [llength $stack]} {incr i} {
  lassign [lindex $stack $i] kind row
  if {$kind eq "channel"} {
    set below [expr {$i > 0 ? [lindex $stack $i-1 0] : ""}]
    set above [expr {$i + 1 < [llength $stack] ? [lindex $stack $i+1 0] : ""}]
    set y [expr {$y + ($below eq "cap" ? $cap_clear : $margin)}]
    lappend base $y
    set n 1
    if {[dict exists $channels $row]} {set n [llength [dict get $channels $row]]}
    set y [expr {$y + $n * $track_pitch - ($track_pitch - $track) + ($above eq "cap" ? $cap_clear : $margin)}]
  } else {
    lappend base $y
    set height 0
    foreach item [lindex [dict get $placement $row] 1] {
      lassign [lindex $item 2] x0 y0 x1 y1
      set height [expr {max($height, $y1 - $y0)}]
    }
    set y [expr {$y + $height + $margin}]
  }
}
proc track_y {c s} {
  return [expr {[lindex $::base [dict get $::channel_index $c]] + $s * $::track_pitch}]
}
proc net_y {c net} {track_y $c [dict get $::slot_of $c $net]}

# Trunk checks: capacitor rows and their channels block, trunks keep a pitch, clashing nets more
set trunk_list {}
dict for {net xs} $trunk_x {
  foreach x $xs {
    lassign [trunk_range $net $x] lo hi
    set c_lo [lindex $stack $lo 1]
    set c_hi [lindex $stack $hi 1]
    set y0 [net_y $c_lo $net]
    set y1 [expr {[net_y $c_hi $net] + $track}]
    foreach entry [dict get $tracks $c_hi] {
      lassign $entry other s
      if {$other eq $net} {set y1 [expr {max($y1, [track_y $c_hi $s] + $track)}]}
    }
    lappend trunk_list [list $net $x $y0 $y1 $lo $hi]
  }
}
foreach one $trunk_list {
  lassign $one net x y0 y1 lo hi
  for {set i $lo} {$i <= $hi} {incr i} {
    lassign [lindex $stack $i] kind row served
    set key [expr {$kind eq "channel" ? "channel:$row" : $row}]
    if {$kind ne "mos" && [dict exists $cap_blocks $key]} {
      foreach range [dict get $cap_blocks $key] {
        if {$kind eq "channel" && $y1 <= [net_y $row [lindex $range 2]]} continue
        if {$x + $trunk / 2 + 0.3 > [lindex $range 0] && $x - $trunk / 2 - 0.3 < [lindex $range 1]} {
          error "trunks: $net at [format %.2f $x] meets a capacitor in $row"
        }
      }
    }
  }
  foreach two $trunk_list {
    lassign $two onet ox oy0 oy1
    if {$one eq $two || $oy1 <= $y0 || $oy0 >= $y1} continue
    if {$net eq $onet && $x == $ox} continue
    set need [expr {[clash $net $onet] ? $shield : $trunk_pitch - 0.01}]
    if {abs($x - $ox) < $need} {error "trunks: $net at [format %.2f $x] beside $onet at [format %.2f $ox]"}
  }
}

# Draw: devices, straps, pins, tracks, trunks
for {set i 0} {$i < [llength $stack]} {incr i} {
  lassign [lindex $stack $i] kind row
  if {$kind eq "channel"} continue
  set y0 [lindex $base $i]
  foreach item [lindex [dict get $placement $row] 1] {
    lassign $item name found bbox nets x flip
    select cell $name
    if {$flip} {sideways}
    select cell $name
    move to [in_um $x] [in_um $y0]
  }
  lassign [dict get $row_shapes $i] all straps served
  foreach strap $straps {
    lassign $strap layer a b c d
    if {$layer eq "via1"} {
      lappend vias [list via1 $a [expr {$b + $y0}] $c [expr {$d + $y0}]]
    } else {
      draw $layer $a [expr {$b + $y0}] $c [expr {$d + $y0}]
    }
  }
  foreach pin $all {
    lassign $pin net px py layer
    set ty [net_y $served $net]
    if {$kind eq "mos"} {
      if {$layer eq "via1"} {add_via via1 $px [expr {$py + $y0}]}
      draw metal2 [expr {$px - 0.13}] [expr {$py + $y0}] [expr {$px + 0.13}] [expr {$ty + $track}]
      draw metal2 [expr {$px - 0.14}] [expr {$ty + $track / 2 - 0.185}] [expr {$px + 0.14}] [expr {$ty + $track / 2 + 0.185}]
      add_via via2 $px [expr {$ty + $track / 2}]
    } else {
      draw metal4 [expr {$px - $trunk / 2}] $ty [expr {$px + $trunk / 2}] [expr {$py + $y0}]
      add_via via3 $px [expr {$ty + $track / 2}]
    }
  }
}
dict for {c list} $tracks {
  foreach entry $list {
    lassign $entry net s a b
    set ty [track_y $c $s]
    draw metal3 $a $ty $b [expr {$ty + $track}]
    if {[dict exists $trunk_x $net]} {
      foreach x [dict get $trunk_x $net] {
        if {$x > $a && $x < $b && [reaches $net $x [dict get $channel_index $c]]} {add_via via3 $x [expr {$ty + $track / 2}]}
      }
    }
  }
}
foreach entry $trunk_list {
  lassign $entry net x y0 y1
  draw metal4 [expr {$x - $trunk / 2}] $y0 [expr {$x + $trunk / 2}] $y1
}
foreach entry $vias {
  lassign $entry type x0 y0 x1 y1
  draw $type $x0 $y0 $x1 $y1
}

# Ports, labelled on their lowest track
foreach port {rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss} {
  set c [lindex $stack [lindex [dict get $span $port] 0] 1]
  foreach entry [dict get $tracks $c] {
    lassign $entry net s a b
    if {$net eq $port} break
  }
  set ty [track_y $c $s]
  box values [in_um $a] [in_um $ty] [in_um [expr {$a + 0.6}]] [in_um [expr {$ty + $track}]]
  label $port c metal3
}

select top cell
set bbox [box values]
puts "rdo_integrator: [format %.2f [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}]] x [format %.2f [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]] um"
if {[info exists env(DRC)]} {
  drc style drc(full)
  drc check
  drc catchup
  puts "rdo_integrator: [drc list count total] DRC errors"
}
gds write $out
quit -noprompt
