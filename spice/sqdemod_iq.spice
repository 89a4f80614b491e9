* sqdemod_iq: I/Q synchronous demodulator, two sqdemod channels sharing the reference and the sensor input (SKY130, 1.2 V).
* Hazard: the four carrier pins carry dummy resistors (xrd*) with both ends on the pin; they have no
* DC path and exist only to give each carrier pin the sensor pin's lag (quadrature row).
* Ports: vdd vss in1p in1n (V1, sensor) in2p in2n (V2, in-phase carrier) in3p in3n (V3, quadrature
* carrier) outip outin (I = G V1 V2) outqp outqn (Q = G V1 V3) pd (power-down, active high).
.include spice/summer_wells.spice
.subckt sqdemod_iq vdd vss in1p in1n in2p in2n in3p in3n outip outin outqp outqn pd
* in-phase channel
xsum_i  vdd vss in1p in1n in2p in2n vbn g1i g2i g3i g4i pdb summer
xcore_i vs_i g1i g2i g3i g4i vbl outip outin vss core
xcmfb_i vdd vss pd pdb outip outin vcm vbp vs_i cmfb
xwells_i vdd vss g1i g2i g3i g4i summer_wells
* quadrature channel: V3 on the summer's in2p/in2n ports
xsum_q  vdd vss in1p in1n in3p in3n vbn g1q g2q g3q g4q pdb summer
xcore_q vs_q g1q g2q g3q g4q vbl outqp outqn vss core
xcmfb_q vdd vss pd pdb outqp outqn vcm vbp vs_q cmfb
xwells_q vdd vss g1q g2q g3q g4q summer_wells
* one reference for both channels
xbias vdd vss pd pdb vbn vbp vbl vcm bias
* carrier pin balancing: two twins of a summing resistor a pin, both ends on the pin, body on vss
xrd2pa in2p in2p vss sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd2pb in2p in2p vss sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd2na in2n in2n vss sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd2nb in2n in2n vss sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd3pa in3p in3p vss sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd3pb in3p in3p vss sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd3na in3n in3n vss sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
xrd3nb in3n in3n vss sky130_fd_pr__res_high_po W=2.85 L=171 mult=1 m=1
* Loads of the routing between blocks: the drawn I/Q macro's wiring (layout/sqdemod_iq.tcl), as its
* extraction gives it (`make wireload`, meas/wireload.py --top sqdemod_iq: the macro's capacitance on
* each net less the four blocks' own, each extracted alone; C only, to ground and to the other nets
* lumped). Were floor-plan estimates before the I/Q macro was drawn.
* g: summer to the core beside it, 32.8 um each (met2, met3), between vss shields
cw_g1i  g1i  vss 5.1f
cw_g2i  g2i  vss 5.8f
cw_g3i  g3i  vss 5.1f
cw_g4i  g4i  vss 5.6f
cw_g1q  g1q  vss 5.1f
cw_g2q  g2q  vss 5.8f
cw_g3q  g3q  vss 5.1f
cw_g4q  g4q  vss 5.6f
* outputs: core straps to the cmfb's sense inputs and the pins on the top edge, 160.2 um each
cw_oip  outip vss 28.7f
cw_oin  outin vss 28.9f
cw_oqp  outqp vss 28.7f
cw_oqn  outqn vss 28.9f
* vs: header to the core's n-tap ring, one 15 um wide met3 plate
cw_vsi  vs_i  vss 17.6f
cw_vsq  vs_q  vss 17.6f
* bias nets: runs under the macro from the bias's trunks to both channels
cw_vbn vbn vss 29.7f
cw_vbl vbl vss 69.5f
cw_vcm vcm vss 91.2f
cw_vbp vbp vss 96.3f
cw_pd  pd  vss 94.4f
cw_pdb pdb vss 61.7f
* input pins: the sensor's line across the gap (one run of 52 um to each summer) and its column to
* the top edge; a carrier's line to its summer, its column, and its twins' track
cw_in1p in1p vss 29.6f
cw_in1n in1n vss 27.3f
cw_in2p in2p vss 27.4f
cw_in2n in2n vss 24.2f
cw_in3p in3p vss 27.4f
cw_in3n in3n vss 24.1f
.ends sqdemod_iq
