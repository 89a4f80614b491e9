# core: the square-law quad and the triode loads of sqdemod, drawn with the kit's Magic device
# generators; `make layout-core` runs it in an empty folder and writes $CORE_GDS (floor plan:
# design notes, core layout: floor plan).

source [file join [file dirname [info script]] common.tcl]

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

# ---- generate the device cells -------------------------------------------------------------------
drc off
load core
box values 0 0 0 0
set qcell [genmos core sky130_fd_pr__pfet_01v8_lvt $wfq $lq 10]
set lcell [genmos core sky130_fd_pr__nfet_01v8_lvt $wfl $ll 4]
set dcell [genmos core sky130_fd_pr__nfet_01v8_lvt $wfl $ll 1]
set mq [measure $qcell pdiff pdc]
set ml [measure $lcell ndiff ndc]
set md [measure $dcell ndiff ndc]
load core

set pq [strip_pitch $mq $lq 10]
set pl [strip_pitch $ml $ll 4]
lassign [cdist $mq] gqi gqo
lassign [cdist $ml] gli glo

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
place_cell $qcell $mq 0 $yrow(0) 0 XQ0
place_cell $qcell $mq 0 $yrow(1) 1 XQ1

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

# n-well, n-tap ring on vs, n-tap strip (li1) along the channel's centre line (LU.3)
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
place_cell $lcell $ml 0 $yl 0 XL
set dgap 0.6                                     ;# strip to strip across the diffusion break
set xdum0 [expr {[xsl 0] - $dgap - $pl / 2.0}]
set xdum1 [expr {[xsl 4] + $dgap + $pl / 2.0}]
place_cell $dcell $md $xdum0 $yl 0 XLD0
place_cell $dcell $md $xdum1 $yl 0 XLD1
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

# ---- write, check --------------------------------------------------------------------------------
write_block core
quit -noprompt
