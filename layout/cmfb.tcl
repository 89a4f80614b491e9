# cmfb: the output common-mode loop of sqdemod (differential-difference amplifier, PMOS header,
# compensation, power-down switches), drawn with the kit's Magic device generators. Run by
# `make layout-cmfb` in an empty folder (build/layout-cmfb/):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cmfb.tcl
# and writes the GDS named by $CMFB_GDS (default cmfb.gds in the run folder).
#
# Floor plan (um, x = 0 on the n-well's centre line; the top edge faces the core's vs):
#   n-well on vdd (n-tap ring), top to bottom:
#     header MH: one generated pfet_01v8_lvt cell of 22 fingers of 10/0.5 (20 active, a dummy at
#       each end), at the top edge; gate contacts below, joined by a met1 bar (hg); vs on a met3
#       plate over the row that runs up over the ring to the top edge (port vs). MPH (power-down
#       pull-up of hg, standard pfet 1/0.5) beside it on the left.
#     mirror MP1/MP2 (56/4 each): two rows of one generated cell each, 6 fingers of 14/4 (4 active,
#       a dummy at each end), the upper row upside down, gate contacts facing the channel between
#       the rows, where one met1 bar joins them all (pmir); an n-tap strip (li1) along the channel
#       keeps both rows within the latch-up distance of a tap (with 18 um fingers the middle
#       fingers' far ends were not: LU.3). Active fingers, left to right:
#           row 1 (top):    B B A A
#           row 0 (bottom): A A B B          A = MP1 (drain pmir), B = MP2 (drain hg)
#       a cross-coupled common centroid: both devices' centroids at the array's centre.
#     input band, three cells side by side, diffusion tops aligned, gate contacts up:
#       pair A: A B B A, fingers of 5/1 (A = MI1, gate outp, drain sum_o; B = MI2, gate vcm, drain
#         sum_r; sources tail_a); pair B the same with C = MI3 (outn) and D = MI4 (vcm), sources
#         tail_b. Each pair is a one-dimensional common centroid. Its end strips are drains, so its
#         dummies are one-finger cells on their own diffusion, gate and strips on the pair's tail
#         (LVS drops them).
#       tails: A B, one finger of 8/1 a device (A = MT1 -> tail_a, B = MT2 -> tail_b, gates vbp,
#         the shared middle strip vdd), dummies on their own diffusion on vdd; sources run straight
#         down in met1 to the ring.
#       Finger widths: the kit's model gives a narrow PMOS more current per um (L = 1, fs, 70 C:
#       +28 % at 2 um, +6 % at 5 um against 8 to 10 um), so the tails keep the schematic's single
#       8 um finger (their current is the DDA's bias) and the pairs, whose current the tails set,
#       take 5 um fingers (about 2 mV of Vsg) for a common centroid (design notes, cmfb layout,
#       finger widths).
#       Gate tracks (met2) above the band, from the band up: vcm, vbp, outp, outn, out to the left
#       edge (ports). The pairs' n-wells are the common well on vdd, as the schematic has.
#   p-substrate (p-tap ring on vss), one row of two cells on a common centre line:
#     sense diodes: 18 fingers of 22.5/1.5, X S S R R R R S S S S R R R R S S X (S = MS1..MS4,
#       sum_o; R = MR1..MR4, sum_r; each bank 8 fingers = 4 x 45 um, merged by LVS), sources and
#       dummies vss.
#     pull-downs: 10 fingers of 18/4, X A A B B B B A A X (A = MS5, gate sum_o, drain hg;
#       B = MR5, gate sum_r, drain pmir), sources and dummies vss.
#     Gate tracks sum_o and sum_r (met2) above the row serve both cells. MNOP and MNON (standard
#     nfet 1/0.5, outputs to vss, gates pd) share one two-finger cell at the row's left end.
#   right of the n-well: Cc, the kit's MIM generator as a 2x2 array of 22.5 x 22.5 um units (the
#     schematic's MF=4), bottom plates (met3) on vdd, joined by met3 in the gaps and strapped to
#     the n-tap ring; top plates (met4) joined by a met4 bar under the array (hgz). RZ (res_high_po
#     1.41 x 28) stands under the array, hgz at its top, hg at its bottom.
#   Between the sections the nets run as met3 columns (vertical) landing by via2 on the rows'
#   met2 tracks: hg (header bar, mirror rows, MS5's track), pmir (mirror rows and bar, MR5's
#   track), sum_o and sum_r (from each pair to the NMOS gate tracks; pair A's on to the diodes'
#   drain tracks), outp and outn (from MNOP and MNON to the band's gate tracks).
# Ports, labelled on metal in this cell: outp outn vcm vbp pdb pd (met2, left edge), vs (met3, top
# edge over the header), vdd (n-tap ring, met1), vss (p-tap ring, met1).
# Why: the two pairs set the loop's offset (their centroids coincide); the mirror and the diode
# banks set the balance of the two DDA halves (matched, dummies at the row ends); the header faces
# the core's vs so that its drain runs straight up; the MIM and RZ are the dominant pole and zero.

# ---- device sizes (the schematic's; one edit each) --------------------------------------------
set wh 10.0   ;# header finger width (20 fingers: W = 200)
set lh 0.5    ;# header length
set nh 20     ;# header active fingers
set wm 14.0   ;# mirror finger width (4 fingers a device: 56)
set lm 4.0    ;# mirror length
set wp 5.0    ;# input pair finger width (2 fingers a device: 10)
set lp 1.0    ;# input pair length
set wt 8.0    ;# tail finger width (1 finger a device: 8)
set lt 1.0    ;# tail length
set wd 22.5   ;# sense diode finger width (8 fingers a bank: 4 x 45)
set ld 1.5    ;# sense diode length
set wq 18.0   ;# pull-down finger width (4 fingers a device: 72)
set lq 4.0    ;# pull-down length
set ws 1.0    ;# power-down switches W
set ls 0.5    ;# power-down switches L
set wrz 1.41  ;# RZ width
set lrz 28.0  ;# RZ length
set wcc 22.5  ;# Cc unit side (2 x 2 units)

# ---- patterns (X = dummy finger on the row's own diffusion) ----------------------------------------
set pat(hdr)  [concat X [lrepeat $nh H] X]
set pat(mir0) {X A A B B X}
set pat(mir1) {X B B A A X}
set pat(pa)   {A B B A}
set pat(tl)   {A B}
set pat(pb)   {C D D C}
set pat(dio)  {X S S R R R R S S S S R R R R S S X}
set pat(pdn)  {X A A B B B B A A X}
# per row: gate of each letter, drain of each letter, source (and dummies)
set gate(hdr) {H hg};             set drain(hdr) {H vs};               set src(hdr) vdd
set gate(mir0) {A pmir B pmir};   set drain(mir0) {A pmir B hg};       set src(mir0) vdd
set gate(mir1) {A pmir B pmir};   set drain(mir1) {A pmir B hg};       set src(mir1) vdd
set gate(pa) {A outp B vcm};      set drain(pa) {A sum_o B sum_r};     set src(pa) tail_a
set gate(tl) {A vbp B vbp};       set drain(tl) {A tail_a B tail_b};   set src(tl) vdd
set gate(pb) {C outn D vcm};      set drain(pb) {C sum_o D sum_r};     set src(pb) tail_b
set gate(dio) {S sum_o R sum_r};  set drain(dio) {S sum_o R sum_r};    set src(dio) vss
set gate(pdn) {A sum_o B sum_r};  set drain(pdn) {A hg B pmir};        set src(pdn) vss

# ---- units and painting helpers ------------------------------------------------------------------
proc g5 {v} { return [expr {round($v / 0.005) * 0.005}] }          ;# the 5 nm manufacturing grid
proc um {v} { return [format %.3fum [g5 $v]] }
proc rect {x0 y0 x1 y1 layer} {
  box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
             [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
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
proc via34 {x y} {
  rect [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}] met3
  rect [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}] met4
  rect [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] via3
}
# met1 to met3 at (x, y): via1 0.5 um to the left of via2, joined in met2
proc via13 {x y} {
  via12 [expr {$x - 0.5}] $y
  rect [expr {$x - 0.68}] [expr {$y - 0.2}] $x [expr {$y + 0.2}] met2
  via23 $x $y
}
# A tap ring: diffusion band of width bw, contact, li1, mcon and met1 along its middle.
proc ring {x0 y0 x1 y1 bw tap cont} {
  set c0 [expr {$bw/2 - 0.085}]; set c1 [expr {$bw/2 + 0.085}]
  foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 [expr {$y0+$bw}]  $x0 [expr {$y1-$bw}] $x1 $y1 \
                              $x0 $y0 [expr {$x0+$bw}] $y1  [expr {$x1-$bw}] $y0 $x1 $y1] {
    rect $a0 $b0 $a1 $b1 $tap
    rect $a0 $b0 $a1 $b1 li1
    rect $a0 $b0 $a1 $b1 met1
  }
  foreach {a0 b0 a1 b1} [list [expr {$x0+$c0}] [expr {$y0+$c0}] [expr {$x1-$c0}] [expr {$y0+$c1}] \
                              [expr {$x0+$c0}] [expr {$y1-$c1}] [expr {$x1-$c0}] [expr {$y1-$c0}] \
                              [expr {$x0+$c0}] [expr {$y0+$c0}] [expr {$x0+$c1}] [expr {$y1-$c0}] \
                              [expr {$x1-$c1}] [expr {$y0+$c0}] [expr {$x1-$c0}] [expr {$y1-$c0}]] {
    rect $a0 $b0 $a1 $b1 $cont
    rect $a0 $b0 $a1 $b1 mcon
  }
}
proc label_port {name x0 y0 x1 y1 layer} {
  rect $x0 $y0 $x1 $y1 $layer
  label $name c $layer
  port make
}

# ---- generate the device cells -------------------------------------------------------------------
drc off
load cmfb
box values 0 0 0 0
# One generated cell, its name returned; the instance that the generator places is removed again.
proc gen {device args} {
  set before [cellname list children cmfb]
  magic::gencell sky130::$device TMPGEN {*}$args
  set new {}
  foreach c [cellname list children cmfb] { if {[lsearch $before $c] < 0} { lappend new $c } }
  select cell TMPGEN
  delete
  if {[llength $new] != 1} { error "generator of $device gave cells {$new}" }
  return [lindex $new 0]
}
# a MOS cell: no guard ring (the rings are drawn below), gate contacts on one side only
proc genmos {device w l nf} { return [gen $device w $w l $l nf $nf guard 0 topc 1 botc 0] }
set cell(hdr)  [genmos sky130_fd_pr__pfet_01v8_lvt $wh $lh [llength $pat(hdr)]]
set cell(mir0) [genmos sky130_fd_pr__pfet_01v8_lvt $wm $lm [llength $pat(mir0)]]
set cell(mir1) $cell(mir0)
set cell(pa)   [genmos sky130_fd_pr__pfet_01v8_lvt $wp $lp [llength $pat(pa)]]
set cell(pb)   $cell(pa)
set cell(tl)   [genmos sky130_fd_pr__pfet_01v8_lvt $wt $lt [llength $pat(tl)]]
set cell(dpa)  [genmos sky130_fd_pr__pfet_01v8_lvt $wp $lp 1]       ;# the pairs' dummies
set cell(dtl)  [genmos sky130_fd_pr__pfet_01v8_lvt $wt $lt 1]       ;# the tails' dummies
set cell(dio)  [genmos sky130_fd_pr__nfet_01v8_lvt $wd $ld [llength $pat(dio)]]
set cell(pdn)  [genmos sky130_fd_pr__nfet_01v8_lvt $wq $lq [llength $pat(pdn)]]
set cell(mph)  [genmos sky130_fd_pr__pfet_01v8 $ws $ls 1]
set cell(mns)  [genmos sky130_fd_pr__nfet_01v8 $ws $ls 2]
set cell(rz)   [gen sky130_fd_pr__res_high_po_1p41 w $wrz l $lrz guard 0]
set cell(cc)   [gen sky130_fd_pr__cap_mim_m3_1 w $wcc l $wcc nx 2 ny 2 bconnect 1 tconnect 1]

# Geometry of a generated MOS cell, measured in its own frame (um): diffusion bounding box,
# centres of the outermost diffusion-contact strips, and the gate-contact band.
proc bbox_of {cell layer} {
  load $cell
  box values -1000um -1000um 1000um 1000um
  select clear; select area $layer
  set b [lmap v [select bbox] {magic::i2u $v}]      ;# an empty selection gives a 5 nm box
  select clear
  return $b
}
proc measure {cell diff dcont} {
  set d [bbox_of $cell $diff]
  set s [bbox_of $cell $dcont]
  set p [bbox_of $cell pc]
  return [dict create x0 [lindex $d 0] y0 [lindex $d 1] x1 [lindex $d 2] y1 [lindex $d 3] \
              s0 [expr {[lindex $s 0] + 0.085}] s1 [expr {[lindex $s 2] - 0.085}] \
              pc0 [lindex $p 1] pc1 [lindex $p 3]]
}
foreach r {hdr mir0 pa tl dpa dtl dio pdn mph mns} {
  if {$r in {dio pdn mns}} { set m($r) [measure $cell($r) ndiff ndc] } else { set m($r) [measure $cell($r) pdiff pdc] }
}
set m(mir1) $m(mir0)
set m(pb) $m(pa)
set rzb [bbox_of $cell(rz) met1]        ;# RZ: met1 of both terminals
set rzp [bbox_of $cell(rz) xhrpoly]     ;# RZ body
set ccm3 [bbox_of $cell(cc) m3]         ;# Cc: bottom plates
set ccm4 [bbox_of $cell(cc) m4]         ;# Cc: top plates and the straps
# the units' plates end 0.6 um from the array's centre lines: no capacitor may lie there
set ccgap 0.6
foreach bx [list [list -$ccgap -100 $ccgap 100] [list -100 -$ccgap 100 $ccgap]] {
  load $cell(cc)
  box values {*}[lmap v $bx {format %.3fum $v}]
  select clear; select area mimcap
  set sb [lmap v [select bbox] {magic::i2u $v}]
  if {[lindex $sb 2] - [lindex $sb 0] > 0.01} { error "Cc: a capacitor lies in the gap $bx: $sb" }
  select clear
}
# centres of the two columns of capacitors (where the generator runs their top-plate straps)
foreach {side x0 x1} {l -100 0 r 0 100} {
  load $cell(cc)
  box values [format %.3fum $x0] -100um [format %.3fum $x1] 100um
  select clear; select area mimcap
  set sb [lmap v [select bbox] {magic::i2u $v}]
  set ccx$side [expr {([lindex $sb 0] + [lindex $sb 2]) / 2.0}]
  select clear
}
load cmfb

# ---- rows -----------------------------------------------------------------------------------------
# A row: a generated cell placed with its diffusion's centre at (xc, yc), upside down when flip = 1
# (gate contacts below). Strip k (0..nf) lies between fingers k-1 and k: the odd strips are
# sources, an even strip is the drain of the real fingers beside it (checked: one device), and an
# end strip beside a dummy finger X belongs to that dummy and sits on the source net.
proc place_cell {c md xc yc flip name} {
  set dx [expr {([dict get $md x0] + [dict get $md x1]) / 2.0}]
  set dy [expr {([dict get $md y0] + [dict get $md y1]) / 2.0}]
  if {$flip} {
    box values [um [expr {$xc - $dx}]] [um [expr {$yc + $dy}]] [um [expr {$xc - $dx}]] [um [expr {$yc + $dy}]]
    getcell $c v child 0 0
  } else {
    box values [um [expr {$xc - $dx}]] [um [expr {$yc - $dy}]] [um [expr {$xc - $dx}]] [um [expr {$yc - $dy}]]
    getcell $c child 0 0
  }
  identify $name
}
proc row {r xc yc flip} {
  global pat gate drain src cell m R
  set md $m($r)
  set nf [llength $pat($r)]
  place_cell $cell($r) $md $xc $yc $flip X$r
  set p [expr {([dict get $md s1] - [dict get $md s0]) / $nf}]
  set dy [expr {([dict get $md y0] + [dict get $md y1]) / 2.0}]
  set w [expr {[dict get $md y1] - [dict get $md y0]}]
  set s [expr {$flip ? -1 : 1}]
  # gate-contact met1 band (contact +- 0.03 um): inner and outer edge from the diffusion's centre
  set gi [expr {[dict get $md pc0] - 0.03 - $dy}]
  set go [expr {[dict get $md pc1] + 0.03 - $dy}]
  dict set R $r [dict create xc $xc yc $yc w $w p $p nf $nf s $s L [expr {$p - 0.29}] \
                   yci [expr {$yc + $s * $gi}] yco [expr {$yc + $s * $go}] dstrips {}]
  array set d $drain($r)
  set nets {}
  for {set k 0} {$k <= $nf} {incr k} {
    set ds {}
    foreach f [list [expr {$k - 1}] $k] {
      if {$f >= 0 && $f < $nf && [lindex $pat($r) $f] ne "X"} { lappend ds $d([lindex $pat($r) $f]) }
    }
    if {$k % 2 == 1 || [llength $ds] == 0} {
      lappend nets $src($r)
    } elseif {[llength [lsort -unique $ds]] != 1} {
      error "row $r strip $k: drains $ds differ"
    } else {
      lappend nets [lindex $ds 0]
    }
  }
  dict set R $r nets $nets
}
proc rv {r key} { return [dict get $::R $r $key] }
proc xs {r k} { return [expr {[rv $r xc] + ($k - [rv $r nf] / 2.0) * [rv $r p]}] }
proc xg {r f} { return [expr {[rv $r xc] + ($f - ([rv $r nf] - 1) / 2.0) * [rv $r p]}] }
proc xlo {r} { return [expr {[xs $r 0] - 0.145}] }          ;# the row's diffusion edges
proc xhi {r} { return [expr {[xs $r [rv $r nf]] + 0.145}] }
proc ylo {r} { return [expr {[rv $r yc] - [rv $r w] / 2.0}] }
proc yhi {r} { return [expr {[rv $r yc] + [rv $r w] / 2.0}] }

# Dummies on their own diffusion (where the row's end strips are drains): a one-finger cell at
# each end, 0.6 um strip to strip across the diffusion break (diffusion spacing kept), its gate
# contact joined in met1 to both its strips; the strips get vias to the net's track (tracks).
proc sepdummies {r dk} {
  global m R cell
  set p [rv $r p]; set s [rv $r s]
  set yi [rv $r yci]; set yo [rv $r yco]
  set ystrip [expr {[rv $r yc] + $s * ([rv $r w] / 2.0 - 0.2)}]
  set xl [expr {[xs $r 0] - 0.6 - $p / 2.0}]
  set xr [expr {[xs $r [rv $r nf]] + 0.6 + $p / 2.0}]
  set i 0
  foreach xd [list $xl $xr] {
    place_cell $cell($dk) $m($dk) $xd [rv $r yc] [expr {$s < 0}] XD$r$i
    set xa [expr {$xd - $p / 2.0}]; set xb [expr {$xd + $p / 2.0}]
    rect [expr {$xa - 0.115}] $yi [expr {$xb + 0.115}] $yo met1
    foreach x [list $xa $xb] { rect [expr {$x - 0.115}] $ystrip [expr {$x + 0.115}] $yo met1 }
    dict set R $r dstrips [concat [rv $r dstrips] [list $xa $xb]]
    incr i
  }
}
# Dummy fingers on the row's diffusion: each end finger's gate contact joined in met1 to its
# outer strip (on the source net).
proc dummies {r} {
  set nf [rv $r nf]; set s [rv $r s]
  set yi [rv $r yci]; set yo [rv $r yco]
  set ystrip [expr {[rv $r yc] + $s * ([rv $r w] / 2.0 - 0.2)}]
  foreach {f k} [list 0 0 [expr {$nf - 1}] $nf] {
    rect [expr {min([xs $r $k], [xg $r $f]) - 0.115}] $yi [expr {max([xs $r $k], [xg $r $f]) + 0.115}] $yo met1
    rect [expr {[xs $r $k] - 0.115}] $ystrip [expr {[xs $r $k] + 0.115}] $yo met1
  }
}
# Source/drain tracks (met2) over a row: {net offset ...}, offsets from the diffusion's centre; a
# via at every strip to its net's track (the separate dummies' strips to the source's track);
# each track runs from the first strip to the last, dummies included.
proc tracks {r spec {tw 0.4}} {
  global R src
  set yc [rv $r yc]
  set xa [expr {[xs $r 0] - 0.2}]; set xb [expr {[xs $r [rv $r nf]] + 0.2}]
  foreach x [rv $r dstrips] { set xa [expr {min($xa, $x - 0.2)}]; set xb [expr {max($xb, $x + 0.2)}] }
  foreach {net off} $spec {
    set y [expr {$yc + $off}]
    dict set R $r t,$net $y
    rect $xa [expr {$y - $tw / 2}] $xb [expr {$y + $tw / 2}] met2
  }
  dict set R $r txa $xa
  dict set R $r txb $xb
  set k 0
  foreach net [rv $r nets] {
    if {![dict exists $R $r t,$net]} { error "row $r: no track for $net (strip $k)" }
    via12 [xs $r $k] [rv $r t,$net]
    incr k
  }
  foreach x [rv $r dstrips] { via12 $x [rv $r t,$src($r)] }
}
proc ty {r net} { return [rv $r t,$net] }
# All active gates of a row joined by a met1 bar over their contacts, reaching ext um beyond the
# contacts' outer edge; returns the bar's outer y.
proc gatebar {r ext} {
  set nf [rv $r nf]; set L [rv $r L]; set s [rv $r s]
  set x0 [expr {[xg $r 1] - $L / 2.0 + 0.02}]
  set x1 [expr {[xg $r [expr {$nf - 2}]] + $L / 2.0 - 0.02}]
  set yb [expr {[rv $r yco] + $s * $ext}]
  rect $x0 [rv $r yci] $x1 $yb met1
  return $yb
}
# Gate stubs: from each real finger's contact (met1) out to the gate track of its net (met2), via
# at the track; yt: array name of net -> track y.
proc stubs {r ytv} {
  global gate pat
  upvar $ytv yt
  array set g $gate($r)
  set f 0
  foreach e $pat($r) {
    if {$e ne "X"} {
      set x [xg $r $f]
      set yv $yt($g($e))
      rect [expr {$x - 0.18}] [rv $r yci] [expr {$x + 0.18}] [expr {$yv + ($yv > [rv $r yci] ? 0.18 : -0.18)}] met1
      via12 $x $yv
    }
    incr f
  }
}
# Each device's centroid (the fingers of its letter over the given rows), printed as a check.
proc centroid {rs letter} {
  global pat
  set n 0; set sx 0.0; set sy 0.0
  foreach r $rs {
    set f 0
    foreach e $pat($r) {
      if {$e eq $letter} { incr n; set sx [expr {$sx + [xg $r $f]}]; set sy [expr {$sy + [rv $r yc]}] }
      incr f
    }
  }
  return [list $n [z [expr {$sx / $n}]] [z [expr {$sy / $n}]]]
}
proc z {v} { return [expr {abs($v) < 5e-4 ? 0.0 : $v}] }   ;# no "-0.000" in the printout
proc print_pair {label rs a an b bn} {
  lassign [centroid $rs $a] na xa ya
  lassign [centroid $rs $b] nb xb yb
  puts [format "centroid %-7s %-7s (fingers %d): x = %+8.3f um, y = %+8.3f um" $label $an $na $xa $ya]
  puts [format "centroid %-7s %-7s (fingers %d): x = %+8.3f um, y = %+8.3f um (offset %+.3f, %+.3f)" \
          $label $bn $nb $xb $yb [z [expr {$xb - $xa}]] [z [expr {$yb - $ya}]]]
}

# ---- placement (y from the top edge down) --------------------------------------------------------
set bw 0.6                 ;# tap ring band
set gap 1.0                ;# diffusion to ring
set tpitch 0.9             ;# gate-track pitch (met2 0.4 wide)
set px 18.0                ;# n-well ring's half width (outer edge), x = +-px
set yt 0.0                 ;# n-well ring's top (outer edge)

# header: upside down, gate contacts below, its gate bar 0.8 um further down
set yh [expr {$yt - $bw - $gap - $wh / 2.0}]
row hdr 0 $yh 1
set hbar_ext 0.8
set yhbar [expr {[rv hdr yco] - $hbar_ext}]
# mirror: row 1 upside down 1.2 um under the header's gate bar, 2.0 um between the rows' contacts
set ym1 [expr {$yhbar - 1.2 - $wm / 2.0}]
row mir1 0 $ym1 1
set chan_m 2.0
set ym0 [expr {[rv mir1 yco] - $chan_m - ([rv mir1 yc] - [rv mir1 yco])}]
row mir0 0 $ym0 0
# input band: gate tracks under mirror row 0; each cell's contacts 1.0 um under the lowest track
set ytr(outn) [expr {[ylo mir0] - 1.0}]
set ytr(outp) [expr {$ytr(outn) - $tpitch}]
set ytr(vbp)  [expr {$ytr(outp) - $tpitch}]
set ytr(vcm)  [expr {$ytr(vbp) - $tpitch}]
proc yband {r} {
  set md $::m($r)
  set go [expr {[dict get $md pc1] + 0.03 - ([dict get $md y0] + [dict get $md y1]) / 2.0}]
  return [expr {$::ytr(vcm) - 1.0 - $go}]
}
set xpa -11.0
set xpb 11.0
row pa $xpa [yband pa] 0
row tl 0 [yband tl] 0
row pb $xpb [yband pb] 0
set yb [expr {min([ylo pa], [ylo tl]) - $gap - $bw}]   ;# n-well ring's bottom (outer edge)

# ---- n-well section: tracks, gates, dummies ------------------------------------------------------
tracks hdr {vs 2.5 vdd -2.5} 0.8
dummies hdr
gatebar hdr $hbar_ext
tracks mir1 {hg 3.5 vdd 0 pmir -3.5} 0.8
tracks mir0 {hg 3.5 vdd 0 pmir -3.5} 0.8
dummies mir1
dummies mir0
# mirror gate bar: both rows' active contacts and the channel between them (pmir)
rect [expr {[xg mir0 1] - $lm / 2.0 + 0.02}] [rv mir0 yci] [expr {[xg mir0 4] + $lm / 2.0 - 0.02}] [rv mir1 yci] met1
sepdummies pa dpa
sepdummies tl dtl
sepdummies pb dpa
tracks pa {sum_o 1.5 tail_a 0 sum_r -1.5}
tracks tl {tail_a 2.5 vdd 0 tail_b -2.5}
tracks pb {sum_o 1.5 tail_b 0 sum_r -1.5}
# tail jogs (met2, in the gaps between the cells)
proc jog {ra na rb nb} {
  set x0 [rv $ra txb]; set x1 [rv $rb txa]
  set xm [expr {($x0 + $x1) / 2.0}]
  set y0 [ty $ra $na]; set y1 [ty $rb $nb]
  rect $x0 [expr {$y0 - 0.2}] [expr {$xm + 0.2}] [expr {$y0 + 0.2}] met2
  rect [expr {$xm - 0.2}] [expr {min($y0,$y1) - 0.2}] [expr {$xm + 0.2}] [expr {max($y0,$y1) + 0.2}] met2
  rect [expr {$xm - 0.2}] [expr {$y1 - 0.2}] $x1 [expr {$y1 + 0.2}] met2
}
jog pa tail_a tl tail_a
jog tl tail_b pb tail_b
foreach r {pa tl pb} { stubs $r ytr }
# tails' sources (the middle strip and the dummies' strips, vdd) straight down to the ring in met1
foreach x [concat [list [xs tl 1]] [rv tl dstrips]] {
  rect [expr {$x - 0.115}] [expr {$yb + 0.3}] [expr {$x + 0.115}] [expr {[ylo tl] + 0.3}] met1
}

# MPH: left of the header; gate (pdb) up to a track out to the left edge (drawn below), drain (hg)
# down and along a lane under the header's dummy contact to its gate bar, source (vdd) to the ring
set xmph -13.0
set ymph [expr {[yhi hdr] - 1.5}]
place_cell $cell(mph) $m(mph) $xmph $ymph 0 XMPH
set pm [expr {$ls + 0.29}]
set xmph_s [expr {$xmph - $pm / 2.0}]
set xmph_d [expr {$xmph + $pm / 2.0}]
set dy [expr {([dict get $m(mph) y0] + [dict get $m(mph) y1]) / 2.0}]
set ymph_c [expr {[dict get $m(mph) pc1] + 0.03 - $dy + $ymph}]   ;# contact's outer edge
set ytr(pdb) [expr {$ymph_c + 0.8}]
rect [expr {$xmph - 0.18}] [expr {$ymph_c - 0.2}] [expr {$xmph + 0.18}] [expr {$ytr(pdb) + 0.18}] met1
via12 $xmph $ytr(pdb)
rect [expr {-$px}] [expr {$ymph - 0.2}] [expr {$xmph_s + 0.115}] [expr {$ymph + 0.2}] met1
rect [expr {$xmph_d - 0.115}] $yhbar [expr {$xmph_d + 0.115}] [expr {$ymph + 0.3}] met1
rect [expr {$xmph_d - 0.115}] $yhbar [xg hdr 1] [expr {$yhbar + 0.4}] met1

# n-well, n-tap ring, n-tap strip along the mirror channel (li1 only, joined to the ring's li1)
rect [expr {-$px - 0.3}] [expr {$yb - 0.3}] [expr {$px + 0.3}] [expr {$yt + 0.3}] nwell
ring [expr {-$px}] $yb $px $yt $bw nsubdiff nsubdiffcont
set ych [expr {([rv mir0 yco] + [rv mir1 yco]) / 2.0}]
rect [expr {-$px + $bw / 2}] [expr {$ych - 0.25}] [expr {$px - $bw / 2}] [expr {$ych + 0.25}] nsubdiff
rect [expr {-$px + $bw / 2}] [expr {$ych - 0.085}] [expr {$px - $bw / 2}] [expr {$ych + 0.085}] nsubdiffcont
rect [expr {-$px}] [expr {$ych - 0.25}] $px [expr {$ych + 0.25}] li1
# source tracks of the header and the mirror onto the ring at both ends
foreach {r n} {hdr vdd mir0 vdd mir1 vdd} {
  rect [expr {-$px + $bw / 2}] [expr {[ty $r $n] - 0.4}] [expr {$px - $bw / 2}] [expr {[ty $r $n] + 0.4}] met2
  via12 [expr {-$px + $bw / 2}] [ty $r $n]
  via12 [expr {$px - $bw / 2}] [ty $r $n]
}
# vs: a met3 plate over the header's drain track, up over the ring to the top edge (port)
set ytop [expr {$yt + 1.0}]
rect [xg hdr 1] [expr {[ty hdr vs] - 0.4}] [xg hdr $nh] $ytop met3
for {set f 1} {$f <= $nh} {incr f} { via23 [xg hdr $f] [ty hdr vs] }

# ---- p-substrate section -------------------------------------------------------------------------
set yn1 [expr {$yb - 0.3 - 1.5}]                  ;# p-tap ring's top (outer edge)
set ytr(sum_r) [expr {$yn1 - $bw - 1.0}]
set ytr(sum_o) [expr {$ytr(sum_r) - $tpitch}]
set god [expr {[dict get $m(dio) pc1] + 0.03 - ([dict get $m(dio) y0] + [dict get $m(dio) y1]) / 2.0}]
set yq [expr {$ytr(sum_o) - 1.0 - $god}]
# diodes: left edge 1.2 um left of pair A's left column, so both of pair A's columns land on them
set xd [expr {[xg pa 0] - 1.2 + [llength $pat(dio)] * ($ld + 0.29) / 2.0 + 0.145}]
row dio $xd $yq 0
set xq [expr {[xhi dio] + 2.5 + [llength $pat(pdn)] * ($lq + 0.29) / 2.0 + 0.145}]
row pdn $xq $yq 0
tracks dio {sum_o 6.0 vss 0 sum_r -6.0} 0.8
tracks pdn {pmir 4.5 vss 0 hg -4.5} 0.8
dummies dio
dummies pdn
foreach n {sum_o sum_r} {
  rect [expr {[xlo dio] - 0.3}] [expr {$ytr($n) - 0.2}] [expr {[xhi pdn] + 0.3}] [expr {$ytr($n) + 0.2}] met2
}
stubs dio ytr
stubs pdn ytr
rect [rv dio txb] [expr {$yq - 0.4}] [rv pdn txa] [expr {$yq + 0.4}] met2    ;# vss tracks joined

# MNOP and MNON: one generated nfet_01v8 cell of two fingers left of the diodes, drains on the
# outer strips (outp left, outn right), the shared source strip (vss) run down and out to the ring
set pms [expr {$ls + 0.29}]
set xmn [expr {[xlo dio] - 3.0}]
set ymn [expr {[yhi dio] - 1.5}]
place_cell $cell(mns) $m(mns) $xmn $ymn 0 XMN
set dy [expr {([dict get $m(mns) y0] + [dict get $m(mns) y1]) / 2.0}]
set ymn_ci [expr {[dict get $m(mns) pc0] - 0.03 - $dy + $ymn}]
set ymn_co [expr {[dict get $m(mns) pc1] + 0.03 - $dy + $ymn}]
# pd: both gate contacts under one met1 bar, via to a met2 track out to the left edge (below)
rect [expr {$xmn - $pms / 2.0 - $ls / 2.0 + 0.02}] $ymn_ci [expr {$xmn + $pms / 2.0 + $ls / 2.0 - 0.02}] [expr {$ymn_co + 0.6}] met1
set ytr(pd) [expr {$ymn_co + 0.35}]
via12 $xmn $ytr(pd)
set ymn_lo [expr {$ymn - $ws / 2.0}]
set xn0 [expr {$xmn - $pms - 0.5 - 0.3 - 1.2 - $bw}]      ;# p-tap ring's left (outer edge)
rect [expr {$xmn - 0.115}] [expr {$ymn_lo - 0.9}] [expr {$xmn + 0.115}] $ymn_lo met1
rect $xn0 [expr {$ymn_lo - 0.9}] [expr {$xmn + 0.115}] [expr {$ymn_lo - 0.5}] met1
# drains: via1 on the strip, via2 0.5 um outside it, met3 columns up to the band's gate tracks
foreach {sgn net} {-1 outp 1 outn} {
  set x [expr {$xmn + $sgn * $pms}]
  via12 $x $ymn
  set xc [expr {$x + $sgn * 0.5}]
  rect [expr {min($x, $xc) - 0.2}] [expr {$ymn - 0.2}] [expr {max($x, $xc) + 0.2}] [expr {$ymn + 0.2}] met2
  via23 $xc $ymn
  via23 $xc $ytr($net)
  rect [expr {$xc - 0.3}] [expr {$ymn - 0.3}] [expr {$xc + 0.3}] [expr {$ytr($net) + 0.3}] met3
}
# p-tap ring around the NMOS row and the switches; source tracks onto it at both ends
set xn1 [expr {[xhi pdn] + $gap + $bw}]
set yn0 [expr {[ylo dio] - $gap - $bw}]
ring $xn0 $yn0 $xn1 $yn1 $bw psubdiff psubdiffcont
rect [expr {$xn0 + $bw / 2}] [expr {$yq - 0.4}] [rv dio txa] [expr {$yq + 0.4}] met2
rect [rv pdn txb] [expr {$yq - 0.4}] [expr {$xn1 - $bw / 2}] [expr {$yq + 0.4}] met2
via12 [expr {$xn0 + $bw / 2}] $yq
via12 [expr {$xn1 - $bw / 2}] $yq

# ---- tracks out to the left edge (ports) -----------------------------------------------------------
set xleft [expr {min(-$px, $xn0) - 1.0}]
foreach {n r} {vcm pb vbp tl outp pa outn pb} {
  rect $xleft [expr {$ytr($n) - 0.2}] [expr {[xhi $r] + 0.3}] [expr {$ytr($n) + 0.2}] met2
}
rect $xleft [expr {$ytr(pdb) - 0.2}] [expr {$xmph + 0.2}] [expr {$ytr(pdb) + 0.2}] met2
rect $xleft [expr {$ytr(pd) - 0.2}] $xmn [expr {$ytr(pd) + 0.2}] met2

# ---- Cc and RZ -----------------------------------------------------------------------------------
# Cc: the generated 2x2 array, its top edge at the n-well's top edge, 3 um right of the n-well
lassign $ccm3 c3x0 c3y0 c3x1 c3y1
lassign $ccm4 c4x0 c4y0 c4x1 c4y1
set xcc [expr {$px + 0.3 + 3.0 - $c3x0}]
set ycc [expr {$yt - $c4y1}]
box values [um $xcc] [um $ycc] [um $xcc] [um $ycc]
getcell $cell(cc) child 0 0
identify XCC
# bottom plates (met3, vdd): the units' plates joined by met3 in the gaps between them, outside
# every capacitor (met3 painted over a unit's mimcap would join its top plate to the bottom
# plate), and strapped in met3 to the n-tap ring's right side, the straps ending at the plate's edge
rect [expr {$xcc - $ccgap}] [expr {$ycc + $c3y0}] [expr {$xcc + $ccgap}] [expr {$ycc + $c3y1}] met3
rect [expr {$xcc + $c3x0}] [expr {$ycc - $ccgap}] [expr {$xcc + $c3x1}] [expr {$ycc + $ccgap}] met3
foreach yv [list [expr {$ycc - 10.0}] [expr {$ycc + 10.0}]] {
  rect [expr {$px - $bw / 2 - 0.3}] [expr {$yv - 0.5}] [expr {$xcc + $c3x0}] [expr {$yv + 0.5}] met3
  via13 [expr {$px - $bw / 2 + 0.5}] $yv
}
# top plates (met4, hgz): the generator brings each column's top plates out on a met4 strap at the
# column's centre, and its bottom plates on a met4 strap at the column's right side, both to the
# array's top and bottom edges. The top-plate straps run on 1.6 um further down and are joined
# there by a met4 bar, which passes 1.6 um below the bottom-plate straps' ends.
set ycb1 [expr {$ycc + $c4y0 - 1.6}]
set ycb0 [expr {$ycb1 - 0.8}]
foreach xs [list $ccxl $ccxr] {
  rect [expr {$xcc + $xs - 0.26}] $ycb1 [expr {$xcc + $xs + 0.26}] [expr {$ycc + $c4y0}] met4
}
# RZ: right of the p-tap ring, under the array; top terminal (hgz) up to the met4 bar through a
# via stack, bottom terminal (hg) to the pull-downs' hg track
lassign $rzb rx0 ry0 rx1 ry1
lassign $rzp bx0 by0 bx1 by1
set rterm [expr {($by1 + $ry1) / 2.0}]            ;# terminal centre from the cell's centre
set xr [expr {$xn1 + 2.5}]
set yrt [expr {$ycb0 - 2.5}]
set yr [expr {$yrt - $rterm}]
set yrb [expr {$yr - $rterm}]
box values [um $xr] [um $yr] [um $xr] [um $yr]
getcell $cell(rz) child 0 0
identify XRZ
via12 $xr $yrt
rect [expr {$xr - 0.2}] [expr {$yrt - 0.2}] [expr {$xr + 0.2}] [expr {$yrt + 0.8}] met2
via23 $xr [expr {$yrt + 0.6}]
rect [expr {$xr - 0.4}] [expr {$yrt + 0.4}] [expr {$xr + 0.4}] [expr {$yrt + 1.7}] met3
via34 $xr [expr {$yrt + 1.3}]
rect [expr {$xr - 0.4}] [expr {$yrt + 0.9}] [expr {$xr + 0.4}] $ycb1 met4
rect [expr {min($xr - 0.4, $xcc + $ccxl - 0.26)}] $ycb0 [expr {max($xr + 0.4, $xcc + $ccxr + 0.26)}] $ycb1 met4
via12 $xr $yrb
set yhgq [ty pdn hg]
rect [rv pdn txb] [expr {$yhgq - 0.4}] [expr {$xr + 1.4}] [expr {$yhgq + 0.4}] met2
rect [expr {$xr + 1.0}] [expr {min($yhgq, $yrb) - 0.2}] [expr {$xr + 1.4}] [expr {max($yhgq, $yrb) + 0.2}] met2
rect $xr [expr {$yrb - 0.2}] [expr {$xr + 1.4}] [expr {$yrb + 0.2}] met2

# ---- met3 columns between the sections -----------------------------------------------------------
# A column at x: met3 from the highest to the lowest landing, via2 onto each met2 landing.
proc column {x ys} {
  foreach y $ys { via23 $x $y }
  set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
  rect [expr {$x - 0.3}] [expr {$lo - 0.3}] [expr {$x + 0.3}] [expr {$hi + 0.3}] met3
}
# hg: header gate bar, both mirror rows (MP2 drains), MS5's drain track (run out to the column)
set xhg [xg mir0 1]
via12 [expr {$xhg - 0.5}] [expr {$yhbar + 0.3}]
rect [expr {$xhg - 0.7}] [expr {$yhbar + 0.1}] $xhg [expr {$yhbar + 0.5}] met2
rect [expr {$xhg - 0.4}] [expr {$yhgq - 0.4}] [rv pdn txa] [expr {$yhgq + 0.4}] met2
column $xhg [list [expr {$yhbar + 0.3}] [ty mir1 hg] [ty mir0 hg] $yhgq]
# pmir: both mirror rows (MP1 drains), the mirror's gate bar, MR5's drain track (run out likewise)
set xpm [xg mir0 4]
via12 [expr {$xpm - 0.5}] $ych
rect [expr {$xpm - 0.7}] [expr {$ych - 0.2}] $xpm [expr {$ych + 0.2}] met2
rect [expr {$xpm - 0.4}] [expr {[ty pdn pmir] - 0.4}] [rv pdn txa] [expr {[ty pdn pmir] + 0.4}] met2
column $xpm [list [ty mir1 pmir] $ych [ty mir0 pmir] [ty pdn pmir]]
# sum_o, sum_r: each pair down to the NMOS gate tracks; pair A's on to the diodes' drain tracks
column [xg pa 0] [list [ty pa sum_o] $ytr(sum_o) [ty dio sum_o]]
column [xg pa 3] [list [ty pa sum_r] $ytr(sum_r) [ty dio sum_r]]
column [xg pb 3] [list [ty pb sum_o] $ytr(sum_o)]
column [xg pb 0] [list [ty pb sum_r] $ytr(sum_r)]

# ---- ports ---------------------------------------------------------------------------------------
foreach n {outp outn vcm vbp pdb pd} {
  label_port $n $xleft [expr {$ytr($n) - 0.2}] [expr {$xleft + 0.4}] [expr {$ytr($n) + 0.2}] met2
}
label_port vs [xg hdr 1] [expr {$ytop - 0.8}] [xg hdr $nh] $ytop met3
label_port vdd [expr {-$px}] [expr {$ych - 0.3}] [expr {-$px + $bw}] [expr {$ych + 0.3}] met1
label_port vss $xn0 [expr {$yq - 0.3}] [expr {$xn0 + $bw}] [expr {$yq + 0.3}] met1

# ---- check: centroids ----------------------------------------------------------------------------
print_pair "pair A" pa A MI1 B MI2
print_pair "pair B" pb C MI3 D MI4
print_pair tails tl A MT1 B MT2
print_pair mirror {mir0 mir1} A MP1 B MP2
print_pair diodes dio S MS1..4 R MR1..4
print_pair pulldn pdn A MS5 B MR5

# ---- write, check --------------------------------------------------------------------------------
select top cell
set bb [lmap v [box values] {magic::i2u $v}]
puts [format "cmfb: %.2f x %.2f um" [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
# The GDS is written before Magic's full DRC: once the DRC style has been loaded, `gds write`
# leaves out the high-resistance poly's implant (RPM, 86/20), and RZ reads back as plain poly
# (design notes, cmfb layout, RPM); `cif ostyle gdsii` afterwards does not bring it back.
if {[info exists env(CMFB_GDS)]} { set out $env(CMFB_GDS) } else { set out cmfb.gds }
gds write $out
drc on
drc style drc(full)
drc check
drc catchup
puts "drc count: [drc list count total]"
foreach e [lrange [drc listall why] 0 39] { puts "drc: $e" }
puts "wrote $out"
quit -noprompt
