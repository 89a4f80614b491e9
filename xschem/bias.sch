v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -460 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -440 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -340 0 0 {name=p7 lab=pd}
C {devices/iopin.sym} -300 -320 0 0 {name=p8 lab=pdb}
C {devices/iopin.sym} -300 -420 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -300 -400 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -300 -380 0 0 {name=p5 lab=vbl}
C {devices/iopin.sym} -300 -360 0 0 {name=p6 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1a L=3 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=na}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MP2a L=3 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 lab=nb}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -300 0 0 {name=MP1b L=3 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 170 -270 0 1 {name=l11 lab=na}
C {devices/lab_pin.sym} 170 -300 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -300 0 0 {name=MP2b L=3 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l15 lab=nb}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=na}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=na}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 0 0 0 {name=MN2a L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l21 lab=nb}
C {devices/lab_pin.sym} 130 0 0 0 {name=l22 lab=na}
C {devices/lab_pin.sym} 170 30 0 1 {name=l23 lab=ns}
C {devices/lab_pin.sym} 170 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN2b L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l25 lab=nb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l26 lab=na}
C {devices/lab_pin.sym} 320 30 0 1 {name=l27 lab=ns}
C {devices/lab_pin.sym} 320 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=MN2c L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l29 lab=nb}
C {devices/lab_pin.sym} 430 0 0 0 {name=l30 lab=na}
C {devices/lab_pin.sym} 470 30 0 1 {name=l31 lab=ns}
C {devices/lab_pin.sym} 470 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN2d L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l33 lab=nb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=na}
C {devices/lab_pin.sym} 620 30 0 1 {name=l35 lab=ns}
C {devices/lab_pin.sym} 620 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 250 0 0 {name=RS1 W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 220 0 1 {name=l37 lab=ns}
C {devices/lab_pin.sym} 150 280 0 1 {name=l38 lab=ns1}
C {devices/lab_pin.sym} 130 250 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 270 250 0 0 {name=RS2 W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 270 220 0 1 {name=l40 lab=ns1}
C {devices/lab_pin.sym} 270 280 0 1 {name=l41 lab=ns2}
C {devices/lab_pin.sym} 250 250 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 390 250 0 0 {name=RS3 W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 390 220 0 1 {name=l43 lab=ns2}
C {devices/lab_pin.sym} 390 280 0 1 {name=l44 lab=ns3}
C {devices/lab_pin.sym} 370 250 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 510 250 0 0 {name=RS4 W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 510 220 0 1 {name=l46 lab=ns3}
C {devices/lab_pin.sym} 510 280 0 1 {name=l47 lab=ns4}
C {devices/lab_pin.sym} 490 250 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 630 250 0 0 {name=RS5 W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 630 220 0 1 {name=l49 lab=ns4}
C {devices/lab_pin.sym} 630 280 0 1 {name=l50 lab=ns5}
C {devices/lab_pin.sym} 610 250 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 250 0 0 {name=RS6 W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 220 0 1 {name=l52 lab=ns5}
C {devices/lab_pin.sym} 750 280 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 730 250 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=MP3a L=3 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l56 lab=nb}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l57 lab=vbn}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -300 0 0 {name=MP3b L=3 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 -330 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l60 lab=nb}
C {devices/lab_pin.sym} 1270 -270 0 1 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 1270 -300 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MP3c L=3 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l64 lab=nb}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l65 lab=vbn}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=MN3 L=1.5 W=89.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l67 lab=vbn}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=MP4a L=3 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l72 lab=nb}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l73 lab=vbl}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -300 0 0 {name=MP4b L=3 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 -330 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1830 -300 0 0 {name=l76 lab=nb}
C {devices/lab_pin.sym} 1870 -270 0 1 {name=l77 lab=vbl}
C {devices/lab_pin.sym} 1870 -300 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=MN4 L=2.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l79 lab=vbl}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l80 lab=vbl}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 -300 0 0 {name=MP5a L=3 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2270 -330 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2230 -300 0 0 {name=l84 lab=nb}
C {devices/lab_pin.sym} 2270 -270 0 1 {name=l85 lab=vcm}
C {devices/lab_pin.sym} 2270 -300 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -300 0 0 {name=MP5b L=3 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l88 lab=nb}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l89 lab=vcm}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2250 250 0 0 {name=RC1 W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 220 0 1 {name=l91 lab=vcm}
C {devices/lab_pin.sym} 2250 280 0 1 {name=l92 lab=nc1}
C {devices/lab_pin.sym} 2230 250 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2370 250 0 0 {name=RC2 W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2370 220 0 1 {name=l94 lab=nc1}
C {devices/lab_pin.sym} 2370 280 0 1 {name=l95 lab=nc2}
C {devices/lab_pin.sym} 2350 250 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2490 250 0 0 {name=RC3 W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2490 220 0 1 {name=l97 lab=nc2}
C {devices/lab_pin.sym} 2490 280 0 1 {name=l98 lab=nc3}
C {devices/lab_pin.sym} 2470 250 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2610 250 0 0 {name=RC4 W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2610 220 0 1 {name=l100 lab=nc3}
C {devices/lab_pin.sym} 2610 280 0 1 {name=l101 lab=nc4}
C {devices/lab_pin.sym} 2590 250 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2730 250 0 0 {name=RC5 W=1.41 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2730 220 0 1 {name=l103 lab=nc4}
C {devices/lab_pin.sym} 2730 280 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 2710 250 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -300 0 0 {name=MP6 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 -330 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=l116 lab=vbp}
C {devices/lab_pin.sym} 3420 -270 0 1 {name=l117 lab=vbp}
C {devices/lab_pin.sym} 3420 -300 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 0 0 0 {name=MN5 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l119 lab=vbp}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l120 lab=na}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3850 -300 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3870 -330 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 3830 -300 0 0 {name=l124 lab=pd}
C {devices/lab_pin.sym} 3870 -270 0 1 {name=l125 lab=su}
C {devices/lab_pin.sym} 3870 -300 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3850 0 0 0 {name=MS2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3870 -30 0 1 {name=l127 lab=su}
C {devices/lab_pin.sym} 3830 0 0 0 {name=l128 lab=na}
C {devices/lab_pin.sym} 3870 30 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 3870 0 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4450 0 0 0 {name=MS3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4470 -30 0 1 {name=l135 lab=nb}
C {devices/lab_pin.sym} 4430 0 0 0 {name=l136 lab=su}
C {devices/lab_pin.sym} 4470 30 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 4470 0 0 1 {name=l138 lab=vss}
T {MP1a/b, MP2a/b: 1:1 mirror, 2 units a side, each unit pfet_lvt
W=32 L=3 (2.8 uA a unit at tt). W/L 10.7 keeps every copy's Vdsat low
enough that the vbl copy MP4 stays saturated at 1.14 V, 70 C, low-R poly,
where the reference runs at 9.5 uA (least margin 52 mV over the 60
crossings, doc/crossings.md); L=3 for matching and line regulation.} -20 -250 0 0 0.2 0.2 {}
T {MN1 : MN2a-d = 1 : 4 (m = 4 as 4 instances),
nfet_lvt W=2 L=4: moderate-strong inversion so
Vov ~ 1/(mu_n Rs); 8 um2 each for Vt matching.
I = 5.6 uA at tt, 3.8 .. 9.5 uA over the crossings.} -20 50 0 0 0.2 0.2 {}
T {Rs = 6 units res_high_po W=1.41 L=16 in series (a width the kit's
generator draws): sets I*Rs = dVgs. Same unit as Rcm, so vcm tracks
Vov(MN1) and the loads' RL tracks Rs.} 130 300 0 0 0.2 0.2 {}
T {MP3a-c: 3 units -> 8.4 uA
into MN3 (the sinks at
Vds = 0.2 V then carry 22.6 uA, bench blk_bias)} 1080 -250 0 0 0.2 0.2 {}
T {MN3 nfet_lvt W=89.2 L=1.5: 1 : 2.78 copy
of the summer sinks W=248 L=1.5} 1080 50 0 0 0.2 0.2 {}
T {MP4a/b: 2 units,
5.6 uA into MN4} 1680 -250 0 0 0.2 0.2 {}
T {MN4 nfet_lvt W=1 L=2.5 diode: vbl = Vt + Vov_L,
0.80 V at tt, RL = 3.9 kOhm (bench blk_bias). Vov_L
~0.34 V (~2.9 x vcm) keeps vbl low enough for MP4 to
stay saturated; Vov_L ~ 1/(mu_n Rs) like vcm.
L = 2.5, not 2: more load current at the same vcm,
so more quad overdrive and a lower RL; the gain sits
at 2.2 .. 4.4 /V over the crossings and nonlinearity
<= 3.22 % (design notes, nonlinearity margin)} 1680 50 0 0 0.2 0.2 {}
T {MP5a/b: 2 units,
5.6 uA into Rcm} 2230 -250 0 0 0.2 0.2 {}
T {Rcm = 5 units (Rcm/Rs = 5/6): vcm = 0.116 V at tt; vcm = (5/6) I Rs ~ 1/(mu_n Rs) like Vov(MN4).
A low output common mode lowers the quad's current and overdrive, and so vs: the sf, 1.14 V, 0 C
stack keeps 68 mV of header at full scale (doc/crossings.md).} 2230 300 0 0 0.2 0.2 {}
T {MP6 pfet_lvt W=4 L=1 diode:
unit of the cmfb tails (W = 4n
for n x 5.6 uA)} 3380 -250 0 0 0.2 0.2 {}
T {MN5: copy of MN1
(5.6 uA into MP6)} 3380 50 0 0 0.2 0.2 {}
T {MS1 pfet_lvt W=0.42 L=20: weak pull-up
of su, 0.15 .. 0.56 uA (ss_cold .. ff_cold);
lvt so su follows vdd from a low ramp. Gate on pd:
off in power-down, else its current would flow into
MNU all the time (design review, N1)} 3830 -250 0 0 0.2 0.2 {}
T {MS2 nfet_lvt W=2 L=4: a copy of MN1,
sinks up to the reference current (>= 7 x
MS1's pull-up), so once running it holds
su at 3 .. 17 mV, >= 0.43 V under MS3's Vt
over the crossings (bench blk_bias)} 3830 50 0 0 0.2 0.2 {}
T {MS3 W=2 L=0.5: start-up
device, pulls nb low while
su is high (reference off);
running: < 10 pA} 4430 50 0 0 0.2 0.2 {}
T {bias: beta-multiplier reference with start-up. Ports vdd vss pd pdb vbn vbp vbl vcm.
Hazard: the reference has a dead state; MS3 (start-up) takes it out (design notes, zero state).} -300 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -300 0 0 {name=MIP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 -270 0 1 {name=l_MIP_pdb_5120_-270 lab=pdb}
C {devices/lab_pin.sym} 5080 -300 0 0 {name=l_MIP_pd_5080_-300 lab=pd}
C {devices/lab_pin.sym} 5120 -330 0 1 {name=l_MIP_vdd_5120_-330 lab=vdd}
C {devices/lab_pin.sym} 5120 -300 0 1 {name=l_MIP_vdd_5120_-300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 0 0 0 {name=MIN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l_MIN_pdb_5120_-30 lab=pdb}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l_MIN_pd_5080_0 lab=pd}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l_MIN_vss_5120_30 lab=vss}
C {devices/lab_pin.sym} 5120 0 0 1 {name=l_MIN_vss_5120_0 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -300 0 0 {name=MPB L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 -270 0 1 {name=l_MPB_nb_5720_-270 lab=nb}
C {devices/lab_pin.sym} 5680 -300 0 0 {name=l_MPB_pdb_5680_-300 lab=pdb}
C {devices/lab_pin.sym} 5720 -330 0 1 {name=l_MPB_vdd_5720_-330 lab=vdd}
C {devices/lab_pin.sym} 5720 -300 0 1 {name=l_MPB_vdd_5720_-300 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -300 0 0 {name=MPV L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -270 0 1 {name=l_MPV_vbp_6320_-270 lab=vbp}
C {devices/lab_pin.sym} 6280 -300 0 0 {name=l_MPV_pdb_6280_-300 lab=pdb}
C {devices/lab_pin.sym} 6320 -330 0 1 {name=l_MPV_vdd_6320_-330 lab=vdd}
C {devices/lab_pin.sym} 6320 -300 0 1 {name=l_MPV_vdd_6320_-300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5700 0 0 0 {name=MNA L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 -30 0 1 {name=l_MNA_na_5720_-30 lab=na}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l_MNA_pd_5680_0 lab=pd}
C {devices/lab_pin.sym} 5720 30 0 1 {name=l_MNA_vss_5720_30 lab=vss}
C {devices/lab_pin.sym} 5720 0 0 1 {name=l_MNA_vss_5720_0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6300 0 0 0 {name=MNU L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l_MNU_su_6320_-30 lab=su}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l_MNU_pd_6280_0 lab=pd}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l_MNU_vss_6320_30 lab=vss}
C {devices/lab_pin.sym} 6320 0 0 1 {name=l_MNU_vss_6320_0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6900 0 0 0 {name=MNB L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6920 -30 0 1 {name=l_MNB_vbn_6920_-30 lab=vbn}
C {devices/lab_pin.sym} 6880 0 0 0 {name=l_MNB_pd_6880_0 lab=pd}
C {devices/lab_pin.sym} 6920 30 0 1 {name=l_MNB_vss_6920_30 lab=vss}
C {devices/lab_pin.sym} 6920 0 0 1 {name=l_MNB_vss_6920_0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7500 0 0 0 {name=MNL L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7520 -30 0 1 {name=l_MNL_vbl_7520_-30 lab=vbl}
C {devices/lab_pin.sym} 7480 0 0 0 {name=l_MNL_pd_7480_0 lab=pd}
C {devices/lab_pin.sym} 7520 30 0 1 {name=l_MNL_vss_7520_30 lab=vss}
C {devices/lab_pin.sym} 7520 0 0 1 {name=l_MNL_vss_7520_0 lab=vss}
T {Power-down (pd high; the architecture plan, Beyond the first release, power-down). MIP/MIN: the inverter
that makes pdb for this block and the cmfb. In pd: MPB pulls nb to vdd and MNA holds na at vss (the reference's
zero state: every mirror off); MNU holds su at vss, so the start-up MS3 stays off and does not fight MPB, and MS1
(gate on pd) is off; MNB and MNL take vbn and vbl to vss (the summer's sinks and the core's loads off); MPV takes
vbp to vdd (the cmfb's tails off); vcm falls to vss through Rcm once its mirror is off. pd falling releases them
all at once and MS1 lifts su: the start-up fires and the reference settles in under 1 us (bench wake).
Every switch is a standard-threshold device W=1 L=0.5, the least that switches its node within a few ns:
awake (off), each leaks 4 fA (PMOS) .. 2.3 pA (NMOS) at ff, 1.32 V, 70 C, low R (bench pd with pd low,
scratch run), far under the microamp currents of the nodes they touch; its drain adds ~1 fF there (estimate
from its size). The inverter draws only its leakage, ~4 pA at ff, 1.32 V, 70 C.} 5000 200 0 0 0.2 0.2 {}
