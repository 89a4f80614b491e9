* cmfb_stb: the output common-mode loop through the drawn cmfb (row cmfb_alone_phase_margin)
* Hazard: only the cmfb is extracted; the summer, core and bias are schematics with this deck's
* own wire estimates.
.include bench/drive.inc
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xsum  vdd 0 in1p in1n in2p in2n vbn g1 g2 g3 g4 pdb summer
xcore vs g1 g2 g3 g4 vbl outp outn 0 core
xcmfb vdd 0 0 pdb outp_s outn_s vcm vbp vs cmfb
xbias vdd 0 0 pdb vbn vbp vbl vcm bias
vjp outp_s outp dc 0 ac 1
vjn outn_s outn dc 0 ac 1
* estimated loads of the routing between blocks (the top level's)
cw_g1  g1  0 5f
cw_g2  g2  0 5f
cw_g3  g3  0 5f
cw_g4  g4  0 5f
cw_op  outp 0 6f
cw_on  outn 0 6f
cw_vs  vs  0 6f
cw_vbn vbn 0 15f
cw_vbl vbl 0 6f
cw_vcm vcm 0 8f
cw_vbp vbp 0 8f
co1 outp 0 1p
co2 outn 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
let lg = -(v(outp) + v(outn))/(v(outp_s) + v(outn_s))
wrdata stb.txt lg
.endc
.end
