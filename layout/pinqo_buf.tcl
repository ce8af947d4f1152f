# Pinqo output buffer layout

# Device sizes, as in cells/pinqo_buf.spice.
# MOSFET: total width, length and fingers (the schematic's w, l, nf).
set pair        {48 0.25 6}
set mirror_unit {4 0.4 1}
# fingers of the tail; the diode is one
set tail_units  41
# res_high_po: width and length; the vcm divider's upper and lower resistors in columns of one length
set load_res    {5.73 11}
set gate_res    {0.69 7}
set cm_res      {0.69 60 150}
set cm_column   15
# MIM capacitors: width and length
set coupling_cap {20 20}
set cm_cap       {15 15}
# dummy fingers at each row end, the pair's and the mirror's
set dummy_fingers 2
set mirror_dummy_fingers 1

# routing grid (um)
set track_width 0.3
set sd_pitch    0.6
set gate_pitch  1.2
set trunk_width 0.4
set trunk_pitch 0.7
set row_gap     1.0
# the output buses above the mirror's last gate track: nearer, OUTN's metal 4 bus couples more to the
# tail than OUTP's metal 2 one (0.13 fF apart at 2 um, 0.065 fF at 4 um)
set bus_gap     4.0
set load_space  0.48
set res_space   0.48
# between the coupling capacitors; metal 3 keeps 1.34 um from a MIM's top plate (capm.11)
set cap_gap     1.4
set mim_clear   1.6
# between the pair's lowest metal and the vcm capacitor's strip, which is ground
set cm_gap      1.5
set line_pitch  0.6
set ring_width  0.6
set ring_space  1.5

set out build/layout/pinqo_buf.gds
source [file join [file dirname [info script]] draw.tcl]

units microns
drc off
snap internal

# turn a placed row over, left to right, in place
proc mirror_row {prefix row} {
  select clear
  for {set index 0} {$index < [dict get $row count]} {incr index} {
    select more cell ${prefix}_$index
  }
  sideways
  select clear
  set sum [expr {[dict get $row x1] + [dict get $row x2]}]
  dict set row contacts [lmap c [dict get $row contacts] { list [expr {$sum - [lindex $c 0]}] [lindex $c 1] }]
  dict set row pads [lmap p [dict get $row pads] { list [expr {$sum - [lindex $p 0]}] {*}[lrange $p 1 end] }]
  return $row
}

# x's of a row's contacts or pads on one net (and side)
proc contacts_of {row net} {
  lmap c [dict get $row contacts] { if {[lindex $c 1] ne $net} continue; lindex $c 0 }
}
proc pads_of {row side net} {
  lmap p [dict get $row pads] { if {[lindex $p 1] ne $side || [lindex $p 2] ne $net} continue; lindex $p 0 }
}
proc low {xs} { tcl::mathfunc::min {*}$xs }
proc high {xs} { tcl::mathfunc::max {*}$xs }

# metal 2 track over the given x's and on to the ends given
proc track {y xs args} {
  global track_width
  set all [concat $xs $args]
  hwire m2 [expr {[low $all] - 0.2}] [expr {[high $all] + 0.2}] $y $track_width
}

# dummy: its metal joined over the whole cell, on to the ring at x
proc dummy_to_ring {name x} {
  select cell $name
  lassign [select bbox] x1 y1 x2 y2
  select clear
  rect m1 $x1 $y1 $x2 $y2
  set yc [expr {($y1 + $y2) / 2.0}]
  hwire m1 [expr {$x < $x1 ? $x : $x2}] [expr {$x < $x1 ? $x1 : $x}] $yc 0.4
}

# a resistor column placed by its upper end; returns its box
proc column {name width length x ytop} {
  set bb [place $name [res_device $width] [expr {$x - $width / 2.0}] -500 l $length]
  select cell $name
  move n [gr [expr {$ytop - [lindex $bb 3]}]]
  set bb [select bbox]
  select clear
  return $bb
}

# a resistor end up to a line on metal 2
proc tap {x y1 y2} {
  vwire m1 $x $y1 $y2 0.26
  via1 $x $y2 v
}

# a label naming an inner net
proc net_label {name layer x y} {
  box values [gr [expr {$x - 0.1}]] [gr [expr {$y - 0.1}]] [gr [expr {$x + 0.1}]] [gr [expr {$y + 0.1}]]
  label $name c $layer
}

load pinqo_buf

# ---------------------------------------------------------------------------------------------
# Capacitors first, for their sizes, where nothing else stands; moved into place below the pair later.
# The coupling capacitors are mirror images with the bottom plate's contact strip outside; the vcm
# capacitor is turned so that its strip faces the pair.
lassign $coupling_cap ccw ccl
lassign $cm_cap cmw cml
set ccn [place XCCN sky130_fd_pr__cap_mim_m3_1 0 -300 w $ccw l $ccl]
set ccp [place XCCP sky130_fd_pr__cap_mim_m3_1 -100 -300 w $ccw l $ccl orient sideways]
set cm [place XCCM sky130_fd_pr__cap_mim_m3_1 0 -400 w $cmw l $cml orient {{rotate 270}}]
set cap_width [expr {[lindex $ccn 2] - [lindex $ccn 0]}]
set cm_half [expr {([lindex $cm 2] - [lindex $cm 0]) / 2.0}]

# resistor columns: the divider's upper and lower resistors in columns of one length, a gate
# resistor at each end of the row
lassign $gate_res gw gl
lassign $cm_res cw upper_l lower_l
set upper_n [expr {round($upper_l / double($cm_column))}]
set lower_n [expr {round($lower_l / double($cm_column))}]
if {$upper_n * $cm_column != $upper_l || $lower_n * $cm_column != $lower_l || $upper_n % 2 || $lower_n % 2} {
  error "the divider's resistors need an even number of $cm_column um columns"
}
if {$gw != $cw} { error "the gate and divider resistors share one column pitch" }
set columns [expr {$upper_n + $lower_n}]
set col_pitch [expr {$cw + $res_space}]
set gate_x [expr {($columns + 1) / 2.0 * $col_pitch}]
# the VDD straps beside the gate resistors and clear of the vcm capacitor
set strap_min [expr {max($gate_x + 1.0, $cm_half + $mim_clear)}]

# ---------------------------------------------------------------------------------------------
# Input pair: one row of two-finger units, A and B in turn, each half on its own diffusion. The right
# half is the left one turned over with A and B swapped, so that the gate contacts, which the generator
# alternates top and bottom at this length, mirror as well.
lassign [finger $pair] pw pl pnf
if {$pnf % 2} { error "the pair needs two-finger units" }
set unit_a [list MP 2 gp OUTN tail]
set unit_b [list MN 2 gn OUTP tail]
set dummy [list dummy $dummy_fingers DUMMY DUMMY DUMMY]
set left_units [list $dummy]
set right_units [list $dummy]
# MN's unit next to the axis on the left half, so that gp takes the left trunk
set half_units [expr {$pnf / 2}]
for {set k 0} {$k < $half_units} {incr k} {
  set alt [expr {($half_units - 1 - $k) % 2}]
  lappend left_units [expr {$alt ? $unit_a : $unit_b}]
  lappend right_units [expr {$alt ? $unit_b : $unit_a}]
}
# drawn clear of the origin, where the generator puts each new cell first
set half_gap [expr {$diff_space / 2.0}]
set left [mos_row pl $pw $pl $left_units 0 1]
set left [shift_row pl $left [expr {-$half_gap - [dict get $left x2]}]]
set right [mos_row pr $pw $pl $right_units 0 1]
set right [shift_row pr $right $half_gap]
set right [mirror_row pr $right]

# verticals on metal 3: each output's near and far riser up to the buses below the loads, the tail
# trunks, the VDD straps into the outer load dummies, the gate trunks outside them; the left ones
# at minus these
lassign $load_res load_w load_l
set load_pitch [expr {$load_w + $load_space}]
set near_x [expr {$load_pitch / 2.0}]
set far_x  [expr {$near_x + 2 * $trunk_pitch}]
set tail_x [expr {$far_x + 2 * $trunk_pitch}]
set strap_x [expr {3 * $load_pitch}]
if {$strap_x < $strap_min} { error "the VDD straps would stand beside the gate resistors or the vcm capacitor" }
# gate trunks, each over its coupling capacitor's strip
set last [high [lmap c [dict get $right contacts] { if {[lindex $c 1] eq "DUMMY"} continue; lindex $c 0 }]]
set input_x [expr {max($tail_x + 2 * $trunk_pitch, $last + $trunk_pitch, $strap_x + $trunk_pitch,
  $cap_width + $cap_gap / 2.0 - $trunk_pitch)}]

# drains: on each half one output on the near track and the other on the far one, the right half
# the left one's mirror image with OUTP and OUTN swapped; the tail across both halves
set pair_mid [expr {([dict get $left dy1] + [dict get $left dy2]) / 2.0}]
set near_y [expr {$pair_mid + $sd_pitch}]
set far_y  [expr {$pair_mid - $sd_pitch}]
foreach half {left right} sign {-1 1} near_net {OUTP OUTN} far_net {OUTN OUTP} {
  set row [set $half]
  foreach net [list $near_net $far_net] y [list $near_y $far_y] riser [list $near_x $far_x] {
    set xs [contacts_of $row $net]
    foreach x $xs { via1 $x $y }
    track $y $xs [expr {$sign * $riser}]
    via2 [expr {$sign * $riser}] $y
  }
}
set tail_xs [concat [contacts_of $left tail] [contacts_of $right tail]]
foreach x $tail_xs { via1 $x $pair_mid }
track $pair_mid $tail_xs [expr {-$tail_x}] $tail_x
foreach sign {-1 1} { via2 [expr {$sign * $tail_x}] $pair_mid }

# gates: above and below the row two tracks each. On each half the net whose nearest pad lies
# farther from the axis takes the inner track, the other the outer one; at the axis the two
# nets change tracks, on metal 3 the far net above the row and the near net below it.
set gate_top {}
set gate_outer {}
foreach side {top bottom} sign {1 -1} over {far near} {
  set inner_y [dict get $left pad_$side]
  set outer_y [expr {$inner_y + $sign * $gate_pitch}]
  set nearest {}
  foreach net {gp gn} { lappend nearest [list $net [high [pads_of $left $side $net]]] }
  set nearest [lsort -real -decreasing -index 1 $nearest]
  lassign [lindex $nearest 0] near p1
  lassign [lindex $nearest 1] far p2
  set p1 [expr {-$p1}]
  set p2 [expr {-$p2}]
  if {$side eq "top"} {
    set pin_left $far
    set pin_right $near
  } elseif {$far ne $pin_left} {
    error "the pair's nearest pads above and below the row are on other nets"
  }
  # pads: inner ones straight up to their track, outer ones by a riser
  foreach half {left right} inner [list $far $near] outer [list $near $far] {
    set row [set $half]
    foreach x [pads_of $row $side $inner] { via1 $x $inner_y h }
    foreach x [pads_of $row $side $outer] {
      vwire m1 $x $inner_y [expr {$outer_y - $sign * 0.16}] 0.26
      via1 $x $outer_y v
    }
  }
  set far_outer [pads_of $right $side $far]
  set near_outer [pads_of $left $side $near]
  track $outer_y $far_outer $p1
  track $outer_y $near_outer [expr {-$p1}]
  if {$over eq "far"} {
    # far net: inner left, over the axis on metal 3, outer right
    track $inner_y [pads_of $left $side $far] [expr {-$input_x}] [expr {-$p2}]
    via2 [expr {-$p2}] $inner_y
    hwire m3 [expr {-$p2}] $p1 $inner_y $trunk_width
    vwire m3 $p1 [expr {min($inner_y, $outer_y) - 0.2}] [expr {max($inner_y, $outer_y) + 0.2}] $trunk_width
    via2 $p1 $outer_y
    # near net: outer left down to its inner track, on across the axis
    vwire m2 [expr {-$p1}] $outer_y $inner_y $track_width
    track $inner_y [pads_of $right $side $near] [expr {-$p1}] $input_x
  } else {
    # near net: inner right, over the axis on metal 3, outer left
    track $inner_y [pads_of $right $side $near] $input_x $p2
    via2 $p2 $inner_y
    hwire m3 $p2 [expr {-$p1}] $inner_y $trunk_width
    vwire m3 [expr {-$p1}] [expr {min($inner_y, $outer_y) - 0.2}] [expr {max($inner_y, $outer_y) + 0.2}] $trunk_width
    via2 [expr {-$p1}] $outer_y
    # far net: outer right down to its inner track, on across the axis
    vwire m2 $p1 $outer_y $inner_y $track_width
    track $inner_y [pads_of $left $side $far] $p1 [expr {-$input_x}]
  }
  foreach sign_x {-1 1} { via2 [expr {$sign_x * $input_x}] $inner_y }
  dict set gate_top $side $inner_y
  dict set gate_outer $side $outer_y
}
if {$pin_left ne "gp"} { error "gp must take the left trunk" }
set pair_top [expr {[dict get $left pad_top] + $gate_pitch + $track_width / 2.0}]

# ---------------------------------------------------------------------------------------------
# Tail mirror: three rows of one-finger units, common-centroid about the diode finger on the axis; the
# outer rows alike, centred on it. The middle row holds the odd tail, half the rest left of the diode and
# one finger more right of it. The diode's drain shares no contact with a tail finger, so a diffusion
# break stands on its left and moves the left fingers out, which nearly evens out the odd finger: the
# tail's centroid lies 0.034 um right of the diode's.
lassign [finger $mirror_unit] mw ml mnf
if {$mnf != 1} { error "the mirror is drawn in one-finger units" }
set outer_units [expr {round(($tail_units + 1) / 3.0)}]
set middle_units [expr {$tail_units - 2 * $outer_units}]
set middle_left [expr {$middle_units / 2}]
set middle_right [expr {$middle_units - $middle_left}]
if {$middle_left % 2} { error "the diode's left neighbours must end on a tail contact" }
set tail_unit [list MT 1 RREF tail VSS]
set diode_unit [list MD 1 RREF RREF VSS]
set mdummy [list dummy $mirror_dummy_fingers DUMMY DUMMY DUMMY]
set outer_row [concat [list $mdummy] [lrepeat $outer_units $tail_unit] [list $mdummy]]
set middle_row [concat [list $mdummy] [lrepeat $middle_left $tail_unit] [list $diode_unit] \
  [lrepeat $middle_right $tail_unit] [list $mdummy]]

# rows from the bottom, the outer ones centred and the middle one with the diode on the axis; tail,
# ground and the diode's drain over the diffusion, the gate track above; the tail tracks reach the
# trunks, the diode's drain the axis
set y [expr {$pair_top + $row_gap}]
set mirror {}
foreach name {tb tm tt} units [list $outer_row $middle_row $outer_row] {
  set row [mos_row $name $mw $ml $units 0 $y]
  set centre [expr {([dict get $row x1] + [dict get $row x2]) / 2.0}]
  set drain [contacts_of $row RREF]
  if {$drain ne ""} {
    set source ""
    foreach x [contacts_of $row VSS] {
      if {$source eq "" || abs($x - $drain) < abs($source - $drain)} { set source $x }
    }
    set centre [expr {($drain + $source) / 2.0}]
  }
  set row [shift_row $name $row [expr {-$centre}]]
  set mid [expr {([dict get $row dy1] + [dict get $row dy2]) / 2.0}]
  foreach net {tail VSS RREF} yt [list [expr {$mid + $sd_pitch}] $mid [expr {$mid - $sd_pitch}]] {
    set xs [contacts_of $row $net]
    if {$xs eq ""} continue
    foreach x $xs { via1 $x $yt }
    dict set row track_$net $yt
    switch $net {
      tail { track $yt $xs [expr {-$tail_x}] $tail_x }
      RREF { track $yt $xs 0 }
    }
  }
  # the gate pads below, left open, widened to metal 1's least area
  set yb [dict get $row pad_bottom]
  foreach x [pads_of $row bottom RREF] { rect m1 [expr {$x - 0.18}] [expr {$yb - 0.14}] [expr {$x + 0.18}] [expr {$yb + 0.14}] }
  set yg [dict get $row pad_top]
  set xs [pads_of $row top RREF]
  foreach x $xs { via1 $x $yg h }
  track $yg $xs
  dict set row track_gate $yg
  lappend mirror $name $row
  set y [expr {$yg + $track_width / 2.0 + $row_gap}]
}

# tail trunks from the pair's tail track through the rows' tail tracks
set tail_top [dict get [lindex $mirror end] track_tail]
foreach sign {-1 1} {
  set x [expr {$sign * $tail_x}]
  vwire m3 $x [expr {$pair_mid - 0.2}] [expr {$tail_top + 0.2}] $trunk_width
  foreach {name row} $mirror { via2 $x [dict get $row track_tail] }
}
# reference: the gate tracks and the diode's drain on the axis
foreach {name row} $mirror {
  via2 0 [dict get $row track_gate]
  if {[dict exists $row track_RREF]} { via2 0 [dict get $row track_RREF] }
}
set rref_low [dict get [lindex $mirror 1] track_gate]

# ---------------------------------------------------------------------------------------------
# Loads in one row, P N dummy N P with a dummy at each end: both outputs' loads have their centroid
# on the axis, and each load has a dummy on one side and the other output's load on the other. The
# risers join on two buses at one height below the row, over the same span out to the P loads:
# OUTP on metal 2 under OUTN on metal 4. From its bus a riser goes up into the middle of each load.
# OUTP's loads stand outside, nearer the ring, and OUTN's inside, nearer RREF; the buses' layers
# even out what that does to their couplings (with the layers the other way round they differ by
# 0.49 fF to VSS and 0.33 fF to RREF).
set bus_y [expr {[dict get [lindex $mirror end] track_gate] + $bus_gap}]
set load_y [expr {$bus_y + $row_gap}]
set loads {}
foreach name {RLDL RLP1 RLN1 RLDM RLN2 RLP2 RLDR} k {-3 -2 -1 0 1 2 3} {
  set bb [place $name [res_device $load_w] [expr {$k * $load_pitch - $load_w / 2.0}] $load_y l $load_l]
  lappend loads $name $bb
}
set bus_x [expr {2 * $load_pitch + 0.2}]
hwire m2 [expr {-$bus_x}] $bus_x $bus_y $track_width
hwire m4 [expr {-$bus_x}] $bus_x $bus_y $trunk_width
# a metal 3 riser at x joined to its output's bus
proc to_bus {net x} {
  global bus_y
  if {$net eq "OUTP"} { via2 $x $bus_y } else { via3 $x $bus_y }
}
foreach sign {-1 1} near_net {OUTP OUTN} far_net {OUTN OUTP} {
  vwire m3 [expr {$sign * $near_x}] [expr {$near_y - 0.2}] [expr {$bus_y + 0.2}] $trunk_width
  vwire m3 [expr {$sign * $far_x}] [expr {$far_y - 0.2}] [expr {$bus_y + 0.2}] $trunk_width
  to_bus $near_net [expr {$sign * $near_x}]
  to_bus $far_net [expr {$sign * $far_x}]
}
foreach {name bb} $loads {
  lassign [terminal $bb $load_l bottom] xb yb
  lassign [terminal $bb $load_l top] xt load_top
  switch -glob $name {
    RLP? - RLN? {
      to_bus [expr {[string match RLP? $name] ? "OUTP" : "OUTN"}] $xb
      stack12 $xb $yb
      vwire m3 $xb [expr {$bus_y - 0.2}] $yb $trunk_width
    }
    default {
      # dummy: both ends on the supply
      rect m1 [expr {[lindex $bb 0] + 0.1}] $yb [expr {[lindex $bb 2] - 0.1}] $load_top
      set dummy_yb $yb
      set dummy_box($name) $bb
    }
  }
}
set rail_x1 [expr {[lindex [dict get $loads RLDL] 0] + 0.1}]
set rail_x2 [expr {[lindex [dict get $loads RLDR] 2] - 0.1}]
hwire m1 $rail_x1 $rail_x2 $load_top 1.0

# ---------------------------------------------------------------------------------------------
# Below the pair, on the axis: the vcm capacitor, the bias lines, the vcm divider in columns with a
# gate resistor at each end of the row; the coupling capacitors at the bottom.
# vcm capacitor on the axis; its top plate is vcm
set cm_top [expr {[dict get $gate_outer bottom] - 0.2 - $cm_gap}]
select cell XCCM
box values {*}[select bbox]
move to [gr [expr {-$cm_half}]] [gr [expr {$cm_top - ([lindex $cm 3] - [lindex $cm 1])}]]
set cm [select bbox]
select clear
set cm_bottom [lindex $cm 1]

# bias lines across the block: VSS nearest the capacitor, vcm far enough for its via to the top
# plate, VDD below
set vss_y [expr {$cm_bottom - $line_pitch}]
set vcm_y [expr {$cm_bottom - $mim_clear}]
set vdd_y [expr {$vcm_y - $line_pitch}]

# resistor columns, their upper ends in one row under the lines: the divider's upper resistor from
# the left, then its lower one; gp's and gn's resistors at the row's ends
set col_top [expr {$vdd_y - $line_pitch}]
set col_x {}
for {set k 0} {$k < $columns} {incr k} {
  set x [expr {($k - ($columns - 1) / 2.0) * $col_pitch}]
  set bb [column XRCM$k $cw $cm_column $x $col_top]
  set col_bottom [lindex $bb 1]
  lappend col_x $x
  lappend col_ends [terminal $bb $cm_column top] [terminal $bb $cm_column bottom]
}
set rgp [column XRGP $gw $gl [expr {-$gate_x}] $col_top]
set rgn [column XRGN $gw $gl $gate_x $col_top]
set pad_y [lindex [terminal $rgp $gl top] 1]
# serpentine: bottom joins from the first column, top joins from the second
for {set k 0} {$k < $columns - 1} {incr k} {
  set end [expr {$k % 2 ? 0 : 1}]
  lassign [lindex $col_ends [expr {2 * $k + $end}]] xa ya
  lassign [lindex $col_ends [expr {2 * $k + 2 + $end}]] xb yb
  hwire m1 $xa $xb $ya 0.4
}
# taps up to the lines: VDD at the first column, vcm between the two resistors and at both gate
# resistors, VSS at the last column
set vcm_x [expr {([lindex $col_x [expr {$upper_n - 1}]] + [lindex $col_x $upper_n]) / 2.0}]
tap [lindex $col_x 0] $pad_y $vdd_y
tap $vcm_x $pad_y $vcm_y
tap [lindex $col_x end] $pad_y $vss_y
foreach sign {-1 1} { tap [expr {$sign * $gate_x}] $pad_y $vcm_y }
hwire m2 [expr {-$gate_x - 0.2}] [expr {$gate_x + 0.2}] $vcm_y $track_width
# vcm to the capacitor's top plate on the axis; its bottom plate down to the VSS line at both sides
via2 0 $vcm_y
via3 0 $vcm_y
vwire m3 0 [expr {$vcm_y - 0.35}] [expr {$vcm_y + 0.35}] $trunk_width
vwire m4 0 $vcm_y [expr {$cm_bottom + 2.0}] $trunk_width
set bridge_x [expr {([lindex $cm 2] - [lindex $cm 0]) / 4.0}]
foreach sign {-1 1} {
  via2 [expr {$sign * $bridge_x}] $vss_y
  vwire m3 [expr {$sign * $bridge_x}] [expr {$vss_y - 0.2}] [expr {$cm_bottom + 0.1}] $trunk_width
}

# VDD: a strap on metal 3 down each side from the load dummies to the VDD line
lassign $dummy_box(RLDR) dx1 dy1 dx2 dy2
if {$strap_x - $trunk_width < $dx1 || $strap_x + $trunk_width > $dx2} { error "the VDD straps miss the load dummies" }
foreach sign {-1 1} {
  set x [expr {$sign * $strap_x}]
  stack12 $x $dummy_yb
  vwire m3 $x [expr {$vdd_y - 0.2}] [expr {$dummy_yb + 0.2}] $trunk_width
  via2 $x $vdd_y
}
hwire m2 [expr {-$strap_x - 0.2}] [expr {$strap_x + 0.2}] $vdd_y $track_width

# coupling capacitors under the resistor row, clear of the gate resistors' stubs to the trunks, each
# strip under its trunk
set stub_y [lindex [terminal $rgp $gl bottom] 1]
set cc_top [expr {min($stub_y, $col_bottom) - $mim_clear}]
set cc_outer [expr {$input_x + $trunk_pitch}]
foreach name {XCCP XCCN} x [list [expr {-$cc_outer}] [expr {$cc_outer - $cap_width}]] {
  select cell $name
  box values {*}[select bbox]
  move to [gr $x] [gr [expr {$cc_top - ([lindex $ccn 3] - [lindex $ccn 1])}]]
  set $name [select bbox]
  select clear
}
foreach sign {-1 1} {
  set xr [expr {$sign * $gate_x}]
  set xt [expr {$sign * $input_x}]
  stack12 $xr $stub_y
  hwire m3 $xr $xt $stub_y $trunk_width
  vwire m3 $xt [expr {$cc_top - 0.6}] [expr {[dict get $gate_top top] + 0.2}] $trunk_width
}
net_label gp m3 [expr {-$input_x}] $stub_y
net_label gn m3 $input_x $stub_y
net_label vcm m2 [expr {-$gate_x / 2.0}] $vcm_y

# ---------------------------------------------------------------------------------------------
# The ring: one substrate tap around everything, the ground tracks and dummies tied to its sides
select top cell
lassign [box values] ax1 ay1 ax2 ay2
set rx1 [expr {$ax1 - $ring_space - $ring_width}]
set ry1 [expr {$ay1 - $ring_space - $ring_width}]
set rx2 [expr {$ax2 + $ring_space + $ring_width}]
set ry2 [expr {$ay2 + $ring_space + $ring_width}]
set rw2 $ring_width
ring_side $rx1 $ry1 $rx2 [expr {$ry1 + $rw2}]
ring_side $rx1 [expr {$ry2 - $rw2}] $rx2 $ry2
ring_side $rx1 [expr {$ry1 + $rw2}] [expr {$rx1 + $rw2}] [expr {$ry2 - $rw2}]
ring_side [expr {$rx2 - $rw2}] [expr {$ry1 + $rw2}] $rx2 [expr {$ry2 - $rw2}]
set ring_left [expr {$rx1 + $rw2 / 2.0}]
set ring_right [expr {$rx2 - $rw2 / 2.0}]

foreach {name row} $mirror {
  set yv [dict get $row track_VSS]
  track $yv {} $ring_left $ring_right
  via1 $ring_left $yv
  via1 $ring_right $yv
  dummy_to_ring ${name}_0 $ring_left
  dummy_to_ring ${name}_[expr {[dict get $row count] - 1}] $ring_right
}
dummy_to_ring pl_0 $ring_left
dummy_to_ring pr_0 $ring_right
# a tap column beside the pair and the mirror on each side, on the dummies' ground straps: the ring
# stands too far out for every N diffusion to lie within 15 um of a tap (LU.2)
set row_ends [list [expr {-[dict get $left x1]}] [dict get $right x2]]
foreach {name row} $mirror { lappend row_ends [expr {-[dict get $row x1]}] [dict get $row x2] }
set tap_x [expr {[high $row_ends] + $ring_space + $ring_width / 2.0}]
set tap_y1 [expr {[dict get $gate_outer bottom] - $track_width}]
set tap_y2 [dict get [lindex $mirror end] y2]
foreach sign {-1 1} {
  set x [expr {$sign * $tap_x}]
  ring_side [expr {$x - $ring_width / 2.0}] $tap_y1 [expr {$x + $ring_width / 2.0}] $tap_y2
}
track $vss_y {} $ring_left $ring_right
via1 $ring_left $vss_y
via1 $ring_right $vss_y

# ports: inputs at the bottom edge, each up the middle of its capacitor's top plate (w wide, 0.2 um
# inside the plate's metal 3, the strip beside it); outputs and reference at the top
foreach name {XCCP XCCN} net {INP INN} {
  lassign [set $name] x1 y1 x2 y2
  set x [expr {$name eq "XCCP" ? $x2 - 0.2 - $ccw / 2.0 : $x1 + 0.2 + $ccw / 2.0}]
  vwire m4 $x $ry1 [expr {$y1 + 2.0}] $trunk_width
  port_label $net m4 $x [expr {$ry1 + 0.2}]
}
# the outputs leave between each side's N and P loads, each from its bus
foreach sign {-1 1} net {OUTP OUTN} {
  set x [expr {$sign * 1.5 * $load_pitch}]
  to_bus $net $x
  vwire m3 $x [expr {$bus_y - 0.2}] $ry2 $trunk_width
  port_label $net m3 $x [expr {$ry2 - 0.2}]
}
vwire m3 0 [expr {$rref_low - 0.2}] $ry2 $trunk_width
port_label RREF m3 0 [expr {$ry2 - 0.2}]
port_label VDD m1 [expr {$rail_x2 - 0.5}] $load_top
port_label VSS m1 [expr {($rx1 + $rx2) / 2.0}] [expr {$ry1 + $rw2 / 2.0}]

# Magic's own count, then the GDS
select top cell
drc on
drc check
drc catchup
puts "magic drc count: [drc list count total]"
if {[drc list count total]} { puts [drc listall why] }
file mkdir [file dirname $out]
gds write $out
quit -noprompt
