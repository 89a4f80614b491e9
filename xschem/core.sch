v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: square-law quad and triode loads of sqdemod.} -600 -520 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -600 -280 0 0 {name=p2 lab=g1}
C {devices/iopin.sym} -600 -260 0 0 {name=p3 lab=g2}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=g3}
C {devices/iopin.sym} -600 -220 0 0 {name=p5 lab=g4}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=vbl}
C {devices/iopin.sym} -600 -180 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -600 -160 0 0 {name=p8 lab=outn}
C {devices/iopin.sym} -600 -140 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 L=2.5 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vs}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=g1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M2 L=2.5 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 lab=vs}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=g2}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 lab=outp}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=vs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M3 L=2.5 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 lab=vs}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=g3}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l11 lab=outn}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=vs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M4 L=2.5 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l13 lab=vs}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 lab=g4}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l16 lab=vs}
T {M1..M4: W/L = 50/2.5 (W*L = 125 um^2 >= 80 for feedthrough: sigma(Vt) = 10.9 mV*um/sqrt(WL) = 1.0 mV),
drawn as 4 fingers of 12.5 um in a common centroid (layout/core.tcl). K = d2I/dVsg2 = 1.02 mA/V^2 at
18 uA a device (bench blk_core, tt); overdrive at rest ~0.18 V, 83 .. 269 mV over the four devices at full
scale (bench op, tt), so the worst device stays out of weak inversion. L = 2.5 >= 0.35 for matching.} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=ML1a L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 180 100 0 0 {name=l18 lab=vbl}
C {devices/lab_pin.sym} 220 130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=ML1b L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l101 lab=outp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l102 lab=vbl}
C {devices/lab_pin.sym} 220 430 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=ML2a L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 380 100 0 0 {name=l22 lab=vbl}
C {devices/lab_pin.sym} 420 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=ML2b L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l105 lab=outn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l106 lab=vbl}
C {devices/lab_pin.sym} 420 430 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l108 lab=vss}
T {ML1a/b, ML2a/b: each load two instances of W/L = 8/4, as drawn (two fingers ABBA with dummies; the kit
models one finger in another width bin than one device of twice its width, so the schematic carries the drawn form).
In triode at Vds = vcm (0.116 V at tt), Vgs = vbl (0.80 V): RL 3.9 kOhm (bench blk_bias).
Vov_L ~0.34 V, ~2.9 x vcm, both ~ 1/(mu_n Rs), so RL tracks Rs. 8/4, not 4.5/2: 3.6 x the area for a
1/f noise at 100 kHz about half as large at the same RL (input noise 203 -> 186 nV/rtHz at tt, design notes,
noise attempt: loads); output pole 32 MHz at tt with 1 pF and the cmfb (bench blk_core).} 200 160 0 0 0.2 0.2 {}
