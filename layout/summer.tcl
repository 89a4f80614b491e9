# summer: the eight summing resistors, the four source followers, their current sinks and
# power-down pull-ups of sqdemod, drawn with the kit's Magic device generators; `make
# layout-summer` runs it in an empty folder and writes $SUMMER_GDS (floor plan: design notes,
# summer layout: floor plan).
# Hazard: only the first GDS write, before any DRC check, keeps the resistors' implant (86/20):
# write_block writes once, first.

source [file join [file dirname [info script]] common.tcl]

# ---- device sizes (the schematic's; one edit each) --------------------------------------------
set wr 2.85      ;# summing resistor width (a width the generator draws)
set lr 171.0     ;# summing resistor length, drawn as two segments in series
set wf 36.0      ;# follower total width, drawn as two fingers (half the well of one 36 um finger)
set lf 2.7       ;# follower length
set wk 248.0     ;# sink total width, ten fingers
set lk 1.5       ;# sink length
set lseg [expr {$lr / 2.0}]
set wff [expr {$wf / 2.0}]
set wfk [expr {$wk / 10.0}]

# ---- patterns -----------------------------------------------------------------------------------
set res_half {R1 R2 R3 R4 R5 R6 R7 R8}           ;# slots 1..8; slots 9..16 are their mirror
array set rin  {R1 in1p R2 in2p R3 in1n R4 in2n R5 in1p R6 in2n R7 in1n R8 in2p}
array set rsum {R1 s1 R2 s1 R3 s2 R4 s2 R5 s3 R6 s3 R7 s4 R8 s4}
set in_tracks  {in1p in2p in1n in2n}             ;# below the row, top to bottom, then the sums
set sum_tracks {s1 s2 s3 s4}
set sink_pairs {A B C D D B C A C D A B C A D B B A D C}
array set kdrain {A g1 B g2 C g3 D g4}
array set kname  {A MK1 B MK2 C MK3 D MK4}
set fnames {MF1 MF2 MF3 MF4}                      ;# left to right; gate s_k, source g_k

# ---- generate the device cells -------------------------------------------------------------------
drc off
load summer
box values 0 0 0 0
set rcell [gen summer sky130_fd_pr__res_high_po_2p85 w $wr l $lseg nx 18 guard 0]
set fcell [genmos summer sky130_fd_pr__nfet_01v8_lvt $wff $lf 2]
set kcell [genmos summer sky130_fd_pr__nfet_01v8_lvt $wfk $lk 42]

set mf [measure $fcell ndiff ndc]
set mk [measure $kcell ndiff ndc]
# resistor cell: body box, and the top end contact's met1 (the bottom one is its mirror)
set rb [layer_bbox $rcell ppres]
set rh [layer_bbox $rcell met1 [list -1000 0 1000 1000]]
load summer

set pr [expr {([lindex $rb 2] - [lindex $rb 0] - $wr) / 17.0}]   ;# strip pitch of the row
if {abs($pr - ($wr + 0.48)) > 0.003} { error "resistor pitch $pr um, expected [expr {$wr + 0.48}] um" }
set pf [strip_pitch $mf $lf 2]
set pk [strip_pitch $mk $lk 42]
lassign [cdist $mf] gfi gfo
lassign [cdist $mk] gki gko
proc dcentre {m} { return [list [expr {([dict get $m x0] + [dict get $m x1]) / 2.0}] \
                                [expr {([dict get $m y0] + [dict get $m y1]) / 2.0}]] }

set bw 0.6                  ;# tap band width
set tp 0.9                  ;# met2 track pitch (tracks 0.4 wide)

# ---- resistor row --------------------------------------------------------------------------------
place_at $rcell [expr {([lindex $rb 0] + [lindex $rb 2]) / 2.0}] [expr {([lindex $rb 1] + [lindex $rb 3]) / 2.0}] 0 0 XR
proc xr {k} { return [expr {($k - 8.5) * $::pr}] }
set yh1 [lindex $rh 3]                             ;# outer edge of the top end contact's met1
set yhc [expr {([lindex $rh 1] + [lindex $rh 3]) / 2.0}]
proc ytt {t} { return [expr {$::yh1 + 1.0 + $t * $::tp}] }          ;# jumper tracks, above
proc ybt {t} { return [expr {-($::yh1 + 1.0 + $t * $::tp)}] }       ;# input and sum tracks, below
set slots {}                                       ;# device of slot 0..17 (X = dummy)
lappend slots X
foreach d $res_half { lappend slots $d }
foreach d [lreverse $res_half] { lappend slots $d }
lappend slots X
# jumper track of each resistor: R1 (outermost slots) nearest the row
set t 0
foreach d $res_half { set tj($d) $t; incr t }
set t 0
foreach n $in_tracks { set tb($n) $t; incr t }
foreach n $sum_tracks { set tb($n) $t; incr t }

# followers' x (needed by the sum tracks' extent)
set hole_pad 0.5            ;# p-tap ring to the p-well's edge (psd to n-well >= 0.13)
set fgap_side 0.6           ;# follower diffusion to its p-tap ring, sides and bottom
set fgap_top 0.35           ;# gate bar to the p-tap ring
set nstrip 1.2              ;# n-well between two p-wells (>= 0.84)
set fdx [expr {([dict get $mf x1] - [dict get $mf x0]) / 2.0}]
set fdy [expr {([dict get $mf y1] - [dict get $mf y0]) / 2.0}]
set ygb0 $gfi                                        ;# gate bar, from the contacts' inner edge
set ygb1 [expr {$gfi + 0.36}]
set fr_x [expr {$fdx + $fgap_side + $bw}]            ;# p-tap ring's outer half-width
set fr_y0 [expr {-($fdy + $fgap_side + $bw)}]        ;# and its outer bottom and top, from the diffusion's centre
set fr_y1 [expr {$ygb1 + $fgap_top + $bw}]
set hx [expr {$fr_x + $hole_pad}]                    ;# p-well (n-well hole) half-width
set hy0 [expr {$fr_y0 - $hole_pad}]
set hy1 [expr {$fr_y1 + $hole_pad}]
set wp [expr {2 * $hx + $nstrip}]
proc xfol {k} { return [expr {($k - 1.5) * $::wp}] }

# strips' end contacts to their tracks
for {set k 1} {$k <= 16} {incr k} {
  set d [lindex $slots $k]
  set x [xr $k]
  set yt [ytt $tj($d)]
  rect [expr {$x - 0.2}] $yhc [expr {$x + 0.2}] [expr {$yt + 0.18}] met1
  via12 $x $yt
  if {$k <= 8} { set n $rin($d) } else { set n $rsum($d) }
  set yb [ybt $tb($n)]
  rect [expr {$x - 0.2}] [expr {-$yhc}] [expr {$x + 0.2}] [expr {$yb - 0.18}] met1
  via12 $x $yb
  lappend on($n) $x
}
# jumper tracks
foreach d $res_half {
  set k [lsearch $slots $d]
  rect [expr {[xr $k] - 0.2}] [expr {[ytt $tj($d)] - 0.2}] [expr {[xr [expr {17 - $k}]] + 0.2}] [expr {[ytt $tj($d)] + 0.2}] met2
}

# ---- frame, first part: x extents from the sink row (the widest section) ------------------------
lassign [dcentre $mk] kdx kdy
set kx0 [expr {[dict get $mk x0] - $kdx}]
set kx1 [expr {[dict get $mk x1] - $kdx}]
set ring_gap 1.0
set X0 [expr {$kx0 - $ring_gap - $bw}]               ;# frame's outer left and right edges
set X1 [expr {$kx1 + $ring_gap + $bw}]
set xleft [expr {$X0 - 1.0}]                         ;# the cell's left and right edges (ports)
set xright [expr {$X1 + 1.0}]

# input tracks out to the left edge, sum tracks across to the followers
foreach n $in_tracks {
  set y [ybt $tb($n)]
  rect $xleft [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$on($n)] + 0.2}] [expr {$y + 0.2}] met2
}
set k 0
foreach n $sum_tracks {
  set y [ybt $tb($n)]
  set xs [concat $on($n) [xfol $k]]
  rect [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}] met2
  incr k
}

set Ytop [expr {[ytt 7] + 0.2 + $ring_gap + $bw}]    ;# frame's top edge
set yr1 [expr {[ybt 7] - 0.2 - $ring_gap}]           ;# rung 1's top edge

# dummies: both end contacts onto the frame's sides
foreach {k xe} [list 0 [expr {$X0 + $bw / 2}] 17 [expr {$X1 - $bw / 2}]] {
  foreach y [list $yhc [expr {-$yhc}]] {
    rect $xe [expr {$y - 0.3}] [xr $k] [expr {$y + 0.3}] met1
  }
}

# ---- followers in one deep n-well ----------------------------------------------------------------
set nb_tap0 0.4             ;# n-tap ring from the p-wells' edge: 0.4 .. 1.0 (nsd in n-well >= 0.18)
set nb_dnw 1.4              ;# deep n-well edge (n-well >= 1.03 inside it)
set nb_out 1.8              ;# n-well's outer edge (>= 0.4 outside the deep n-well)
set ynw1 [expr {$yr1 - $bw - 1.0}]                   ;# n-well's top edge
set yf [expr {$ynw1 - $nb_out - $hy1}]               ;# followers' diffusion centre
set ynw0 [expr {$yf + $hy0 - $nb_out}]
set hx0 [expr {[xfol 0] - $hx}]                      ;# the p-wells' outer envelope
set hx1 [expr {[xfol 3] + $hx}]
set hY0 [expr {$yf + $hy0}]
set hY1 [expr {$yf + $hy1}]
rect [expr {$hx0 - $nb_out}] $ynw0 [expr {$hx1 + $nb_out}] $ynw1 nwell
for {set k 0} {$k < 4} {incr k} {
  box values [um [expr {[xfol $k] - $hx}]] [um $hY0] [um [expr {[xfol $k] + $hx}]] [um $hY1]
  erase nwell
}
rect [expr {$hx0 - $nb_dnw}] [expr {$hY0 - $nb_dnw}] [expr {$hx1 + $nb_dnw}] [expr {$hY1 + $nb_dnw}] dnwell
ring [expr {$hx0 - $nb_tap0 - $bw}] [expr {$hY0 - $nb_tap0 - $bw}] [expr {$hx1 + $nb_tap0 + $bw}] [expr {$hY1 + $nb_tap0 + $bw}] \
     $bw nsubdiff nsubdiffcont
set xnl [expr {$hx0 - $nb_tap0 - $bw / 2}]          ;# n-tap ring's side centres
set xnr [expr {$hx1 + $nb_tap0 + $bw / 2}]
# vdd: drains and n-tap ring on one met2 track, out to the left edge
rect $xleft [expr {$yf - 0.2}] $xnr [expr {$yf + 0.2}] met2
via12 $xnl $yf
via12 $xnr $yf

lassign [dcentre $mf] fcx fcy
for {set k 0} {$k < 4} {incr k} {
  set x [xfol $k]
  place_at $fcell $fcx $fcy $x $yf X[lindex $fnames $k]
  # gate bar over both gate contacts; the sum node arrives on met3
  rect [expr {$x - $pf / 2.0 - $lf / 2.0 + 0.02}] [expr {$yf + $ygb0}] [expr {$x + $pf / 2.0 + $lf / 2.0 - 0.02}] [expr {$yf + $ygb1}] met1
  via13 $x [expr {$yf + ($ygb0 + $ygb1) / 2.0}]
  # source strips (outer) onto the p-tap ring's bottom side; drain (middle) onto the vdd track
  set yrb [expr {$yf + $fr_y0 + $bw / 2.0}]
  foreach s {-1 1} {
    set xs [expr {$x + $s * $pf}]
    rect [expr {$xs - 0.115}] $yrb [expr {$xs + 0.115}] [expr {$yf - $fdy + 0.2}] met1
  }
  via12 $x $yf
  ring [expr {$x - $fr_x}] [expr {$yf + $fr_y0}] [expr {$x + $fr_x}] [expr {$yf + $fr_y1}] $bw psubdiff psubdiffcont
  via13 $x $yrb
  set ysrc($k) $yrb
  set ygate($k) [expr {$yf + ($ygb0 + $ygb1) / 2.0}]
}
# sum nodes: met3 straps from the sum tracks down to the gate bars
set k 0
foreach n $sum_tracks {
  set x [xfol $k]; set y [ybt $tb($n)]
  via23 $x $y
  rect [expr {$x - 0.3}] $ygate($k) [expr {$x + 0.3}] $y met3
  incr k
}
set yr2 [expr {$ynw0 - 1.0}]                         ;# rung 2's top edge

# ---- sinks ---------------------------------------------------------------------------------------
set ygl [expr {$yr2 - $bw - 1.2}]                    ;# top of the vbn bar
set yk [expr {$ygl - 0.2 - $gko}]                    ;# sink row's diffusion centre
set kdy2 [expr {([dict get $mk y1] - [dict get $mk y0]) / 2.0}]
set Ybot [expr {$yk - $kdy2 - $ring_gap - $bw}]      ;# frame's bottom edge
place_at $kcell $kdx $kdy 0 $yk XK
proc xsk {k} { return [expr {($k - 21) * $::pk}] }   ;# strip k, 0..42
proc xgk {f} { return [expr {($f - 20.5) * $::pk}] } ;# finger f, 0..41 (0 and 41 dummies)
array set ykt [list g1 [expr {$yk + 4.0}] g2 [expr {$yk + 2.0}] vss $yk g3 [expr {$yk - 2.0}] g4 [expr {$yk - 4.0}]]
foreach n {g1 g2 g3 g4} {
  rect [expr {[xsk 0] - 0.4}] [expr {$ykt($n) - 0.4}] $xright [expr {$ykt($n) + 0.4}] met2
}
rect $X0 [expr {$yk - 0.4}] $X1 [expr {$yk + 0.4}] met2
via12 [expr {$X0 + $bw / 2}] $yk
via12 [expr {$X1 - $bw / 2}] $yk
# strips: 0, 42 and the odd ones vss; strip 2j+2 the drain of pair j
for {set k 0} {$k <= 42} {incr k} {
  if {$k % 2 == 1 || $k == 0 || $k == 42} {
    set n vss
  } else {
    set n $kdrain([lindex $sink_pairs [expr {($k - 2) / 2}]])
  }
  via12 [xsk $k] $ykt($n)
}
# dummy gates: gate-contact met1 joined to the outer strip (vss)
foreach {f k} {0 0 41 42} {
  set yi [expr {$yk + $gki}]; set yo [expr {$yk + $gko}]
  rect [expr {min([xsk $k], [xgk $f]) - 0.115}] $yi [expr {max([xsk $k], [xgk $f]) + 0.115}] $yo met1
  rect [expr {[xsk $k] - 0.115}] [expr {$yk + $kdy2 - 0.2}] [expr {[xsk $k] + 0.115}] $yo met1
}
# vbn: bar over the 40 active gate contacts, via to a met2 line out to the left edge
rect [expr {[xgk 1] - $lk / 2.0 + 0.02}] [expr {$yk + $gki}] [expr {[xgk 40] + $lk / 2.0 - 0.02}] $ygl met1
set yvbn [expr {$ygl - 0.18}]
via12 [xgk 1] $yvbn
rect $xleft [expr {$yvbn - 0.2}] [xgk 1] [expr {$yvbn + 0.2}] met2
# follower sources: met3 straps down to their g track
for {set k 0} {$k < 4} {incr k} {
  set x [xfol $k]; set y $ykt(g[expr {$k + 1}])
  via23 $x $y
  rect [expr {$x - 0.3}] $y [expr {$x + 0.3}] $ysrc($k) met3
}

# ---- power-down pull-ups MPG1..MPG4 ---------------------------------------------------------------
set pcell [genmos summer sky130_fd_pr__pfet_01v8 1.0 0.5 1]
set dp [layer_bbox $pcell pdiff]
set cp [layer_bbox $pcell pdc]
set gp [layer_bbox $pcell pc]
load summer
set pdx [expr {([lindex $dp 0] + [lindex $dp 2]) / 2.0}]
set pdy [expr {([lindex $dp 1] + [lindex $dp 3]) / 2.0}]
set pxs [expr {[lindex $cp 0] + 0.085 - $pdx}]      ;# source strip (left) from the diffusion's centre
set pxd [expr {[lindex $cp 2] - 0.085 - $pdx}]      ;# drain strip (right)
set pgi [expr {[lindex $gp 1] - 0.03 - $pdy}]       ;# gate contact's met1, inner and outer edge
set pgo [expr {[lindex $gp 3] + 0.03 - $pdy}]
set pdh [expr {([lindex $dp 3] - [lindex $dp 1]) / 2.0}]
set pnw0 [expr {$hx1 + $nb_dnw + 4.6}]               ;# n-well's left edge
set pnw1 [expr {$X1 - $bw - 0.6}]                    ;# and right edge, inside the frame's side
set ppitch [expr {($pnw1 - $pnw0 - 1.2) / 4.0}]      ;# four devices across, 0.6 from each well edge
set ynt $yf                                          ;# n-tap band's centre, on the vdd track
set yp [expr {$ynt + $bw / 2.0 + 0.5 + $pdh}]        ;# devices' diffusion centre
rect $pnw0 [expr {$ynt - $bw / 2.0 - 0.6}] $pnw1 [expr {$yp + $pgo + 0.6}] nwell
band [expr {$pnw0 + 0.3}] [expr {$ynt - $bw / 2.0}] [expr {$pnw1 - 0.3}] [expr {$ynt + $bw / 2.0}] nsubdiff nsubdiffcont
rect $xnr [expr {$yf - 0.2}] [expr {$pnw0 + 0.6}] [expr {$yf + 0.2}] met2
via12 [expr {$pnw0 + 0.6}] $yf
set ypb [expr {$yp + $pgo + 0.2}]                     ;# pdb: met1 bar over the gate contacts
for {set k 0} {$k < 4} {incr k} {
  set x [expr {$pnw0 + 0.6 + ($k + 0.5) * $ppitch}]
  place_at $pcell $pdx $pdy $x $yp XMPG[expr {$k + 1}]
  set xs [expr {$x + $pxs}]; set xd [expr {$x + $pxd}]
  rect [expr {$xs - 0.115}] $ynt [expr {$xs + 0.115}] [expr {$yp + $pdh - 0.1}] met1
  rect [expr {$x - 0.25}] [expr {$yp + $pgi}] [expr {$x + 0.25}] [expr {$ypb + 0.2}] met1
  via13 $xd $yp
  set y $ykt(g[expr {$k + 1}])
  via23 $xd $y
  rect [expr {$xd - 0.3}] $y [expr {$xd + 0.3}] $yp met3
  lappend xmpg $x
}
rect [expr {[lindex $xmpg 0] - 0.25}] [expr {$ypb - 0.2}] [expr {[lindex $xmpg 3] + 0.25}] [expr {$ypb + 0.2}] met1
via12 [lindex $xmpg 3] $ypb
rect [lindex $xmpg 3] [expr {$ypb - 0.2}] $xright [expr {$ypb + 0.2}] met2

# ---- p-tap frame on vss: ring with two rungs -----------------------------------------------------
ring $X0 $Ybot $X1 $Ytop $bw psubdiff psubdiffcont
band $X0 [expr {$yr1 - $bw}] $X1 $yr1 psubdiff psubdiffcont
band $X0 [expr {$yr2 - $bw}] $X1 $yr2 psubdiff psubdiffcont

# ---- ports ---------------------------------------------------------------------------------------
foreach n $in_tracks {
  set y [ybt $tb($n)]
  label_port $n $xleft [expr {$y - 0.2}] [expr {$xleft + 0.4}] [expr {$y + 0.2}] met2
}
label_port vdd $xleft [expr {$yf - 0.2}] [expr {$xleft + 0.4}] [expr {$yf + 0.2}] met2
label_port vbn $xleft [expr {$yvbn - 0.2}] [expr {$xleft + 0.4}] [expr {$yvbn + 0.2}] met2
foreach n {g1 g2 g3 g4} {
  label_port $n [expr {$xright - 0.4}] [expr {$ykt($n) - 0.4}] $xright [expr {$ykt($n) + 0.4}] met2
}
label_port pdb [expr {$xright - 0.4}] [expr {$ypb - 0.2}] $xright [expr {$ypb + 0.2}] met2
label_port vss $X0 [expr {$yk - 1.5}] [expr {$X0 + $bw}] [expr {$yk - 0.9}] met1

# ---- check: centroids, wells ---------------------------------------------------------------------
foreach d $res_half {
  set xs {}
  for {set k 0} {$k <= 17} {incr k} { if {[lindex $slots $k] eq $d} { lappend xs [xr $k] } }
  set xc [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
  puts [format "centroid %-3s (%s to %s, %d segments): x = %+.3f um, y = %+.3f um (row centre 0, 0)" \
          $d $rin($d) $rsum($d) [llength $xs] $xc 0.0]
}
foreach n $sum_tracks {
  set xs {}
  for {set k 1} {$k <= 16} {incr k} { if {$rsum([lindex $slots $k]) eq $n} { lappend xs [xr $k] } }
  set xc [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
  puts [format "centroid %-3s (sum, %d segments): x = %+.3f um, y = %+.3f um (row centre 0, 0)" \
          $n [llength $xs] $xc 0.0]
}
foreach d {A B C D} {
  set xs {}; set q 0.0
  for {set j 0} {$j < 20} {incr j} {
    if {[lindex $sink_pairs $j] eq $d} { lappend xs [xsk [expr {2 * $j + 2}]] }
  }
  set xc [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
  foreach x $xs { set q [expr {$q + $x * $x}] }
  puts [format "centroid %-3s (%s, %d fingers): x = %+.3f um, y = %+.3f um (row centre 0, %+.3f); rms x %.2f um" \
          $kname($d) $kdrain($d) [expr {2 * [llength $xs]}] $xc $yk $yk [expr {sqrt($q / [llength $xs])}]]
}
set pw_a [expr {(2 * $hx) * ($hy1 - $hy0)}]
set pw_p [expr {2 * (2 * $hx + $hy1 - $hy0)}]
for {set k 0} {$k < 4} {incr k} {
  puts [format "well %s (p-well on g%d): %.3f x %.3f um at x = %+.3f um, area %.1f um^2, perimeter %.1f um" \
          [lindex $fnames $k] [expr {$k + 1}] [expr {2 * $hx}] [expr {$hy1 - $hy0}] [xfol $k] $pw_a $pw_p]
}
set dw [expr {$hx1 - $hx0 + 2 * $nb_dnw}]
set dh [expr {$hY1 - $hY0 + 2 * $nb_dnw}]
puts [format "well deep n-well: %.3f x %.3f um, area %.1f um^2, perimeter %.1f um" $dw $dh [expr {$dw * $dh}] [expr {2 * ($dw + $dh)}]]

# ---- write, check ---------------------------------------------------------------------------------
write_block summer
quit -noprompt
