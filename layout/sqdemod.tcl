# sqdemod: the macro, the four drawn blocks placed as read from their GDS and wired, pins on the
# edge; `make layout-macro` runs it in an empty folder and writes $MACRO_GDS and $MACRO_LEF
# (floor plan: design notes, macro layout: floor plan).
# Hazard: the leaves are read-only (device cells written back verbatim); a res_high_po cell
# generated again by Magic loses its implant 86/20, and a device name two blocks share is renamed.

source [file join [file dirname [info script]] common.tcl]
namespace import -force ::mac::*

# ---- read the blocks (mac::setup: read-only, device cells once; the cmfb's vs plate, the core's
# n-tap ring) ------------------------------------------------------------------------------------
setup sqdemod

# ---- placement ---------------------------------------------------------------------------------
set wsig 0.4          ;# g, bias and control nets: met2 and met3 0.4 wide
set wout 0.6          ;# outp, outn tracks and columns
set wpwr 1.2          ;# vdd and vss columns and the horizontal runs round the summer
set gp 1.2            ;# g column to shield (0.8 um apart)
set xSL 5.0                                       ;# summer's left edge (the left column: 0 .. 5)
set ox(summer) [expr {$xSL - [lindex $bb(summer) 0]}]
set xSR [expr {$ox(summer) + [lindex $bb(summer) 2]}]
# g columns between vss shields: S g1 S g2 S g3 S g4 S
for {set k 0} {$k <= 4} {incr k} { set xgs($k) [expr {$xSR + 1.0 + 2 * $k * $gp}] }
foreach n {g1 g2 g3 g4} k {0 1 2 3} { set xc($n) [expr {$xgs($k) + $gp}] }
set xc(vdd) [expr {$xgs(4) + 1.4}]
set xc(vss) [expr {$xc(vdd) + 2.0}]
set xBL [expr {$xc(vss) + $wpwr / 2 + 0.4}]           ;# bias's left edge (its trunks are its left 5.2 um)
set ox(bias) [expr {$xBL - [lindex $bb(bias) 0]}]
foreach n {pdb pd vbp vcm vbl vbn} { set xc($n) [expr {$ox(bias) + [lindex [dict get $lab(bias) $n] 0]}] }
# outp and outn columns between vss shields: S outp outn S
set xos(0) [expr {$xc(vbn) + 1.0}]
set xc(outp) [expr {$xos(0) + 1.1}]
set xc(outn) [expr {$xc(outp) + 1.2}]
set xos(1) [expr {$xc(outn) + 1.1}]
set xR [expr {$xos(1) + 0.8}]                         ;# cmfb's left edge
set ox(cmfb) [expr {$xR - [lindex $bb(cmfb) 0]}]
set oy(cmfb) [expr {-[lindex $bb(cmfb) 1]}]           ;# the cmfb's bottom on y = 0
set yCT [expr {$oy(cmfb) + [lindex $bb(cmfb) 3]}]    ;# its top (the vs plate's top)
set ttr(outn) [expr {$yCT + 0.8}]                     ;# the gap's two tracks
set ttr(outp) [expr {$yCT + 2.0}]
set ox(core) [expr {$ox(cmfb) + ($vpx0 + $vpx1) / 2.0}]   ;# quad's centre over the vs plate's centre
set oy(core) [expr {$ttr(outp) + $wout / 2 + 0.6 - [lindex $bb(core) 1]}]
set yKB [expr {$oy(core) + [lindex $bb(core) 1]}]
set oy(bias) [expr {$oy(core) + [lindex $bb(core) 3] + 1.9 - [lindex $bb(bias) 1]}]
set yBB [expr {$oy(bias) + [lindex $bb(bias) 1]}]
set yTop [expr {$oy(bias) + [lindex $bb(bias) 3]}]
set oy(summer) [expr {$yTop - [lindex $bb(summer) 3]}]
set ySB [expr {$oy(summer) + [lindex $bb(summer) 1]}]
set xKL [expr {$ox(core) + [lindex $bb(core) 0]}]
set yus(vss) [expr {$ySB - 1.7}]                      ;# horizontal runs round the summer's bottom
set yus(vbn) [expr {$yus(vss) - 1.2}]
set yus(vdd) [expr {$yus(vbn) - 1.4}]
set xl(vss) 3.7; set xl(vbn) 2.3; set xl(vdd) 0.9     ;# the left column, summer's edge outward
if {$xKL < $xR + 0.5} { error "core's left edge [format %.2f $xKL] left of the cmfb's" }
load sqdemod
foreach b $leaves { place sqdemod $b $b 1 1 $ox($b) $oy($b) }
if {$yus(vbn) - 0.5 < max([ly cmfb vbp], [ly cmfb vcm]) + 0.5} { error "summer too low: vbn's run round it meets the cmfb's port stubs" }

# ---- wires (mac::w: painted, length added up per net and layer for the matched nets) ---------------
set len [dict create]

# g1..g4: summer's right edge (met2) -> column (met3) -> core's left edge (met2); each column runs
# on above its turn so that the four have the same length
foreach n {g1 g2 g3 g4} {
  set ys($n) [ly summer $n]; set yc($n) [ly core $n]
  set dy($n) [expr {$yc($n) - $ys($n)}]
  if {$dy($n) <= 0} { error "$n: the core's port lies below the summer's" }
}
set dymax [tcl::mathfunc::max $dy(g1) $dy(g2) $dy(g3) $dy(g4)]
foreach n {g1 g2 g3 g4} {
  w $n met2 $wsig $xSR $ys($n) $xc($n) $ys($n)
  w $n met3 $wsig $xc($n) $ys($n) $xc($n) [expr {$yc($n) + $dymax - $dy($n)}]
  w $n met2 $wsig $xc($n) $yc($n) $xKL $yc($n)
  via23 $xc($n) $ys($n); via23 $xc($n) $yc($n)
}

# vss shields beside the g columns, on a met2 bar under them to the vss column
set ysh0 [expr {$ys(g4) - 1.2}]
set ysh1 [expr {$yc(g1) + $dymax - $dy(g1) + 0.6}]
foreach n {g2 g3 g4} { set ysh1 [expr {max($ysh1, $yc($n) + $dymax - $dy($n) + 0.6)}] }
for {set k 0} {$k <= 4} {incr k} {
  w vss met3 $wsig $xgs($k) $ysh0 $xgs($k) $ysh1
  via23 $xgs($k) $ysh0
}
w vss met2 $wsig $xgs(0) $ysh0 $xc(vss) $ysh0
via23s $xc(vss) $ysh0 2

# outp, outn: the core's straps (met3) down into the gap, both to below the lower track; outp on
# the upper track, outn on the lower, both tracks from their columns to under outn's strap;
# columns (met3) from the upper track down to the cmfb's sense ports (met2 stubs) and on to the pins
foreach n {outp outn} { set xs($n) [lx core $n] }
set wstrap 0.8
foreach n {outp outn} {
  w $n met3 $wstrap $xs($n) $yKB $xs($n) [expr {$ttr(outn) - $wout / 2}]
  via23 $xs($n) $ttr($n); via23 $xc($n) $ttr($n)
  set yp($n) [ly cmfb $n]
  w $n met3 $wout $xc($n) $ttr(outp) $xc($n) [expr {$wout / 2}]
  w $n met2 $wsig $xc($n) $yp($n) $xR $yp($n)
  via23 $xc($n) $yp($n)
}
# outp's track and stub are longer (its column is further from the cmfb); outn's track runs on
# past its strap by that, and outn's column runs on above its track to outp's
set extra [expr {2 * ($xc(outn) - $xc(outp))}]
w outp met2 $wout $xc(outp) $ttr(outp) $xs(outn) $ttr(outp)
w outn met2 $wout $xc(outn) $ttr(outn) [expr {$xs(outn) + $extra}] $ttr(outn)

# vs: the cmfb's header plate (met3) straight up to the core's n-tap ring, 12 via stacks onto it
set yvs [expr {$oy(core) + $ntc}]
rect [expr {$ox(cmfb) + $vpx0}] [expr {$yCT - 0.5}] [expr {$ox(cmfb) + $vpx1}] [expr {$yvs + 0.3}] met3
rect [expr {$ox(core) - 7.0}] [expr {$yvs - 0.2}] [expr {$ox(core) + 7.0}] [expr {$yvs + 0.2}] met2
for {set k -5.5} {$k <= 5.5} {set k [expr {$k + 1.0}]} { via13 [expr {$ox(core) + $k * 1.2}] $yvs }
dict set len vs,met3 [expr {$yvs - $yCT}]

# bias trunks (met3, from the block's bottom edge) and their stubs (met2) into the blocks
proc trunk {n ybot} { w $n met3 $::wsig $::xc($n) $::yBB $::xc($n) $ybot }
proc stub {n y x1} { via23 $::xc($n) $y; w $n met2 $::wsig $::xc($n) $y $x1 $y }
trunk pdb [expr {min([ly cmfb pdb], [ly summer pdb])}]
stub pdb [ly cmfb pdb] $xR
stub pdb [ly summer pdb] $xSR
trunk pd [expr {$wsig / 2}]
stub pd [ly cmfb pd] $xR
foreach n {vbp vcm} { trunk $n [ly cmfb $n]; stub $n [ly cmfb $n] $xR }
trunk vbl [ly core vbl]; stub vbl [ly core vbl] $xKL
trunk vbn $yus(vbn)

# vbn, vdd, vss round the summer's bottom (met2) and up its left side (met3) to its ports
w vbn met2 $wsig $xl(vbn) $yus(vbn) $xc(vbn) $yus(vbn)
via23 $xc(vbn) $yus(vbn); via23 $xl(vbn) $yus(vbn)
w vbn met3 $wsig $xl(vbn) $yus(vbn) $xl(vbn) [ly summer vbn]
via23 $xl(vbn) [ly summer vbn]
w vbn met2 $wsig $xl(vbn) [ly summer vbn] $xSL [ly summer vbn]
foreach n {vdd vss} {
  w $n met2 $wpwr $xl($n) $yus($n) $xc($n) $yus($n)
  via23s $xc($n) $yus($n) 2; via23s $xl($n) $yus($n) 2
}
w vdd met3 $wpwr $xl(vdd) $yus(vdd) $xl(vdd) [ly summer vdd]
via23 $xl(vdd) [ly summer vdd]
w vdd met2 $wsig $xl(vdd) [ly summer vdd] $xSL [ly summer vdd]
w vss met3 $wpwr $xl(vss) $yus(vss) $xl(vss) [ly summer vss]
via13s $xl(vss) [ly summer vss] 2
w vss met1 0.6 $xl(vss) [ly summer vss] [expr {[lx summer vss] + 0.3}] [ly summer vss]
# power columns in the channel, met1 stubs into the tap rings (via stacks at the columns)
proc pstub {n b} {
  via13s $::xc($n) [ly $b $n] 2
  w $n met1 0.6 $::xc($n) [ly $b $n] [expr {[lx $b $n] + 0.3}] [ly $b $n]
}
w vdd met3 $wpwr $xc(vdd) $yus(vdd) $xc(vdd) [ly bias vdd]
pstub vdd cmfb; pstub vdd bias
w vss met3 $wpwr $xc(vss) [ly cmfb vss] $xc(vss) [ly bias vss]
pstub vss cmfb; pstub vss core; pstub vss bias
# vss shields beside the outp and outn columns, down to the cmfb's vss stub
foreach k {0 1} {
  w vss met3 $wsig $xos($k) [ly cmfb vss] $xos($k) [expr {$ttr(outp) + $wout / 2}]
  via13 $xos($k) [ly cmfb vss]
}

# ---- pins on the edge (in the top level's order): each a strip of metal that reaches the boundary ----
# vdd, vss: 4 um met3 strips from the bottom edge up to their runs round the summer's bottom
set wrail 4.0
foreach n {vdd vss} xp {20.0 30.0} {
  w $n met3 $wrail $xp [expr {$wrail / 2}] $xp $yus($n)
  via23s $xp $yus($n) 5
}
pin vdd met3 18.0 0 22.0 2.0 inout power
pin vss met3 28.0 0 32.0 2.0 inout ground
foreach n {in1p in1n in2p in2n} {
  set y [ly summer $n]
  rect 0 [expr {$y - 0.2}] [expr {$xSL + 0.1}] [expr {$y + 0.2}] met2
  pin $n met2 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}] input signal
}
foreach n {outp outn} { pin $n met3 [expr {$xc($n) - $wout / 2}] 0 [expr {$xc($n) + $wout / 2}] 0.8 output signal }
pin pd met3 [expr {$xc(pd) - $wsig / 2}] 0 [expr {$xc(pd) + $wsig / 2}] 0.8 input signal

# ---- check: matched wires --------------------------------------------------------------------------
foreach n {g1 g2 g3 g4 outp outn} {
  set s {}; set tot 0.0
  foreach l {met2 met3} {
    set v [expr {[dict exists $len $n,$l] ? [dict get $len $n,$l] : 0.0}]
    lappend s [format "%s %.2f" $l $v]; set tot [expr {$tot + $v}]
  }
  puts [format "wire %-4s %s um, total %.2f um" $n [join $s " um, "] $tot]
}
puts [format "wire vs   met3 plate %.2f um wide, %.2f um long, 12 via stacks" [expr {$vpx1 - $vpx0}] [dict get $len vs,met3]]

# ---- write, read back, check (mac::write_checked): GDS, LEF abstract, Magic's DRC ------------------
# Written before Magic's DRC style is loaded (as the blocks are; design notes, cmfb layout, RPM).
write_checked sqdemod $out 3 $lef
quit -noprompt
