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
* wire loads: I/Q floor plan estimate (channels mirrored about the bias)
* g, outputs, vs: each channel's runs as the single macro's extracted runs
cw_g1i  g1i  vss 13.5f
cw_g2i  g2i  vss 14.1f
cw_g3i  g3i  vss 13.5f
cw_g4i  g4i  vss 14.0f
cw_g1q  g1q  vss 13.5f
cw_g2q  g2q  vss 14.1f
cw_g3q  g3q  vss 13.5f
cw_g4q  g4q  vss 14.0f
cw_oip  outip vss 24.0f
cw_oin  outin vss 24.4f
cw_oqp  outqp vss 24.0f
cw_oqn  outqn vss 24.4f
cw_vsi  vs_i  vss 17.6f
cw_vsq  vs_q  vss 17.6f
* bias nets: the single macro's run, once into each channel
cw_vbn vbn vss 67.2f
cw_vbl vbl vss 23.6f
cw_vcm vcm vss 38.4f
cw_vbp vbp vss 34.8f
cw_pd  pd  vss 38.6f
cw_pdb pdb vss 32.0f
* input pins at the mirror axis: sensor 2 x 105 um (one run to each summer), carrier 105 um plus an
* equal dead-end stub; 0.146 fF/um between vss shields
cw_in1p in1p vss 30.7f
cw_in1n in1n vss 30.7f
cw_in2p in2p vss 30.7f
cw_in2n in2n vss 30.7f
cw_in3p in3p vss 30.7f
cw_in3n in3n vss 30.7f
.ends sqdemod_iq
