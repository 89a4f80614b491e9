# cmfb: the output common-mode loop of sqdemod (differential-difference amplifier, PMOS header,
# compensation, power-down switches), drawn with the kit's Magic device generators; `make
# layout-cmfb` runs it in an empty folder and writes $CMFB_GDS (floor plan: design notes, cmfb
# layout: floor plan).
# Hazard: only the first GDS write, before any DRC check, keeps RZ's implant (86/20): write_block
# writes once, first.

source [file join [file dirname [info script]] common.tcl]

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

# ---- generate the device cells -------------------------------------------------------------------
drc off
load cmfb
box values 0 0 0 0
set cell(hdr)  [genmos cmfb sky130_fd_pr__pfet_01v8_lvt $wh $lh [llength $pat(hdr)]]
set cell(mir0) [genmos cmfb sky130_fd_pr__pfet_01v8_lvt $wm $lm [llength $pat(mir0)]]
set cell(mir1) $cell(mir0)
set cell(pa)   [genmos cmfb sky130_fd_pr__pfet_01v8_lvt $wp $lp [llength $pat(pa)]]
set cell(pb)   $cell(pa)
set cell(tl)   [genmos cmfb sky130_fd_pr__pfet_01v8_lvt $wt $lt [llength $pat(tl)]]
set cell(dpa)  [genmos cmfb sky130_fd_pr__pfet_01v8_lvt $wp $lp 1]       ;# the pairs' dummies
set cell(dtl)  [genmos cmfb sky130_fd_pr__pfet_01v8_lvt $wt $lt 1]       ;# the tails' dummies
set cell(dio)  [genmos cmfb sky130_fd_pr__nfet_01v8_lvt $wd $ld [llength $pat(dio)]]
set cell(pdn)  [genmos cmfb sky130_fd_pr__nfet_01v8_lvt $wq $lq [llength $pat(pdn)]]
set cell(mph)  [genmos cmfb sky130_fd_pr__pfet_01v8 $ws $ls 1]
set cell(mns)  [genmos cmfb sky130_fd_pr__nfet_01v8 $ws $ls 2]
set cell(rz)   [gen cmfb sky130_fd_pr__res_high_po_1p41 w $wrz l $lrz guard 0]
set cell(cc)   [gen cmfb sky130_fd_pr__cap_mim_m3_1 w $wcc l $wcc nx 2 ny 2 bconnect 1 tconnect 1]

foreach r {hdr mir0 pa tl dpa dtl dio pdn mph mns} {
  if {$r in {dio pdn mns}} { set m($r) [measure $cell($r) ndiff ndc] } else { set m($r) [measure $cell($r) pdiff pdc] }
}
set m(mir1) $m(mir0)
set m(pb) $m(pa)
set rzb [layer_bbox $cell(rz) met1]        ;# RZ: met1 of both terminals
set rzp [layer_bbox $cell(rz) xhrpoly]     ;# RZ body
set ccm3 [layer_bbox $cell(cc) m3]         ;# Cc: bottom plates
set ccm4 [layer_bbox $cell(cc) m4]         ;# Cc: top plates and the straps
# the units' plates end 0.6 um from the array's centre lines: no capacitor may lie there
set ccgap 0.6
foreach bx [list [list -$ccgap -100 $ccgap 100] [list -100 -$ccgap 100 $ccgap]] {
  set sb [layer_bbox $cell(cc) mimcap $bx]
  if {[lindex $sb 2] - [lindex $sb 0] > 0.01} { error "Cc: a capacitor lies in the gap $bx: $sb" }
}
# centres of the two columns of capacitors (where the generator runs their top-plate straps)
foreach {side x0 x1} {l -100 0 r 0 100} {
  set sb [layer_bbox $cell(cc) mimcap [list $x0 -100 $x1 100]]
  set ccx$side [expr {([lindex $sb 0] + [lindex $sb 2]) / 2.0}]
}
load cmfb

# ---- rows -----------------------------------------------------------------------------------------
# row r at (xc, yc), flip 1: upside down; strip k between fingers k-1 and k: odd strips and a
# dummy's strips on the source, even strips the drain of the fingers beside them (one device)
proc row {r xc yc flip} {
  global pat gate drain src cell m R
  set md $m($r)
  set nf [llength $pat($r)]
  place_cell $cell($r) $md $xc $yc $flip X$r
  set p [expr {([dict get $md s1] - [dict get $md s0]) / $nf}]
  set w [expr {[dict get $md y1] - [dict get $md y0]}]
  set s [expr {$flip ? -1 : 1}]
  lassign [cdist $md] gi go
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

# dummies on their own diffusion, 0.6 um strip to strip from the row's ends, gate to both strips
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
# dummy fingers on the row's diffusion: gate contact to the outer strip
proc dummies {r} {
  set nf [rv $r nf]; set s [rv $r s]
  set yi [rv $r yci]; set yo [rv $r yco]
  set ystrip [expr {[rv $r yc] + $s * ([rv $r w] / 2.0 - 0.2)}]
  foreach {f k} [list 0 0 [expr {$nf - 1}] $nf] {
    rect [expr {min([xs $r $k], [xg $r $f]) - 0.115}] $yi [expr {max([xs $r $k], [xg $r $f]) + 0.115}] $yo met1
    rect [expr {[xs $r $k] - 0.115}] $ystrip [expr {[xs $r $k] + 0.115}] $yo met1
  }
}
# source/drain tracks (met2) over a row, {net offset ...} from the diffusion's centre; a via a strip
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
# met1 bar over a row's active gate contacts, ext um beyond them; returns its outer y
proc gatebar {r ext} {
  set nf [rv $r nf]; set L [rv $r L]; set s [rv $r s]
  set x0 [expr {[xg $r 1] - $L / 2.0 + 0.02}]
  set x1 [expr {[xg $r [expr {$nf - 2}]] + $L / 2.0 - 0.02}]
  set yb [expr {[rv $r yco] + $s * $ext}]
  rect $x0 [rv $r yci] $x1 $yb met1
  return $yb
}
# gate stubs: each real finger's contact to its net's track (yt: array net -> track y)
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
# centroid of a letter's fingers over the rows rs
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

# MPH: gate (pdb) to its track, drain (hg) to the header's gate bar, source (vdd) to the ring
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

# MNOP, MNON: one two-finger cell, drains outp (left) and outn (right), source vss to the ring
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
# bottom plates (met3, vdd): joined in the gaps, outside every capacitor; straps to the n-tap ring
rect [expr {$xcc - $ccgap}] [expr {$ycc + $c3y0}] [expr {$xcc + $ccgap}] [expr {$ycc + $c3y1}] met3
rect [expr {$xcc + $c3x0}] [expr {$ycc - $ccgap}] [expr {$xcc + $c3x1}] [expr {$ycc + $ccgap}] met3
foreach yv [list [expr {$ycc - 10.0}] [expr {$ycc + 10.0}]] {
  rect [expr {$px - $bw / 2 - 0.3}] [expr {$yv - 0.5}] [expr {$xcc + $c3x0}] [expr {$yv + 0.5}] met3
  via13_left [expr {$px - $bw / 2 + 0.5}] $yv
}
# top plates (met4, hgz): each column's strap on down 1.6 um to a met4 bar
set ycb1 [expr {$ycc + $c4y0 - 1.6}]
set ycb0 [expr {$ycb1 - 0.8}]
foreach xs [list $ccxl $ccxr] {
  rect [expr {$xcc + $xs - 0.26}] $ycb1 [expr {$xcc + $xs + 0.26}] [expr {$ycc + $c4y0}] met4
}
# RZ: top terminal (hgz) up a via stack to the met4 bar, bottom terminal (hg) to the hg track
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
# met3 column at x, via2 onto each met2 landing ys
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
write_block cmfb
quit -noprompt
