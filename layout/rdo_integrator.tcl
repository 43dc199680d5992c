# Integrator core: kit generator devices in rows, routed through channels between them.
# Transistor rows send their terminals up on metal2 and capacitor rows send their plates down on
# metal4, so a channel of metal3 tracks can serve the row below and the row above at once.
# Nets that reach more than one channel get a metal4 trunk.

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
  icm.CF      {cap_mim_m3_1  10   10   2}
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

# Floorplan, bottom to top. Each band fills rows of at most $fill um, a group never split; a
# transistor item is DEVICE:FINGERS, a capacitor item one unit, and a dummy takes its device's
# size with every terminal on its body (capacitors: on vss).
set fill 45.0
set fill_cap 37.0
set floorplan {
  {cap {CAZP CAZN CAZN CAZP}}
  {cap {CAZN CAZP CAZP CAZN}}
  {mos {dummy:ota_MINA:1 ota_MINA:1 ota_MINB:1 ota_MINB:1 ota_MINA:1 dummy:ota_MINA:1}}
  {mos {dummy:ota_MINA:1 ota_MINB:1 ota_MINA:1 ota_MINA:1 ota_MINB:1 dummy:ota_MINA:1}}
  {mos {ota_MNSA:1 ota_MNFA:2 ota_MNCA:1 ota_MNCB:1 ota_MNFB:2 ota_MNSB:1}}
  {mos {ota_MTAIL:4 ota_MNB:1 ota_MNCP:1 ota_MNCN:1} {ota_MPCA:1 ota_MPCB:1 ota_MPCB:1 ota_MPCA:1}}
  {mos {ota_MPFA:3 ota_MPFB:3 ota_MPFB:3 ota_MPFA:3}}
  {mos {ota_MPB:4 ota_MPNB:1 ota_MPCN:1 ota_MPCP:1}}
  {mos {MZPN:1 MZPP:1 MZDPN:1 MZDPP:1} {MZNN:1 MZNP:1 MZDNN:1 MZDNP:1}}
  {mos {MHPN:1 MHPP:1 MHNN:1 MHNP:1}}
  {mos {rx_HOLDn:1 rx_HOLDp:1 rx_INTp:1 rx_INTn:1} {rxd_HOLDn:1 rxd_HOLDp:1 rxd_INTp:1 rxd_INTn:1}}
  {cap {CINTP CINTN CINTN CINTP}}
  {cap {CINTN CINTP CINTP CINTN}}
  {mos {cmfb_M1An:1 cmfb_M1Ap:1 cmfb_M2An:1 cmfb_M2Ap:1} {cmfb_M1Bn:1 cmfb_M1Bp:1 cmfb_M2Bn:1 cmfb_M2Bp:1}
       {cmfb_M1Cn:1 cmfb_M1Cp:1 cmfb_M2Cn:1 cmfb_M2Cp:1} {cmfb_M1Dn:1 cmfb_M1Dp:1 cmfb_M2Dn:1 cmfb_M2Dp:1}}
  {cap {cmfb_CSP cmfb_CSN cmfb_CSN cmfb_CSP}}
  {cap {cmfb_CSN cmfb_CSP cmfb_CSP cmfb_CSN}}
  {cap {cmfb_CCP cmfb_CCN}}
  {mos {icm_MPT:4 icm_MPL:4} {icm_MPL:4 icm_MPB:4}}
  {mos {icm_MSA:1 icm_MRA:1 icm_MRB:1 icm_MSB:1} {icm_MMA:1 icm_MMB:1 icm_MDRV:1}}
  {mos {icm_MZSn:1 icm_MZSp:1 icm_MZYn:1 icm_MZYp:1} {icm_MZRn:1 icm_MZRp:1 icm_MZXn:1 icm_MZXp:1}
       {icm_MPKn:1 icm_MPKp:1}}
  {cap {icm_CS1 icm_CR1} {icm_CR2 icm_CS2} {icm_CC}}
  {cap {icm_CFP icm_CFN icm_CFN icm_CFP}}
  {cap {icm_CFN icm_CFP icm_CFP icm_CFN}}
  {cap {icm_CCX}}
}

# Rules and pitches (um)
set width 50.0
set margin 0.5
set gap_mos 1.4
set gap_cap 1.65
set track 0.4
set track_pitch 0.7
set trunk 0.4
set trunk_pitch 0.8
set cap_clear 1.5

# Clock edges coupled unequally into the summing nodes read as signal, so clocks get no track
# beside a high-impedance net, and their trunks keep this far from one. VCM counts as one: the
# lines, the summing nodes and both loops' stored references take their reset level from it, and
# reset's edge beside it moved it by mV just as they were released.
set quiet {sump sumn gp gn outp outn ms mr rx rxd vcm}
set noisy {p1 p1b p2 p2b rst rstb c1 c1b c2 c2b}
set shield 3.0
# The OTA's gates and the input common-mode loop's sense and reference gates float after reset on
# a few hundred fF. A fF from an output or from the loop's output beside one of them is a second,
# wrong feedback path: the summing nodes then follow the output (a fF on the OTA's gate leaves
# 1/100 of the output on them) and the lines charge to that error each clock. So these nets keep
# apart as the clocks do.
set floating {gp gn ms mr}
set swinging {outp outn icm kx bp bn tp tn cmfb vbref fa fb ota_tail}
proc apart {a b one other} {
  expr {([lsearch $a $one] >= 0 && [lsearch $b $other] >= 0) ||
        ([lsearch $b $one] >= 0 && [lsearch $a $other] >= 0)}
}
# VCM moves by a mV as the lines settle on it in phi1; beside only one summing node, that would
# read as signal
set sums {sump sumn}
set reference {vcm}
proc clash {one other} {
  expr {[apart $::quiet $::noisy $one $other] || [apart $::floating $::swinging $one $other] ||
        [apart $::sums $::reference $one $other]}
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

# Generate one item at the origin: {name def shapes bbox}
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
  return [list $name $def $found [extent $all]]
}

# Items of the floorplan
proc item_of {token} {
  global sizes devices
  set parts [split $token :]
  set dummy [expr {[lindex $parts 0] eq "dummy"}]
  if {$dummy} {set parts [lrange $parts 1 end]}
  lassign $parts device fingers
  if {![dict exists $devices $device]} {error "floorplan: no device $device"}
  lassign [dict get $devices $device] key nets
  lassign [dict get $sizes $key] model w l split
  if {$model eq "cap_mim_m3_1"} {
    if {$dummy} {set nets {vss vss}}
    return [list cap $device $dummy $model [on_grid [expr {$w / $split}]] [on_grid [expr {$l / $split}]] 1 $nets]
  }
  if {$fingers eq ""} {set fingers $split}
  if {$dummy} {set nets [lrepeat 4 [lindex $nets 3]]}
  return [list mos $device $dummy $model [on_grid [expr {double($w) / $split}]] $l $fingers $nets]
}

# Every finger and unit placed once
set placed [dict create]
foreach band $floorplan {
  foreach group [lrange $band 1 end] {
    foreach token $group {
      lassign [item_of $token] kind device dummy model w l fingers
      if {!$dummy} {dict incr placed $device $fingers}
    }
  }
}
dict for {device entry} $devices {
  lassign $entry key
  lassign [dict get $sizes $key] model w l split
  set want [expr {$model eq "cap_mim_m3_1" ? $split * $split : $split}]
  set have [expr {[dict exists $placed $device] ? [dict get $placed $device] : 0}]
  if {$have != $want} {error "floorplan: $device has $have of $want fingers or units"}
}

# Rows: {kind items}, each item {name def shapes bbox nets x}
set rows {}
foreach band $floorplan {
  set kind [lindex $band 0]
  set gap [expr {$kind eq "cap" ? $gap_cap : $gap_mos}]
  set limit [expr {$kind eq "cap" ? $fill_cap : $fill}]
  set row {}
  set x $margin
  foreach group [lrange $band 1 end] {
    set made {}
    set length 0
    foreach token $group {
      lassign [item_of $token] kind device dummy model w l fingers nets
      if {$kind eq "cap"} {
        set params [list w $w l $l]
      } else {
        set params [list w $w l $l nf $fingers]
      }
      set item [make_item $model $params]
      lassign [lindex $item 3] x0 y0 x1 y1
      lappend made [concat $item [list $nets]]
      set length [expr {$length + ($x1 - $x0) + ($length > 0 ? $gap : 0)}]
    }
    if {[llength $row] && $x - $margin + $gap + $length > $limit} {
      lappend rows [list $kind $row]
      set row {}
      set x $margin
    } elseif {[llength $row]} {
      set x [expr {$x + $gap}]
    }
    foreach item $made {
      lassign [lindex $item 3] x0 y0 x1 y1
      lappend row [concat $item [list $x]]
      set x [expr {$x + ($x1 - $x0) + $gap}]
    }
    set x [expr {$x - $gap}]
    if {$x - $margin > $limit} {error "floorplan: a group is [expr {$x - $margin}] um long"}
  }
  lappend rows [list $kind $row]
}

# Pins of an item at its place, with the row's base at 0: {net x y layer}.
# Transistor: metal1 gate bar, metal2 straps on sources (bottom) and drains (top), metal2 risers
# up from gate, source, drain and the guard ring. Capacitor: metal4 stubs down from both plates.
set straps {}
proc item_pins {item} {
  lassign $item name def found bbox nets x
  lassign $bbox bx0 by0
  set dx [expr {$x - $bx0}]
  set dy [expr {-$by0}]
  set result {}
  if {[dict exists $found mimcap]} {
    lassign $nets top bottom
    lassign [extent [dict get $found mimcapcontact]] cx0 cy0 cx1 cy1
    lassign [extent [dict get $found via3]] vx0 vy0 vx1 vy1
    lappend result [list $top [expr {($cx0 + $cx1) / 2 + $dx}] [expr {$cy0 + 0.1 + $dy}] metal4]
    lappend result [list $bottom [expr {($vx0 + $vx1) / 2 + $dx}] [expr {$vy0 + $dy}] metal4]
    return $result
  }
  lassign $nets drain gate source body
  set contacts [expr {[dict exists $found ndiffc] ? "ndiffc" : "pdiffc"}]
  set ring [expr {[dict exists $found psubdiffcont] ? "psubdiffcont" : "nsubdiffcont"}]
  set strips [lsort -real -index 0 [dict get $found $contacts]]
  set xs {}
  foreach strip $strips {lappend xs [expr {([lindex $strip 0] + [lindex $strip 2]) / 2 + $dx}]}
  set ys0 [expr {[lindex $strips 0 1] - 0.06 + $dy}]
  set ys1 [expr {[lindex $strips 0 3] + 0.06 + $dy}]
  set gates [dict get $found polycont]
  lassign [extent $gates] gx0 gy0 gx1 gy1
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
    lappend ::straps [list $layer $x0 $y0 $x1 $y1]
  }
  lappend result [list $gate $xg [expr {$gy0 + 0.18}] via1] [list $body $xb [expr {$ry0 + 0.18}] via1]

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
    lappend ::straps [list metal1 [expr {$strip_x - 0.13}] $y0 [expr {$strip_x + 0.13}] [expr {$y0 + 0.36}]]
    lappend ::straps [list metal2 [expr {$strip_x - 0.13}] $y0 [expr {$strip_x + 0.13}] [expr {$y0 + 0.36}]]
    lappend ::straps [list via1 [expr {$strip_x - 0.13}] [expr {$y0 + 0.05}] [expr {$strip_x + 0.13}] [expr {$y0 + 0.31}]]
    incr index
  }
  lappend ::straps [list metal2 [expr {[lindex $sources 0] - 0.13}] $ys0 [expr {[lindex $sources end] + 0.13}] [expr {$ys0 + 0.36}]]
  lappend ::straps [list metal2 [expr {[lindex $drains 0] - 0.13}] [expr {$ys1 - 0.36}] [expr {[lindex $drains end] + 0.13}] $ys1]
  lappend result [list $source [lindex $sources 0] $ys0 metal2] [list $drain [lindex $drains 0] [expr {$ys1 - 0.36}] metal2]
  return $result
}

# Stack: rows with the channels between them. A transistor row's channel is above it; a capacitor
# row uses the channel below it, shared with a transistor row beneath.
set stack {}
set previous ""
foreach row $rows {
  lassign $row kind items
  if {$kind eq "cap" && $previous ne "mos"} {lappend stack [list channel]}
  lappend stack [list $kind $items]
  if {$kind eq "mos"} {lappend stack [list channel]}
  set previous $kind
}

# Pins by channel: {net x y layer} with y from the row's base; blocks for trunks by stack index
set channel_pins [dict create]
set blocked [dict create]
set row_pins [dict create]
for {set i 0} {$i < [llength $stack]} {incr i} {
  lassign [lindex $stack $i] kind items
  if {$kind eq "channel"} continue
  set straps {}
  set all {}
  foreach item $items {lappend all {*}[item_pins $item]}
  dict set row_pins $i [list $all $straps]
  set c [expr {$kind eq "mos" ? $i + 1 : $i - 1}]
  dict lappend channel_pins $c {*}$all
  if {$kind eq "cap"} {
    foreach item $items {
      lassign $item name def found bbox nets x
      lassign [extent [concat [dict get $found metal4]]] mx0 my0 mx1 my1
      set dx [expr {$x - [lindex $bbox 0]}]
      dict lappend blocked $i [list [expr {$mx0 + $dx - 0.4 - $trunk / 2}] [expr {$mx1 + $dx + 0.4 + $trunk / 2}]]
    }
    foreach pin $all {
      set px [lindex $pin 1]
      dict lappend blocked $c [list [expr {$px - 0.3 - $trunk}] [expr {$px + 0.3 + $trunk}]]
    }
  }
}

# Trunks: one slot per net across its channels, nearest the mean of its pins
set span [dict create]
set sum [dict create]
dict for {c list} $channel_pins {
  foreach pin $list {
    lassign $pin net px
    if {![dict exists $span $net]} {dict set span $net [list $c $c]}
    lassign [dict get $span $net] lo hi
    dict set span $net [list [expr {min($lo, $c)}] [expr {max($hi, $c)}]]
    dict lappend sum $net $px
  }
}
set trunks [dict create]
set slots {}
for {set x [expr {$margin + $trunk / 2}]} {$x <= $width - $margin - $trunk / 2} {set x [expr {$x + 0.05}]} {
  lappend slots [on_grid $x]
}
set taken {}
set order {}
dict for {net range} $span {lappend order [list $net {*}$range]}
foreach entry [lsort -integer -decreasing -index 2 [lsort -index 0 $order]] {
  set net [lindex $entry 0]
  lassign [dict get $span $net] lo hi
  if {$lo == $hi} continue
  set xs [dict get $sum $net]
  set want [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
  set best ""
  foreach slot $slots {
    set free 1
    for {set i $lo} {$i <= $hi && $free} {incr i} {
      if {[dict exists $blocked $i]} {
        foreach range [dict get $blocked $i] {
          if {$slot > [lindex $range 0] && $slot < [lindex $range 1]} {set free 0; break}
        }
      }
    }
    foreach other $taken {
      lassign $other ox olo ohi onet
      set apart [expr {[clash $net $onet] ? $shield : $trunk_pitch - 0.01}]
      if {abs($ox - $slot) < $apart && $olo <= $hi && $ohi >= $lo} {set free 0; break}
    }
    if {$free && ($best eq "" || abs($slot - $want) < abs($best - $want))} {set best $slot}
  }
  if {$best eq ""} {error "routing: no trunk slot for $net"}
  dict set trunks $net $best
  lappend taken [list $best $lo $hi $net]
}

# Tracks: left edge first, per channel
set tracks [dict create]
set heights [dict create]
dict for {c list} $channel_pins {
  set ranges [dict create]
  foreach pin $list {
    lassign $pin net px
    if {![dict exists $ranges $net]} {dict set ranges $net [list $px $px]}
    lassign [dict get $ranges $net] a b
    dict set ranges $net [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
  }
  dict for {net trunk_x} $trunks {
    if {[dict exists $ranges $net]} {
      lassign [dict get $ranges $net] a b
      dict set ranges $net [list [expr {min($a, $trunk_x)}] [expr {max($b, $trunk_x)}]]
    }
  }
  set order {}
  dict for {net range} $ranges {
    lassign $range a b
    if {$b - $a < 1.0} {set b [expr {$a + 1.0}]}
    lappend order [list $net [expr {$a - 0.2}] [expr {$b + 0.2}]]
  }
  # The RX and dummy lines float between phi1 and phi2, so a clock edge coupled into one of them
  # is integrated. They take the lowest slot, each with its own group's risers only. The floating
  # gates come next, so that their risers stay short beside the other terminal of their own
  # switch: a switch from an output onto a gate would otherwise couple the two along its risers.
  set sorted [lsort -real -index 1 $order]
  set first [lsearch -all -inline -regexp $sorted {^(rx|rxd) }]
  set second [lsearch -all -inline -regexp $sorted "^([join $::floating |]) "]
  set sorted [concat $first $second [lsearch -all -inline -not -regexp $sorted "^([join [concat rx rxd $::floating] |]) "]]
  set used {}
  foreach entry $sorted {
    lassign $entry net a b
    for {set slot 0} {1} {incr slot} {
      set fits 1
      foreach near [list [expr {$slot - 1}] $slot [expr {$slot + 1}]] {
        if {$near < 0 || $near >= [llength $used]} continue
        foreach other [lindex $used $near] {
          lassign $other onet oa ob
          if {$near == $slot && $ob + 0.3 > $a} {set fits 0}
          if {$near != $slot && $ob > $a && $oa < $b && [clash $net $onet]} {set fits 0}
        }
      }
      if {$fits} break
    }
    while {[llength $used] <= $slot} {lappend used {}}
    lset used $slot [concat [lindex $used $slot] [list [list $net $a $b]]]
    dict set tracks $c $net [list $slot $a $b]
  }
  dict set heights $c [llength $used]
}

# Heights of the stack
set y $margin
set base {}
for {set i 0} {$i < [llength $stack]} {incr i} {
  lassign [lindex $stack $i] kind items
  if {$kind eq "channel"} {
    set below [expr {$i > 0 ? [lindex $stack $i-1 0] : ""}]
    set above [expr {$i + 1 < [llength $stack] ? [lindex $stack $i+1 0] : ""}]
    set y [expr {$y + ($below eq "cap" ? $cap_clear : $margin)}]
    lappend base $y
    set n [expr {[dict exists $heights $i] ? [dict get $heights $i] : 0}]
    set y [expr {$y + max(1, $n) * $track_pitch - ($track_pitch - $track) + ($above eq "cap" ? $cap_clear : $margin)}]
  } else {
    lappend base $y
    set height 0
    foreach item $items {
      lassign [lindex $item 3] x0 y0 x1 y1
      set height [expr {max($height, $y1 - $y0)}]
    }
    set y [expr {$y + $height + $margin}]
  }
}
proc track_y {c net} {
  lassign [dict get $::tracks $c $net] slot
  return [expr {[lindex $::base $c] + $slot * $::track_pitch}]
}

# Draw: devices, straps, pins, tracks, trunks
for {set i 0} {$i < [llength $stack]} {incr i} {
  lassign [lindex $stack $i] kind items
  if {$kind eq "channel"} continue
  set y0 [lindex $base $i]
  foreach item $items {
    lassign $item name def found bbox nets x
    select cell $name
    move to [in_um $x] [in_um $y0]
  }
  lassign [dict get $row_pins $i] all straps
  foreach strap $straps {
    lassign $strap layer a b c d
    if {$layer eq "via1"} {
      lappend vias [list via1 $a [expr {$b + $y0}] $c [expr {$d + $y0}]]
    } else {
      draw $layer $a [expr {$b + $y0}] $c [expr {$d + $y0}]
    }
  }
  set c [expr {$kind eq "mos" ? $i + 1 : $i - 1}]
  foreach pin $all {
    lassign $pin net px py layer
    set ty [track_y $c $net]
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
dict for {c entries} $tracks {
  dict for {net entry} $entries {
    lassign $entry slot a b
    set ty [track_y $c $net]
    draw metal3 $a $ty $b [expr {$ty + $track}]
    if {[dict exists $trunks $net]} {add_via via3 [dict get $trunks $net] [expr {$ty + $track / 2}]}
  }
}
dict for {net x} $trunks {
  lassign [dict get $span $net] lo hi
  draw metal4 [expr {$x - $trunk / 2}] [track_y $lo $net] [expr {$x + $trunk / 2}] [expr {[track_y $hi $net] + $track}]
}
foreach entry $vias {
  lassign $entry type x0 y0 x1 y1
  draw $type $x0 $y0 $x1 $y1
}

# Ports, labelled on their first track
foreach port {rx rxd outp outn vcm ibo ibi p1 p1b p2 p2b c1 c1b c2 c2b rst rstb vdd vss} {
  set c [lindex [dict get $span $port] 0]
  lassign [dict get $tracks $c $port] slot a b
  set ty [track_y $c $port]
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
