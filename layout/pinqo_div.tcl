# Pinqo divider core layout

# Device sizes, as in cells/pinqo_latch.spice and cells/pinqo_div.spice.
# MOSFET: total width, length and fingers (the schematic's w, l, nf).
set sample    {30 0.2 6}
set hold      {21 0.15 6}
set clock     {21 0.15 6}
set control   {18 0.15 6}
set tail_main {50 0.5 10}
set tail_ctrl {45 0.5 9}
set reference {5 0.5 1}
set replica   {7 0.15 1}
# res_high_po: width and length
set load_res    {5.73 14}
set bias_res    {0.69 20}
set replica_res {0.69 26}
set tail_res    {0.69 9}
# MIM capacitors: width and length
set coupling_cap {14 14}
set nb_cap       {22 22}
# dummy fingers at each row end
set dummy_fingers 2
# share of each latch contact under metal 1: shorter straps couple less to the gates beside them
set strap_cover 40
# series segments of each clock bias resistor
set bias_segments 2

# routing grid (um)
set track_width 0.3
set track_pitch 0.6
set trunk_width 0.4
set trunk_pitch 0.7
set link_width  0.4
set link_pitch  0.8
set sd_pitch    0.6
set shield_width 0.3
set band_pitch  0.8
# half the gap between the latches
set channel     0.6
set ring_width  0.6
set ring_space  1.5

set out build/layout/pinqo_div.gds
source [file join [file dirname [info script]] draw.tcl]

units microns
drc off
snap internal

proc unique {list} {
  set seen {}
  foreach item $list { if {$item ni $seen} { lappend seen $item } }
  return $seen
}

# Tracks of a row on metal 2: source and drain nets over the diffusion in the order given (top
# first, at most pitch apart), gate nets above and below (inner first); each contact and pad gets
# a via to its net's track. A track runs over its vias and on to the x's that ends gives for its
# net (trunks, taps). The data nets' tracks of a row all share one extent, so that both nets of a
# pair cross the same wires. Returns the track y of each net as {net {y ...}} and the row's outer
# extents.
proc route_row {row order ends pitch {gate_pitch 0.6}} {
  global track_width partner
  lassign $order sd top bottom
  set mid [expr {([dict get $row dy1] + [dict get $row dy2]) / 2.0}]
  set n [llength $sd]
  set room [expr {[dict get $row dy2] - [dict get $row dy1] - $track_width - 0.3}]
  set pitch [expr {$n > 1 ? min($pitch, $room / ($n - 1)) : 0}]
  if {$n > 1 && $pitch < $track_width + 0.14} { error "row too narrow for $n tracks" }
  # each track: net, y, side, rank from the row
  set lines {}
  set i 0
  foreach net $sd {
    lappend lines [list $net [expr {$mid + (($n - 1) / 2.0 - $i) * $pitch}] sd 0]
    incr i
  }
  set edges [dict create top [dict get $row y2] bottom [dict get $row y1]]
  foreach side {top bottom} gates [list $top $bottom] {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set ypad [dict get $row pad_$side]
    set i 0
    foreach net $gates {
      lappend lines [list $net [expr {$ypad + $sign * $i * $gate_pitch}] $side $i]
      incr i
    }
    if {$i > 0} {
      dict set edges $side [expr {$ypad + $sign * (($i - 1) * $gate_pitch + $track_width / 2.0 + 0.05)}]
    }
  }
  # x's of each track's vias and ends, then the shared extent of the data tracks
  set spans {}
  set data_xs {}
  foreach line $lines {
    lassign $line net y side rank
    set xs [track_ends $ends $net]
    if {$side eq "sd"} {
      foreach c [dict get $row contacts] {
        if {[lindex $c 1] eq $net} { lappend xs [lindex $c 0] }
      }
    } else {
      foreach p [dict get $row pads] {
        if {[lindex $p 1] eq $side && [lindex $p 2] eq $net} { lappend xs [lindex $p 0] }
      }
    }
    lappend spans $xs
    if {[dict exists $partner $net]} { set data_xs [concat $data_xs $xs] }
  }
  set tracks [dict create]
  foreach line $lines xs $spans {
    lassign $line net y side rank
    if {[dict exists $partner $net]} { set xs $data_xs }
    if {$side eq "sd"} {
      foreach c [dict get $row contacts] {
        if {[lindex $c 1] eq $net} { via1 [lindex $c 0] $y v }
      }
    } else {
      set sign [expr {$side eq "top" ? 1 : -1}]
      set ypad [dict get $row pad_$side]
      foreach p [dict get $row pads] {
        lassign $p x s g
        if {$s ne $side || $g ne $net} continue
        if {$rank == 0} {
          via1 $x $y h
        } else {
          vwire m1 $x $ypad [expr {$y + $sign * 0.16}] 0.26
          via1 $x $y v
        }
      }
    }
    hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y $track_width
    dict lappend tracks $net $y
  }
  return [dict create tracks $tracks top [dict get $edges top] bottom [dict get $edges bottom]]
}

proc track_ends {ends net} {
  if {[dict exists $ends $net]} { return [dict get $ends $net] }
  return {}
}

# Units of a matched pair with a common source: two-finger units in the order A B A B ..., so that
# the row turned about its centre is itself with A and B swapped, each device beside one dummy;
# an odd finger of each device at the row ends, dummies outside.
proc pair_units {nf a b source} {
  global dummy_fingers
  lassign $a name_a gate_a drain_a
  lassign $b name_b gate_b drain_b
  set pattern {}
  for {set k 0} {$k < 2 * ($nf / 2)} {incr k} {
    if {$k % 2 == 0} {
      lappend pattern [list $name_a 2 $gate_a $drain_a $source]
    } else {
      lappend pattern [list $name_b 2 $gate_b $drain_b $source]
    }
  }
  if {$nf % 2} {
    set pattern [concat [list [list $name_a 1 $gate_a $drain_a $source]] $pattern \
      [list [list $name_b 1 $gate_b $drain_b $source]]]
  }
  # dummies on their own diffusion with every terminal on ground, which LVS drops
  set dummy [list dummy $dummy_fingers VSS VSS VSS]
  return [concat [list $dummy] $pattern [list $dummy]]
}

# ---------------------------------------------------------------------------------------------
# One latch, drawn with its inner edge at x = 0; the master is its mirror image.
load pinqo_div_latch
set rows {
  control {MXP CKP SX MXN CKN XO TX}
  clock   {MCP CKP SX MCN CKN SH TM}
  sample  {MSP DP QN MSN DN QP SX}
  hold    {MHP QP QN MHN QN QP SH}
}
# each data net and its complement
set partner [dict create DP DN DN DP QP QN QN QP]
# the gap below each row, with a ground shield in it; the clock links run in the gap below the
# clock row, the SX links in the gap below the sample row. The data rows see equal gaps on both
# sides, the one above the hold row included.
set row_gap 2.4
# the two gate tracks on each side of a row, apart to couple less
set gate_pitch [dict create control 1.2 clock 1.2 sample 0.6 hold 0.6]
set gaps [dict create control 1.2 clock $row_gap sample $row_gap hold $row_gap]

# rows from the bottom; drains and source over the diffusion, gate A inner above and gate B
# inner below, so that the two sides of each pair mirror each other
set y 0
set latch_rows [dict create]
set orders [dict create]
set shield_y [dict create]
set widest [dict create low 0 high 0]
foreach {kind spec} $rows {
  lassign $spec name_a gate_a drain_a name_b gate_b drain_b source
  lassign [finger [set $kind]] w l nf
  set units [pair_units $nf [list $name_a $gate_a $drain_a] [list $name_b $gate_b $drain_b] $source]
  set reach [expr {[dict get $gate_pitch $kind] + $track_width / 2.0 + 0.05 - $pad_inset}]
  set gap [dict get $gaps $kind]
  dict set shield_y $kind [expr {$y + $gap / 2.0}]
  set row [mos_row $kind $w $l $units 0 [expr {$y + $gap + $reach}] $strap_cover]
  dict set latch_rows $kind $row
  dict set orders $kind [list [list $drain_a $source $drain_b] [list $gate_a $gate_b] [list $gate_b $gate_a]]
  set group [expr {$kind in {sample hold} ? "high" : "low"}]
  dict set widest $group [expr {max([dict get $widest $group], [dict get $row x2])}]
  set y [expr {[dict get $row y2] + $reach}]
}

# trunks on metal 3. At the inner edge the clock nets that the clock links join (CKP two pitches
# outside CKN, so that the clock feed can join each clock link at its midpoint, clear of the VCK
# line on the axis) and XO. The data rows lie next to the channel, their trunks over them in
# mirror order about the rows' axis, between two SX trunks beside the sample row and two ground
# shields above it; the clock and control rows lie beyond, then the nets that stay in the latch.
# The data trunks sit a third of a load pitch apart, so that QP and QN reach their loads over two
# equal jogs.
lassign $load_res load_w load_l
set load_space 0.48
set load_pitch [expr {$load_w + $load_space}]
set data_pitch [expr {$load_pitch / 3.0}]
set load_jog 2.4
set inner_trunks {CKN XO CKP}
set data_trunks {GI QP DP DN QN GO}
set outer_trunks {SH TM TX}
set x 0.8
foreach net $inner_trunks {
  dict set trunk_at $net $x
  set x [expr {$x + $trunk_pitch}]
}
# the data rows' axis: the rows clear of the master's, the inner dummy load clear of the channel
set axis_high [expr {max([dict get $widest high] / 2.0 + 0.3 - $channel, \
  $load_pitch + $load_w / 2.0 + 0.3 + 1.5 * $data_pitch - $load_jog, $x + 2.5 * $data_pitch)}]
set i 0
foreach net $data_trunks {
  dict set trunk_at $net [expr {$axis_high + ($i - 2.5) * $data_pitch}]
  incr i
}
dict set trunk_at SXI [dict get $trunk_at GI]
dict set trunk_at SXO [dict get $trunk_at GO]
set rows_x1 [expr {$axis_high + $trunk_pitch / 2.0 + 0.6}]
set axis_low [expr {$rows_x1 + [dict get $widest low] / 2.0}]
set axes [dict create control $axis_low clock $axis_low sample $axis_high hold $axis_high]
set x [expr {max($rows_x1 + [dict get $widest low], $axis_high + [dict get $widest high] / 2.0) + 0.6 + $trunk_pitch / 2.0}]
foreach net $outer_trunks {
  dict set trunk_at $net $x
  set x [expr {$x + $trunk_pitch}]
}
set trunks_end [expr {$x - $trunk_pitch / 2.0}]
# the links join the inner SX trunk, the clock and control rows reach the outer one
dict set trunk_at SX [dict get $trunk_at SXI]
set row_ends [dict replace $trunk_at SX [dict get $trunk_at SXO]]

# rows on one axis, routed; the dummies' metal joined and taken to a shield, the inner dummy's
# down and the outer one's up, as the row turned about its centre
dict set shield_y top [expr {$y + $row_gap / 2.0}]
set connect [dict create]
set zones {}
set kinds [concat [dict keys $rows] top]
foreach {kind spec} $rows {
  set row [dict get $latch_rows $kind]
  set row [shift_row $kind $row [expr {[dict get $axes $kind] - ([dict get $row x1] + [dict get $row x2]) / 2.0}]]
  set ends $row_ends
  if {$kind eq "sample"} { dict set ends SX [list [dict get $trunk_at SXI] [dict get $trunk_at SXO]] }
  set routed [route_row $row [dict get $orders $kind] $ends $sd_pitch [dict get $gate_pitch $kind]]
  dict for {net ys} [dict get $routed tracks] {
    foreach yy $ys {
      dict lappend connect $net $yy
      if {$net eq "SX" && $kind eq "sample"} { dict lappend connect SXI $yy }
    }
  }
  lappend zones [list [dict get $routed bottom] [dict get $routed top]]
  set ys [dict get $shield_y $kind]
  set above [dict get $shield_y [lindex $kinds [expr {[lsearch $kinds $kind] + 1}]]]
  foreach index [list 0 [expr {[dict get $row count] - 1}]] yv [list $ys $above] {
    select cell ${kind}_$index
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    rect m1 $dx1 $dy1 $dx2 $dy2
    set xc [expr {($dx1 + $dx2) / 2.0}]
    vwire m1 $xc [expr {min($yv - 0.16, $dy1)}] [expr {max($yv + 0.16, $dy2)}] 0.3
    via1 $xc $yv v
  }
  hwire m2 -$channel [expr {$trunks_end + 0.2}] $ys $shield_width
  via1 -$channel $ys h
  if {$kind eq "hold"} {
    dict lappend connect GI $ys
    dict lappend connect GO $ys
  }
  dict set latch_rows $kind $row
}

# a last shield above the hold row, then the data links in a band, each between two ground shields
hwire m2 -$channel [expr {$trunks_end + 0.2}] [dict get $shield_y top] $shield_width
via1 -$channel [dict get $shield_y top] h
dict lappend connect GI [dict get $shield_y top]
dict lappend connect GO [dict get $shield_y top]
set band_y0 [expr {$y + $row_gap}]
set link_top [expr {$band_y0 + 8 * $band_pitch}]
set link_y [dict create]
foreach net {IP QP IN QN} k {1 3 5 7} { dict set link_y $net [expr {$band_y0 + $k * $band_pitch}] }
set band_shields {}
foreach k {0 2 4 6 8} { lappend band_shields [expr {$band_y0 + $k * $band_pitch}] }
lappend zones [list [expr {$band_y0 - 0.2}] [expr {$link_top + 0.2}]]
# clock and SX links beside the shields below the clock and sample rows
set yc [dict get $shield_y clock]
dict set link_y ckpg [expr {$yc - $link_pitch / 2}]
dict set link_y ckng [expr {$yc + $link_pitch / 2}]
set yc [dict get $shield_y sample]
dict set link_y sxm [expr {$yc - $link_pitch / 2}]
dict set link_y sxs [expr {$yc + $link_pitch / 2}]
# each link: net, master trunk, slave trunk
set links {
  ckpg CKP CKN
  ckng CKN CKP
  sxm  SX  XO
  sxs  XO  SX
  IP   QP  DP
  IN   QN  DN
  QP   DN  QP
  QN   DP  QN
}
set reach [dict create]
foreach {link master slave} $links {
  dict lappend reach $master [dict get $link_y $link]
  dict lappend reach $slave [dict get $link_y $link]
}

# loads above the band, a dummy at each end; RLP and RLN reach the QP and QN trunks over two
# equal jogs, upper ends to the supply rail drawn at the top level
set jog_y [expr {$link_top + 0.8}]
set x [expr {[dict get $trunk_at QP] + $load_jog - $load_pitch - $load_w / 2.0}]
set loads {}
foreach name {RLDI RLP RLN RLDO} {
  set bb [place $name [res_device $load_w] $x [expr {$link_top + 1.6}] l $load_l]
  lappend loads $name $bb
  set x [expr {$x + $load_pitch}]
}
foreach {name bb} $loads {
  lassign [terminal $bb $load_l bottom] xb yb
  lassign [terminal $bb $load_l top] xt load_top
  switch $name {
    RLP - RLN {
      set net [string map {RL Q} $name]
      vwire m1 $xb $yb [expr {$jog_y - 0.16}] 0.3
      via1 $xb $jog_y v
      hwire m2 [expr {[dict get $trunk_at $net] - 0.2}] [expr {$xb + 0.2}] $jog_y $track_width
      dict lappend connect $net $jog_y
    }
    default {
      # dummy: both ends on the supply
      rect m1 [expr {[lindex $bb 0] + 0.1}] $yb [expr {[lindex $bb 2] - 0.1}] $load_top
    }
  }
}
lappend zones [list [expr {$jog_y - 0.2}] [expr {$jog_y + 0.2}]]

# trunks: from their lowest to their highest connection, then over each zone they reach into;
# the tail trunks run on to the bottom edge, the shields through the band; the links join SXI
foreach net [concat $inner_trunks SXI SXO $data_trunks $outer_trunks] {
  set vias [dict get $connect [string map {SXO SX} $net]]
  set ys $vias
  if {[dict exists $reach [string map {SXI SX} $net]]} { set ys [concat $ys [dict get $reach [string map {SXI SX} $net]]] }
  if {$net in {TM TX}} { lappend ys 0 }
  if {$net in {GI GO}} { set ys [concat $ys $band_shields] }
  set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
  set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
  foreach zone $zones {
    lassign $zone z1 z2
    if {$lo < $z2 && $hi > $z1} {
      set lo [expr {min($lo, $z1)}]
      set hi [expr {max($hi, $z2)}]
    }
  }
  set x [dict get $trunk_at $net]
  vwire m3 $x $lo $hi $trunk_width
  foreach yy $vias { via2 $x $yy }
}
select top cell
set latch_box [box values]

# ---------------------------------------------------------------------------------------------
# Top level, symmetric about x = 0: clock coupling and bias resistors at the bottom, the shared
# tail row, the two latches (master left, mirrored), the clock-common-mode replica at the top,
# the reference capacitor beside the slave.
load pinqo_div
set feed [expr {([dict get $trunk_at CKP] - [dict get $trunk_at CKN]) / 2.0}]
lassign $latch_box lbx1 lby1 lbx2 lby2
set latch_outer [expr {$channel + $lbx2}]

proc place_at {name device x y anchor args} {
  set bb [place $name $device 0 0 {*}$args]
  lassign $bb x1 y1 x2 y2
  switch $anchor {
    ll { set px $x; set py $y }
    lr { set px [expr {$x - ($x2 - $x1)}]; set py $y }
  }
  select cell $name
  box values {*}[select bbox]
  move to [gr $px] [gr $py]
  set bb [select bbox]
  select clear
  return $bb
}

# bias resistors in series segments from the axis outward, the first one's top end on the clock
# feed line; the last one's free end is VCK
lassign $bias_res bw bl
set segment [expr {double($bl) / $bias_segments}]
set segment_pitch [expr {$bw + 0.48}]
set bias [dict create]
foreach {side sign} {P -1 N 1} {
  for {set k 0} {$k < $bias_segments} {incr k} {
    set xc [expr {$sign * ($feed + $k * $segment_pitch)}]
    dict set bias $side $k [place_at XRB$side$k [res_device $bw] [expr {$xc - $bw / 2.0}] 0 ll l $segment]
  }
  for {set k 0} {$k < $bias_segments - 1} {incr k} {
    set end [expr {$k % 2 ? "top" : "bottom"}]
    lassign [terminal [dict get $bias $side $k] $segment $end] xa ya
    lassign [terminal [dict get $bias $side [expr {$k + 1}]] $segment $end] xb yb
    hwire m1 $xa $xb $ya 0.4
  }
}
set vck_end [expr {$bias_segments % 2 ? "bottom" : "top"}]

# coupling capacitors turned so that their pin plates' contacts face the bottom edge; metal 3
# keeps 1.34 um from a MIM's top plate (capm.11)
lassign $coupling_cap cw cl
set mim_clear 1.6
set outer_segment [dict get $bias N [expr {$bias_segments - 1}]]
set ccn_x [expr {[lindex $outer_segment 2] + 0.6}]
set ccp [place_at XCCP sky130_fd_pr__cap_mim_m3_1 [expr {-$ccn_x}] 0 lr w $cw l $cl orient {{rotate 90}}]
set ccn [place_at XCCN sky130_fd_pr__cap_mim_m3_1 $ccn_x 0 ll w $cw l $cl orient {{rotate 90}}]
set jog_y [expr {[lindex $ccp 3] + $mim_clear}]
set band_top [expr {max($jog_y + 0.2, [lindex $outer_segment 3])}]

# tail row: one mirror row, common-centroid, reference finger in the middle
lassign [finger $tail_main] tw tl tm_nf
lassign [finger $tail_ctrl] xw xl tx_nf
lassign [finger $reference] rw rl ref_nf
if {$tw != $xw || $tw != $rw || $tl != $xl || $tl != $rl} { error "the mirror row needs equal fingers" }
proc groups {name nf drain} {
  set items {}
  for {set k 0} {$k < $nf / 2} {incr k} { lappend items [list $name 2 NB $drain VSS] }
  if {$nf % 2} { lappend items [list $name 1 NB $drain VSS] }
  return $items
}
# master and slave swapped, for the half beyond the axis
proc swapped {items} {
  lmap item $items { string map {MT ST ST MT _m _s _s _m} $item }
}
set left {}
set centre {}
set sides [dict create]
foreach {name nf drain} [list MTM $tm_nf tm_m MTX $tx_nf tx_m STM $tm_nf tm_s STX $tx_nf tx_s] {
  set items [groups $name $nf $drain]
  set pairs [lsearch -all -inline -index 1 $items 2]
  set half [expr {[llength $pairs] / 2}]
  dict set sides $name [lrange $pairs 0 $half-1]
  if {[string index $name 0] eq "M"} {
    set centre [concat $centre [lrange $pairs [expr {2 * $half}] end] [lsearch -all -inline -index 1 $items 1]]
  }
}
# left half: the four devices in turn; the right half is its mirror image with master and slave
# swapped, so that each tail sees the other's surroundings mirrored
set more 1
for {set k 0} {$more} {incr k} {
  set more 0
  foreach name {MTM STM MTX STX} {
    set items [dict get $sides $name]
    if {$k < [llength $items]} { lappend left [lindex $items $k]; set more 1 }
  }
}
set dummy [list dummy $dummy_fingers VSS VSS VSS]
set half_units [concat $left $centre]
set tail_units [concat [list $dummy] $half_units [groups REF $ref_nf NB] \
  [lreverse [swapped $half_units]] [list $dummy]]
set tail_y [expr {$band_top + 1.0}]
set tail [mos_row tail $tw $tl $tail_units 0 $tail_y]
set tail [shift_row tail $tail [expr {-([dict get $tail x1] + [dict get $tail x2]) / 2.0}]]

# latches above the tail row's gate tracks and a tap strap (LU.2: n-diffusion within 15 um of a tap)
set strap_y [expr {[dict get $tail y2] + 2 * $track_pitch + 0.5}]
set latch_y [expr {$strap_y + $ring_width + 0.5 - $lby1}]
box values 0 0 0 0
getcell pinqo_div_latch
identify latch_slave
box values {*}[select bbox]
move to [gr [expr {$channel + $lbx1}]] [gr [expr {$latch_y + $lby1}]]
select clear
box values 0 0 0 0
getcell pinqo_div_latch
identify latch_master
sideways
box values {*}[select bbox]
move to [gr [expr {-$channel - $lbx2}]] [gr [expr {$latch_y + $lby1}]]
select clear
proc at {side net} {
  global channel trunk_at
  set x [expr {$channel + [dict get $trunk_at $net]}]
  return [expr {$side eq "master" ? -$x : $x}]
}
set latch_top [expr {$latch_y + $lby2}]

# reference capacitor beside the slave, above the strap
lassign $nb_cap nw nl
set cnb [place_at XCNB sky130_fd_pr__cap_mim_m3_1 [expr {$latch_outer + 1.5}] [expr {$strap_y + $ring_width + 1.0}] ll w $nw l $nl]

# clock-common-mode replica above the loads: R_T, the clock finger, R_K
lassign [finger $replica] kw kl knf
lassign $replica_res kw_res kl_res
lassign $tail_res tw_res tl_res
set band_y [expr {$latch_top + 1.5}]
set mk [place_at XMK sky130_fd_pr__nfet_01v8 $contact_edge $band_y lr w $kw l $kl nf $knf]
set mk_mid [expr {([lindex $mk 1] + [lindex $mk 3]) / 2.0}]
set rk [place_at XRK [res_device $kw_res] [expr {[lindex $mk 2] + 0.8}] 0 ll l $kl_res orient {{rotate 90}}]
set rt [place_at XRT [res_device $tw_res] [expr {[lindex $mk 0] - 0.8}] 0 lr l $tl_res orient {{rotate 90}}]
foreach {name bb} [list XRK $rk XRT $rt] {
  select cell $name
  move n [gr [expr {$mk_mid - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]]
  select clear
}
set rk [list [lindex $rk 0] [expr {$mk_mid - $kw_res / 2.0}] [lindex $rk 2] [expr {$mk_mid + $kw_res / 2.0}]]
set rt [list [lindex $rt 0] [expr {$mk_mid - $tw_res / 2.0}] [lindex $rt 2] [expr {$mk_mid + $tw_res / 2.0}]]

# the ring: one substrate tap around everything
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
# straps: across above the tail row, up the channel between the latches, and up both latches' outer
# edges, since the wide loads leave the rows' outer fingers over 15 um from the channel
ring_side $rx1 $strap_y $rx2 [expr {$strap_y + $rw2}]
ring_side [expr {-$rw2 / 2.0}] [expr {$strap_y + $rw2}] [expr {$rw2 / 2.0}] [expr {$latch_y + $link_top}]
foreach sign {-1 1} {
  set xs [expr {$sign * ($latch_outer + 0.3 + $rw2 / 2.0)}]
  ring_side [expr {$xs - $rw2 / 2.0}] [expr {$strap_y + $rw2}] [expr {$xs + $rw2 / 2.0}] [expr {$latch_y + $link_top}]
}
set ring_left [expr {$rx1 + $rw2 / 2.0}]
set ring_right [expr {$rx2 - $rw2 / 2.0}]

# tail tracks: to both latches' trunks, NB to the reference capacitor, ground to the ring
set nb_x [expr {[lindex $cnb 0] + 2.0}]
set gnd_x [expr {[lindex $cnb 2] - 0.24}]
set ends [dict create NB [list [expr {-$nb_x}] $nb_x] VSS [list $ring_left $ring_right]]
foreach side {master slave} suffix {m s} {
  dict lappend ends tm_$suffix [at $side TM]
  dict lappend ends tx_$suffix [at $side TX]
}
set tail_order [list {VSS tm_m tx_m NB tx_s tm_s VSS} [unique [lmap p [dict get $tail pads] {lindex $p 2}]] {}]
set routed [route_row $tail $tail_order $ends $track_pitch]
set tail_tracks [dict get $routed tracks]
foreach y [dict get $tail_tracks VSS] {
  via1 $ring_left $y v
  via1 $ring_right $y v
}
# NB: reference drain track, gate track and the capacitor's top plate
set nb_ys [dict get $tail_tracks NB]
foreach y $nb_ys { via2 $nb_x $y }
vwire m3 $nb_x [expr {[tcl::mathfunc::min {*}$nb_ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$nb_ys] + 0.2}] $trunk_width
set nb_high [tcl::mathfunc::max {*}$nb_ys]
via3 $nb_x $nb_high
vwire m4 $nb_x $nb_high [expr {[lindex $cnb 1] + 2.0}] $link_width
# reference capacitor's bottom plate to ground
set gnd_y [lindex [dict get $tail_tracks VSS] end]
via2 $gnd_x $gnd_y
via3 $gnd_x $gnd_y
vwire m3 $gnd_x [expr {$gnd_y - 0.35}] [expr {$gnd_y + 0.35}] $trunk_width
vwire m4 $gnd_x $gnd_y [expr {[lindex $cnb 1] + 2.0}] $link_width

# latch trunks down to the tail tracks
foreach side {master slave} suffix {m s} {
  foreach {net tail_net} [list TM tm_$suffix TX tx_$suffix] {
    set x [at $side $net]
    set y [lindex [dict get $tail_tracks $tail_net] end]
    vwire m3 $x [expr {$y - 0.2}] [expr {$latch_y + 0.2}] $trunk_width
    via2 $x $y
  }
}

# cross-latch links on metal 4, each pair of one extent: the data links over both data trunk
# groups, the clock and SX links out to the farther of their trunks
set data_end [expr {$channel + [dict get $trunk_at QN]}]
foreach {link master slave} $links {
  set y [expr {$latch_y + [dict get $link_y $link]}]
  via3 [at master $master] $y
  via3 [at slave $slave] $y
  switch $link {
    ckpg - ckng { set end [expr {$channel + [dict get $trunk_at CKP]}] }
    sxm - sxs { set end [expr {$channel + [dict get $trunk_at SX]}] }
    default { set end $data_end }
  }
  hwire m4 [expr {-$end - 0.2}] [expr {$end + 0.2}] $y $link_width
}
# band shields, tied to both ground trunks of each latch
set shield_end [expr {$channel + [dict get $trunk_at GO]}]
foreach yb $band_shields {
  set y [expr {$latch_y + $yb}]
  hwire m4 [expr {-$shield_end - 0.2}] [expr {$shield_end + 0.2}] $y $shield_width
  foreach side {master slave} {
    foreach net {GI GO} { via3 [at $side $net] $y }
  }
}

# clock feeds: each coupling capacitor's top plate up to its clock line's midpoint, past the bias
# resistor's clock end
foreach {cap side link sign} [list $ccp P ckpg -1 $ccn N ckng 1] {
  set xf [expr {$sign * $feed}]
  set xt [expr {$sign > 0 ? [lindex $cap 0] + 0.8 : [lindex $cap 2] - 0.8}]
  vwire m4 $xt [expr {[lindex $cap 3] - 1.5}] [expr {$jog_y + 0.2}] $link_width
  via3 $xt $jog_y
  hwire m3 $xt $xf $jog_y $trunk_width
  lassign [terminal [dict get $bias $side 0] $segment top] xr yr
  stack12 $xf $yr
  set yl [expr {$latch_y + [dict get $link_y $link]}]
  vwire m3 $xf [expr {$yr - 0.2}] [expr {$yl + 0.2}] $trunk_width
  via3 $xf $yl
}

# VCK: the bias resistors' free ends joined across the axis, up the axis to the replica
set last [expr {$bias_segments - 1}]
lassign [terminal [dict get $bias P $last] $segment $vck_end] xv1 yv
lassign [terminal [dict get $bias N $last] $segment $vck_end] xv2 yv
if {$vck_end eq "top"} { set yv [expr {$yv + 0.6}] }
via1 $xv1 $yv v
via1 $xv2 $yv v
hwire m2 $xv1 $xv2 $yv $track_width
via2 0 $yv
set drain_x 0.0
stack12 $drain_x $mk_mid
vwire m3 0 [expr {$yv - 0.2}] [expr {$mk_mid + 0.2}] $trunk_width
# clock finger: gate to drain, source to R_T; R_K from VCK to the supply; R_T to ground
# the generator's gate pads sit 0.05 to 0.28 um inside the device box
rect m1 [expr {$drain_x - 0.115}] [expr {[lindex $mk 3] - 0.6}] [expr {$drain_x + 0.115}] [expr {[lindex $mk 3] - 0.05}]
set gate_x [expr {([lindex $mk 0] + [lindex $mk 2]) / 2.0}]
rect m1 [expr {$gate_x - 0.19}] [expr {[lindex $mk 1] + 0.05}] [expr {$gate_x + 0.19}] [expr {[lindex $mk 1] + 0.28}]
lassign [terminal $rk $kl_res left] xk yk
hwire m1 $drain_x $xk $yk 0.3
lassign [terminal $rt $tl_res right] xs ys
hwire m1 $xs [expr {[lindex $mk 0] + $contact_edge}] $ys 0.3
lassign [terminal $rt $tl_res left] xg yg
vwire m1 $xg $yg $ry2 0.3
lassign [terminal $rk $kl_res right] xv yv2
set rail_y [expr {$latch_y + $load_top}]
vwire m1 $xv $rail_y $yv2 0.3

# supply rail over the loads' upper ends
set rail_x1 [expr {-$channel - $lbx2}]
set rail_x2 [expr {max($channel + $lbx2, $xv + 0.15)}]
hwire m1 $rail_x1 $rail_x2 $rail_y 1.0

# ports
port_label VDD m1 [expr {$rail_x2 - 0.5}] $rail_y
port_label VSS m1 [expr {($rx1 + $rx2) / 2.0}] [expr {$ry1 + $rw2 / 2.0}]
port_label CKP m4 [expr {([lindex $ccp 0] + [lindex $ccp 2]) / 2.0}] [expr {[lindex $ccp 1] + 0.24}]
port_label CKN m4 [expr {([lindex $ccn 0] + [lindex $ccn 2]) / 2.0}] [expr {[lindex $ccn 1] + 0.24}]
port_label IBIAS m4 [expr {([lindex $cnb 0] + [lindex $cnb 2]) / 2.0 - 1.0}] [expr {([lindex $cnb 1] + [lindex $cnb 3]) / 2.0}]
foreach net {IP IN} { port_label $net m4 [expr {0.1 - $data_end}] [expr {$latch_y + [dict get $link_y $net]}] }
foreach net {QP QN} { port_label $net m4 [expr {$data_end - 0.1}] [expr {$latch_y + [dict get $link_y $net]}] }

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
