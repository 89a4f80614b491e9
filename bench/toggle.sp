* toggle: pd toggled five times with the 10 MHz carrier running (V1 and V2 at 100 mV in phase).
.include bench/drive.inc
.include spice/sqdemod.spice
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 6u 0 6.01u {vdd} 8u {vdd} 8.01u 0 13u 0 13.01u {vdd}
+ 15u {vdd} 15.01u 0 20u 0 20.01u {vdd} 22u {vdd} 22.01u 0 27u 0 27.01u {vdd} 29u {vdd} 29.01u 0)
vc c 0 0.78
vv1 a1 c dc 0 sin(0 0.1 10meg 0 0 0)
vv2 a2 c dc 0 sin(0 0.1 10meg 0 0 0)
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xdut vdd 0 in1p in1n in2p in2n outp outn pd sqdemod
co1 outp 0 1p
co2 outn 0 1p
* The reference current without a device probe (an extracted bias block renumbers its devices):
* the vcm mirror MP5a/b copies MP1a/b, the two units that feed MN1, into Rcm (5 res_high_po units
* W=1.41 L=16), so vcm = I(MP5a/b) Rcm; Rcm's value at this corner comes from a replica of its five
* units that the bench feeds 1 uA: iref = v(vcm) / (v(rr) / 1 uA). It reads the final current ~4 %
* above MN1's drain current (MP5 works at a larger Vds than MP1: design notes, bias layout, reading
* the reference current).
irr 0 rr 1u
xrr1 rr rr1 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr2 rr1 rr2 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr3 rr2 rr3 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr4 rr3 rr4 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
xrr5 rr4 0 0 sky130_fd_pr__res_high_po W=1.41 L=16 mult=1 m=1
.save v(pd) v(xdut.vcm) v(rr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 34u 0 5n
let iref = v(xdut.vcm) / (v(rr) / 1e-6)
let vpd = v(pd)
wrdata toggle.txt iref vpd
.endc
.end
