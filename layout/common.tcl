# Painting helpers for the layout scripts (Magic, sky130A): the 5 nm grid, rectangles,
# via pads, tap bands and rings, port labels, generated device cells, the GDS write. Sourced by
# the block scripts and the macro's; coordinates in um.

proc g5 {v} { return [expr {round($v / 0.005) * 0.005}] }          ;# the 5 nm manufacturing grid
proc um {v} { return [format %.3fum [g5 $v]] }
proc rect {x0 y0 x1 y1 layer} {
  box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
             [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
  paint $layer
}
proc via12 {x y} {
  rect [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}] met1
  rect [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}] met2
  rect [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] via1
}
proc via23 {x y} {
  rect [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] met2
  rect [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] met3
  rect [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] via2
}
proc via13 {x y} { via12 $x $y; via23 $x $y }

# A tap band: diffusion, li1 and met1 over the whole band, a contact line (tap contact and mcon,
# 0.17 wide) along its middle, running the band's long way.
proc band {x0 y0 x1 y1 tap cont} {
  rect $x0 $y0 $x1 $y1 $tap
  rect $x0 $y0 $x1 $y1 li1
  rect $x0 $y0 $x1 $y1 met1
  if {$x1 - $x0 >= $y1 - $y0} {
    set c [expr {($y0 + $y1) / 2.0}]; set e [expr {($y1 - $y0) / 2.0 - 0.085}]
    set a0 [expr {$x0 + $e}]; set a1 [expr {$x1 - $e}]; set b0 [expr {$c - 0.085}]; set b1 [expr {$c + 0.085}]
  } else {
    set c [expr {($x0 + $x1) / 2.0}]; set e [expr {($x1 - $x0) / 2.0 - 0.085}]
    set a0 [expr {$c - 0.085}]; set a1 [expr {$c + 0.085}]; set b0 [expr {$y0 + $e}]; set b1 [expr {$y1 - $e}]
  }
  rect $a0 $b0 $a1 $b1 $cont
  rect $a0 $b0 $a1 $b1 mcon
}
# A tap ring of band width bw whose outer edges are x0 y0 x1 y1.
proc ring {x0 y0 x1 y1 bw tap cont} {
  band $x0 $y0 $x1 [expr {$y0 + $bw}] $tap $cont
  band $x0 [expr {$y1 - $bw}] $x1 $y1 $tap $cont
  band $x0 $y0 [expr {$x0 + $bw}] $y1 $tap $cont
  band [expr {$x1 - $bw}] $y0 $x1 $y1 $tap $cont
}
proc label_port {name x0 y0 x1 y1 layer} {
  rect $x0 $y0 $x1 $y1 $layer
  label $name c $layer
  port make
}

# met1 to met3 beside (x, y): via1 0.5 um to the left of via2, joined in met2
proc via13_left {x y} {
  via12 [expr {$x - 0.5}] $y
  rect [expr {$x - 0.68}] [expr {$y - 0.2}] $x [expr {$y + 0.2}] met2
  via23 $x $y
}
proc via34 {x y} {
  rect [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}] met3
  rect [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}] met4
  rect [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] via3
}

# A generated MOS cell inside `parent`: no guard ring, gate contacts on top only.
proc genmos {parent device w l nf} {
  return [gen $parent $device w $w l $l nf $nf guard 0 topc 1 botc 0]
}
# Geometry of a generated MOS cell in its own frame (um): diffusion box x0 y0 x1 y1, centres of the
# outermost diffusion-contact strips s0 s1, gate-contact band pc0 pc1.
proc measure {cell diff dcont} {
  set d [layer_bbox $cell $diff]
  set s [layer_bbox $cell $dcont]
  set p [layer_bbox $cell pc]
  return [dict create x0 [lindex $d 0] y0 [lindex $d 1] x1 [lindex $d 2] y1 [lindex $d 3] \
              s0 [expr {[lindex $s 0] + 0.085}] s1 [expr {[lindex $s 2] - 0.085}] \
              pc0 [lindex $p 1] pc1 [lindex $p 3]]
}
# Strip pitch of a measured cell of n fingers of length l: l + 0.29 (checked), returned.
proc strip_pitch {m l n {what strip}} {
  set p [expr {$l + 0.29}]
  set got [expr {([dict get $m s1] - [dict get $m s0]) / $n}]
  if {abs($got - $p) > 0.003} { error "$what pitch $got um, expected $p um" }
  return $p
}
# Gate-contact met1 (contact +- 0.03): inner and outer edge from the diffusion's centre.
proc cdist {m} {
  set yc [expr {([dict get $m y0] + [dict get $m y1]) / 2.0}]
  return [list [expr {[dict get $m pc0] - 0.03 - $yc}] [expr {[dict get $m pc1] + 0.03 - $yc}]]
}
# Place a measured cell with its diffusion's centre at (xc, yc); flip = 1: upside down.
proc place_cell {cell m xc yc flip name} {
  set dx [expr {([dict get $m x0] + [dict get $m x1]) / 2.0}]
  set dy [expr {([dict get $m y0] + [dict get $m y1]) / 2.0}]
  if {$flip} {
    box values [um [expr {$xc - $dx}]] [um [expr {$yc + $dy}]] [um [expr {$xc - $dx}]] [um [expr {$yc + $dy}]]
    getcell $cell v child 0 0
  } else {
    box values [um [expr {$xc - $dx}]] [um [expr {$yc - $dy}]] [um [expr {$xc - $dx}]] [um [expr {$yc - $dy}]]
    getcell $cell child 0 0
  }
  identify $name
}

# The top cell's size, its GDS ($env(TOP_GDS), else TOP.gds), then Magic's full DRC.
# Hazard: write first and once: after a DRC check or a second write Magic 8.3.629 leaves out the
# resistors' implant (86/20) (design notes, summer layout: resistor implant lost).
proc write_block {top} {
  select top cell
  set bb [lmap v [box values] {magic::i2u $v}]
  puts [format "%s: %.2f x %.2f um" $top [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
  set var [string toupper $top]_GDS
  if {[info exists ::env($var)]} { set out $::env($var) } else { set out $top.gds }
  gds write $out
  puts "wrote $out"
  drc on
  drc style drc(full)
  drc check
  drc catchup
  puts "drc count: [drc list count total]"
  foreach e [lrange [drc listall why] 0 39] { puts "drc: $e" }
}

# One generated device cell inside the cell `parent` (no guard ring: rings are drawn by the
# script), its name returned; the instance that the generator places is removed again.
proc gen {parent device args} {
  set before [cellname list children $parent]
  magic::gencell sky130::$device TMPGEN {*}$args
  set new {}
  foreach c [cellname list children $parent] { if {[lsearch $before $c] < 0} { lappend new $c } }
  select cell TMPGEN
  delete
  if {[llength $new] != 1} { error "generator of $device gave cells {$new}" }
  return [lindex $new 0]
}
# Bounding box {x0 y0 x1 y1} (um) of one layer of a cell, in the cell's own frame, inside an
# optional window {x0 y0 x1 y1}; the caller loads its own cell again afterwards.
proc layer_bbox {cell layer {win {-1000 -1000 1000 1000}}} {
  load $cell
  box values [um [lindex $win 0]] [um [lindex $win 1]] [um [lindex $win 2]] [um [lindex $win 3]]
  select clear; select area $layer
  set b [lmap v [select bbox] {magic::i2u $v}]
  select clear
  return $b
}
# Place a generated cell so that the point (dx, dy) of its own frame lands on (xc, yc).
proc place_at {cell dx dy xc yc name} {
  box values [um [expr {$xc - $dx}]] [um [expr {$yc - $dy}]] [um [expr {$xc - $dx}]] [um [expr {$yc - $dy}]]
  getcell $cell child 0 0
  identify $name
}
