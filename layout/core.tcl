# core: the square-law quad and the triode loads of sqdemod, drawn with the kit's Magic device
# generators. Run by `make layout` in an empty folder (build/layout/):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc core.tcl
# and writes the GDS named by $CORE_GDS (default core.gds in the run folder).
#
# Floor plan (um, origin at the quad's centre):
#   quad: two rows of one generated pfet_01v8_lvt cell each (10 fingers on shared diffusion: a
#         dummy at each end, 8 active), the top row upside down, gate contacts facing the gate
#         channel between the rows. Active fingers, left to right (4 a device, 2 in each row):
#             row 1 (top):    C D A B B A D C
#             row 0 (bottom): A B C D D C B A
#         A = M1 (g1, outp), B = M2 (g2, outp), C = M3 (g3, outn), D = M4 (g4, outn). Each row is
#         mirror-symmetric, so every device's centroid is the array's centre (printed below).
#         Diffusion strips alternate source (vs) and drain; a drain strip is shared by two fingers
#         of one output (A|B on outp, C|D on outn), so the end strips are sources and the end
#         dummies (gate, source and drain) sit on vs.
#   partners: turning the quad by 180 degrees maps row 0 onto row 1 and A <-> C, B <-> D, that is
#         M1 <-> M3 and M2 <-> M4 with outp <-> outn (the same as V2 -> -V2). Everything in the quad
#         is drawn with that symmetry: gate tracks, bottom to top g1 g2 g4 g3 (a device's track and
#         its partner's at mirror heights); a met1 stub from every active gate contact to its track
#         (row 0 from the left part of the contact, row 1 from the right part), so every device has
#         two stubs in each row and the same total stub length; source/drain tracks over each row,
#         outp above and outn below vs; met3 straps of equal length, outp on the left, outn on the
#         right, running down to the loads.
#   n-well over the quad on vs: n-tap ring, and an n-tap strip (li1) along the channel's centre.
#   loads: one generated nfet_01v8_lvt cell of 4 fingers, A B B A (A = ML1 on outp, B = ML2 on
#         outn, sources on vss between them); its end strips are drains, so the two dummies have
#         their own diffusion, with gate, source and drain on vss; gates joined by a met1 bar to
#         vbl; p-tap ring on vss.
# Ports, labelled on metal in this cell: g1..g4 and vbl (met2, left edge), vs (n-tap ring, met1),
# vss (p-tap ring, met1), outp and outn (met3 straps, bottom ends).

# ---- device sizes (the schematic's; one edit each) --------------------------------------------
set wq 50.0      ;# quad device total width (um)
set lq 2.5       ;# quad length
set wl 16.0      ;# load total width (two fingers of 8: 8/4 for less 1/f at the same RL, design notes, noise attempt: loads)
set ll 4.0       ;# load length
# finger counts are fixed by the patterns below: quad 4 a device, load 2 a device
set wfq [expr {$wq / 4.0}]
set wfl [expr {$wl / 2.0}]

# ---- patterns -----------------------------------------------------------------------------------
# Active fingers only (the end dummies are added by the row); row 0 is the bottom row.
set quad_rows {{A B C D D C B A} {C D A B B A D C}}
array set qgate  {A g1 B g2 C g3 D g4}
array set qdrain {A outp B outp C outn D outn}
array set qname  {A M1 B M2 C M3 D M4}
set load_row {A B B A}
array set ldrain {A outp B outn}
array set lname  {A ML1 B ML2}

# ---- units and painting helpers ------------------------------------------------------------------
proc g5 {v} { return [expr {round($v / 0.005) * 0.005}] }          ;# the 5 nm manufacturing grid
proc um {v} { return [format %.3fum [g5 $v]] }
proc rect {x0 y0 x1 y1 layer} { box values [um $x0] [um $y0] [um $x1] [um $y1]; paint $layer }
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
load core
box values 0 0 0 0
# One generated device cell (no guard ring: the rings are drawn below; gate contacts on one side
# only), its name returned; the instance that the generator places is removed again.
proc gen {device args} {
  set before [cellname list children core]
  magic::gencell sky130::$device TMPGEN {*}$args guard 0 topc 1 botc 0
  set new {}
  foreach c [cellname list children core] { if {[lsearch $before $c] < 0} { lappend new $c } }
  select cell TMPGEN
  delete
  if {[llength $new] != 1} { error "generator of $device gave cells {$new}" }
  return [lindex $new 0]
}
set qcell [gen sky130_fd_pr__pfet_01v8_lvt w $wfq l $lq nf 10]
set lcell [gen sky130_fd_pr__nfet_01v8_lvt w $wfl l $ll nf 4]
set dcell [gen sky130_fd_pr__nfet_01v8_lvt w $wfl l $ll nf 1]

# Geometry of a generated cell, measured in its own frame (um): diffusion bounding box, centres of
# the outermost diffusion-contact strips, and the gate-contact band.
proc measure {cell diff dcont} {
  load $cell
  box values -1000um -1000um 1000um 1000um
  select clear; select area $diff
  set d [lmap v [select bbox] {magic::i2u $v}]
  select clear; select area $dcont
  set s [lmap v [select bbox] {magic::i2u $v}]
  select clear; select area pc
  set p [lmap v [select bbox] {magic::i2u $v}]
  select clear
  return [dict create x0 [lindex $d 0] y0 [lindex $d 1] x1 [lindex $d 2] y1 [lindex $d 3] \
              s0 [expr {[lindex $s 0] + 0.085}] s1 [expr {[lindex $s 2] - 0.085}] \
              pc0 [lindex $p 1] pc1 [lindex $p 3]]
}
set mq [measure $qcell pdiff pdc]
set ml [measure $lcell ndiff ndc]
set md [measure $dcell ndiff ndc]
load core

# Strip pitch: gate length plus twice the generator's gate-to-contact-centre distance (0.145 um).
set pq [expr {$lq + 0.29}]
set pl [expr {$ll + 0.29}]
foreach {m p n} [list $mq $pq 10 $ml $pl 4] {
  set got [expr {([dict get $m s1] - [dict get $m s0]) / $n}]
  if {abs($got - $p) > 0.003} { error "strip pitch $got um, expected $p um" }
}
# Distances from the diffusion's centre (um) to the inner and outer edges of the gate contacts'
# met1 (the contact +- 0.03 um), on the contacts' side.
proc cdist {m} {
  set yc [expr {([dict get $m y0] + [dict get $m y1]) / 2.0}]
  return [list [expr {[dict get $m pc0] - 0.03 - $yc}] [expr {[dict get $m pc1] + 0.03 - $yc}]]
}
lassign [cdist $mq] gqi gqo
lassign [cdist $ml] gli glo

# Place a generated cell so that its diffusion's centre is at (xc, yc); flip = 1 turns it upside down.
proc place {cell m xc yc flip name} {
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

# ---- quad ----------------------------------------------------------------------------------------
# strip k (0..10) and finger f (0..9) x positions; f = 0 and 9 are the dummies
proc xs {k} { return [expr {($k - 5) * $::pq}] }
proc xg {f} { return [expr {($f - 4.5) * $::pq}] }
set tpitch 0.9                                   ;# gate-track pitch (met2 0.4 wide)
set chan [expr {3 * $tpitch + 1.0}]              ;# contact-to-contact height of the gate channel
set yrow(0) [expr {-($gqo + $chan / 2.0)}]
set yrow(1) [expr {+($gqo + $chan / 2.0)}]
set sgn(0) 1 ; set sgn(1) -1                     ;# direction from a row towards the channel
set ytrack(g1) [expr {-1.5 * $tpitch}]
set ytrack(g2) [expr {-0.5 * $tpitch}]
set ytrack(g4) [expr {+0.5 * $tpitch}]
set ytrack(g3) [expr {+1.5 * $tpitch}]
set sdoff [g5 [expr {$wfq / 4.0}]]              ;# source/drain tracks: vs at the row's centre
proc ysd {r net} {                               ;# outp above, outn below the vs track, both rows
  switch $net { vs {return $::yrow($r)} outp {return [expr {$::yrow($r) + $::sdoff}]} \
                outn {return [expr {$::yrow($r) - $::sdoff}]} }
}
place $qcell $mq 0 $yrow(0) 0 XQ0
place $qcell $mq 0 $yrow(1) 1 XQ1

set xdl [expr {[xs 0] - 0.145}]                  ;# diffusion's outer edges
set xdr [expr {[xs 10] + 0.145}]
set ring_gap 1.0
set bw 0.6
set qx0 [expr {$xdl - $ring_gap - $bw}]
set qx1 [expr {$xdr + $ring_gap + $bw}]
set qy0 [expr {$yrow(0) - $wfq / 2.0 - $ring_gap - $bw}]
set qy1 [expr {$yrow(1) + $wfq / 2.0 + $ring_gap + $bw}]
set xleft [expr {$qx0 - 1.0}]                    ;# the cell's left edge (ports)

# source/drain tracks, strip vias, dummies
foreach r {0 1} {
  set y $yrow($r); set s $sgn($r)
  foreach n {vs outp outn} { set yt($n) [ysd $r $n] }
  set row [concat X [lindex $quad_rows $r] X]
  rect $qx0 [expr {$yt(vs) - 0.4}] $qx1 [expr {$yt(vs) + 0.4}] met2
  foreach n {outp outn} { rect [xg 0] [expr {$yt($n) - 0.4}] [xg 9] [expr {$yt($n) + 0.4}] met2 }
  for {set k 0} {$k <= 10} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == 10} {
      set net vs
    } else {
      set a [lindex $row [expr {$k - 1}]]; set b [lindex $row $k]
      if {$qdrain($a) ne $qdrain($b)} { error "row $r strip $k: drains of $a and $b differ" }
      set net $qdrain($a)
    }
    via12 [xs $k] $yt($net)
  }
  # vs tracks onto the n-tap ring at both ends
  via12 [expr {$qx0 + $bw / 2}] $yt(vs)
  via12 [expr {$qx1 - $bw / 2}] $yt(vs)
  # dummy gates: gate-contact met1 joined to the outer strip, which is on vs
  foreach {f k} {0 0 9 10} {
    set yi [expr {$y + $s * $gqi}]; set yo [expr {$y + $s * $gqo}]
    set ystrip [expr {$y + $s * ($wfq / 2.0 - 0.2)}]
    rect [expr {min([xs $k], [xg $f]) - 0.115}] [expr {min($yi, $yo)}] \
         [expr {max([xs $k], [xg $f]) + 0.115}] [expr {max($yi, $yo)}] met1
    rect [expr {[xs $k] - 0.115}] [expr {min($ystrip, $yo)}] [expr {[xs $k] + 0.115}] [expr {max($ystrip, $yo)}] met1
  }
}

# gate tracks and stubs
foreach n {g1 g2 g3 g4} {
  rect $xleft [expr {$ytrack($n) - 0.2}] [expr {$qx1 + 0.5}] [expr {$ytrack($n) + 0.2}] met2
}
foreach r {0 1} {
  set y $yrow($r); set s $sgn($r)
  set col 1
  foreach d [lindex $quad_rows $r] {
    set gnet $qgate($d)
    set xc [expr {[xg $col] + ($r == 0 ? -1 : 1) * ($lq / 2.0 - 0.23)}]
    set yc [expr {$y + $s * $gqi}]
    set yv $ytrack($gnet)
    rect [expr {$xc - 0.18}] [expr {min($yc, $yv - 0.18)}] [expr {$xc + 0.18}] [expr {max($yc, $yv + 0.18)}] met1
    via12 $xc $yv
    incr col
  }
}

# n-well and n-tap ring on vs; an n-tap strip along the gate channel's centre line (li1 only, so
# the met1 stubs cross it; joined to the ring's li1 at both ends) keeps every p-diffusion within
# half a row of a tap (latch-up rule LU.3, 15 um), for wider fingers too. Every device has two
# stubs that cross it.
rect [expr {$qx0 - 0.3}] [expr {$qy0 - 0.3}] [expr {$qx1 + 0.3}] [expr {$qy1 + 0.3}] nwell
ring $qx0 $qy0 $qx1 $qy1 $bw nsubdiff nsubdiffcont
rect [expr {$qx0 + $bw / 2}] -0.25 [expr {$qx1 - $bw / 2}] 0.25 nsubdiff
rect [expr {$qx0 + $bw / 2}] -0.085 [expr {$qx1 - $bw / 2}] 0.085 nsubdiffcont
rect $qx0 -0.25 $qx1 0.25 li1

# ---- loads ---------------------------------------------------------------------------------------
set ly1 [expr {$qy0 - 0.3 - 1.5}]               ;# p-tap ring's top, 1.5 um under the n-well
set ygl [expr {$ly1 - $bw - 1.2}]               ;# top of the vbl bar
set yl  [expr {$ygl - 0.2 - $glo}]              ;# load row's diffusion centre
set ly0 [expr {$yl - $wfl / 2.0 - $ring_gap - $bw}]
proc xsl {k} { return [expr {($k - 2) * $::pl}] }
proc xgl {f} { return [expr {($f - 1.5) * $::pl}] }
place $lcell $ml 0 $yl 0 XL
set dgap 0.6                                     ;# strip to strip across the diffusion break
set xdum0 [expr {[xsl 0] - $dgap - $pl / 2.0}]
set xdum1 [expr {[xsl 4] + $dgap + $pl / 2.0}]
place $dcell $md $xdum0 $yl 0 XLD0
place $dcell $md $xdum1 $yl 0 XLD1
set ld [g5 [expr {min(1.0, $wfl / 2.0 - 0.4)}]]  ;# track offset over the load row
set ylt(outp) [expr {$yl + $ld}]
set ylt(vss)  $yl
set ylt(outn) [expr {$yl - $ld}]
rect $qx0 [expr {$yl - 0.2}] $qx1 [expr {$yl + 0.2}] met2
foreach n {outp outn} { rect [xg 0] [expr {$ylt($n) - 0.2}] [xg 9] [expr {$ylt($n) + 0.2}] met2 }
# strip k lies between fingers k-1 and k: the ends are drains, the odd strips sources (vss)
set lnets {}
for {set k 0} {$k <= 4} {incr k} {
  if {$k % 2 == 1} { lappend lnets vss; continue }
  set ds {}
  foreach f [list [expr {$k - 1}] $k] {
    if {$f >= 0 && $f < 4} { set e [lindex $load_row $f]; lappend ds $ldrain($e) }
  }
  if {[llength [lsort -unique $ds]] != 1} { error "load strip $k: drains $ds differ" }
  lappend lnets [lindex $ds 0]
}
if {[lindex $lnets 0] ne [lindex $lnets 4]} { error "load row ends differ" }
for {set k 0} {$k <= 4} {incr k} { via12 [xsl $k] $ylt([lindex $lnets $k]) }
via12 [expr {$qx0 + $bw / 2}] $yl
via12 [expr {$qx1 - $bw / 2}] $yl
# dummies: both strips and the gate contact joined in met1, strips onto the vss track
foreach xd [list $xdum0 $xdum1] {
  set xa [expr {$xd - $pl / 2.0}]; set xb [expr {$xd + $pl / 2.0}]
  rect [expr {$xa - 0.115}] [expr {$yl + $wfl / 2.0 - 0.2}] [expr {$xb + 0.115}] [expr {$yl + $glo}] met1
  via12 $xa $yl
  via12 $xb $yl
}
# vbl: bar over the four gate contacts, via to a met2 line out to the left edge
set xb0 [expr {[xgl 0] - $ll / 2.0 + 0.02}]
set xb1 [expr {[xgl 3] + $ll / 2.0 - 0.02}]
rect $xb0 [expr {$yl + $gli}] $xb1 $ygl met1
set yvbl [expr {$ygl - 0.18}]
via12 [xgl 0] $yvbl
rect $xleft [expr {$yvbl - 0.2}] [xgl 0] [expr {$yvbl + 0.2}] met2
ring $qx0 $ly0 $qx1 $ly1 $bw psubdiff psubdiffcont

# ---- output straps (met3): outp on the left, outn on the right --------------------------------
set ybot [expr {$ly0 - 1.0}]
foreach {n f} {outp 0 outn 9} {
  set x [xg $f]
  set ytop [ysd 1 outp]                          ;# both straps to the top track (same length)
  rect [expr {$x - 0.4}] $ybot [expr {$x + 0.4}] [expr {$ytop + 0.4}] met3
  foreach r {0 1} {
    via23 $x [ysd $r $n]
  }
  via23 $x $ylt($n)
}

# ---- ports ---------------------------------------------------------------------------------------
foreach n {g1 g2 g3 g4} {
  label_port $n $xleft [expr {$ytrack($n) - 0.2}] [expr {$xleft + 0.4}] [expr {$ytrack($n) + 0.2}] met2
}
label_port vbl $xleft [expr {$yvbl - 0.2}] [expr {$xleft + 0.4}] [expr {$yvbl + 0.2}] met2
label_port vs $qx0 [expr {($qy0 + $qy1) / 2.0 - 0.3}] [expr {$qx0 + $bw}] [expr {($qy0 + $qy1) / 2.0 + 0.3}] met1
label_port vss $qx0 [expr {($ly0 + $ly1) / 2.0 - 0.3}] [expr {$qx0 + $bw}] [expr {($ly0 + $ly1) / 2.0 + 0.3}] met1
label_port outp [expr {[xg 0] - 0.4}] $ybot [expr {[xg 0] + 0.4}] [expr {$ybot + 0.8}] met3
label_port outn [expr {[xg 9] - 0.4}] $ybot [expr {[xg 9] + 0.4}] [expr {$ybot + 0.8}] met3

# ---- check: centroids ----------------------------------------------------------------------------
foreach d {A B C D} {
  set n 0; set sx 0.0; set sy 0.0
  foreach r {0 1} {
    set col 1
    foreach e [lindex $quad_rows $r] {
      if {$e eq $d} { incr n; set sx [expr {$sx + [xg $col]}]; set sy [expr {$sy + $yrow($r)}] }
      incr col
    }
  }
  puts [format "centroid %-3s (%s, %d fingers): x = %+.3f um, y = %+.3f um (array centre 0, 0)" \
          $qname($d) $qgate($d) $n [expr {$sx / $n}] [expr {$sy / $n}]]
}
foreach d {A B} {
  set n 0; set sx 0.0
  set f 0
  foreach e $load_row { if {$e eq $d} { incr n; set sx [expr {$sx + [xgl $f]}] }; incr f }
  puts [format "centroid %-3s (%d fingers): x = %+.3f um, y = %+.3f um (row centre 0, %+.3f)" \
          $lname($d) $n [expr {$sx / $n}] $yl $yl]
}

# ---- save, check, write -------------------------------------------------------------------------
select top cell
set bb [lmap v [box values] {magic::i2u $v}]
puts [format "core: %.2f x %.2f um" [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
drc on
drc style drc(full)
drc check
drc catchup
puts "drc count: [drc list count total]"
foreach e [lrange [drc listall why] 0 39] { puts "drc: $e" }
if {[info exists env(CORE_GDS)]} { set out $env(CORE_GDS) } else { set out core.gds }
gds write $out
puts "wrote $out"
quit -noprompt
