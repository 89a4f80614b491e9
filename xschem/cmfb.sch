v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -680 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p8 lab=pd}
C {devices/iopin.sym} -400 -540 0 0 {name=p9 lab=pdb}
C {devices/iopin.sym} -400 -660 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -640 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -620 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 -600 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} -400 -580 0 0 {name=p7 lab=vs}
T {cmfb: output common-mode loop of sqdemod. DDA (pairs outp/vcm and outn/vcm) + current-mirror output stage drives the header gate hg;} -400 -860 0 0 0.2 0.2 {}
T {the PMOS header vdd->vs feeds the quad. CM above vcm -> hg rises -> header passes less -> vs and CM fall. Dominant pole at hg (Cc+Rz to vdd).} -400 -835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MT1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=tail_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tail A: 2x the vbp diode (W=4 L=1, 5.6 uA at tt); 9.4 uA at tt} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MT2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l6 lab=tail_b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l8 lab=vdd}
T {tail B: copy of tail A} 1110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MP1 L=4 W=56 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l10 lab=pmir}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l11 lab=pmir}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l12 lab=vdd}
T {PMOS mirror diode; W=56 L=4: long for the output resistance at hg; wide so that MP2 keeps its Vdsat under its Vsd when hg rises to 1.1 V at fs, 1.32 V, 70 C (94 mV of room there, drawn); 14 um fingers (at 18 um the layout's taps were out of latch-up reach)} 2150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 0 0 0 {name=MP2 L=4 W=56 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3140 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 3140 30 0 1 {name=l14 lab=hg}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l15 lab=pmir}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l16 lab=vdd}
T {pull-up of hg, copy of MP1 (56/4)} 3190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 0 0 0 {name=MH L=0.5 W=200 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4180 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 4180 30 0 1 {name=l18 lab=vs}
C {devices/lab_pin.sym} 4140 0 0 0 {name=l19 lab=hg}
C {devices/lab_pin.sym} 4180 0 0 1 {name=l20 lab=vdd}
T {header, the quad current (71 uA at tt, bench blk_cmfb); W/L=400: in triode at sf, 1.14 V, 0 C (68 mV drop at full scale, crossings), where a wider header keeps more of its gm against its gds, and so more loop gain (at W=100: 23 dB there)} 4230 -20 0 0 0.2 0.2 {}
T {L=0.5 (not 0.35): higher |Vt|, so hg stays under 1.1 V at fs and ff, 1.32 V, 70 C, where the header is in weak inversion (bench op, crossings)} 4230 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MI1 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l21 lab=tail_a}
C {devices/lab_pin.sym} 20 230 0 1 {name=l22 lab=sum_o}
C {devices/lab_pin.sym} -20 200 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 lab=vdd}
T {pair A, outp side; n-well on vdd: the body effect raises |Vt| most where the tail node is lowest (fast PMOS, hot), which keeps the pair's Vsd over its Vdsat there (>= 41 mV at full scale over the crossings; with the body on the tail, -59 mV at fs, 1.14 V, 70 C)} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=MI2 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l25 lab=tail_a}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l26 lab=sum_r}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l28 lab=vdd}
T {pair A, vcm side; W=10 L=1: gm ~60 uS at 4.7 uA (tt). A narrower pair (5/1, 4/2) raised the source less than it raised Vdsat, and lost loop gain} 1110 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 200 0 0 {name=MI3 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l29 lab=tail_b}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l30 lab=sum_o}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l31 lab=outn}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l32 lab=vdd}
T {pair B, outn side; n-well on vdd} 2150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 200 0 0 {name=MI4 L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3140 170 0 1 {name=l33 lab=tail_b}
C {devices/lab_pin.sym} 3140 230 0 1 {name=l34 lab=sum_r}
C {devices/lab_pin.sym} 3100 200 0 0 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 3140 200 0 1 {name=l36 lab=vdd}
T {pair B, vcm side} 3190 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MS1 L=1.5 W=45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l37 lab=sum_o}
C {devices/lab_pin.sym} 20 430 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l39 lab=sum_o}
C {devices/lab_pin.sym} 20 400 0 1 {name=l40 lab=vss}
T {sum_o diode, 1 of 4 units W=45 L=1.5: deep in weak inversion, the lowest Vgs that keeps the pair's drains low (pair margin at full scale at fs, 1.14 V, 70 C, high R: 41 mV at 45/1.5, 24 mV at 30/1.5, bench op); L=1.5 for a lower Vt than at L=1 (at 40/2 the node's larger capacitance took the PM at ff_cold to 54 deg)} 70 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MS2 L=1.5 W=45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l41 lab=sum_o}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l43 lab=sum_o}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l44 lab=vss}
T {sum_o diode unit} 1110 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 400 0 0 {name=MS3 L=1.5 W=45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l45 lab=sum_o}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l47 lab=sum_o}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l48 lab=vss}
T {sum_o diode unit} 2150 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 400 0 0 {name=MS4 L=1.5 W=45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3140 370 0 1 {name=l49 lab=sum_o}
C {devices/lab_pin.sym} 3140 430 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 3100 400 0 0 {name=l51 lab=sum_o}
C {devices/lab_pin.sym} 3140 400 0 1 {name=l52 lab=vss}
T {sum_o diode unit} 3190 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MR1 L=1.5 W=45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l53 lab=sum_r}
C {devices/lab_pin.sym} 20 630 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l55 lab=sum_r}
C {devices/lab_pin.sym} 20 600 0 1 {name=l56 lab=vss}
T {sum_r diode, 1 of 4 units W=45 L=1.5} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MR2 L=1.5 W=45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l57 lab=sum_r}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l59 lab=sum_r}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l60 lab=vss}
T {sum_r diode unit} 1110 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 600 0 0 {name=MR3 L=1.5 W=45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l61 lab=sum_r}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l63 lab=sum_r}
C {devices/lab_pin.sym} 2100 600 0 1 {name=l64 lab=vss}
T {sum_r diode unit} 2150 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 600 0 0 {name=MR4 L=1.5 W=45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3140 570 0 1 {name=l65 lab=sum_r}
C {devices/lab_pin.sym} 3140 630 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 3100 600 0 0 {name=l67 lab=sum_r}
C {devices/lab_pin.sym} 3140 600 0 1 {name=l68 lab=vss}
T {sum_r diode unit} 3190 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 400 0 0 {name=MS5 L=4 W=72 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4180 370 0 1 {name=l69 lab=hg}
C {devices/lab_pin.sym} 4180 430 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 4140 400 0 0 {name=l71 lab=sum_o}
C {devices/lab_pin.sym} 4180 400 0 1 {name=l72 lab=vss}
T {pull-down of hg: W=72 L=4 (W/L = 3/20 of the sum_o bank): scales Gm down, and its current sets MP2's Vdsat at fs, 70 C; L=4 for output resistance at hg (sf, 1.14 V, 0 C). CM loop gain >= 32.1 dB at the 60 crossings, drawn} 4230 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 600 0 0 {name=MR5 L=4 W=72 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4180 570 0 1 {name=l73 lab=pmir}
C {devices/lab_pin.sym} 4180 630 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 4140 600 0 0 {name=l75 lab=sum_r}
C {devices/lab_pin.sym} 4180 600 0 1 {name=l76 lab=vss}
T {3/20 of sum_r into the PMOS mirror (turns the sum_r side around); copy of MS5} 4230 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 820 0 0 {name=RZ W=1.41 L=28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 790 0 1 {name=l77 lab=hg}
C {devices/lab_pin.sym} 0 850 0 1 {name=l78 lab=hgz}
C {devices/lab_pin.sym} -20 820 0 0 {name=l79 lab=vss}
T {Rz ~6.7 kOhm (W=1.41, a standard width): zero ~6 MHz with Cc (estimate), near the loop's unity gain (2.0 MHz at tt); PM 70.6 deg at ff_cold, 75.1 deg at tt (bench stb, whole circuit)} 70 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 820 0 0 {name=CC model=cap_mim_m3_1 W=22.5 L=22.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2080 790 0 1 {name=l80 lab=hgz}
C {devices/lab_pin.sym} 2080 850 0 1 {name=l81 lab=vdd}
T {Cc ~4.1 pF (2025 um2 of MIM) to vdd (header source), bottom plate c1 on vdd: sized so that the longer output devices (more loop gain) keep PM >= 65 deg at ff; UGF 2.0 MHz at tt, 0.71 .. 3.8 MHz over the crossings} 2150 800 0 0 0.2 0.2 {}
T {Cc as four 22.5x22.5 um units in parallel (MF=4): the 2025 um2 of one 45x45 um plate, so the area term (2 fF/um2, 1.78 at low C) is kept,
and the units' longer edge adds 0.8 % at typical C (0.19 fF/um). The kit's MIM generator draws at most 30x30 um a unit and clips larger requests with
only a message, so one 45x45 um device cannot be drawn and fails LVS (design review, N3); the layout draws this 2x2 array. At 22.4 um (the typical
total kept) the low-C corner loses 0.75 % of Cc and the phase margin at ff, 1.32 V, 70 C, low R fell 0.23 deg (stb, crossings)} 2150 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -300 0 0 {name=MPH L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 -270 0 1 {name=l_MPH_hg_5320_-270 lab=hg}
C {devices/lab_pin.sym} 5280 -300 0 0 {name=l_MPH_pdb_5280_-300 lab=pdb}
C {devices/lab_pin.sym} 5320 -330 0 1 {name=l_MPH_vdd_5320_-330 lab=vdd}
C {devices/lab_pin.sym} 5320 -300 0 1 {name=l_MPH_vdd_5320_-300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5300 0 0 0 {name=MNOP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 -30 0 1 {name=l_MNOP_outp_5320_-30 lab=outp}
C {devices/lab_pin.sym} 5280 0 0 0 {name=l_MNOP_pd_5280_0 lab=pd}
C {devices/lab_pin.sym} 5320 30 0 1 {name=l_MNOP_vss_5320_30 lab=vss}
C {devices/lab_pin.sym} 5320 0 0 1 {name=l_MNOP_vss_5320_0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5900 0 0 0 {name=MNON L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 -30 0 1 {name=l_MNON_outn_5920_-30 lab=outn}
C {devices/lab_pin.sym} 5880 0 0 0 {name=l_MNON_pd_5880_0 lab=pd}
C {devices/lab_pin.sym} 5920 30 0 1 {name=l_MNON_vss_5920_30 lab=vss}
C {devices/lab_pin.sym} 5920 0 0 1 {name=l_MNON_vss_5920_0 lab=vss}
T {Power-down (pd high, pdb from the bias block's inverter): MPH takes the header's gate hg to vdd (header off,
the quad without supply), MNOP and MNON pull outp and outn to vss (outputs within 50 mV of vss: 1 mV at
ff, 1.32 V, 70 C, bench pd). Standard-threshold W=1 L=0.5: awake, MPH leaks 4 fA into hg and MNOP/MNON
~2 pA each from the outputs at ff, 1.32 V, 70 C (scratch run of bench pd with pd low), against the loads'
tens of microamps; each adds ~1 fF of junction to its node (estimate from its size) beside the outputs' 1 pF.} 5000 200 0 0 0.2 0.2 {}
