# Pinqo layout drawing helpers

# the kit's rules that the MOS rows follow
set rules $sky130::ruleset
# diffusion beyond a contact centre, and poly pad centre inside the device box
set contact_edge [expr {[dict get $rules contact_size] / 2.0 + [dict get $rules diff_surround]}]
set pad_inset [expr {[dict get $rules contact_size] / 2.0 + [dict get $rules poly_surround]}]
set diff_space [dict get $rules diff_spacing]
# the generator alternates gate contacts top and bottom below this length
set alternate_below 0.26

# geometry helpers
proc gr {v} { expr {round($v * 200.0) / 200.0} }
proc rect {layer x1 y1 x2 y2} {
  box values [gr [expr {min($x1,$x2)}]] [gr [expr {min($y1,$y2)}]] \
    [gr [expr {max($x1,$x2)}]] [gr [expr {max($y1,$y2)}]]
  paint $layer
}
proc via1 {x y {dir v}} {
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  if {$dir eq "v"} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  } else {
    rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
  }
  rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc via2 {x y} {
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
  rect m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
  rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc via3 {x y} {
  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
# m1 pad with vias up to metal 3
proc stack12 {x y} { via1 $x $y; via2 $x $y }
proc hwire {layer x1 x2 y width} {
  rect $layer $x1 [expr {$y-$width/2.0}] $x2 [expr {$y+$width/2.0}]
}
proc vwire {layer x y1 y2 width} {
  rect $layer [expr {$x-$width/2.0}] $y1 [expr {$x+$width/2.0}] $y2
}

# place a kit generator cell with its box's lower left at x y
proc place {name device x y args} {
  set orient ""
  if {[dict exists $args orient]} {
    set orient [dict get $args orient]
    dict unset args orient
  }
  box values 0 0 0 0
  magic::gencell sky130::$device $name {*}$args guard 0
  select cell $name
  foreach step $orient { {*}$step }
  box values {*}[select bbox]
  move to [gr $x] [gr $y]
  set bb [select bbox]
  select clear
  return $bb
}

proc res_device {width} {
  return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
}

# A row of MOSFET units in one diffusion line. Each unit is {device fingers gate drain source},
# one generator cell with its fingers; units abut on a shared end contact where the nets agree.
# Returns the contacts {x net}, the gate pads {x side net} and the row's y extents.
proc mos_row {prefix w l units x0 y0 {cover 100}} {
  global contact_edge pad_inset diff_space alternate_below
  set alternate [expr {$l < $alternate_below}]
  set contacts {}
  set pads {}
  set right ""
  set previous 0
  set xr $x0
  set index 0
  foreach unit $units {
    lassign $unit device nf gate drain source
    set abut 0
    if {$right ne "" && (!$alternate || ($previous % 2 == 0 && $nf % 2 == 0))} {
      if {$right eq $source} {
        set left $source
        set abut 1
      } elseif {$right eq $drain} {
        set left $drain
        set abut 1
      }
    }
    if {$abut} {
      set xl [expr {$xr - 2 * $contact_edge}]
    } else {
      set left [expr {$nf % 2 ? $drain : $source}]
      set xl [expr {$right eq "" ? $xr : $xr + $diff_space}]
    }
    set other [expr {$left eq $source ? $drain : $source}]
    set bb [place ${prefix}_$index sky130_fd_pr__nfet_01v8 $xl $y0 w $w l $l nf $nf viasrc $cover viadrn $cover]
    lassign $bb bx1 by1 bx2 by2
    set pitch [expr {($bx2 - $bx1 - 2 * $contact_edge) / $nf}]
    for {set j 0} {$j <= $nf} {incr j} {
      set net [expr {$j % 2 ? $other : $left}]
      lappend contacts [list [expr {$bx1 + $contact_edge + $j * $pitch}] $net]
    }
    for {set k 0} {$k < $nf} {incr k} {
      set x [expr {$bx1 + $contact_edge + ($k + 0.5) * $pitch}]
      if {$alternate && $nf > 1} {
        lappend pads [list $x [expr {$k % 2 ? "top" : "bottom"}] $gate]
      } else {
        lappend pads [list $x top $gate] [list $x bottom $gate]
      }
    }
    set right $net
    set previous $nf
    set xr $bx2
    incr index
  }
  set height [expr {$by2 - $by1}]
  return [dict create count $index contacts $contacts pads $pads x1 $x0 x2 $xr \
    y1 $by1 y2 $by2 dy1 [expr {$by1 + ($height - $w) / 2.0}] dy2 [expr {$by2 - ($height - $w) / 2.0}] \
    pad_top [expr {$by2 - $pad_inset}] pad_bottom [expr {$by1 + $pad_inset}]]
}

# move a placed row sideways
proc shift_row {prefix row dx} {
  for {set index 0} {$index < [dict get $row count]} {incr index} {
    select cell ${prefix}_$index
    move e [gr $dx]
    select clear
  }
  dict set row contacts [lmap c [dict get $row contacts] { list [expr {[lindex $c 0] + $dx}] [lindex $c 1] }]
  dict set row pads [lmap p [dict get $row pads] { list [expr {[lindex $p 0] + $dx}] {*}[lrange $p 1 end] }]
  dict set row x1 [expr {[dict get $row x1] + $dx}]
  dict set row x2 [expr {[dict get $row x2] + $dx}]
  return $row
}

proc finger {size} {
  lassign $size wtotal l nf
  return [list [expr {double($wtotal) / $nf}] $l $nf]
}

# a resistor terminal's centre: bottom or top end of a vertical cell, left or right of a turned one
proc terminal {bb length end} {
  lassign $bb x1 y1 x2 y2
  set xc [expr {($x1 + $x2) / 2.0}]
  set yc [expr {($y1 + $y2) / 2.0}]
  switch $end {
    bottom { return [list $xc [expr {($y1 + $yc - $length / 2.0) / 2.0}]] }
    top    { return [list $xc [expr {($y2 + $yc + $length / 2.0) / 2.0}]] }
    left   { return [list [expr {($x1 + $xc - $length / 2.0) / 2.0}] $yc] }
    right  { return [list [expr {($x2 + $xc + $length / 2.0) / 2.0}] $yc] }
  }
}

# one side of a substrate tap ring, contacts along its longer edge
proc ring_side {x1 y1 x2 y2} {
  set h [expr {abs($x2 - $x1) > abs($y2 - $y1)}]
  rect psd $x1 $y1 $x2 $y2
  if {$h} {
    set yc [expr {($y1 + $y2) / 2.0}]
    rect psc [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
  } else {
    set xc [expr {($x1 + $x2) / 2.0}]
    rect psc [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    rect li [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
  }
  rect m1 $x1 $y1 $x2 $y2
}

# a port label on metal
proc port_label {name layer x y} {
  box values [gr [expr {$x - 0.1}]] [gr [expr {$y - 0.1}]] [gr [expr {$x + 0.1}]] [gr [expr {$y + 0.1}]]
  label $name c $layer
  port make
}
