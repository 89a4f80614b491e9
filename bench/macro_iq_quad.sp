* macro_iq_quad: the extracted I/Q macro, 10 MHz carriers in exact quadrature; offset-free quadrature figure of each channel
* Hazard: reset takes back every alter, so each run sets both carriers' phases again.
.include bench/drive.inc
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0 sin(0 0.1 10meg 0 0 0)
vv2 a2 c dc 0 sin(0 0.1 10meg 0 0 0)
vv3 a3 c dc 0 sin(0 0.1 10meg 0 0 90)
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xd3 c a3 in3p in3n bal1k
xdut vdd 0 in1p in1n in2p in2n in3p in3n outip outin outqp outqn 0 sqdemod_iq
coip outip 0 1p
coin outin 0 1p
coqp outqp 0 1p
coqn outqn 0 1p
.save v(outip) v(outin) v(outqp) v(outqn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 6u 0 0.5n
let vouti = v(outip) - v(outin)
let voutq = v(outqp) - v(outqn)
wrdata iq_quad_a.txt vouti voutq
reset
alter @vv2[sin] = [ 0 0.1 10meg 0 0 0 ]
alter @vv3[sin] = [ 0 0.1 10meg 0 0 -90 ]
tran 0.5n 6u 0 0.5n
let vouti = v(outip) - v(outin)
let voutq = v(outqp) - v(outqn)
wrdata iq_quad_b.txt vouti voutq
reset
alter @vv3[sin] = [ 0 0.1 10meg 0 0 0 ]
alter @vv2[sin] = [ 0 0.1 10meg 0 0 90 ]
tran 0.5n 6u 0 0.5n
let vouti = v(outip) - v(outin)
let voutq = v(outqp) - v(outqn)
wrdata iq_quad_c.txt vouti voutq
reset
alter @vv3[sin] = [ 0 0.1 10meg 0 0 0 ]
alter @vv2[sin] = [ 0 0.1 10meg 0 0 -90 ]
tran 0.5n 6u 0 0.5n
let vouti = v(outip) - v(outin)
let voutq = v(outqp) - v(outqn)
wrdata iq_quad_d.txt vouti voutq
.endc
.end
