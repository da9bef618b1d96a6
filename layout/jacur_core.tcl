# Devices come from the kit's generators. Every net runs on a metal3 track in the channel
# at the top and reaches it by vertical metal2 trunks, which pass through the blocks stacked
# above their own, so no route crosses another on the same layer.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
drc off
snap internal
cellname create jacur_core
load jacur_core

# GEOMETRY HELPERS
proc u {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
  box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
  paint $layer
}
proc pad {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc mcon {x y} { pad li $x $y 0.175; pad m1 $x $y 0.2; pad mcon $x $y 0.085 }
proc via1 {x y} { pad m1 $x $y 0.22; pad m2 $x $y 0.22; pad via1 $x $y 0.13 }
# The metal2 pad of via2 is kept narrow, because the channel also passes over the tops
# of the tallest columns, where it meets the via1 pads of the neighbouring trunks.
proc via2 {x y} { pad m2 $x $y 0.2; pad m3 $x $y 0.25; pad via2 $x $y 0.14 }
proc via3 {x y} { pad m3 $x $y 0.3; pad m4 $x $y 0.3; pad via3 $x $y 0.16 }
proc hwire {layer x1 x2 y hw} { rect $layer $x1 [expr {$y-$hw}] $x2 [expr {$y+$hw}] }
proc vwire {layer x y1 y2 hw} { rect $layer [expr {$x-$hw}] $y1 [expr {$x+$hw}] $y2 }

# Places a generated device near x y; returns its lower-left corner, width and height.
proc gen {dev x y params} {
  set p [sky130::${dev}_defaults]
  foreach {k v} $params { dict set p $k $v }
  box [u $x] [u $y] [u $x] [u $y]
  magic::gencell sky130::$dev g[incr ::serial] {*}$p
  select cell g$::serial
  lassign [box values] x1 y1 x2 y2
  select clear
  return [list [expr {$x1*0.005}] [expr {$y1*0.005}] [expr {($x2-$x1)*0.005}] [expr {($y2-$y1)*0.005}]]
}
set serial 0

# TRUNKS
# A trunk is a metal2 line that rises to its net's track; pins record where each one starts
# and, for a column, its topmost via, which can lie above the track.
set trunks {}
set lowest {}
set trunk_pitch 0.6
proc trunk {net x y {top 0}} { lappend ::trunks [list $net $x $y $top] }

# Interleaves the named groups evenly, mirrored about the middle so that every group shares one centroid.
proc centroid {counts} {
  set half {}
  set middle {}
  set want {}
  foreach {name n} $counts {
    if {$n % 2} { lappend middle $name }
    dict set want $name [expr {$n / 2}]
  }
  set total 0
  dict for {name n} $want { incr total $n }
  set placed [dict map {name n} $want {expr 0}]
  for {set i 0} {$i < $total} {incr i} {
    set best ""
    set lag -1e9
    dict for {name n} $want {
      if {[dict get $placed $name] >= $n} continue
      set d [expr {($i + 1.0) * $n / $total - [dict get $placed $name]}]
      if {$d > $lag} { set lag $d; set best $name }
    }
    lappend half $best
    dict incr placed $best
  }
  return [concat $half $middle [lreverse $half]]
}

# MOS COLUMN
# units: one {gate source drain} a device, bottom first. A dummy has all three on its rail.
# Sources and the guard ring reach trunks on the left, drains and gates on the right,
# except a terminal on the source's net, which also goes left.
proc mos {dev w l x y units ring left right} {
  set m [llength $units]
  set pitch [expr {$w + ([string match *nfet* $dev] ? 1.09 : 1.18)}]
  lassign [gen $dev $x $y [list w $w l $l m $m nf 1 guard 1 viagate 0]] x y width height
  set cx [expr {$x + $width / 2.0}]
  set sx [expr {$cx - $l / 2.0 - 0.145}]
  set dx [expr {$cx + $l / 2.0 + 0.145}]

  set k 0
  foreach unit $units {
    lassign $unit g s d
    set cy [expr {$y + 0.505 + $pitch * ($k + 0.5)}]
    set gy [expr {$cy + $pitch / 2.0 - 0.27}]
    set xs [dict get $left $s]
    hwire m1 $xs $sx $cy 0.15
    via1 $xs $cy
    lowest $s $cy
    if {$d eq $s} {
      hwire m1 $xs $dx $cy 0.15
    } else {
      set xd [dict get $right $d]
      hwire m1 $dx $xd $cy 0.15
      via1 $xd $cy
      lowest $d $cy
    }
    mcon $cx $gy
    set xg [expr {$g eq $s ? $xs : [dict get $right $g]}]
    hwire m1 $cx $xg $gy 0.1
    # A narrow diode's gate via would sit closer than the via spacing to its own drain via,
    # so its gate joins the drain via on metal1 instead.
    if {$g eq $d && $gy - $cy < 0.58} {
      vwire m1 $xg $cy $gy 0.22
    } else {
      via1 $xg $gy
    }
    lowest $g $gy
    incr k
  }

  # guard ring to its rail
  set ry [expr {$y + 0.265}]
  mcon $cx $ry
  set xr [dict get $left $ring]
  hwire m1 $xr $cx $ry 0.15
  via1 $xr $ry
  lowest $ring $ry
  return [expr {$y + $height}]
}

# The lowest via of each net in the column being placed, where its trunk starts.
proc lowest {net y} {
  if {![dict exists $::lowest $net] || $y < [dict get $::lowest $net]} { dict set ::lowest $net $y }
}

# A column of MOS groups stacked upwards, with trunks on both sides.
# groups: {dev w l units ring}
# Nets named in outer take the outermost trunks on the right, two pitches further out, so that a gate
# line tied to vdd does not run beside a drain trunk referred to ground for the column's height.
proc column {x y groups {outer {}}} {
  set nets_left {}
  set nets_right {}
  set widest 0
  foreach group $groups {
    lassign $group dev w l units ring
    set widest [expr {max($widest, $l + 1.96)}]
    if {$ring ni $nets_left} { lappend nets_left $ring }
    foreach unit $units {
      lassign $unit g s d
      if {$s ni $nets_left} { lappend nets_left $s }
      foreach t [list $g $d] {
        if {$t ne $s && $t ni $nets_right && $t ni $outer} { lappend nets_right $t }
      }
    }
  }
  set inner [llength $nets_right]
  foreach net $outer { if {$net ni $nets_left} { lappend nets_right $net } }

  # Trunks of the blocks below rise through this column on metal2, so it moves right
  # until its own trunks clear them.
  set below [lmap t $::trunks { if {[lindex $t 2] < $y} { lindex $t 1 } else continue }]
  for {set try 0} {$try < 300} {incr try} {
    set left {}
    set i 0
    foreach net [lreverse $nets_left] { dict set left $net [expr {$x + 0.6 + $::trunk_pitch * $i}]; incr i }
    set x0 [expr {$x + $::trunk_pitch * $i + 0.8}]
    set right {}
    set i 0
    foreach net $nets_right {
      if {$i == $inner && $inner > 0} { incr i 2 }
      dict set right $net [expr {$x0 + $widest + 0.8 + $::trunk_pitch * $i}]
      incr i
    }
    set clash 0
    foreach tx [concat [dict values $left] [dict values $right]] {
      foreach bx $below { if {abs($tx - $bx) < 0.7} { set clash 1 } }
    }
    if {!$clash} break
    set x [expr {$x + 0.1}]
  }
  if {$clash} { error "no clear place for a column at $y" }
  set top $y
  set ::lowest {}
  foreach group $groups {
    lassign $group dev w l units ring
    set gx [expr {$x0 + ($widest - $l - 1.96) / 2.0}]
    set top [expr {[mos $dev $w $l $gx $top $units $ring $left $right] + 2.0}]
  }
  # each trunk starts at its net's lowest via rather than at the column's foot, so it runs past no
  # more of the substrate than it must
  dict for {net tx} $left { trunk $net $tx [expr {[dict get $::lowest $net] - 0.3}] [expr {$top - 2.0}] }
  dict for {net tx} $right { trunk $net $tx [expr {[dict get $::lowest $net] - 0.3}] [expr {$top - 2.0}] }
  return [list [expr {$x0 + $widest + 1.0 + $::trunk_pitch * ([llength $nets_right] + 2 * ($inner < [llength $nets_right] && $inner > 0))}] $top]
}

# RESISTOR BLOCKS
# Segments have their pads at both ends. Chains run up one segment and down the next,
# so with an even count both ends of a chain sit on the top row.
set resistor_tops {}
set resistor_pitch {res_generic_po 0.21 res_high_po_1p41 0.48 res_high_po_0p35 0.48}

proc resistor {dev w l x y count} {
  set gap [dict get $::resistor_pitch $dev]
  lassign [gen sky130_fd_pr__$dev $x $y [list w $w l $l nx $count guard 0]] x y width height
  set xs {}
  for {set i 0} {$i < $count} {incr i} { lappend xs [expr {$x + $w / 2.0 + $i * ($w + $gap)}] }
  return [list $xs [expr {$y + $height}] $y $width]
}

# Upper and lower spots on a pad; the lower one of the bottom row sits nearest the body.
proc spot {top bottom row which} {
  if {$row eq "top"} {
    return [expr {$which eq "upper" ? $top - 0.45 : $top - 1.7}]
  }
  return [expr {$which eq "upper" ? $bottom + 0.45 : $bottom + 1.7}]
}

# Joins the segments at xs in order; layer m2 takes the upper spot, m3 the lower one.
proc chain {xs top bottom layer} {
  set row bottom
  for {set i 0} {$i < [llength $xs] - 1} {incr i} {
    set a [lindex $xs $i]
    set b [lindex $xs [expr {$i + 1}]]
    if {$layer eq "m2"} {
      set yy [spot $top $bottom $row upper]
      via1 $a $yy; via1 $b $yy
      hwire m2 $a $b $yy 0.2
    } else {
      set yy [spot $top $bottom $row lower]
      foreach p [list $a $b] { via1 $p $yy; via2 $p $yy }
      hwire m3 $a $b $yy 0.25
    }
    set row [expr {$row eq "top" ? "bottom" : "top"}]
  }
}

# A dummy segment is shorted end to end and tied by metal1 to its neighbour's top pad.
proc dummy {x top bottom neighbour side} {
  set out [expr {$x + $side * 0.8}]
  rect m1 $x [expr {$top - 1.9}] $out [expr {$top - 0.3}]
  rect m1 $x [expr {$bottom + 0.3}] $out [expr {$bottom + 1.9}]
  vwire m1 [expr {$out - $side * 0.2}] [expr {$bottom + 0.3}] [expr {$top - 0.3}] 0.2
  rect m1 $x [expr {$top - 1.9}] $neighbour [expr {$top - 0.3}]
}

proc terminal {net x top} {
  set yy [spot $top 0 top upper]
  foreach t $::trunks {
    if {[lindex $t 2] < $yy && abs([lindex $t 1] - $x) < 0.7} { error "terminal of $net sits on a trunk of [lindex $t 0]" }
  }
  via1 $x $yy
  trunk $net $x $yy
}

# Two resistors interleaved segment by segment, a dummy at each end.
proc resistor_pair {dev w l x y n net_a net_b rail} {
  lassign [resistor $dev $w $l $x $y [expr {2 * $n + 2}]] xs top bottom width
  set a {}
  set b {}
  for {set i 0} {$i < $n} {incr i} {
    lappend a [lindex $xs [expr {2 * $i + 1}]]
    lappend b [lindex $xs [expr {2 * $i + 2}]]
  }
  chain $a $top $bottom m2
  chain [lreverse $b] $top $bottom m3
  dummy [lindex $xs 0] $top $bottom [lindex $a 0] -1
  dummy [lindex $xs end] $top $bottom [lindex $b end] 1
  terminal $rail [lindex $a 0] $top
  terminal $net_a [lindex $a end] $top
  terminal $net_b [lindex $b 0] $top
  terminal $rail [lindex $b end] $top
  lappend ::resistor_tops $top
  return [list [expr {$x + $width}] $top]
}

# One resistor, a dummy at each end tied to its first terminal's side.
proc resistor_single {dev w l x y n net_a net_b} {
  lassign [resistor $dev $w $l $x $y [expr {$n + 2}]] xs top bottom width
  set segments [lrange $xs 1 end-1]
  set row bottom
  for {set i 0} {$i < $n - 1} {incr i} {
    set p [lindex $segments $i]
    set q [lindex $segments [expr {$i + 1}]]
    if {$row eq "top"} {
      rect m1 $p [expr {$top - 1.9}] $q [expr {$top - 0.3}]
    } else {
      rect m1 $p [expr {$bottom + 0.3}] $q [expr {$bottom + 1.9}]
    }
    set row [expr {$row eq "top" ? "bottom" : "top"}]
  }
  dummy [lindex $xs 0] $top $bottom [lindex $segments 0] -1
  dummy [lindex $xs end] $top $bottom [lindex $segments end] 1
  terminal $net_a [lindex $segments 0] $top
  terminal $net_b [lindex $segments end] $top
  lappend ::resistor_tops $top
  return [list [expr {$x + $width}] $top]
}

# LOOP CAPACITORS
# Four 25 um MIM units a core, top plates joined in metal4, bottom plates in metal3.
proc capacitor {x y top_net bottom_net} {
  set p [list w 25 l 25]
  for {set c 0} {$c < 2} {incr c} {
    for {set r 0} {$r < 2} {incr r} {
      lassign [gen sky130_fd_pr__cap_mim_m3_1 [expr {$x + 29.0 * $c}] [expr {$y + 28.0 * $r}] $p] llx lly
      if {abs($llx - $x - 29.0 * $c) > 0.01 || abs($lly - $y - 28.0 * $r) > 0.01} { error "MIM unit placed off grid" }
    }
    set cx [expr {$x + 29.0 * $c + 13.43}]
    vwire m4 [expr {$cx - 0.8}] [expr {$y + 12.7}] [expr {$y + 40.7}] 1.0
    vwire m4 [expr {$cx + 13.17}] [expr {$y + 1.0}] [expr {$y + 54.4}] 0.24
    lappend ::risers [list $top_net [expr {$cx - 0.8}] [expr {$y + 40.7}] 1.0]
    lappend ::risers [list $bottom_net [expr {$cx + 13.17}] [expr {$y + 54.4}] 0.24]
  }
  rect m3 [expr {$x + 26.0}] $y [expr {$x + 32.0}] [expr {$y + 53.4}]
  rect m3 $x [expr {$y + 24.0}] [expr {$x + 55.0}] [expr {$y + 29.4}]
}
set risers {}

# CORES
# Each core: its PMOS row, weak-inversion pair, op-amp and start-up, then its resistors.
proc rail_dummies {units rail} {
  set d [list $rail $rail $rail]
  return [concat [list $d] $units [list $d]]
}

proc pmos_row {core copy_net copy_count {shield_count 0}} {
  set counts [list a 40 b 40 tail 10 bias 6 biasc 3 copy $copy_count]
  if {$shield_count} { lappend counts shield $shield_count }
  set order [centroid $counts]
  set names [dict create a node_a b node_b tail tail bias vbn biasc vbc copy $copy_net shield vsh]
  set units {}
  foreach item $order { lappend units [list ${core}_vgp vdd ${core}_[dict get $names $item]] }
  # the copy drains are ports and the shield bias belongs to the sum, so neither is a core net
  set units [lmap unit $units { string map [list ${core}_$copy_net $copy_net ${core}_vsh vsh] $unit }]
  return [rail_dummies $units vdd]
}

# 5 x 5 array: the single diode in the centre, the eight copies around it, dummies outside.
proc diode_array {x y core} {
  set columns {}
  for {set c 0} {$c < 5} {incr c} {
    set units {}
    for {set r 0} {$r < 5} {incr r} {
      if {$c == 0 || $c == 4 || $r == 0 || $r == 4} {
        lappend units {vss vss vss}
      } elseif {$c == 2 && $r == 2} {
        lappend units [list ${core}_node_a vss ${core}_node_a]
      } else {
        lappend units [list ${core}_node_c vss ${core}_node_c]
      }
    }
    lassign [column $x $y [list [list sky130_fd_pr__nfet_01v8 20 2 $units vss]]] x top
  }
  return [list $x $top]
}

proc opamp {x y core amp} {
  set p ${core}_
  # input pair crossed, two devices a side
  set pair_1 [list [list ${p}node_b ${p}tail ${p}fold1] [list ${p}node_a ${p}tail ${p}fold2]]
  set pair_2 [list [list ${p}node_a ${p}tail ${p}fold2] [list ${p}node_b ${p}tail ${p}fold1]]
  set loads {}
  foreach item [centroid {l1 3 l2 3}] {
    lappend loads [list ${p}mirror vdd [expr {$item eq "l1" ? "${p}mirror" : $amp}]]
  }
  set sinks {}
  foreach item {n s1 s2 s2 s1 n s1 s2 s2 s1 n} {
    lappend sinks [list ${p}vbn vss [dict get [list n ${p}vbn s1 ${p}fold1 s2 ${p}fold2] $item]]
  }
  set cascodes [list [list ${p}vbc ${p}fold1 ${p}mirror] [list ${p}vbc ${p}fold2 $amp]]
  set bias [list [list ${p}vbc vss ${p}vbc]]
  # Each half of the pair has its own n-well, tied to tail by its guard ring. A well on vdd coupled
  # supply ripple into nodes A and B, which rectified it.
  lassign [column $x $y [list \
      [list sky130_fd_pr__pfet_01v8_lvt 28 14 $pair_1 ${p}tail] \
      [list sky130_fd_pr__pfet_01v8 2 16 [rail_dummies $loads vdd] vdd]]] x1 top1
  lassign [column $x1 $y [list \
      [list sky130_fd_pr__pfet_01v8_lvt 28 14 $pair_2 ${p}tail] \
      [list sky130_fd_pr__nfet_01v8 2 20 [rail_dummies $sinks vss] vss] \
      [list sky130_fd_pr__nfet_01v8 2 1 $cascodes vss] \
      [list sky130_fd_pr__nfet_01v8 0.5 20 $bias vss]]] x2 top2
  return [list $x2 [expr {max($top1, $top2)}]]
}

proc startup {x y core} {
  set p ${core}_
  lassign [column $x $y [list \
      [list sky130_fd_pr__nfet_01v8 20 2 [list [list ${p}node_a vss ${p}release]] vss] \
      [list sky130_fd_pr__nfet_01v8 1 20 [list [list ${p}release vss ${p}vgp]] vss]]] x1 top1
  return [list $x1 $top1]
}

# FLOORPLAN
# The start-up resistors stand over the second op-amp; these offsets put their
# terminals between its trunks. The terminal check stops the script if one lands on a trunk.
set release_offset 1
set release_gap 10
set base 4.0
set x 4.0
set tops {}
set pmos_left $x

lassign [column $x $base [list [list sky130_fd_pr__pfet_01v8 2 16 [pmos_row dn ia 5 3] vdd]] dn_vgp] x top
lappend tops $top
lassign [column $x $base [list [list sky130_fd_pr__pfet_01v8 2 16 [pmos_row up ib 14] vdd]] up_vgp] x top
lappend tops $top

# summing mirror, PMOS side: output diode, its cascodes, the vco diode
set out_units [rail_dummies [lrepeat 59 {vgo vdd out_low}] vdd]
set cas_units [rail_dummies [lrepeat 59 {vco out_low vgo}] out_low]
lassign [column $x $base [list \
    [list sky130_fd_pr__pfet_01v8 2 16 $out_units vdd] \
    [list sky130_fd_pr__pfet_01v8 1 2 $cas_units vdd] \
    [list sky130_fd_pr__pfet_01v8 1 20 [list {vco vdd vco}] vdd]]] x top
lappend tops $top

# One n-well under the three PMOS columns and their trunks, so that the gate lines vgp1, vgp2 and vgo
# couple to the well on vdd rather than to the substrate along their trunks.
rect nwell $pmos_left [expr {$base - 0.5}] [expr {$x - 0.6}] [expr {[tcl::mathfunc::max {*}$tops] - 1.5}]

# summing mirror, NMOS side, with the shield between the copy's cascodes and vgo
set cas_order [centroid {s 10 c 10}]
set cas_a {}
set low {}
foreach item $cas_order {
  lappend cas_a [expr {$item eq "s" ? {isum sum_low isum} : {isum copy_low copy_high}}]
  lappend low [expr {$item eq "s" ? {isum vss sum_low} : {isum vss copy_low}}]
}
lassign [column $x $base [list \
    [list sky130_fd_pr__nfet_01v8 40 4 [rail_dummies [lrange $cas_a 0 4] vss] vss] \
    [list sky130_fd_pr__nfet_01v8 4 16 [rail_dummies [concat [lrange $low 0 9] {{isum vss vco_low}}] vss] vss] \
    [list sky130_fd_pr__nfet_01v8 4 1 {{isum vco_low vco} {isum vco_low vco}} vss]]] x top
lappend tops $top
lassign [column $x $base [list \
    [list sky130_fd_pr__nfet_01v8 40 4 [rail_dummies [lrange $cas_a 5 9] vss] vss] \
    [list sky130_fd_pr__nfet_01v8 20 1 {{vsh copy_high vgo}} vss]] vgo] x top
lappend tops $top
lassign [column $x $base [list [list sky130_fd_pr__nfet_01v8 40 4 [rail_dummies [lrange $cas_a 10 14] vss] vss]]] x top
lappend tops $top
lassign [column $x $base [list \
    [list sky130_fd_pr__nfet_01v8 40 4 [rail_dummies [lrange $cas_a 15 end] vss] vss] \
    [list sky130_fd_pr__nfet_01v8 4 16 [rail_dummies [concat [lrange $low 10 end] {{isum vss vco_low}}] vss] vss] \
    [list sky130_fd_pr__nfet_01v8 0.5 20 {{vsh vss vsh}} vss]]] x top
lappend tops $top

# op-amps, weak-inversion pairs, start-ups
# The op-amps sit at the bottom because their wide devices leave room for the trunks
# of the blocks stacked above: both diode arrays over one, the start-ups over the other.
lassign [opamp $x $base dn amp1] x1 top
lassign [diode_array [expr {$x + 1}] [expr {$top + 2}] dn] x2 top
lassign [diode_array [expr {$x + 1}] [expr {$top + 2}] up] x3 top
lappend tops $top
set x [expr {max($x1, $x2, $x3)}]

lassign [opamp $x $base up amp2] x1 top
lassign [resistor_single res_high_po_0p35 0.35 185 [expr {$x + $release_offset}] [expr {$top + 3}] 20 dn_release vdd] x2
lassign [resistor_single res_high_po_0p35 0.35 185 [expr {$x2 + $release_gap}] [expr {$top + 3}] 20 up_release vdd] x3 top
lassign [startup [expr {$x + 1}] [expr {$top + 2}] dn] x4
lassign [startup [expr {$x4 + 1}] [expr {$top + 2}] up] x5 top
lappend tops $top
set x [expr {max($x1, $x3, $x5) + 2}]

# resistors: VGS pairs interleaved with R_ptat beside them
lassign [resistor_pair res_high_po_1p41 1.41 270 $x $base 8 dn_node_a dn_node_b vss] x
lassign [resistor_single res_generic_po 1 176 [expr {$x + 1.5}] $base 10 dn_node_c dn_node_b] x
lassign [resistor_pair res_generic_po 1 330 [expr {$x + 1.5}] $base 30 up_node_a up_node_b vss] x
lassign [resistor_single res_high_po_1p41 1.41 201.5 [expr {$x + 1.5}] $base 2 up_node_c up_node_b] x
set right_edge [expr {$x + 3}]

# MIM units over the resistors
capacitor [expr {$right_edge - 125}] 140 dn_vgp vdd
capacitor [expr {$right_edge - 63}] 140 up_vgp vdd

# CHANNEL
# The channel starts just above the resistors, whose chains carry metal3, and passes
# over the tops of the taller columns. Nets share a metal3 track when their spans along
# the channel do not overlap; ports come first and run to the left edge. Trunks and
# capacitor risers end on their net's track.
set ports {vss ia ib isum vdd amp1 dn_vgp amp2 up_vgp vgo vco}
set nets $ports
foreach t $trunks { if {[lindex $t 0] ni $nets} { lappend nets [lindex $t 0] } }
set spans {}
foreach net $nets {
  set xs [lmap t $trunks { if {[lindex $t 0] eq $net} { lindex $t 1 } else continue }]
  foreach r $risers { if {[lindex $r 0] eq $net} { lappend xs [lindex $r 1] } }
  set x1 [expr {$net in $ports ? 2.5 : [tcl::mathfunc::min {*}$xs] - 0.5}]
  lappend spans [list $net $x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]]
}
set ends {}
set slot {}
foreach span [lsort -real -index 1 $spans] {
  lassign $span net x1 x2
  set i 0
  while {$i < [llength $ends] && [lindex $ends $i] + 1.0 > $x1} { incr i }
  if {$i == [llength $ends]} { lappend ends $x2 } else { lset ends $i $x2 }
  dict set slot $net $i
}
set channel [expr {[tcl::mathfunc::max {*}$resistor_tops] + 3}]
set track [dict map {net i} $slot { expr {$channel + 1.0 * $i} }]
set top_edge [expr {max($channel + 1.0 * [llength $ends] + 1, [tcl::mathfunc::max {*}$tops] + 2)}]
foreach span $spans {
  lassign $span net x1 x2
  hwire m3 $x1 $x2 [dict get $track $net] 0.2
}
foreach t $trunks {
  lassign $t net tx ty top
  set yy [dict get $track $net]
  vwire m2 $tx [expr {min($ty, $yy)}] [expr {max($yy, $top)}] 0.15
  via2 $tx $yy
}
foreach r $risers {
  lassign $r net rx ry hw
  set yy [dict get $track $net]
  vwire m4 $rx $ry $yy $hw
  via3 $rx $yy
}

# SUBSTRATE RING
# A p-tap ring round the cell, on metal1, tied to the vss track at its left side.
set ring_x2 [expr {$right_edge + 1.5}]
set ring_y2 [expr {$top_edge + 1.0}]
set w $ring_x2
set h $ring_y2
foreach {x1 y1 x2 y2} [list 0 0 $w 1.2  0 [expr {$h - 1.2}] $w $h  0 0 1.2 $h  [expr {$w - 1.2}] 0 $w $h] {
  rect psubdiff $x1 $y1 $x2 $y2
  rect li $x1 $y1 $x2 $y2
  rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.2 0.2 [expr {$w - 0.2}] 0.5  0.2 [expr {$h - 0.5}] [expr {$w - 0.2}] [expr {$h - 0.2}] \
    0.2 0.2 0.5 [expr {$h - 0.2}]  [expr {$w - 0.5}] 0.2 [expr {$w - 0.2}] [expr {$h - 0.2}]] {
  rect psubdiffcont $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.75 0.75 [expr {$w - 0.75}] 0.95  0.75 [expr {$h - 0.95}] [expr {$w - 0.75}] [expr {$h - 0.75}] \
    0.75 0.75 0.95 [expr {$h - 0.75}]  [expr {$w - 0.95}] 0.75 [expr {$w - 0.75}] [expr {$h - 0.75}]] {
  rect mcon $x1 $y1 $x2 $y2
}
set vss_y [dict get $track vss]
hwire m3 0.6 2.5 $vss_y 0.2
via1 0.6 $vss_y
via2 0.6 $vss_y

# PORTS
set names [dict create dn_vgp vgp1 up_vgp vgp2]
foreach net $ports {
  set name [expr {[dict exists $names $net] ? [dict get $names $net] : $net}]
  set yy [dict get $track $net]
  box [u 2.6] [u [expr {$yy - 0.2}]] [u 3.4] [u [expr {$yy + 0.2}]]
  label $name c metal3
  port make
}

# inner nets get plain labels, for probes and for reading the extracted netlist
foreach net $nets {
  if {$net in $ports} continue
  set yy [dict get $track $net]
  set xs [lmap t $trunks { if {[lindex $t 0] eq $net} { lindex $t 1 } else continue }]
  set lx [tcl::mathfunc::min {*}$xs]
  box [u [expr {$lx - 0.2}]] [u [expr {$yy - 0.2}]] [u [expr {$lx + 0.2}]] [u [expr {$yy + 0.2}]]
  label $net c metal3
}

# OUTPUT
select top cell
writeall force
gds write jacur_core.gds
puts "jacur_core: [expr {$ring_x2}] x [expr {$ring_y2}] um"
quit -noprompt
