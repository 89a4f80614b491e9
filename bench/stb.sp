* stb: whole circuit, loop gain of the output common-mode feedback by voltage injection
* Hazard: the top level of spice/sqdemod.spice is built here again with the loop broken; a change
* there must be made here too.
.include bench/drive.inc
.include spice/summer_wells.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xsum  vdd 0 in1p in1n in2p in2n vbn g1 g2 g3 g4 pdb summer
xwells vdd 0 g1 g2 g3 g4 summer_wells
xcore vs g1 g2 g3 g4 vbl outp outn 0 core
xcmfb vdd 0 0 pdb outp_s outn_s vcm vbp vs cmfb
xbias vdd 0 0 pdb vbn vbp vbl vcm bias
vjp outp_s outp dc 0 ac 1
vjn outn_s outn dc 0 ac 1
cw_g1  g1  0 13.5f
cw_g2  g2  0 14.1f
cw_g3  g3  0 13.5f
cw_g4  g4  0 14.0f
cw_op  outp 0 24.0f
cw_on  outn 0 24.4f
cw_vs  vs  0 17.6f
cw_vbn vbn 0 33.6f
cw_vbl vbl 0 11.8f
cw_vcm vcm 0 19.2f
cw_vbp vbp 0 17.4f
cw_pdb pdb 0 16.0f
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
