* summer_ac: the drawn summer alone (extracted, C only), V1 swept, V2 held at +100 mV DC: -3 dB bandwidth
* Hazard: run with --schematic the summer lacks its extracted capacitance (25 fF a gate).
.include bench/drive.inc
.include build/xschem/core.spice
.include build/xschem/bias.spice
.include spice/summer_wells.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0 ac 1
vv2 a2 c dc 0.1
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xbias vdd 0 0 pdb vbn vbp vbl vcm bias
xdut vdd 0 in1p in1n in2p in2n vbn g1 g2 g3 g4 pdb summer
xwells vdd 0 g1 g2 g3 g4 summer_wells
* bench servo on vs: vs = vsb + 300 * (vcm - (v(outp) + v(outn))/2)
vvsb vsb 0 {vdd-0.3}
bocm ocm 0 v = (v(outp) + v(outn)) / 2
evs vs vsb vcm ocm 300
xcore vs g1 g2 g3 g4 vbl outp outn 0 core
co1 outp 0 1p
co2 outn 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let f01 = v(g1)
let f02 = v(g2)
let vsr = v(vs)
echo "f01_v = $&f01"
echo "f02_v = $&f02"
echo "vs_v = $&vsr"
ac dec 40 10k 1g
let vout = v(g1) - v(g2)
wrdata summer_ac.txt vout
.endc
.end
