* iq_startup: I/Q top level, supply ramp 0 -> {vdd} in 10 us, record to 100 us; reference start-up
* reference current read at vcm against a replica of Rcm fed 1 uA, as bench startup; meas/sqmeas.py startup
.include bench/drive.inc
.include spice/sqdemod_iq.spice
vdd vdd 0 pwl(0 0 10u {vdd})
vc c 0 pwl(0 0 10u 0.78)
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xd3 c a2 in3p in3n bal1k
xdut vdd 0 in1p in1n in2p in2n in3p in3n outip outin outqp outqn 0 sqdemod_iq
coip outip 0 1p
coin outin 0 1p
coqp outqp 0 1p
coqn outqn 0 1p
* Rcm replica
irr 0 rr 1u
xrr1 rr rr1 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr2 rr1 rr2 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr3 rr2 rr3 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr4 rr3 rr4 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr5 rr4 0 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
.save v(xdut.vcm) v(rr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 100u 0 20n
let iref = v(xdut.vcm) / (v(rr) / 1e-6)
wrdata iq_startup.txt iref
.endc
.end
