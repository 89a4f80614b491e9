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

# Magic's full DRC of the loaded cell: the count and the first 40 errors.
proc drc_full {} {
  drc on
  drc style drc(full)
  drc check
  drc catchup
  puts "drc count: [drc list count total]"
  foreach e [lrange [drc listall why] 0 39] { puts "drc: $e" }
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
  drc_full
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

# ==== Macro assembly: placing and wiring the blocks' GDS (layout/sqdemod.tcl, layout/sqdemod_iq.tcl) ====
# In namespace mac; a macro script imports it (`namespace import -force ::mac::*`). A leaf placed as
# an instance INST of block B maps B's point (x, y) to (sx x + dx, sy y + dy), sx and sy +-1.
# Globals kept: ::lab(B) the block's top labels {x y layer}, ::xf(INST) {B sx sy dx dy},
# ::len (net,layer -> um of wire drawn with `w`).
namespace eval mac {
  namespace export ibm8 gds_scan read_leaves cellbox place lp lx ly w via23s via13s via34 pin write_checked setup
}
proc mac::ibm8 {w} {                              ;# GDS real8 (excess-64, base 16)
  set e [expr {(($w >> 56) & 0x7f) - 64}]
  set m [expr {($w & 0x00ffffffffffffff) / 72057594037927936.0}]
  return [expr {(($w >> 63) & 1 ? -1 : 1) * $m * pow(16, $e)}]
}
# A GDS file's structures (bytes after the name), their boundary layers, and the text labels of
# the structure `top` (first of each string): {body lay labs}
proc mac::gds_scan {file top} {
  set f [open $file rb]; set d [read $f]; close $f
  set n [string length $d]; set i 0; set uu 0.001; set el 0; set sname ""
  set body [dict create]; set lay [dict create]; set labs [dict create]
  while {$i + 4 <= $n} {
    binary scan $d @${i}Sucu len rt
    if {$len < 4} break
    set r [string range $d [expr {$i + 4}] [expr {$i + $len - 1}]]
    switch $rt {
      3  { binary scan $r W w; set uu [ibm8 $w] }
      6  { set sname [string trimright $r "\0"]; set s0 [expr {$i + $len}]; dict set lay $sname {} }
      7  { dict set body $sname [string range $d $s0 [expr {$i - 1}]] }
      8  { set el 8 }
      12 { set el 12 }
      13 { binary scan $r S ly }
      14 { if {$el == 8} { binary scan $r S dt; dict lappend lay $sname $ly/$dt } }
      16 { if {$el == 12} { binary scan $r II tx ty } }
      25 { if {$el == 12 && $sname eq $top} {
             set t [string trimright $r "\0"]
             if {![dict exists $labs $t]} { dict set labs $t [list [expr {$tx * $uu}] [expr {$ty * $uu}] $ly] } } }
      17 { set el 0 }
    }
    incr i $len
  }
  return [list $body $lay $labs]
}
# Read the blocks' GDS read-only (device cells copied verbatim). A device cell that two blocks
# share is read once when both structures are the same bytes; an earlier block's device of the same
# name that differs (the generator's name hash) is renamed NAME_BLOCK and written from Magic's
# database with its block (a resistor there stops). Sets ::lab(B); returns the device cells.
proc mac::read_leaves {leaves leaf_dir} {
  gds readonly true
  drc off
  set held [dict create]
  foreach b $leaves {
    set file [file join $leaf_dir $b.gds]
    lassign [gds_scan $file $b] body lay labs
    if {![dict exists $body $b]} { error "$file has no cell $b" }
    set ::lab($b) $labs
    dict for {c bytes} $body {
      if {$c eq $b || ![dict exists $held $c]} continue
      lassign [dict get $held $c] b0 bytes0
      if {$bytes eq $bytes0} { puts "cell $c: the same device in $b0 and $b, read once"; continue }
      if {[string match *res_* $c]} { error "cell $c: two devices of one name in $b0 and $b (a resistor: not renamed)" }
      foreach p [concat [list $c] [cellname list parents $c]] {
        load $p
        foreach k {GDS_START GDS_END GDS_FILE} { property $k "" }
      }
      cellname rename $c ${c}_$b0
      dict set held ${c}_$b0 [list $b0 $bytes0]
      puts "cell $c: two devices of one name in $b0 and $b (the generator's hash); ${b0}'s renamed ${c}_$b0, written with $b0 from Magic's database"
    }
    gds read $file
    dict for {c bytes} $body { if {$c ne $b} { dict set held $c [list $b $bytes] } }
  }
  set devs [lsort [dict keys $held]]
  set have [lsort [lsearch -all -inline -glob [cellname list allcells] sky130_fd_pr__*]]
  if {$devs ne $have} { error "device cells in memory {$have}, expected {$devs}" }
  puts "cell count: [llength $devs] device cells for the [llength $leaves] blocks, none duplicated"
  return $devs
}
proc mac::cellbox {cell} { load $cell; select top cell; return [lmap v [box values] {magic::i2u $v}] }
# Place block b into the current cell `top` as instance X$inst: (x, y) -> (sx x + dx, sy y + dy).
# Magic flips a selection in its own bounding box, so the unflipped offset is chosen to land there.
proc mac::place {top inst b sx sy dx dy} {
  lassign [cellbox $b] x0 y0 x1 y1
  load $top
  set ox [expr {$sx > 0 ? $dx : $dx - $x0 - $x1}]
  set oy [expr {$sy > 0 ? $dy : $dy - $y0 - $y1}]
  place_at $b 0 0 $ox $oy X$inst
  select clear
  select cell X$inst
  if {$sx < 0} { sideways }
  if {$sy < 0} { upsidedown }
  select clear
  set ::xf($inst) [list $b $sx $sy $dx $dy]
  set xs [lsort -real [list [expr {$sx * $x0 + $dx}] [expr {$sx * $x1 + $dx}]]]
  set ys [lsort -real [list [expr {$sy * $y0 + $dy}] [expr {$sy * $y1 + $dy}]]]
  set how [string trim "[expr {$sx < 0 ? {flipped in x} : {}}] [expr {$sy < 0 ? {flipped in y} : {}}]"]
  if {$how eq ""} { set how "as drawn" }
  puts [format "place %-7s %-6s x %7.2f .. %7.2f, y %7.2f .. %7.2f um (%s)" $inst $b {*}$xs {*}$ys $how]
  return [concat $xs $ys]
}
# A block label of an instance: {x y layer} in the macro's frame
proc mac::lp {inst name} {
  lassign $::xf($inst) b sx sy dx dy
  if {![dict exists $::lab($b) $name]} { error "block $b has no label $name" }
  lassign [dict get $::lab($b) $name] x y l
  return [list [expr {$sx * $x + $dx}] [expr {$sy * $y + $dy}] $l]
}
proc mac::lx {inst name} { return [lindex [lp $inst $name] 0] }
proc mac::ly {inst name} { return [lindex [lp $inst $name] 1] }
# A straight wire of width wd from (x0, y0) to (x1, y1) (one of them equal), its length added to ::len
proc mac::w {net layer wd x0 y0 x1 y1} {
  set h [expr {$wd / 2.0}]
  if {$x0 == $x1} {
    rect [expr {$x0 - $h}] [expr {min($y0, $y1) - $h}] [expr {$x0 + $h}] [expr {max($y0, $y1) + $h}] $layer
  } else {
    rect [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}] $layer
  }
  if {![dict exists $::len $net,$layer]} { dict set ::len $net,$layer 0.0 }
  dict set ::len $net,$layer [expr {[dict get $::len $net,$layer] + abs($x1 - $x0) + abs($y1 - $y0)}]
}
# via stacks across a wide wire: n vias side by side, met3 down to met2 (via23s) or to met1 (via13s)
proc mac::via23s {x y n} { for {set k 0} {$k < $n} {incr k} { via23 [expr {$x + ($k - ($n - 1) / 2.0) * 0.6}] $y } }
proc mac::via13s {x y n} { for {set k 0} {$k < $n} {incr k} { via13 [expr {$x + ($k - ($n - 1) / 2.0) * 0.6}] $y } }
proc mac::via34 {x y} {
  rect [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}] met3
  rect [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}] met4
  rect [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] via3
}
# A pin: a strip of metal with the port's label, made a port with its class and use
proc mac::pin {name layer x0 y0 x1 y1 class use} {
  rect $x0 $y0 $x1 $y1 $layer
  label $name c $layer
  port make
  port $name class $class
  port $name use $use
}
# Write the top cell to `out` (once, before any DRC: the resistors' implant), read the file back
# (each cell once, the RPM implant 86/20 in each of the nres res_high_po cells), write the LEF
# abstract if `lef` is given, then Magic's full DRC; prints the size and the DRC count.
# A macro script's start, in the caller's (global) frame: the four leaves read from $LEAF_GDS
# (else ..), the outputs $MACRO_GDS and $MACRO_LEF (else TOP.gds, TOP.lef), each leaf's box (bb),
# the cmfb's vs plate (vsx vsy, its met3 x span vpx0 vpx1) and the core's n-tap contact line (ntc).
proc mac::setup {top} {
  uplevel #0 [string map [list @TOP@ $top] {
    set leaves {summer core cmfb bias}
    if {[info exists env(LEAF_GDS)]} { set leaf_dir $env(LEAF_GDS) } else { set leaf_dir .. }
    if {[info exists env(MACRO_GDS)]} { set out $env(MACRO_GDS) } else { set out @TOP@.gds }
    if {[info exists env(MACRO_LEF)]} { set lef $env(MACRO_LEF) } else { set lef @TOP@.lef }
    read_leaves $leaves $leaf_dir
    foreach b $leaves { set bb($b) [cellbox $b] }
    lassign [dict get $lab(cmfb) vs] vsx vsy
    lassign [layer_bbox cmfb met3 [list [expr {$vsx - 30}] [expr {$vsy - 0.2}] [expr {$vsx + 30}] [expr {$vsy + 0.2}]]] vpx0 - vpx1 -
    set ntc [expr {[lindex [layer_bbox core nsubdiffcont] 1] + 0.085}]
  }]
}

proc mac::write_checked {top out nres {lef ""}} {
  load $top
  select top cell
  set bb [lmap v [box values] {magic::i2u $v}]
  puts [format "%s: %.2f x %.2f um" $top [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
  gds write $out
  lassign [gds_scan $out $top] body lay labs
  set names [dict keys $lay]
  set bad ""
  if {[llength [lsort -unique $names]] != [llength $names]} { set bad "a cell written twice" }
  set res {}
  foreach c $names {
    if {![string match *res_high_po* $c]} continue
    if {[lsearch [dict get $lay $c] 86/20] < 0} { set bad "$c has no RPM implant (86/20)" }
    lappend res $c
  }
  if {$bad eq "" && [llength $res] != $nres} { set bad "[llength $res] res_high_po cells, expected $nres" }
  if {$bad ne ""} { file delete $out; error "$out: $bad" }
  puts "gds: [llength $names] cells, each once; RPM (86/20) in [join $res {, }]"
  puts "wrote $out"
  if {$lef ne ""} {
    lef write $lef -hide
    puts "wrote $lef"
  }
  drc_full
}
