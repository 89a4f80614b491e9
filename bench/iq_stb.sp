* iq_stb: I/Q top level, loop gain of each channel's output common-mode feedback by voltage injection
* Hazard: the top level of spice/sqdemod_iq.spice is built here again, with each DDA's sense inputs
* behind a 0 V source; a change there must be made here too. One loop is injected at a time, the other closed.
* lg = -v(core side)/v(sense side), common mode; meas/iqmeas.py stb
.include bench/drive.inc
.include spice/summer_wells.spice
vdd vdd 0 {vdd}
vc c 0 0.78
vv1 a1 c 0
vv2 a2 c 0
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
xd3 c a2 in3p in3n bal1k
xsum_i  vdd 0 in1p in1n in2p in2n vbn g1i g2i g3i g4i pdb summer
xcore_i vs_i g1i g2i g3i g4i vbl outip outin 0 core
xcmfb_i vdd 0 0 pdb sip sin vcm vbp vs_i cmfb
xwells_i vdd 0 g1i g2i g3i g4i summer_wells
xsum_q  vdd 0 in1p in1n in3p in3n vbn g1q g2q g3q g4q pdb summer
xcore_q vs_q g1q g2q g3q g4q vbl outqp outqn 0 core
xcmfb_q vdd 0 0 pdb sqp sqn vcm vbp vs_q cmfb
xwells_q vdd 0 g1q g2q g3q g4q summer_wells
xbias vdd 0 0 pdb vbn vbp vbl vcm bias
xrd2pa in2p in2p 0 sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd2pb in2p in2p 0 sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd2na in2n in2n 0 sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd2nb in2n in2n 0 sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd3pa in3p in3p 0 sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd3pb in3p in3p 0 sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd3na in3n in3n 0 sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd3nb in3n in3n 0 sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
* injection
vjpi sip outip dc 0 ac 1
vjni sin outin dc 0 ac 1
vjpq sqp outqp dc 0 ac 0
vjnq sqn outqn dc 0 ac 0
* wire loads as spice/sqdemod_iq.spice
cw_g1i g1i 0 5.1f
cw_g2i g2i 0 5.8f
cw_g3i g3i 0 5.1f
cw_g4i g4i 0 5.6f
cw_g1q g1q 0 5.1f
cw_g2q g2q 0 5.8f
cw_g3q g3q 0 5.1f
cw_g4q g4q 0 5.6f
cw_oip outip 0 28.7f
cw_oin outin 0 28.9f
cw_oqp outqp 0 28.7f
cw_oqn outqn 0 28.9f
cw_vsi vs_i 0 17.6f
cw_vsq vs_q 0 17.6f
cw_vbn vbn 0 29.7f
cw_vbl vbl 0 69.5f
cw_vcm vcm 0 91.2f
cw_vbp vbp 0 96.3f
cw_pdb pdb 0 61.7f
cw_in1p in1p 0 29.6f
cw_in1n in1n 0 27.3f
cw_in2p in2p 0 27.4f
cw_in2n in2n 0 24.2f
cw_in3p in3p 0 27.4f
cw_in3n in3n 0 24.1f
* loads
coip outip 0 1p
coin outin 0 1p
coqp outqp 0 1p
coqn outqn 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
let lg = -(v(outip) + v(outin))/(v(sip) + v(sin))
wrdata iq_stb_i.txt lg
alter @vjpi[acmag] = 0
alter @vjni[acmag] = 0
alter @vjpq[acmag] = 1
alter @vjnq[acmag] = 1
ac dec 40 1k 1g
let lg = -(v(outqp) + v(outqn))/(v(sqp) + v(sqn))
wrdata iq_stb_q.txt lg
.endc
.end
