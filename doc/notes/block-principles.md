# Blocks: how each leaf works

The text that opened the leaf schematics (xschem/bias.sch, core.sch, summer.sch), moved here
so that a schematic opens with its title line and its hazard (design review, D4); the reasons
for each device's size stay beside the device.

## bias (xschem/bias.sch)

MP1a/b, MP2a/b: 1:1 mirror, 2 units a side, each unit pfet_lvt
W=32 L=3 (2.8 uA a unit at tt). W/L 10.7 keeps every copy's Vdsat low
enough that the vbl copy MP4 stays saturated at 1.14 V, 70 C, low-R poly,
where the reference runs at 9.5 uA (least margin 90 mV over the 60
crossings, doc/crossings.md); L=3 for matching and line regulation.} -20 -250 0 0 0.2 0.2 {}
T {MN1 : MN2a-d = 1 : 4 (m = 4 as 4 instances),
nfet_lvt W=2 L=4: moderate-strong inversion so
Vov ~ 1/(mu_n Rs); 8 um2 each for Vt matching.
I = 5.6 uA at tt, 3.8 .. 9.5 uA over the crossings.} -20 50 0 0 0.2 0.2 {}
T {Rs = 6 units res_high_po W=1.41 L=16 in series (a width the kit's
generator draws): sets I*Rs = dVgs. Same unit as Rcm, so vcm tracks
Vov(MN1) and the loads' RL tracks Rs.} 130 300 0 0 0.2 0.2 {}
T {MP3a-c: 3 units -> 8.4 uA
into MN3 (the sinks at
Vds = 0.2 V then carry 22.6 uA, bench blk_bias)} 1080 -250 0 0 0.2 0.2 {}
T {MN3 nfet_lvt W=89.2 L=1.5: 1 : 2.78 copy
of the summer sinks W=248 L=1.5} 1080 50 0 0 0.2 0.2 {}
T {MP4a/b: 2 units,
5.6 uA into MN4} 1680 -250 0 0 0.2 0.2 {}
T {MN4 nfet_lvt W=1 L=2.5 diode: vbl = Vt + Vov_L,
0.80 V at tt, RL = 3.9 kOhm (bench blk_bias). Vov_L
~0.34 V (~2.9 x vcm) keeps vbl low enough for MP4 to
stay saturated; Vov_L ~ 1/(mu_n Rs) like vcm.
L = 2.5, not 2: more load current at the same vcm,
so more quad overdrive and a lower RL; the gain sits
at 2.2 .. 4.5 /V over the crossings and nonlinearity
<= 3.2 % (design notes, nonlinearity margin)} 1680 50 0 0 0.2 0.2 {}
T {MP5a/b: 2 units,
5.6 uA into Rcm} 2230 -250 0 0 0.2 0.2 {}
T {Rcm = 5 units (Rcm/Rs = 5/6): vcm = 0.116 V at tt; vcm = (5/6) I Rs ~ 1/(mu_n Rs) like Vov(MN4).
A low output common mode lowers the quad's current and overdrive, and so vs: the sf, 1.14 V, 0 C
stack keeps 63 mV of header at full scale (doc/crossings.md).} 2230 300 0 0 0.2 0.2 {}
T {MP6 pfet_lvt W=4 L=1 diode:
unit of the cmfb tails (W = 4n
for n x 5.6 uA)} 3380 -250 0 0 0.2 0.2 {}
T {MN5: copy of MN1
(5.6 uA into MP6)} 3380 50 0 0 0.2 0.2 {}
T {MS1 pfet_lvt W=0.42 L=20: weak pull-up
of su, 0.15 .. 0.56 uA (ss_cold .. ff_cold);
lvt so su follows vdd from a low ramp. Gate on pd:
off in power-down, else its current would flow into
MNU all the time (design review, N1)} 3830 -250 0 0 0.2 0.2 {}
T {MS2 nfet_lvt W=2 L=4: a copy of MN1,
sinks up to the reference current (>= 7 x
MS1's pull-up), so once running it holds
su at 3 .. 17 mV, >= 0.43 V under MS3's Vt
over the crossings (bench blk_bias)} 3830 50 0 0 0.2 0.2 {}
T {MS3 W=2 L=0.5: start-up
device, pulls nb low while
su is high (reference off);
running: < 10 pA} 4430 50 0 0 0.2 0.2 {}
T {bias: beta-multiplier reference with start-up. Ports vdd vss pd pdb vbn vbp vbl vcm.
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
