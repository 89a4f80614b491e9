* pd: the whole circuit in power-down (pd at vdd), inputs at their common mode, V1 = V2 = 0.
.include bench/drive.inc
.include spice/sqdemod.spice
vdd vdd 0 {vdd}
vpd pd 0 {vdd}
vc c 0 0.78
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xdut vdd 0 in1p in1n in2p in2n outp outn pd sqdemod
co1 outp 0 1p
co2 outn 0 1p
.control
set num_threads=1
op
let idd = -1e6*i(vdd)
let ipd = -1e9*i(vpd)
let vop = 1000*v(outp)
let von = 1000*v(outn)
let out = max(abs(vop), abs(von))
echo "idd_ua = $&idd"
echo "ipd_na = $&ipd"
echo "vop_mv = $&vop"
echo "von_mv = $&von"
echo "out_mv = $&out"
print v(xdut.vbn) v(xdut.vbl) v(xdut.vcm) v(xdut.vbp) v(xdut.vs) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4)
.endc
.end
