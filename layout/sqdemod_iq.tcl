# sqdemod_iq: the I/Q macro, two channels of the four drawn blocks mirrored about the shared bias,
# with the carrier pins' twins, pins on the edge; `make layout-macro-iq` runs it in an empty folder
# and writes $MACRO_GDS and $MACRO_LEF (floor plan: design notes, I/Q macro layout: floor plan).
# Hazard: the twins' res_high_po cell is generated here, so the GDS is written once, before any
# DRC (design notes, summer layout: resistor implant lost).

source [file join [file dirname [info script]] common.tcl]
namespace import -force ::mac::*

setup sqdemod_iq
proc bl {b name} { return [dict get $::lab($b) $name] }          ;# a block's label in its own frame
proc blx {b name} { return [lindex [bl $b $name] 0] }
proc bly {b name} { return [lindex [bl $b $name] 1] }

# ---- sizes ---------------------------------------------------------------------------------------
set wsig 0.4; set wout 0.6; set wpwr 1.2; set wrun 2.0; set wrail 4.0
set gp 1.2                                   ;# g column to shield
set Ug 52.0                                  ;# gap half-width (bias 92.6 wide)
set us0 $Ug                                  ;# summer's input edge
set us1 [expr {$Ug + [lindex $bb(summer) 2] - [lindex $bb(summer) 0]}]   ;# its g edge
set uR [expr {$us1 + 24.4}]                  ;# cmfb's port edge
set U0s [expr {$us0 - [lindex $bb(summer) 0]}]
set U0c [expr {$uR - [lindex $bb(cmfb) 0]}]
set U0k [expr {$U0c + ($vpx0 + $vpx1) / 2.0}]   ;# quad's centre over the vs plate's centre
set uKL [expr {$U0k + [lindex $bb(core) 0]}]
if {$uKL < $uR + 0.5} { error "core's edge left of the cmfb's" }
# channel columns (u)
for {set k 0} {$k <= 4} {incr k} { set ugs($k) [expr {$us1 + 1.0 + 2 * $k * $gp}] }
foreach n {g1 g2 g3 g4} k {0 1 2 3} { set uc($n) [expr {$ugs($k) + $gp}] }
foreach n {pdb pd vbp vcm vbl} k {0 1 2 3 4} { set uc($n) [expr {$us1 + 12.0 + 0.8 * $k}] }
set uc(vdd) [expr {$us1 + 16.6}]; set uc(vss) [expr {$us1 + 18.6}]
set uos(0) [expr {$us1 + 20.2}]; set uc(outp) [expr {$uos(0) + 1.1}]; set uc(outn) [expr {$uc(outp) + 1.2}]
set uos(1) [expr {$uc(outn) + 1.1}]
# gap columns (u) and input columns
set ug(vbn) 48.2; set ug(vdd) 49.4; set ug(vss) 51.0
set uin(s) 0.0; set uin(cp) 1.2; set uin(cn) 2.4  ;# sensor (in1p met3, in1n met4) and carrier columns
# heights
set yr(vss) 1.0; set yr(vdd) 3.6
foreach n {vbn vbl vcm vbp pd pdb} k {0 1 2 3 4 5} { set yr($n) [expr {5.6 + 0.8 * $k}] }
set ybb 11.0                                 ;# bias's bottom
set ysb 25.0                                 ;# summers' bottom
set dys [expr {$ysb - [lindex $bb(summer) 1]}]
set gmid [expr {([bly summer g1] + [bly summer g4]) / 2.0}]
set dyk [expr {$dys + $gmid}]                ;# core flipped in y: its g ports level with the summer's
set yKB [expr {$dyk - [lindex $bb(core) 3]}]
set yKT [expr {$dyk - [lindex $bb(core) 1]}]
set ttr(outp) [expr {$yKT + 0.9}]; set ttr(outn) [expr {$yKT + 2.1}]
set dyc [expr {$yKT + 2.9 + [lindex $bb(cmfb) 3]}]   ;# cmfb flipped in y, 2.9 um above the core
set yCB [expr {$dyc - [lindex $bb(cmfb) 3]}]
set Ytop [expr {$ysb + [lindex $bb(summer) 3] - [lindex $bb(summer) 1]}]
set xA [expr {$U0c + [lindex $bb(cmfb) 2]}]  ;# the I cmfb's outer edge on x = 0
proc X {s u} { return [expr {$::xA + $s * $u}] }

# ---- placement -----------------------------------------------------------------------------------
load sqdemod_iq
foreach s {-1 1} c {i q} {
  place sqdemod_iq sum_$c summer $s 1 [X $s $U0s] $dys
  place sqdemod_iq core_$c core $s -1 [X $s $U0k] $dyk
  place sqdemod_iq cmfb_$c cmfb $s -1 [X $s $U0c] $dyc
}
set dxb [expr {$xA - ([lindex $bb(bias) 0] + [lindex $bb(bias) 2]) / 2.0}]
place sqdemod_iq bias bias 1 1 $dxb [expr {$ybb - [lindex $bb(bias) 1]}]
if {[ly bias vdd] + 12.0 > [ly sum_q in2n]} { error "bias too high for the input lines" }
set len [dict create]

# ---- one channel, drawn for s = -1 (I) and s = +1 (Q) as mirror images ----------------------------
proc wu {net layer wd s u0 y0 u1 y1} { w $net $layer $wd [X $s $u0] $y0 [X $s $u1] $y1 }
proc channel {s c} {
  global us1 uKL uR ugs uc uos ttr yKT yCB wsig wout wpwr U0k U0c vpx0 vpx1 ntc dyk yr
  set sum sum_$c; set core core_$c; set cmfb cmfb_$c
  array set on [list outp out${c}p outn out${c}n]
  # g1..g4: summer (met2) -> column (met3) -> core (met2); the columns equal by a dead-end
  set dmax 0.0
  foreach n {g1 g2 g3 g4} {
    set ys($n) [ly $sum $n]; set yc($n) [ly $core $n]
    set dmax [expr {max($dmax, abs($yc($n) - $ys($n)))}]
  }
  set ylo 1e9; set yhi -1e9
  foreach n {g1 g2 g3 g4} {
    set d [expr {$yc($n) - $ys($n)}]
    set dir [expr {$d >= 0 ? 1 : -1}]
    set yend [expr {$yc($n) + $dir * ($dmax - abs($d))}]
    wu $n$c met2 $wsig $s $us1 $ys($n) $uc($n) $ys($n)
    wu $n$c met3 $wsig $s $uc($n) $ys($n) $uc($n) $yend
    wu $n$c met2 $wsig $s $uc($n) $yc($n) $uKL $yc($n)
    via23 [X $s $uc($n)] $ys($n); via23 [X $s $uc($n)] $yc($n)
    set ylo [expr {min($ylo, min($ys($n), $yend))}]; set yhi [expr {max($yhi, max($ys($n), $yend))}]
  }
  # vss shields beside the g columns, on a met2 bar to the vss column
  set ysh0 [expr {$ylo - 1.2}]; set ysh1 [expr {$yhi + 0.6}]
  for {set k 0} {$k <= 4} {incr k} {
    wu vss met3 $wsig $s $ugs($k) $ysh0 $ugs($k) $ysh1
    via23 [X $s $ugs($k)] $ysh0
  }
  wu vss met2 $wsig $s $ugs(0) $ysh0 $uc(vss) $ysh0
  via23s [X $s $uc(vss)] $ysh0 2
  # outputs: straps up into the gap, two tracks under the vs plate, columns to the top edge
  foreach n {outp outn} { set us($n) [expr {$U0k + [blx core $n]}] }
  foreach n {outp outn} {
    wu $on($n) met3 0.8 $s $us($n) $yKT $us($n) [expr {$ttr(outn) + $wout / 2}]
    via23 [X $s $us($n)] $ttr($n); via23 [X $s $uc($n)] $ttr($n)
    wu $on($n) met3 $wout $s $uc($n) $ttr(outp) $uc($n) [expr {$::Ytop - $wout / 2}]
    set yp [ly $cmfb $n]
    wu $on($n) met2 $wsig $s $uc($n) $yp $uR $yp
    via23 [X $s $uc($n)] $yp
  }
  set extra [expr {2 * ($uc(outn) - $uc(outp))}]
  wu $on(outp) met2 $wout $s $uc(outp) $ttr(outp) $us(outn) $ttr(outp)
  wu $on(outn) met2 $wout $s $uc(outn) $ttr(outn) [expr {$us(outn) + $extra}] $ttr(outn)
  # vs: the cmfb's header plate down to the core's n-tap ring, 12 via stacks onto it
  set yvs [expr {$dyk - $ntc}]
  set xa [X $s [expr {$U0c + $vpx0}]]; set xb [X $s [expr {$U0c + $vpx1}]]
  rect [expr {min($xa, $xb)}] [expr {$yvs - 0.3}] [expr {max($xa, $xb)}] [expr {$yCB + 0.5}] met3
  rect [expr {[X $s $U0k] - 7.0}] [expr {$yvs - 0.2}] [expr {[X $s $U0k] + 7.0}] [expr {$yvs + 0.2}] met2
  for {set k -5.5} {$k <= 5.5} {set k [expr {$k + 1.0}]} { via13 [expr {[X $s $U0k] + $k * 1.2}] $yvs }
  dict set ::len vs_$c,met3 [expr {$yCB - $yvs}]
  # bias nets: columns up from their runs, stubs into the blocks
  proc col {n s y0 y1} { wu $n met3 $::wsig $s $::uc($n) $y0 $::uc($n) $y1 }
  proc stub {n s y u1} { via23 [X $s $::uc($n)] $y; wu $n met2 $::wsig $s $::uc($n) $y $u1 $y }
  col pdb $s $yr(pdb) [expr {max([ly $cmfb pdb], [ly $sum pdb])}]
  stub pdb $s [ly $cmfb pdb] $uR; stub pdb $s [ly $sum pdb] $us1
  foreach n {pd vbp vcm} { col $n $s $yr($n) [ly $cmfb $n]; stub $n $s [ly $cmfb $n] $uR }
  col vbl $s $yr(vbl) [ly $core vbl]; stub vbl $s [ly $core vbl] $uKL
  foreach n {pdb pd vbp vcm vbl} { via23 [X $s $uc($n)] $yr($n) }
  # power columns from their runs, met1 stubs into the tap rings
  proc pstub {n s b} {
    via13s [X $s $::uc($n)] [ly $b $n] 2
    w $n met1 0.6 [X $s $::uc($n)] [ly $b $n] [expr {[lx $b $n] + $s * 0.3}] [ly $b $n]
  }
  wu vdd met3 $wpwr $s $uc(vdd) $yr(vdd) $uc(vdd) [ly $cmfb vdd]
  via23s [X $s $uc(vdd)] $yr(vdd) 2
  pstub vdd $s $cmfb
  wu vss met3 $wpwr $s $uc(vss) $yr(vss) $uc(vss) [ly $cmfb vss]
  via23s [X $s $uc(vss)] $yr(vss) 2
  pstub vss $s $cmfb; pstub vss $s $core
  # vss shields beside the output columns, from the lower track to the top, on the cmfb's vss stub
  foreach k {0 1} {
    wu vss met3 $wsig $s $uos($k) [expr {$ttr(outp) - $wout / 2}] $uos($k) [expr {$::Ytop - 1.0}]
    via13 [X $s $uos($k)] [ly $cmfb vss]
  }
}
channel -1 i
channel 1 q

# ---- the runs under everything (met2): supplies, and the bias's nets from its trunks ---------------
foreach n {vss vdd} {
  w $n met2 $wrun [X -1 [expr {$uc($n) + 0.6}]] $yr($n) [X 1 [expr {$uc($n) + 0.6}]] $yr($n)
}
foreach n {pdb pd vbp vcm vbl} {
  w $n met2 $wsig [X -1 $uc($n)] $yr($n) [X 1 $uc($n)] $yr($n)
}
w vbn met2 $wsig [X -1 $ug(vbn)] $yr(vbn) [X 1 $ug(vbn)] $yr(vbn)
foreach n {pdb pd vbp vcm vbl vbn} {
  set x [lx bias $n]
  w $n met3 $wsig $x [ly bias $n] $x [expr {$n eq "pd" ? $wsig / 2 : $yr($n)}]
  via23 $x $yr($n)
}
# gap columns: vbn, vdd, vss up to the summers' ports (and the bias's tap ring, I side)
set ytop(vbn) [ly sum_q vbn]
set ytop(vdd) [expr {max([ly sum_q vdd], [ly bias vdd])}]
set ytop(vss) [expr {max([ly sum_q vss], [ly bias vss])}]
foreach s {-1 1} c {i q} {
  wu vbn met3 $wsig $s $ug(vbn) $yr(vbn) $ug(vbn) $ytop(vbn)
  via23 [X $s $ug(vbn)] $yr(vbn); via23 [X $s $ug(vbn)] [ly sum_$c vbn]
  wu vbn met2 $wsig $s $ug(vbn) [ly sum_$c vbn] [expr {$us0 + 0.2}] [ly sum_$c vbn]
  foreach n {vdd vss} {
    wu $n met3 $wpwr $s $ug($n) $yr($n) $ug($n) $ytop($n)
    via23s [X $s $ug($n)] $yr($n) 2
  }
  via23 [X $s $ug(vdd)] [ly sum_$c vdd]
  wu vdd met2 $wsig $s $ug(vdd) [ly sum_$c vdd] [expr {$us0 + 0.2}] [ly sum_$c vdd]
  via13s [X $s $ug(vss)] [ly sum_$c vss] 2
  w vss met1 0.6 [X $s $ug(vss)] [ly sum_$c vss] [expr {[lx sum_$c vss] + $s * 0.3}] [ly sum_$c vss]
}
foreach n {vdd vss} {
  via13s [X -1 $ug($n)] [ly bias $n] 2
  w $n met1 0.6 [X -1 $ug($n)] [ly bias $n] [expr {[lx bias $n] + 0.3}] [ly bias $n]
}

# ---- inputs: lines across the gap at the summers' ports, columns on the axis to the top edge -------
# in1p, in1n: one line from summer to summer, split on the axis (met3 and met4 columns)
foreach n {in1p in1n} {
  w $n met2 $wsig [X -1 [expr {$us0 + 0.2}]] [ly sum_q $n] [X 1 [expr {$us0 + 0.2}]] [ly sum_q $n]
  via23 $xA [ly sum_q $n]
}
w in1p met3 $wsig $xA [ly sum_q in1p] $xA [expr {$Ytop - $wsig / 2}]
via34 $xA [ly sum_q in1n]
w in1n met4 $wsig $xA [ly sum_q in1n] $xA [expr {$Ytop - $wsig / 2}]
# carriers: in2 (I side) and in3 (Q side) on each summer's in2 ports
foreach s {-1 1} c {i q} k {2 3} {
  foreach p {p n} cp {cp cn} {
    set n in$k$p
    set y [ly sum_$c in2$p]
    wu $n met2 $wsig $s $uin($cp) $y [expr {$us0 + 0.2}] $y
    via23 [X $s $uin($cp)] $y
    wu $n met3 $wsig $s $uin($cp) $y $uin($cp) [expr {$Ytop - $wsig / 2}]
  }
}

# ---- twins: two res_high_po W 2.85 L 171 a carrier pin (each two segments of 85.5 in series, as
# the summer's resistors), both ends on the pin, body on the substrate (vss); one array of 8 strips
# a channel, in a p-tap ring, mirrored ----------------------------------------------------------------
set wr 2.85; set lseg 85.5
load sqdemod_iq
box values 0 0 0 0
set tcell [gen sqdemod_iq sky130_fd_pr__res_high_po_2p85 w $wr l $lseg nx 8 guard 0]
set rb [layer_bbox $tcell ppres]
set rh [layer_bbox $tcell met1 [list -1000 0 1000 1000]]
load sqdemod_iq
set pr [expr {([lindex $rb 2] - [lindex $rb 0] - $wr) / 7.0}]
if {abs($pr - ($wr + 0.48)) > 0.003} { error "twin strip pitch $pr um, expected [expr {$wr + 0.48}] um" }
set rcx [expr {([lindex $rb 0] + [lindex $rb 2]) / 2.0}]; set rcy [expr {([lindex $rb 1] + [lindex $rb 3]) / 2.0}]
set yh1 [expr {[lindex $rh 3] - $rcy}]                     ;# top contact's outer edge from the row's centre
set yhc [expr {([lindex $rh 1] + [lindex $rh 3]) / 2.0 - $rcy}]
set bw 0.6; set rgap 1.0; set tp 0.9
set yt0 [expr {[ly sum_q in1p] + 0.2 + 1.0 + $bw + $rgap + 0.2}]   ;# lower track, inside the ring
set ytr(cn) $yt0; set ytr(cp) [expr {$yt0 + $tp}]
set yrow [expr {$ytr(cp) + 0.2 + $rgap + $yh1}]              ;# row's centre
set ut [expr {$uin(cn) + 0.2 + 1.2 + $bw + $rgap + $wr / 2 + 3.5 * $pr}]   ;# row's centre (u)
proc ustrip {k} { return [expr {$::ut + ($k - 3.5) * $::pr}] }
foreach s {-1 1} c {i q} k {2 3} {
  set rx [X $s $ut]
  box values [um [expr {$rx - $rcx}]] [um [expr {$yrow - $rcy}]] [um [expr {$rx - $rcx}]] [um [expr {$yrow - $rcy}]]
  getcell $tcell child 0 0
  identify XT$c
  # strips 0 1 | 2 3 on in_k p, 4 5 | 6 7 on in_k n: each pair's top ends joined (the mid node)
  foreach {a b} {0 1 2 3 4 5 6 7} {
    rect [X $s [ustrip $a]] [expr {$yrow + $yhc - 0.2}] [X $s [ustrip $b]] [expr {$yrow + $yhc + 0.2}] met1
  }
  foreach p {p n} cp {cp cn} k0 {0 4} {
    set n in$k$p
    rect [X $s [ustrip $k0]] [expr {$yrow - $yh1}] [X $s [ustrip [expr {$k0 + 3}]]] [expr {$yrow - $yhc + 0.2}] met1
    set um [expr {[ustrip $k0] + 1.5 * $pr}]
    rect [expr {[X $s $um] - 0.2}] $ytr($cp) [expr {[X $s $um] + 0.2}] [expr {$yrow - $yh1}] met1
    via12 [X $s $um] $ytr($cp)
    wu $n met2 $wsig $s $uin($cp) $ytr($cp) $um $ytr($cp)
    via23 [X $s $uin($cp)] $ytr($cp)
  }
  # p-tap ring round the row and its tracks
  set u0 [expr {[ustrip 0] - $wr / 2 - $rgap - $bw}]; set u1 [expr {[ustrip 7] + $wr / 2 + $rgap + $bw}]
  set y0 [expr {$ytr(cn) - 0.2 - $rgap - $bw}]; set y1 [expr {$yrow + $yh1 + $rgap + $bw}]
  ring [expr {min([X $s $u0], [X $s $u1])}] $y0 [expr {max([X $s $u0], [X $s $u1])}] $y1 $bw psubdiff psubdiffcont
  if {$y1 > $Ytop} { error "twin ring above the top edge" }
  # the ring's strap: the gap's vss column on up, across to the ring's outer side, down to its met1
  set ystr [expr {$y0 + 5.0}]
  wu vss met3 $wpwr $s $ug(vss) $ytop(vss) $ug(vss) [expr {$ystr + $wpwr / 2}]
  wu vss met3 $wpwr $s $ug(vss) $ystr [expr {$u1 - $bw / 2}] $ystr
  foreach dy {-0.3 0.3} { via13 [X $s [expr {$u1 - $bw / 2}]] [expr {$ystr + $dy}] }
}

# ---- pins on the edge --------------------------------------------------------------------------------
foreach n {vdd vss} s {-1 1} {
  set x [X $s 20.0]
  rect [expr {$x - $wrail / 2}] 0 [expr {$x + $wrail / 2}] [expr {$yr($n) + $wrun / 2}] met3
  via23s $x $yr($n) 5
  pin $n met3 [expr {$x - $wrail / 2}] 0 [expr {$x + $wrail / 2}] 2.0 inout [expr {$n eq "vdd" ? "power" : "ground"}]
}
proc toppin {n layer wd x class} { pin $n $layer [expr {$x - $wd / 2}] [expr {$::Ytop - 0.8}] [expr {$x + $wd / 2}] $::Ytop $class signal }
toppin in1p met3 $wsig $xA input
toppin in1n met4 $wsig $xA input
foreach s {-1 1} k {2 3} { toppin in${k}p met3 $wsig [X $s $uin(cp)] input; toppin in${k}n met3 $wsig [X $s $uin(cn)] input }
foreach s {-1 1} c {i q} { toppin out${c}p met3 $wout [X $s $uc(outp)] output; toppin out${c}n met3 $wout [X $s $uc(outn)] output }
pin pd met3 [expr {[lx bias pd] - $wsig / 2}] 0 [expr {[lx bias pd] + $wsig / 2}] 0.8 input signal

# ---- check: matched wires (each I net against its Q mirror; the sensor's two runs) ------------------
foreach n {g1 g2 g3 g4 outp outn vs_} {
  foreach c {i q} {
    set nn [expr {[string match out* $n] ? "out$c[string index $n 3]" : ($n eq "vs_" ? "vs_$c" : "$n$c")}]
    set s {}
    foreach l {met2 met3} { lappend s [format "%s %.2f" $l [expr {[dict exists $len $nn,$l] ? [dict get $len $nn,$l] : 0.0}]] }
    puts [format "wire %-6s %s um" $nn [join $s " um, "]]
  }
}
foreach n {in1p in1n} { puts [format "wire %-6s two runs of met2 %.2f um from the axis to the summers" $n [expr {$us0 + 0.2}]] }
foreach n {in1p in1n in2p in2n in3p in3n} {
  set s {}
  foreach l {met2 met3 met4} { if {[dict exists $len $n,$l]} { lappend s [format "%s %.2f" $l [dict get $len $n,$l]] } }
  puts [format "wire %-6s %s um" $n [join $s " um, "]]
}

write_checked sqdemod_iq $out 4 $lef
quit -noprompt
