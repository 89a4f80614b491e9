* iq_pd: I/Q top level in power-down (pd at vdd), inputs at their common mode; supply current and the four outputs
* operating point; idd_ua from the supply (the pd pin's source apart), out_mv the largest output from vss
.include bench/drive.inc
.include spice/sqdemod_iq.spice
vdd vdd 0 {vdd}
vpd pd 0 {vdd}
vc c 0 0.78
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xd3 c a2 in3p in3n bal1k
xdut vdd 0 in1p in1n in2p in2n in3p in3n outip outin outqp outqn pd sqdemod_iq
coip outip 0 1p
coin outin 0 1p
coqp outqp 0 1p
coqn outqn 0 1p
.control
set num_threads=1
op
let idd = -1e6*i(vdd)
let ipd = -1e9*i(vpd)
let out = 1000*max(max(abs(v(outip)), abs(v(outin))), max(abs(v(outqp)), abs(v(outqn))))
echo "idd_ua = $&idd"
echo "ipd_na = $&ipd"
echo "out_mv = $&out"
print v(xdut.vbn) v(xdut.vbl) v(xdut.vcm) v(xdut.vbp) v(xdut.vs_i) v(xdut.vs_q)
.endc
.end
