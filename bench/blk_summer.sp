* blk_summer: block bench of summer, loaded by its next stage (the real core's quad gates)
* Hazard: the core's vs comes from a bench servo (gain 300, no pole), not the cmfb: op and AC only.
.include bench/drive.inc
.include spice/summer_wells.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c dc 0 ac 1
vv2 a2 c dc 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xbias vdd 0 0 pdb vbn vbp vbl vcm bias
xsum vdd 0 in1p in1n in2p in2n vbn g1 g2 g3 g4 vdd summer
* the summer's well junctions, as the top level adds them (spice/summer_wells.spice)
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
op
let f0 = (v(g1) + v(g2) + v(g3) + v(g4))/4
let f01 = v(g1)
let f02 = v(g2)
let f03 = v(g3)
let f04 = v(g4)
let vsr = v(vs)
let vcmr = v(vcm)
echo "f01_v = $&f01"
echo "f02_v = $&f02"
echo "f03_v = $&f03"
echo "f04_v = $&f04"
echo "f0_v = $&f0"
echo "vs_v = $&vsr"
echo "vcm_v = $&vcmr"
dc vv1 -0.01 0.01 0.02
let g1v = (v(g1)[1] - v(g1)[0])/0.02
let ain = (v(in1p)[1] - v(in1p)[0])/0.02
let rin = ain / (1 - ain)
let gfv = 2 * g1v / ain
echo "g1_v = $&g1v"
echo "ain = $&ain"
echo "rin_kohm = $&rin"
echo "gf = $&gfv"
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
set wr_singlescale
set wr_vecnames
wrdata blk_summer_ac.txt v(g1)
.endc
.end
