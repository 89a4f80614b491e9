* iq_dc4: I/Q top level, four-point DC gain of each channel and the I/Q gain ratio (V1, V2 at +-100 mV, V3 = -V2)
* Hazard: V3 is V2 with its halves swapped (xd3); meas/iqmeas.py dc4 takes each gain against its own carrier.
.include bench/drive.inc
.include spice/sqdemod_iq.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xd3 c a2 in3n in3p bal1k
xdut vdd 0 in1p in1n in2p in2n in3p in3n outip outin outqp outqn 0 sqdemod_iq
coip outip 0 1p
coin outin 0 1p
coqp outqp 0 1p
coqn outqn 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offi = 1000*(v(outip) - v(outin))
let offq = 1000*(v(outqp) - v(outqn))
echo "offset_i_mv = $&offi"
echo "offset_q_mv = $&offq"
dc vv1 -0.1 0.1 0.2 vv2 -0.1 0.1 0.2
let v1 = v(a1) - v(c)
let v2 = v(a2) - v(c)
let v3 = -v2
let vouti = v(outip) - v(outin)
let voutq = v(outqp) - v(outqn)
wrdata iq_dc4.txt v1 v2 v3 vouti voutq
.endc
.end
