v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summer: forms the quad's four gate combinations of sqdemod.} -600 -720 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -480 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -460 0 0 {name=p3 lab=in1p}
C {devices/iopin.sym} -600 -440 0 0 {name=p4 lab=in1n}
C {devices/iopin.sym} -600 -420 0 0 {name=p5 lab=in2p}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=in2n}
C {devices/iopin.sym} -600 -380 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} -600 -360 0 0 {name=p8 lab=g1}
C {devices/iopin.sym} -600 -340 0 0 {name=p9 lab=g2}
C {devices/iopin.sym} -600 -320 0 0 {name=p10 lab=g3}
C {devices/iopin.sym} -600 -300 0 0 {name=p11 lab=g4}
C {devices/iopin.sym} -600 -280 0 0 {name=p12 lab=pdb}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R1 W=2.85 L=171 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l1 lab=in1p}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l2 lab=s1}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -500 0 0 {name=R2 W=2.85 L=171 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -530 0 0 {name=l4 lab=in2p}
C {devices/lab_pin.sym} 100 -470 0 0 {name=l5 lab=s1}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=R3 W=2.85 L=171 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l7 lab=in1n}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l8 lab=s2}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=R4 W=2.85 L=171 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l10 lab=in2n}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l11 lab=s2}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -500 0 0 {name=R5 W=2.85 L=171 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l13 lab=in1p}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l14 lab=s3}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -500 0 0 {name=R6 W=2.85 L=171 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -530 0 0 {name=l16 lab=in2n}
C {devices/lab_pin.sym} 500 -470 0 0 {name=l17 lab=s3}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=R7 W=2.85 L=171 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l19 lab=in1n}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l20 lab=s4}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -500 0 0 {name=R8 W=2.85 L=171 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l22 lab=in2p}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l23 lab=s4}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l24 lab=vss}
T {R1..R8: res_high_po W=2.85 L=171 (a width the kit's generator draws; 60 squares, ~20 kOhm each): 20 kOhm
input resistance a pin, so the 1 kOhm source attenuates by 20/21 only; the sum node is 10 kOhm with the
follower's gate and the resistor bodies. W*L = 487 um^2 a resistor: at W=1 L=60 the pairs' ratio error was
a quarter of the feedthrough spread over mismatch (see the design notes, feedthrough margin).
Body (substrate under the poly) on vss.} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MF1 L=2.7 W=36 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l26 lab=s1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l27 lab=g1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l28 lab=g1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MF2 L=2.7 W=36 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l30 lab=s2}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l31 lab=g2}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l32 lab=g2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MF3 L=2.7 W=36 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l34 lab=s3}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l35 lab=g3}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l36 lab=g3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MF4 L=2.7 W=36 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l38 lab=s4}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l39 lab=g4}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l40 lab=g4}
T {MF1..MF4: followers, W/L = 36/2.7 (W*L = 97 um^2, sigma(Vt) ~0.5 mV: at 30/1.5 their Vt mismatch was half
the feedthrough spread). W/L 13.3 sets Vgs, and so F0 = VCM - Vgs: 0.24 V at tt (bench blk_summer), 0.19 ..
0.30 V over the crossings (bench op). The window: F0 must keep the sinks saturated at full scale at hot, low-R corners
(sink margin >= 30 mV) and must not push vs over the supply at sf, 1.14 V, 0 C (header >= 60 mV); at 60/2 the
header there fell to 35 mV, at 40/3 the sinks lost their margin at fs, 70 C (design notes, sinks and header).
42 -> 36 pays for the quad's higher overdrive (MN4 in the bias block) with F0 at sf, 1.14 V, 0 C; the wider
sinks below give that F0 back at fs, 70 C (design notes, nonlinearity margin).
Each in its own p-well inside one deep n-well, body = source (gain ~0.975, no body effect on F0).
nf=2: drawn as two fingers of 18 um with the drain in the middle (layout/summer.tcl), so the p-well is 9.7 x 21.7 um
(perimeter 63 um, against ~88 um around one 36 um finger) and the drain junction on g half that of one finger.
22.6 uA from the sink at tt: the quad's gate pole is 48 MHz at tt (bench blk_summer).} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MK1 L=1.5 W=248 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l41 lab=g1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MK2 L=1.5 W=248 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l45 lab=g2}
C {devices/lab_pin.sym} 180 100 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 220 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MK3 L=1.5 W=248 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l49 lab=g3}
C {devices/lab_pin.sym} 380 100 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 420 130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MK4 L=1.5 W=248 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l53 lab=g4}
C {devices/lab_pin.sym} 580 100 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 620 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l56 lab=vss}
T {MK1..MK4: sinks, W/L = 248/1.5 in 10 fingers (W*L = 372 um^2; at 40/1 their current mismatch, seen through the
follower's 1/gm, was ~15 % of the feedthrough spread), 22.6 uA each at tt from vbn (a 2.78:1 copy of the reference's
W=89.2 L=1.5 diode). The current follows the reference, 1/(mu_n Rs^2), up to ~38 uA at hot, low-R corners;
W/L 165 keeps Vdsat low, so the least sink Vds at full scale stays >= 40 mV over Vdsat at every crossing
(doc/crossings.md). At 150/2 the margin was 36 mV at fs, 1.32 V, 70 C, low R, and at ~30 mV the nonlinearity
there rose from 2.4 to 3.8 %: the sinks leave saturation at the full-scale corner (design notes, nonlinearity
margin). Fingers and L = 1.5 (not 330/2 in one finger) keep the drain junction and overlap on g1..g4 small: in one
finger the model read the 10 MHz gain up to 10 % high at fs, 0 C, high R, the gates being slower than at 150/2.} 0 160 0 0 0.2 0.2 {}
T {Well junctions of the followers' isolated p-wells (CW1..CW4, p-well = follower source to the deep n-well
on vdd) and of the deep n-well (CS1, to the substrate): not in this cell, because ideal capacitors fail LVS
against the drawn summer (layout/summer.tcl). Magic's extraction of the drawn summer carries their area part
at 0.12 fF/um^2 (25.1 fF a p-well; the deep n-well's 132 fF); the top level (spice/sqdemod.spice) adds beside
the summer, as subcircuit summer_wells (spice/summer_wells.spice), the part it misses: the p-well sidewalls and
the area term above 0.12 fF/um^2, from the kit's pw2dn junction at ~1 V reverse bias and the drawn wells (each
p-well 9.67 x 21.67 um): 50.4 fF a gate at tt. The kit's own diode models are not used for them (see the design
notes, summer well diode model).} 0 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPG1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l_MPG1_g1_1020_-170 lab=g1}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l_MPG1_pdb_980_-200 lab=pdb}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l_MPG1_vdd_1020_-230 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l_MPG1_vdd_1020_-200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPG2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l_MPG2_g2_1220_-170 lab=g2}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l_MPG2_pdb_1180_-200 lab=pdb}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l_MPG2_vdd_1220_-230 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l_MPG2_vdd_1220_-200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPG3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l_MPG3_g3_1420_-170 lab=g3}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l_MPG3_pdb_1380_-200 lab=pdb}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l_MPG3_vdd_1420_-230 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l_MPG3_vdd_1420_-200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPG4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l_MPG4_g4_1620_-170 lab=g4}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l_MPG4_pdb_1580_-200 lab=pdb}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l_MPG4_vdd_1620_-230 lab=vdd}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l_MPG4_vdd_1620_-200 lab=vdd}
T {MPG1..MPG4: power-down (pdb low, from the bias block's inverter) pulls the gates g1..g4 to vdd, so the quad
(sources on vs) cannot conduct the header's leakage into the outputs, and the followers are off. Without them
the supply current in power-down read 1.74 uA at fs, 1.14 V, 70 C (1.60 uA of it the header's leakage through
the quad), with them 0.22 uA (bench pd). Standard-threshold W=1 L=0.5: awake (off) each leaks a few pA into its
gate node and adds ~1 fF there (estimate from its size) beside the quad gate and the well on that node.} 1000 -120 0 0 0.2 0.2 {}
