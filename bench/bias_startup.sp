* bias_startup: start-up of the bias block alone (its extracted layout under signoff/bias.toml)
* Hazard: the reference current is read on a replica of Rcm fed from vcm (no device probe in the
* extracted block): it reads the final current 3.8 .. 5.2 % high.
vsup vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 0 pdb vbn vbp vbl vcm bias

* vbn load: 4 follower sinks nfet_01v8_lvt W=248 L=1.5 in 10 fingers, drains at 0.2 V
vsk sk 0 0.2
xk1 sk vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=248 nf=10 ad=35.96 as=43.15 pd=250.9 ps=301.08
xk2 sk vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=248 nf=10 ad=35.96 as=43.15 pd=250.9 ps=301.08
xk3 sk vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=248 nf=10 ad=35.96 as=43.15 pd=250.9 ps=301.08
xk4 sk vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=248 nf=10 ad=35.96 as=43.15 pd=250.9 ps=301.08

* vbp load: the two cmfb tails pfet_01v8_lvt W=8 L=1 into a 0.7 V node, sources on the ramp
vtl tl 0 0.7
xt1 tl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2 tl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vbl load: the core's triode loads, two fingers nfet_01v8_lvt W=8 L=4 a side, drains held at vcm
eld ld 0 vcm 0 1
xl1a ld vbl 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl1b ld vbl 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2a ld vbl 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2b ld vbl 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcm load: the cmfb's two sense-pair gates, ~20 fF
ccm vcm 0 20f

* reference current: v(vcm) copied onto a replica of Rcm, its current sensed by visense
erc rc 0 vcm 0 1
visense rc rc0 0
xrr1 rc0 rr1 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr2 rr1 rr2 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr3 rr2 rr3 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr4 rr3 rr4 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr5 rr4 0 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1

.save v(vcm) i(visense)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 100u 0 20n
let iref = i(visense)
wrdata bias_startup.txt iref
.endc
.end
