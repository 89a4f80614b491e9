* sqdemod: square-law four-quadrant multiplier, synchronous demodulator (SKY130, 1.2 V).
* Hand-written top level. The four leaf blocks are xschem schematics (xschem/*.sch), netlisted
* into build/xschem/ by `make netlist`, and drawn (layout/*.tcl); the sign-off tool supplies their
* extracted netlists (or the schematics, with --schematic) and the kit's models.
*
* Ports: vdd vss in1p in1n (V1, sensor) in2p in2n (V2, carrier) outp outn pd.
* pd: power-down, active high at CMOS levels of vdd (draws no static current); low: every row as
* without it; high: the reference off and held in its zero state, the header off, outp and outn
* pulled to vss (the architecture plan, Beyond the first release, power-down).
* Vout = V(outp) - V(outn) = G * V1 * V2 with G = 4*RL*K*g^2 (design centre 3.5 /V).
* Inputs at a common mode of 0.78 V (interface requirement), outputs at vcm (0.116 V at tt, from the bias block).
.include spice/summer_wells.spice
.subckt sqdemod vdd vss in1p in1n in2p in2n outp outn pd
xsum  vdd vss in1p in1n in2p in2n vbn g1 g2 g3 g4 pdb summer
xcore vs g1 g2 g3 g4 vbl outp outn vss core
xcmfb vdd vss pd pdb outp outn vcm vbp vs cmfb
xbias vdd vss pd pdb vbn vbp vbl vcm bias
* the part of the summer's well junctions (p-wells to deep n-well on g1..g4) that the extraction of the
* drawn summer misses; its schematic cannot carry capacitors (they fail LVS): spice/summer_wells.spice
xwells vdd vss g1 g2 g3 g4 summer_wells
* Estimated loads of the routing between blocks (not drawn): ~0.08 fF/um for metal 1-2 over field
* with fringe, lengths from the planned floorplan (summer left of the core, cmfb and bias below it).
* The wiring inside the drawn core (gate tracks, output straps, vs and vbl inside its rings) is in
* its extracted netlist and is not counted here: these are the runs outside the core's boundary.
* g1..g4: summer outputs to the core's left edge, ~60 um each
cw_g1  g1  vss 5f
cw_g2  g2  vss 5f
cw_g3  g3  vss 5f
cw_g4  g4  vss 5f
* outp, outn: core straps to the cmfb's sense gates and the output pins, ~75 um each
cw_op  outp vss 6f
cw_on  outn vss 6f
* vs: header (in cmfb) to the core's n-tap ring, ~75 um of wide metal
cw_vs  vs  vss 6f
* bias outputs: vbn to the four sinks, vbl to the core's load row, vcm and vbp to the cmfb
cw_vbn vbn vss 15f
cw_vbl vbl vss 6f
cw_vcm vcm vss 8f
cw_vbp vbp vss 8f
* pd from its pin to the bias block and the cmfb, pdb from the bias block's inverter to the cmfb
cw_pd  pd  vss 8f
cw_pdb pdb vss 6f
.ends sqdemod
