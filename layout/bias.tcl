# bias: the beta-multiplier reference of sqdemod with its start-up, output mirrors and power-down
# switches, drawn with the kit's Magic device generators; `make layout-bias` runs it in an empty
# folder and writes $BIAS_GDS (floor plan: design notes, bias layout: floor plan).
# Hazard: only the first GDS write, before any DRC check, keeps the resistors' implant (86/20):
# write_block writes once, first.

source [file join [file dirname [info script]] common.tcl]

# ---- device sizes (the schematic's; one edit each) --------------------------------------------
set wp 32.0 ; set lp 3.0     ;# mirror unit MP1..MP5 (pfet_01v8_lvt), two fingers of 16 a unit
set wn 2.0  ; set ln 4.0     ;# MN1, MN2a-d, MN5, MS2 (nfet_01v8_lvt), one finger each
set w3 89.2 ; set l3 1.5     ;# MN3 (nfet_01v8_lvt), 8 fingers
set w4 1.0  ; set l4 2.5     ;# MN4 (nfet_01v8_lvt)
set ws3 2.0 ; set ls3 0.5    ;# MS3 (nfet_01v8_lvt)
set ws1 0.42; set ls1 20.0   ;# MS1 (pfet_01v8_lvt)
set w6 4.0  ; set l6 1.0     ;# MP6 (pfet_01v8_lvt)
set wsw 1.0 ; set lsw 0.5    ;# MIP MPB MPV (pfet_01v8), MIN MNA MNU MNB MNL (nfet_01v8)
set wr 1.41 ; set lr 16.0    ;# one resistor unit (res_high_po)
set nfp 2                    ;# fingers a mirror unit
set nf3 8                    ;# fingers of MN3
set wfp [expr {$wp / $nfp}]
set wf3 [expr {$w3 / $nf3}]

# ---- patterns -----------------------------------------------------------------------------------
set p1_units {D C E A B C B A E C D}
array set pdrain {A na B nb C vbn D vbl E vcm}
array set pname  {A MP1a/b B MP2a/b C MP3a-c D MP4a/b E MP5a/b}
# L=4 row: name, source net, drain net (X: dummy, all on vss)
set n1_row {{X vss vss} {MN5 vss vbp} {MN2a ns nb} {MN2b ns nb} {MN1 vss na} {MN2c ns nb} \
            {MN2d ns nb} {MS2 vss su} {X vss vss}}
set r_row {X S S S C C C C C S S S X}

# vertical met1 wire of a contact strip's width
proc vwire {x y0 y1} { rect [expr {$x-0.115}] $y0 [expr {$x+0.115}] $y1 met1 }

# ---- generate the device cells -------------------------------------------------------------------
drc off
load bias
box values 0 0 0 0
set c_p1  [genmos bias sky130_fd_pr__pfet_01v8_lvt $wfp $lp [expr {11 * $nfp + 2}]]
set c_n1  [genmos bias sky130_fd_pr__nfet_01v8_lvt $wn $ln 1]
set c_n3  [genmos bias sky130_fd_pr__nfet_01v8_lvt $wf3 $l3 [expr {$nf3 + 2}]]
set c_n4  [genmos bias sky130_fd_pr__nfet_01v8_lvt $w4 $l4 1]
set c_s3  [genmos bias sky130_fd_pr__nfet_01v8_lvt $ws3 $ls3 1]
set c_s1  [genmos bias sky130_fd_pr__pfet_01v8_lvt $ws1 $ls1 1]
set c_p6  [genmos bias sky130_fd_pr__pfet_01v8_lvt $w6 $l6 1]
set c_psw [genmos bias sky130_fd_pr__pfet_01v8 $wsw $lsw 1]
set c_nsw [genmos bias sky130_fd_pr__nfet_01v8 $wsw $lsw 1]
set c_r   [gen bias sky130_fd_pr__res_high_po_1p41 w $wr l $lr guard 0]

# a MOS cell about its diffusion's centre xc yc: half sizes, outer strips, gate contacts
proc centred {md} {
  set xc [expr {([dict get $md x0] + [dict get $md x1]) / 2.0}]
  set yc [expr {([dict get $md y0] + [dict get $md y1]) / 2.0}]
  lassign [cdist $md] gi go
  return [dict create xc $xc yc $yc hw [expr {([dict get $md x1] - [dict get $md x0]) / 2.0}] \
              hh [expr {([dict get $md y1] - [dict get $md y0]) / 2.0}] \
              s0 [expr {[dict get $md s0] - $xc}] s1 [expr {[dict get $md s1] - $xc}] gi $gi go $go]
}
array set M {}
foreach {k c d dc} [list p1 $c_p1 pdiff pdc n1 $c_n1 ndiff ndc n3 $c_n3 ndiff ndc n4 $c_n4 ndiff ndc \
                         s3 $c_s3 ndiff ndc s1 $c_s1 pdiff pdc p6 $c_p6 pdiff pdc psw $c_psw pdiff pdc \
                         nsw $c_nsw ndiff ndc] {
  set A($k) [measure $c $d $dc]
  set M($k) [centred $A($k)]
}
# the resistor unit: its poly (xpc) box and the met1 of its top head
set rb [layer_bbox $c_r xpc]
set rh [layer_bbox $c_r met1 {-1000 0 1000 1000}]
set r_hw [expr {([lindex $rb 2] - [lindex $rb 0]) / 2.0}]   ;# half width of the unit
set r_hh [expr {([lindex $rb 3] - [lindex $rb 1]) / 2.0}]   ;# half length, heads included
set r_h0 [lindex $rh 1]                                     ;# head met1, inner and outer y
set r_h1 [lindex $rh 3]
set r_hv [expr {($r_h0 + $r_h1) / 2.0}]                     ;# via height on a head
load bias

proc m {k key} { return [dict get $::M($k) $key] }
strip_pitch $A(p1) $lp [expr {11 * $nfp + 2}] "p1: strip"
strip_pitch $A(n3) $l3 [expr {$nf3 + 2}] "n3: strip"
proc place {cell k xc yc name} { place_cell $cell $::A($k) $xc $yc 0 $name }

# ---- tracks and trunks ---------------------------------------------------------------------------
set tp 0.8                       ;# track pitch (met2 0.4 wide)
set bw 0.6                       ;# tap ring width
set ring_gap 1.0
# trunk nets of the spine, from the rings outwards
set trunks {nb na vbn vbl vcm vbp su pd pdb}
set ports  {vbn vbp vbl vcm pd pdb}
array set xs {}                  ;# (channel,net) -> x of the vias on its track
array set yt {}                  ;# (channel,net) -> track y
proc channel {ch y0 nets dir} {  ;# tracks from y0, one pitch apart, downwards (dir -1) or up
  set i 0
  foreach n $nets { set ::yt($ch,$n) [expr {$y0 + $dir * $i * $::tp}]; incr i }
  return [expr {$y0 + $dir * ($i - 1) * $::tp}]
}
# terminal (x, y) to net's track in channel ch: met1 stub, via
proc conn {ch net x y} {
  if {![info exists ::yt($ch,$net)]} { error "channel $ch has no track $net" }
  set t $::yt($ch,$net)
  if {abs($y - $t) > 0.001} { vwire $x $y $t }
  via12 $x $t
  lappend ::xs($ch,$net) $x
}

# ---- P1: the PMOS mirror row --------------------------------------------------------------------
set pp [expr {$lp + 0.29}]
set nP [expr {11 * $nfp + 2}]
set xP1c [m p1 hw]                               ;# diffusion's left edge at x = 0
set yP1 0.0
proc xsP {k} { return [expr {$::xP1c + ($k - $::nP / 2.0) * $::pp}] }       ;# strip k = 0..nP
proc xgP {f} { return [expr {$::xP1c + ($f - ($::nP - 1) / 2.0) * $::pp}] } ;# finger f = 0..nP-1
place $c_p1 p1 $xP1c $yP1 XP1
set hP [m p1 hh]
# tracks over the row
set off 5.0
foreach n {vdd na nb vbn vbl vcm} { set yt(P1,$n) [expr {$yP1 + $off}]; set off [expr {$off - 2.0}] }
# strip nets: strip 2u+2 is unit u's drain, odd strips and the end strips are sources (vdd)
set pstrip {}
for {set k 0} {$k <= $nP} {incr k} {
  if {$k % 2 == 1 || $k == 0 || $k == $nP} { lappend pstrip vdd; continue }
  lappend pstrip $pdrain([lindex $p1_units [expr {$k / 2 - 1}]])
}
for {set k 0} {$k <= $nP} {incr k} { conn P1 [lindex $pstrip $k] [xsP $k] $yt(P1,[lindex $pstrip $k]) }
# gate bar over the active fingers' contacts; the B drain strips run up into it (the diode)
set gi [expr {$yP1 + [m p1 gi]}]; set go [expr {$yP1 + [m p1 go]}]
set barP1 [expr {$gi + 0.5}]
rect [expr {[xgP 1] - $lp / 2.0 + 0.02}] $gi [expr {[xgP [expr {$nP - 2}]] + $lp / 2.0 - 0.02}] $barP1 met1
for {set k 0} {$k <= $nP} {incr k} {
  if {[lindex $pstrip $k] eq "nb"} { vwire [xsP $k] [expr {$yP1 + $hP - 0.3}] [expr {$gi + 0.1}] }
}
# dummies: gate contact joined to the outer strip (vdd)
foreach {f k} [list 0 0 [expr {$nP - 1}] $nP] {
  rect [expr {min([xsP $k], [xgP $f]) - 0.115}] $gi [expr {max([xsP $k], [xgP $f]) + 0.115}] $go met1
  vwire [xsP $k] [expr {$yP1 + $hP - 0.3}] $go
}
set xP1r [expr {2 * $xP1c}]                      ;# the row's right diffusion edge
set nY1 [expr {$barP1 + $ring_gap + $bw}]        ;# n-tap ring, top outer edge

# ---- P2: MP6, MS1, MIP, MPB, MPV ----------------------------------------------------------------
set yA0 [expr {$yP1 - $hP - 1.0}]
set yAl [channel A $yA0 {vbp pd pdb} -1]
set yP2g [expr {$yAl - 0.6}]                      ;# top of the gate contacts' met1
# name, cell key, cell, gate net, drain net (source vdd); diode: drain on the gate
set p2 [list {MP6 p6 vbp diode} {MS1 s1 pd su} {MIP psw pd pdb} {MPB psw pdb nb} {MPV psw pdb vbp}]
array set cellof [list p6 $c_p6 s1 $c_s1 psw $c_psw]
set x 0.0
set p2bot 0.0
set prev ""
set p2dev {}
foreach d $p2 {
  lassign $d name k gnet dnet
  if {$prev ne ""} { set x [expr {$x + (($prev eq "psw") != ($k eq "psw") ? 1.5 : 1.0)}] }
  set xc [expr {$x + [m $k hw]}]
  set yc [expr {$yP2g - [m $k go]}]
  place $cellof($k) $k $xc $yc X$name
  lappend p2dev [list $name $k $xc $yc $gnet $dnet]
  set x [expr {$xc + [m $k hw]}]
  set p2bot [expr {min($p2bot, $yc - [m $k hh])}]
  set prev $k
}
set yB0 [expr {$p2bot - 1.0}]
set yBl [channel B $yB0 {vbp su pdb nb} -1]
set nY0 [expr {$yBl - 0.2 - 0.8 - $bw}]           ;# n-tap ring, bottom outer edge
foreach d $p2dev {
  lassign $d name k xc yc gnet dnet
  set xs0 [expr {$xc + [m $k s0]}]; set xs1 [expr {$xc + [m $k s1]}]
  set gi [expr {$yc + [m $k gi]}]; set go [expr {$yc + [m $k go]}]
  vwire $xs0 $yc [expr {$nY0 + $bw / 2}]          ;# source to the ring
  if {$dnet eq "diode"} {
    rect [expr {$xs1 + 0.115}] $gi [expr {$xc - 0.115}] $go met1
    vwire $xs1 $yc $go
  } else {
    conn B $dnet $xs1 $yc
  }
  conn A $gnet $xc [expr {($gi + $go) / 2}]
}

# ---- N row ---------------------------------------------------------------------------------------
set nwellY0 [expr {$nY0 - 0.3}]
set pY1 [expr {$nwellY0 - 1.5}]                  ;# p-tap ring, top outer edge
set yC0 [expr {$pY1 - $bw - 0.8}]
set yCl [channel C $yC0 {na vbn vbl su pd} -1]
set yNg [expr {$yCl - 0.6}]                       ;# top of the gate contacts' met1
# MN3: one cell, fingers 0 and nf3+1 dummies; strips: odd and end strips vss, even strips vbn
set p3 [expr {$l3 + 0.29}]
set n3 [expr {$nf3 + 2}]
set xM3c [m n3 hw]
set yM3c [expr {$yNg - [m n3 go]}]
place $c_n3 n3 $xM3c $yM3c XMN3
proc xs3 {k} { return [expr {$::xM3c + ($k - $::n3 / 2.0) * $::p3}] }
proc xg3 {f} { return [expr {$::xM3c + ($f - ($::n3 - 1) / 2.0) * $::p3}] }
set h3 [m n3 hh]
set gi [expr {$yM3c + [m n3 gi]}]; set go [expr {$yM3c + [m n3 go]}]
set barN3 [expr {$gi + 0.5}]
rect [expr {[xg3 1] - $l3 / 2.0 + 0.02}] $gi [expr {[xg3 $nf3] + $l3 / 2.0 - 0.02}] $barN3 met1
# p-tap strip (li1) under MN3, joined to the p-tap ring's left side
set ytap [expr {$yM3c - $h3 - 0.6 - 0.25}]
set xtap1 [expr {[xs3 $n3] + 0.6}]
# channel D: the N row's sources and drains, the strings' ends; its tracks pass over MN3
set nbot 0.0
foreach k {n1 n4 s3 nsw} { set nbot [expr {min($nbot, $yNg - [m $k go] - 2 * [m $k hh])}] }
set yD0 [expr {$nbot - 1.0}]
set yDl [channel D $yD0 {vss ns na nb vbp su pdb vbn vbl vcm} -1]
for {set k 0} {$k <= $n3} {incr k} {
  if {$k % 2 == 0 && $k != 0 && $k != $n3} {
    vwire [xs3 $k] [expr {$yM3c + $h3 - 0.3}] [expr {$gi + 0.1}]      ;# drain into the gate bar
  } else {
    vwire [xs3 $k] $yM3c [expr {$ytap - 0.15}]                      ;# source down to the tap
    rect [expr {[xs3 $k] - 0.085}] [expr {$ytap - 0.085}] [expr {[xs3 $k] + 0.085}] [expr {$ytap + 0.085}] mcon
  }
}
foreach {f k} [list 0 0 [expr {$n3 - 1}] $n3] {
  rect [expr {min([xs3 $k], [xg3 $f]) - 0.115}] $gi [expr {max([xs3 $k], [xg3 $f]) + 0.115}] $go met1
  vwire [xs3 $k] [expr {$yM3c + $h3 - 0.3}] $go
}
conn C vbn [xg3 [expr {$n3 / 2}]] [expr {($gi + $barN3) / 2}]
set x [expr {2 * $xM3c + 1.0}]

# the L=4 row: one-finger cells, 0.6 um of field between diffusions
set n1dev {}
set i 0
foreach d $n1_row {
  set xc [expr {$x + [m n1 hw]}]
  set yc [expr {$yNg - [m n1 go]}]
  place $c_n1 n1 $xc $yc [expr {[lindex $d 0] eq "X" ? "XN1D$i" : "X[lindex $d 0]"}]
  lappend n1dev [concat $d $xc $yc]
  set x [expr {$xc + [m n1 hw] + 0.6}]
  incr i
}
set yn1 [lindex [lindex $n1dev 0] 4]
set gi [expr {$yn1 + [m n1 gi]}]; set go [expr {$yn1 + [m n1 go]}]
set barN1 [expr {$gi + 0.5}]
set x0 [lindex [lindex $n1dev 1] 3]; set x1 [lindex [lindex $n1dev end-1] 3]
rect [expr {$x0 - $ln / 2.0 + 0.02}] $gi [expr {$x1 + $ln / 2.0 - 0.02}] $barN1 met1
foreach d $n1dev {
  lassign $d name snet dnet xc yc
  set xa [expr {$xc + [m n1 s0]}]; set xb [expr {$xc + [m n1 s1]}]
  if {$name eq "X"} {
    set xo [expr {$xc < $x0 ? $xa : $xb}]       ;# dummy gate to its outer strip
    rect [expr {min($xo, $xc) - 0.115}] $gi [expr {max($xo, $xc) + 0.115}] $go met1
    vwire $xo [expr {$yc + [m n1 hh] - 0.3}] $go
  }
  conn D $snet $xa $yc
  if {$dnet eq "na"} {
    vwire $xb [expr {$yc + [m n1 hh] - 0.3}] [expr {$gi + 0.1}]       ;# MN1: drain into the gate bar
  } else {
    conn D $dnet $xb $yc
  }
  if {$name eq "MN1"} { conn C na $xc [expr {($gi + $barN1) / 2}] ; set xMN1 $xc }
}
set xN1c [expr {([lindex [lindex $n1dev 0] 3] + [lindex [lindex $n1dev end] 3]) / 2.0}]
set x [expr {$x - 0.6 + 1.0}]

# MN4 (vbl diode) and MS3
foreach {name k gnet dnet} {MN4 n4 vbl diode MS3 s3 su nb} {
  set xc [expr {$x + [m $k hw]}]
  set yc [expr {$yNg - [m $k go]}]
  place [expr {$k eq "n4" ? $c_n4 : $c_s3}] $k $xc $yc X$name
  set xa [expr {$xc + [m $k s0]}]; set xb [expr {$xc + [m $k s1]}]
  set gi [expr {$yc + [m $k gi]}]; set go [expr {$yc + [m $k go]}]
  conn D vss $xa $yc
  if {$dnet eq "diode"} {
    rect [expr {$xc + 0.115}] $gi [expr {$xb + 0.115}] $go met1
    vwire $xb $yc $go
  } else {
    conn D $dnet $xb $yc
  }
  conn C $gnet $xc [expr {($gi + $go) / 2}]
  set x [expr {$xc + [m $k hw] + 1.0}]
}
# the power-down switches: one pd gate bar
set x [expr {$x - 1.0 + 1.5}]
set sw {}
foreach {name dnet} {MIN pdb MNA na MNU su MNB vbn MNL vbl} {
  set xc [expr {$x + [m nsw hw]}]
  set yc [expr {$yNg - [m nsw go]}]
  place $c_nsw nsw $xc $yc X$name
  conn D vss [expr {$xc + [m nsw s0]}] $yc
  conn D $dnet [expr {$xc + [m nsw s1]}] $yc
  lappend sw $xc
  set x [expr {$xc + [m nsw hw] + 0.8}]
}
set gi [expr {$yc + [m nsw gi]}]; set go [expr {$yc + [m nsw go]}]
set barSW [expr {$gi + 0.5}]
rect [expr {[lindex $sw 0] - 0.17}] $gi [expr {[lindex $sw end] + 0.17}] $barSW met1
conn C pd [lindex $sw 1] [expr {($gi + $barSW) / 2}]
set xNr [expr {$x - 0.8}]                         ;# the N row's right diffusion edge

# ---- R: the resistor strings ---------------------------------------------------------------------
set yR [expr {$yDl - 0.6 - $r_h1}]               ;# units' centre line
set rpitch [expr {2 * $r_hw + 0.48}]   ;# the generator's own spacing (res_spacing 0.48): one rpm region
set nr [llength $r_row]
proc xr {i} { return [expr {$::xN1c + ($i - ($::nr - 1) / 2.0) * $::rpitch}] }
for {set i 0} {$i < $nr} {incr i} {
  box values [um [expr {[xr $i]}]] [um $yR] [um [expr {[xr $i]}]] [um $yR]
  getcell $c_r child 0 0
  identify XR$i
}
set ytop [expr {$yR + $r_hv}]; set ybot [expr {$yR - $r_hv}]
# series links between heads (met1), top and bottom
proc rlink {i j y} {
  rect [expr {[xr $i]}] [expr {$y - 0.4}] [expr {[xr $j]}] [expr {$y + 0.4}] met1
}
foreach {i j} {2 3  5 6  7 8  9 10} { rlink $i $j $ytop }
foreach {i j} {1 2  4 5  6 7  10 11} { rlink $i $j $ybot }
# Rs across Rcm: met2 jumper between the bottom heads of units 3 and 9
via12 [xr 3] $ybot
via12 [xr 9] $ybot
rect [xr 3] [expr {$ybot - 0.2}] [xr 9] [expr {$ybot + 0.2}] met2
# string ends and dummies
conn D ns  [xr 1]  $ytop
conn D vcm [xr 4]  $ytop
conn D vss [xr 11] $ytop
conn D vss [xr 0]  $ytop
conn D vss [xr 12] $ytop
set pY0 [expr {min($yR - $r_hh, $ytap - 0.25) - 1.0 - $bw}]   ;# p-tap ring, bottom outer edge
foreach i {0 8 12} { vwire [xr $i] $ybot [expr {$pY0 + $bw / 2}] }

# ---- rings, wells, tap strip ---------------------------------------------------------------------
set xin1 [expr {max($xP1r, $xNr, [xr [expr {$nr - 1}]] + $r_hw)}]
set xr0 [expr {-$ring_gap - $bw}]
set xr1 [expr {$xin1 + $ring_gap + $bw}]
ring $xr0 $nY0 $xr1 $nY1 $bw nsubdiff nsubdiffcont
rect [expr {$xr0 - 0.3}] $nwellY0 [expr {$xr1 + 0.3}] [expr {$nY1 + 0.3}] nwell
# n-tap strip (li1) under P1 (LU.3)
set yntap [expr {$yP1 - $hP - 0.6 - 0.25}]
rect [expr {$xr0 + $bw / 2}] [expr {$yntap - 0.25}] [expr {$xr1 - $bw / 2}] [expr {$yntap + 0.25}] nsubdiff
rect [expr {$xr0 + $bw / 2}] [expr {$yntap - 0.085}] [expr {$xr1 - $bw / 2}] [expr {$yntap + 0.085}] nsubdiffcont
rect $xr0 [expr {$yntap - 0.25}] $xr1 [expr {$yntap + 0.25}] li1
ring $xr0 $pY0 $xr1 $pY1 $bw psubdiff psubdiffcont
rect [expr {$xr0 + $bw / 2}] [expr {$ytap - 0.25}] $xtap1 [expr {$ytap + 0.25}] psubdiff
rect [expr {$xr0 + $bw / 2}] [expr {$ytap - 0.085}] [expr {$xtap1 - 0.25}] [expr {$ytap + 0.085}] psubdiffcont
rect $xr0 [expr {$ytap - 0.25}] $xtap1 [expr {$ytap + 0.25}] li1
# vdd track over P1 and vss track of channel D onto the rings at both ends
foreach {ch n} {P1 vdd D vss} {
  foreach xv [list [expr {$xr0 + $bw / 2}] [expr {$xr1 - $bw / 2}]] {
    via12 $xv $yt($ch,$n)
    lappend xs($ch,$n) $xv
  }
}

# ---- tracks and the spine ------------------------------------------------------------------------
set i 0
foreach n $trunks { set xt($n) [expr {$xr0 - 1.0 - $i * $tp}]; incr i }   ;# met3 0.4 wide, pitch 0.8
set ybottom [expr {$pY0 - 1.0}]
array set ty {}
foreach key [lsort [array names xs]] {
  lassign [split $key ,] ch n
  set y $yt($ch,$n)
  set a [tcl::mathfunc::min {*}$xs($key)]; set b [tcl::mathfunc::max {*}$xs($key)]
  if {[info exists xt($n)]} {
    set a $xt($n)
    via23 $xt($n) $y
    lappend ty($n) $y
  }
  rect [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$b + 0.2}] [expr {$y + 0.2}] met2
}
foreach n $trunks {
  if {![info exists ty($n)]} { error "trunk $n has no track" }
  set y0 [tcl::mathfunc::min {*}$ty($n)]; set y1 [tcl::mathfunc::max {*}$ty($n)]
  if {[lsearch $ports $n] >= 0} { set y0 $ybottom }
  rect [expr {$xt($n) - 0.2}] [expr {$y0 - 0.2}] [expr {$xt($n) + 0.2}] [expr {$y1 + 0.2}] met3
}

# ---- ports ---------------------------------------------------------------------------------------
foreach n $ports {
  label_port $n [expr {$xt($n) - 0.2}] [expr {$ybottom - 0.2}] [expr {$xt($n) + 0.2}] [expr {$ybottom + 0.6}] met3
}
set ym [expr {($nY0 + $nY1) / 2.0}]
label_port vdd $xr0 [expr {$ym - 0.3}] [expr {$xr0 + $bw}] [expr {$ym + 0.3}] met1
set ym [expr {($pY0 + $pY1) / 2.0}]
label_port vss $xr0 [expr {$ym - 0.3}] [expr {$xr0 + $bw}] [expr {$ym + 0.3}] met1

# ---- check: centroids ----------------------------------------------------------------------------
foreach g {A B C D E} {
  set n 0; set sx 0.0; set u 0
  foreach e $p1_units {
    if {$e eq $g} { incr n; set sx [expr {$sx + [xsP [expr {2 * $u + 2}]]}] }
    incr u
  }
  puts [format "centroid %-7s (%s, %d units): x = %+.3f um (row centre %+.3f)" \
          $pname($g) $pdrain($g) $n [expr {$sx / $n}] $xP1c]
}
set n 0; set sx 0.0
foreach d $n1dev {
  if {[string match MN2* [lindex $d 0]]} { incr n; set sx [expr {$sx + [lindex $d 3]}] }
}
puts [format "centroid MN2a-d  (4 fingers): x = %+.3f um; MN1: x = %+.3f um (row centre %+.3f)" \
        [expr {$sx / $n}] $xMN1 $xN1c]
foreach {g name} {S Rs C Rcm} {
  set n 0; set sx 0.0
  for {set i 0} {$i < $nr} {incr i} { if {[lindex $r_row $i] eq $g} { incr n; set sx [expr {$sx + [xr $i]}] } }
  puts [format "centroid %-7s (%d units): x = %+.3f um (array centre %+.3f)" $name $n [expr {$sx / $n}] $xN1c]
}

# ---- write, check --------------------------------------------------------------------------------
write_block bias
quit -noprompt
