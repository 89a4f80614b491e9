* pd: the whole circuit in power-down (pd at vdd), inputs at their common mode, V1 = V2 = 0.
* Operating point only (the mode is static): prints idd_ua, the current from the supply (every
* device's leakage; the pd pin's source is separate and draws only gate leakage), the two outputs
* vop_mv, von_mv and out_mv = the larger of abs(v(outp)), abs(v(outn)) (rows pd_idd, pd_out), and
* where the leakage flows: the supply current of the summer's followers (isum_ua), of the header
* (ihdr_ua) and of the bias block's supply side (the rest, irest_ua), and the nodes that the
* switches hold: vbn, vbl, vcm, vbp, hg, vs, the gates g1..g4 and the pd pin's current ipd_na.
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
let isum = 1e6*(@m.xdut.xsum.xmf1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmf2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmf3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsum.xmf4.msky130_fd_pr__nfet_01v8_lvt[id])
let ihdr = 1e6*abs(@m.xdut.xcmfb.xmh.msky130_fd_pr__pfet_01v8_lvt[id])
let irest = idd - isum - ihdr
echo "idd_ua = $&idd"
echo "ipd_na = $&ipd"
echo "vop_mv = $&vop"
echo "von_mv = $&von"
echo "out_mv = $&out"
echo "isum_ua = $&isum"
echo "ihdr_ua = $&ihdr"
echo "irest_ua = $&irest"
print v(xdut.vbn) v(xdut.vbl) v(xdut.vcm) v(xdut.vbp) v(xdut.xcmfb.hg) v(xdut.vs) v(xdut.g1) v(xdut.g2)
.endc
.end
