# Blocks: how each leaf works

The text that opened the leaf schematics (xschem/bias.sch, core.sch, summer.sch), moved here
so that a schematic opens with its title line and its hazard (design review, D4); the reasons
for each device's size stay beside the device.

## bias (xschem/bias.sch)

bias: beta-multiplier reference with start-up. Ports vdd vss pd pdb vbn vbp vbl vcm.
All outputs are copies of one current I ~ 1/(mu_n Rs^2): vcm = I Rcm and Vov(MN4) scale as 1/(mu_n Rs),
so the core load resistance RL = 1/(beta_L (vbl - Vt - vcm)) tracks Rs.
Start-up: no hold-off. With MS3 disabled the reference stays dead at 0 C (but fs at 1.32 V) and at ss and
sf at 70 C, and starts from leakage at tt, ff and fs at 70 C (design notes, zero state); planted fault 1
(tests/faults/startup_never_fires.patch) ties the gate of MS3 to vss and fails the start-up row.

## core (xschem/core.sch)

core: square-law quad and triode loads of sqdemod.
Quad M1..M4 (pfet_01v8_lvt, source and n-well on vs): gate deviations u = g(+-V1 +-V2);
M1 (g1 = +V1+V2) and M2 (g2 = -V1-V2) sum into outp, M3 (g3 = +V1-V2) and M4 (g4 = -V1+V2)
into outn, so I(outp) - I(outn) = 4*K*g^2*V1*V2 and Vout = RL*(I(outp) - I(outn)).
Loads ML1a/b, ML2a/b (nfet_01v8_lvt in triode, gate vbl from the reference): RL = 1/(beta_L*(Vov_L - Vc)),
Vc = output common mode (vcm, held by the CMFB); vbl and vcm scale as 1/(mu_n*Rs), so RL tracks the poly.

## summer (xschem/summer.sch)

summer: forms the quad's four gate combinations of sqdemod.
Each sum node is two equal res_high_po resistors from two input pins, at the gate of a source follower
(high impedance, so the averaging is not loaded): s1 = (in1p+in2p)/2, s2 = (in1n+in2n)/2,
s3 = (in1p+in2n)/2, s4 = (in1n+in2p)/2. The followers drive the quad gates g1..g4 directly.
Gain per input g = 1/2 x 20/21 (1 kOhm source against 20 kOhm input resistance) x ~0.97 (follower) ~0.46.

## sqdemod (spice/sqdemod.spice)

sqdemod: square-law four-quadrant multiplier, synchronous demodulator (SKY130, 1.2 V).
Hand-written top level. The four leaf blocks are xschem schematics (xschem/*.sch), netlisted
into build/xschem/ by `make netlist`, and drawn (layout/*.tcl); the sign-off tool supplies their
extracted netlists (or the schematics, with --schematic) and the kit's models.

pd: power-down, active high at CMOS levels of vdd (draws no static current); low: every row as
without it; high: the reference off and held in its zero state, the header off, outp and outn
pulled to vss (the architecture plan, Beyond the first release, power-down).
Vout = V(outp) - V(outn) = G * V1 * V2 with G = 4*RL*K*g^2 (design centre 3.5 /V).
Inputs at a common mode of 0.78 V (interface requirement), outputs at vcm (0.116 V at tt, from the bias block).
