* blk_summer: block bench of summer, loaded by its next stage (the real core's quad gates)
* Models, the corner and the cells come from signoff sim:
* signoff sim bench/crossings.toml blk_summer --corner CORNER --schematic (`make blocks`: tt).
* vbn and vbl from the real bias block; the core's vs from an ideal source 0.296 V under vdd (the
* header's drop at tt, bench op) and its outputs held at 0.116 V (vcm at tt) by ideal sources (no cmfb here).
* Prints (echo "name = value"): f0_v (mean gate level at zero input), g1_v (summer gain of one input
* to a gate: d v(g1) / d V1, ideally 0.5 times the follower's gain, design review R1), g2_v
* (the same for V2), gsum (g1_v + g2_v at g1, i.e. the follower's gain), fg_mhz (the gate pole: -3 dB
* of v(g1) against V1 from its 100 kHz level).
.include bench/drive.inc
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0 ac 1
vv2 a2 c dc 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xbias vdd 0 vbn vbp vbl vcm bias
xsum vdd 0 in1p in1n in2p in2n vbn g1 g2 g3 g4 summer
vvs vs 0 {vdd-0.296}
xcore vs g1 g2 g3 g4 vbl outp outn 0 core
vop outp 0 0.116
von outn 0 0.116
.control
set num_threads=1
op
let f0 = (v(g1) + v(g2) + v(g3) + v(g4))/4
echo "f0_v = $&f0"
dc vv1 -0.01 0.01 0.02
let g1v = (v(g1)[1] - v(g1)[0])/0.02
echo "g1_v = $&g1v"
set g1s = "$&g1v"
dc vv2 -0.01 0.01 0.02
let g2v = (v(g1)[1] - v(g1)[0])/0.02
echo "g2_v = $&g2v"
let gs = g2v + $g1s
echo "gsum = $&gs"
ac dec 40 100k 1g
let mg = abs(v(g1))
let m0 = mg[0]
let m3 = m0/sqrt(2)
meas ac fg when mg=m3 fall=1
let fgm = fg/1e6
echo "fg_mhz = $&fgm"
.endc
.end
