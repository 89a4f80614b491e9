* sqdemod: square-law four-quadrant multiplier, synchronous demodulator (SKY130, 1.2 V).
* Hand-written top level. The four leaf blocks are xschem schematics (xschem/*.sch), netlisted
* into build/xschem/ by `make netlist`; the sign-off tool supplies them and the kit's models.
*
* Ports: vdd vss in1p in1n (V1, sensor) in2p in2n (V2, carrier) outp outn.
* Vout = V(outp) - V(outn) = G * V1 * V2 with G = 4*RL*K*g^2 (design centre 3.5 /V).
* Inputs at a common mode of 0.78 V (interface requirement), outputs at vcm ~0.18 V.
.subckt sqdemod vdd vss in1p in1n in2p in2n outp outn
xsum  vdd vss in1p in1n in2p in2n vbn g1 g2 g3 g4 summer
xcore vs g1 g2 g3 g4 vbl outp outn vss core
xcmfb vdd vss outp outn vcm vbp vs cmfb
xbias vdd vss vbn vbp vbl vcm bias
* Estimated wire loads on the inter-block nets (not drawn yet): ~0.08 fF/um for metal 1-2 over
* field with fringe, lengths from the planned floorplan (summer left of the core, cmfb and bias
* below it). Replaced by extraction where a block is drawn.
cw_g1  g1  vss 8f
cw_g2  g2  vss 8f
cw_g3  g3  vss 8f
cw_g4  g4  vss 8f
cw_op  outp vss 12f
cw_on  outn vss 12f
cw_vs  vs  vss 10f
cw_vbn vbn vss 15f
cw_vbl vbl vss 8f
cw_vcm vcm vss 8f
cw_vbp vbp vss 8f
.ends sqdemod
