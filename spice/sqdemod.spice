* sqdemod: square-law four-quadrant multiplier, synchronous demodulator (SKY130, 1.2 V).
* Ports: vdd vss in1p in1n (V1, sensor) in2p in2n (V2, carrier) outp outn pd.
.include spice/summer_wells.spice
.subckt sqdemod vdd vss in1p in1n in2p in2n outp outn pd
xsum  vdd vss in1p in1n in2p in2n vbn g1 g2 g3 g4 pdb summer
xcore vs g1 g2 g3 g4 vbl outp outn vss core
xcmfb vdd vss pd pdb outp outn vcm vbp vs cmfb
xbias vdd vss pd pdb vbn vbp vbl vcm bias
* the part of the summer's well junctions (p-wells to deep n-well on g1..g4) that the extraction of the
* drawn summer misses; its schematic cannot carry capacitors (they fail LVS): spice/summer_wells.spice
xwells vdd vss g1 g2 g3 g4 summer_wells
* Loads of the routing between blocks: the drawn macro's wiring (layout/sqdemod.tcl), as its
* extraction gives it (`make wireload`, meas/wireload.py: the macro's capacitance on each net less
* the four blocks' own, each extracted alone; C only, to ground and to the other nets lumped). The
* wiring inside each block is in that block's extracted netlist. These were estimates from the
* floorplan before the macro was drawn (5 .. 15 fF a net); the drawn runs are 2 to 3 times longer
* (the bias trunks down the channel, g and outputs between vss shields).
* g1..g4: summer to the core's left edge, 92.5 um each (met2 and met3, between vss shields)
cw_g1  g1  vss 13.5f
cw_g2  g2  vss 14.1f
cw_g3  g3  vss 13.5f
cw_g4  g4  vss 14.0f
* outp, outn: core straps to the cmfb's sense inputs and the output pins, 130.9 um each
cw_op  outp vss 24.0f
cw_on  outn vss 24.4f
* vs: header (in the cmfb) to the core's n-tap ring, one 15 um wide met3 plate
cw_vs  vs  vss 17.6f
* bias outputs: vbn round the summer to its sinks, vbl to the core's load row, vcm and vbp to the cmfb
cw_vbn vbn vss 33.6f
cw_vbl vbl vss 11.8f
cw_vcm vcm vss 19.2f
cw_vbp vbp vss 17.4f
* pd from its pin to the bias block and the cmfb, pdb from the bias block's inverter to the cmfb and the summer
cw_pd  pd  vss 19.3f
cw_pdb pdb vss 16.0f
.ends sqdemod
