# Painting helpers for the block layout scripts (Magic, sky130A): the 5 nm grid, rectangles,
# via pads, tap bands and rings, port labels, and one generated device cell. Sourced by
# layout/summer.tcl; coordinates in um.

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
