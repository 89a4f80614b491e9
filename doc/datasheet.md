# sqdemod: 1.2 V square-law four-quadrant multiplier (SKY130) — datasheet

sqdemod is the synchronous demodulator of an impedance-sensor chip: a four-quadrant analog
multiplier, Vout = G V1 V2, that multiplies the sensor signal V1 by the carrier V2, so that the
mean of its output is the in-phase part of the sensor's response. It works from one 1.14 to
1.32 V rail, 0 to 70 C, at transistor level on the SKY130 kit, with at least 20 MHz of bandwidth
into 1 pF a side.

Every figure says where it comes from:
- **extracted**: `signoff run signoff/sqdemod.toml` (the run that CI makes), all four blocks
  (summer, core, cmfb, bias) extracted from their layouts with capacitance only, with the loads of
  the macro's extracted wiring between them (spice/sqdemod.spice). The figures below were read from a run of that
  command made on this page's circuit and benches (build/signoff/sqdemod/spec/values.csv); CI
  makes the same run on every landing.
- **schematic**: the crossing record, doc/crossings.md (`make crossings`), every block a schematic.
- **model**: the Verilog-A model (model/sqdemod.va), parameters extracted at the same corner.
- The I/Q demodulator's section: `signoff run signoff/sqdemod_iq.toml`, every leaf extracted,
  with the I/Q macro's extracted wire loads in the top level; the drawn I/Q macro's own runs in
  doc/extracted_iq.md.
- Other records are named where they are used: doc/mismatch.md (`make mismatch`), doc/extracted.md
  (`make extracted`), doc/records/ (`make records`), and the runs of `make datasheet`
  (build/datasheet/, which also draws the plots).

## What it is

```
  in1p in1n in2p in2n   (each through 1 kOhm; common mode 0.78 V)
    |    |    |    |
 +--v----v----v----v--+  g1..g4  +------------------------+  outp, outn
 | summer             |--------->| core                   |----------+---> 1 pF each
 |  8 res_high_po sums|          |  quad: 4 pfet_01v8_lvt |          |
 |  4 nfet followers  |          |  2 triode nfet loads   |          |
 +---------^----------+          +----^-------------^-----+          |
           | vbn                   vs |         vbl |                |
 +---------+----------+  vbp, vcm +---+--------+    |                |
 | bias               |---------->| cmfb       |<---|----------------+
 |  beta multiplier   |           |  DDA       |    |   (outp, outn sensed)
 |  + start-up        |-----------|------------|----+
 +--------------------+  vbl      |  header    |
                                  |  vdd -> vs |
                                  +------------+
```

Resistor sums of the balanced inputs, s1 = (in1p + in2p)/2, s2 = (in1n + in2n)/2,
s3 = (in1p + in2n)/2, s4 = (in1n + in2p)/2, drive the gates of four PMOS devices in square law
through source followers, so the gates move by g (+-V1 +-V2) with g ~0.465. M1 and M2 (gates
+V1+V2 and -V1-V2) feed outp, M3 and M4 (+V1-V2, -V1+V2) feed outn: the difference current is
4 K g^2 V1 V2, and the triode NMOS loads (gate vbl from the reference, so that their resistance
tracks the poly) turn it into Vout, G = 4 RL K g^2. A differential-difference amplifier holds the
output common mode at vcm through a PMOS header on the quad's source vs; a beta-multiplier
reference with start-up biases everything.

## Pins

| pin | direction | what |
|---|---|---|
| vdd | supply | 1.14 to 1.32 V |
| vss | supply | ground |
| in1p, in1n | input | V1, the sensor signal: in1p = VCM + V1, in1n = VCM - V1, abs(V1) <= 100 mV |
| in2p, in2n | input | V2, the carrier, likewise |
| outp, outn | output | Vout = V(outp) - V(outn) = G V1 V2, common mode at vcm |
| pd | input | power-down, active high, CMOS levels of vdd (low <= 0.3 vdd, high >= 0.7 vdd); no static current (its inverter leaks ~4 pA at ff, 1.32 V, 70 C) |

A chip's netlist takes the IP as the SystemVerilog blackbox verilog/sqdemod.sv (the I/Q
demodulator: verilog/sqdemod_iq.sv), its ports in the order of the top level's .subckt line (the
table above): pd an input, every other pin inout (analog).

V1 and V2 are the amplitudes of each input's balanced halves: "+-100 mV" is a +-200 mV
differential swing. Full scale (FS) is abs(Vout) at V1 = V2 = 100 mV (34 mV at tt).

## Operating conditions

| condition | value | source |
|---|---|---|
| supply | 1.14 .. 1.32 V | specification |
| temperature | 0 .. 70 C | specification |
| input common mode, both pairs | 0.78 V nominal; range, as measured: 0.72 .. 1.02 V, where the gain and nonlinearity rows hold at all five corners (11 x 11 grid, 20 mV steps; at 0.70 V the nonlinearity row fails at ss_cold, and on the row's 41 x 41 grid at ss_hot too) | doc/records/input_cm.md (`make records-cm`); ss_hot at 0.70 V on the 41 x 41 grid: `signoff sim signoff/sqdemod.toml dc --corner ss_hot --at vcmi=0.70 -j 1`; transistors, every block extracted, measured |
| source impedance | 1 kOhm on each input line (every figure here is with it) | specification |
| input resistance | each pin sees one summing resistor rin to the common mode under balanced drive: rin = 19.6 kOhm at tt, 16.6 .. 22.8 kOhm over the five corners | model bench (bench blk_summer), schematic summer |
| load | 1 pF from each output to ground | specification |
| output resistance | 3.91 kOhm a side at tt, 3.42 .. 4.47 kOhm over the five corners (loads and quad, at vcm) | model bench (bench blk_core), all four blocks extracted |
| output common mode | vcm from the reference: 0.116 V at tt; 0.089 .. 0.169 V over the 60 crossings | bench op, crossings record (schematic) |

Below 0.70 V of input common mode the nonlinearity row fails first (5.7 .. 7.0 % at 0.68 V at
four corners, 11 x 11 grid, the same record, extracted); above 1.02 V at ss_cold the gain falls under 2 /V (1.95 at 1.04 V). The causes
have not been run down: the gates fall with the input common mode, which takes headroom from the
followers' sinks at the low end; that is the likely cause there, not a measured one.

## Rows of the specification at the five corners

Corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 70 C, high R and C), ss_cold (1.14 V, 0 C, high R and
C), ff_cold (1.32 V, 0 C, low R and C), ff_cold_rhigh (1.32 V, 0 C, fast devices, high R and C).
Margin: to the nearer limit, at the row's worst corner. All figures **extracted**
(`signoff run signoff/sqdemod.toml`) unless marked.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | margin | source |
|---|---|---|---|---|---|---|---|---|
| gain Vout/(V1 V2), DC, four-point at +-100 mV (1/V) | 2 .. 6 | 3.378 | 3.497 | 3.936 | 3.102 | 3.730 | 1.102 (ff_cold, to 2) | bench dc |
| nonlinearity, % of FS (41 x 41 grid) | <= 4 | 1.44 | 1.54 | 2.64 | 1.16 | 1.95 | 1.36 (ss_cold) | bench dc |
| feedthrough: samples <= 5 % of FS, of 40 (mismatch) | >= 38 | | 40 (worst 2.50 %) | | | | 2 samples | bench ft |
| bandwidth, V1 swept, V2 = 100 mV (MHz) | >= 20 at ss | 30.7 (a) | 26.4 | 27.5 | 36.2 (a) | 27.4 (a) | 6.4 (ss_hot) | bench ac |
| CMFB phase margin (deg) | >= 55 | 75.1 | 78.5 | 80.0 | 70.6 | 78.1 | 15.6 (ff_cold) | bench stb |
| reference start-up from a 10 us ramp (us) | <= 20 | 7.90 | 8.24 | 8.07 | 7.50 | 7.28 | 11.8 (ss_hot) | bench startup |
| supply current (uA) | <= 370 at tt | 231 | 211 (b) | 165 (b) | 279 (b) | 172 (b) | 139 (tt) | bench idd |
| model's 10 MHz gain against the transistors' (%) | <= 10 | 0.62 | 1.03 | 1.27 | 0.30 | 0.09 | 8.73 (ss_cold) | bench model (**model** against extracted) |
| main function: 10 MHz demodulation, in phase (1/V) | 2 .. 6 | 3.445 | 3.566 | 4.005 | 3.159 | 3.801 | 1.16 (ff_cold, to 2) | bench demod |
| quadrature output, 10 MHz, long record (% of in-phase) | <= 5 at tt | 0.148 | | | | | 4.85 | bench demod_tt |
| input noise at 100 kHz, V2 = 100 mV (nV/rtHz), stretch | < 50 at tt | 196 | | | | | **unmet** | bench noise, .noise estimate |

(a) Not a binding corner of the row: from `make datasheet` (bench ac at each corner,
extracted) and doc/extracted.md. (b) Not a binding corner of the row: from `make datasheet`
(bench idd at each corner, extracted). The other figures of this table are from the sign-off run
(a clean run of `.ci/run`).

Each drawn block alone and the macro (`signoff run signoff/BLOCK.toml`): DRC zero, LVS matched,
and its own row on its extracted netlist: the summer's bandwidth to the gates 42.8 .. 42.9 MHz at
ss_hot and ss_cold against 20 (bench summer_ac); the core's nonlinearity 0.94 .. 1.68 % against 4
(bench core_dc: gates driven through the followers' output resistance, output common mode held by
a bench servo); the CM loop's phase margin through the drawn cmfb 70.8 .. 80.2 deg against 55
(bench cmfb_stb); the reference's start-up 7.30 .. 8.25 us against 20 (bench bias_startup); the
macro's four-point DC gain 3.102 .. 3.936 /V against 2 .. 6 (bench macro_dc, the macro extracted
with all its wiring).

The core alone extracted against all four blocks extracted (doc/extracted.md, `make extracted`,
every row at the five corners): gain +0.13 .. +0.32 %, nonlinearity +0.65 .. +1.17 %, bandwidth
-4.1 .. -4.4 % (the drawn summer's resistors and wiring, and the macro's wiring), phase margin
+0.8 .. +2.3 %, demodulated gain -0.03 .. -0.69 %; the model's error moves from 0.07 .. 1.16 % to
0.09 .. 1.27 %, the quadrature output from 0.036 to 0.148 % of the in-phase output (the drawn
summer's residual asymmetry between the four gates). The extracted macro's four-point DC gain
equals the whole circuit's at every corner to 0.01 % (extraction with capacitance only changes no
DC figure).

The stretch row (input noise) is an estimate from .noise (ngspice has no periodic noise, and its
devices are silent in transient): 196 nV/rtHz at tt, all four blocks extracted. Its contributors, by block and mechanism
beside their hand equations, and the floor this architecture allows are in doc/noise.md
(`make noise`, every block its schematic: 196.6 nV/rtHz). Three attempts at the row, each keeping
every binding row, are recorded in the design notes (noise attempt: loads; noise attempt: quad;
noise attempt: summing resistors); the locked row names them, and signoff prints the row as unmet,
out of reach. The row is out of reach in this architecture within the supply-current row and the gain window; the
kept attempt (loads 8/4) took it from 203 to 197 nV/rtHz with the nonlinearity change below.

## Power-down

pd high switches the IP off for a duty-cycled sensor (the architecture plan, Beyond the first
release, power-down): the reference is held in its zero state (nb at vdd, na at vss) with its
start-up held off and the start-up's pull-up switched off too, the sinks' and the loads' gates
(vbn, vbl) at vss, the cmfb's tails and the header off, the quad's gates g1..g4 pulled to vdd (so
the quad cannot pass the header's leakage to the outputs: design notes, power-down header
leakage), and outp, outn pulled to vss by two small NMOS switches. pd falling releases it all at once; the start-up fires and the whole circuit is
demodulating again within 1.4 us (table below). With pd low every row above holds as before (the
switches are off: standard-threshold W=1 L=0.5, 4 fA .. 2.3 pA of leakage each at ff, 1.32 V,
70 C). Rows of the project (the specification, Beyond the first release), **extracted**:

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | source |
|---|---|---|---|---|---|---|---|
| supply current with pd high (nA) | <= 1000 | 0.94 | 3.6 | 0.16 | 0.80 | 0.80 | bench pd |
| outputs with pd high, from vss (mV) | <= 50 | 0.0003 | 0.0011 | 0.00004 | 0.0003 | 0.0003 | bench pd |
| wake-up: pd falling to the 10 MHz demodulated output within 1 % (us) | <= 20 | 0.8 | 1.1 | 1.4 | 0.7 | 1.0 | bench wake |
| pd toggled five times, carrier running: reference starts | 5 of 5 | 5 | 5 | 5 | 5 | 5 | bench toggle |

Over the 60 crossings (doc/crossings.md, `make crossings`, **schematic**): supply current with pd
high 0.00008 .. 0.22 uA (worst fs, 1.32 V, 70 C, low R; 0.08 uA of it the header's leakage),
outputs within 0.22 mV of vss, wake-up 0.3 .. 1.6 us (worst sf, 1.14 V, 0 C, high R).

A wake-up at tt (bench wake, `make datasheet`): the reference overshoots to ~4 times its final
current as the start-up fires, and the demodulated output overshoots for ~0.3 us before it
settles (within 1 % 0.6 us after pd falls):

![Wake-up from power-down](img/wake_tt.png)

## Mismatch

doc/mismatch.md (`make mismatch`, all four blocks extracted, signoff's fixed seeds):
- feedthrough at ss_hot over 200 samples: 200 of 200 at most 5 % of FS; worst 3.72 % (sample 102),
  mean 1.21 %, sigma 0.73 % (the row's own 40-sample run: 40 of 40, worst 2.50 %);
- output offset at tt over 40 samples: sigma 1.98 mV, largest 4.8 mV (about 14 % of FS);
- gain at tt over 40 samples: mean 3.366 /V, sigma/mean 2.5 % (3.17 .. 3.52 /V).

![Feedthrough histogram](img/ft_histogram.png)

## Supply current

From the idd bench (transient mean, inputs at their common mode, every block extracted): 231 uA
at tt, 211 uA at ss_hot, 165 uA at ss_cold, 279 uA at ff_cold, 172 uA at ff_cold_rhigh (`make
datasheet` runs; the row binds at tt only). It follows the reference current, which grows as
1/Rs^2: 4.15 (ss_cold) .. 7.04 uA (ff_cold) at the five corners (bench startup, read as v(vcm) over a
replica of Rcm), 3.98 .. 9.80 uA over the crossings (doc/crossings.md, schematic).

## Over the specification's ranges

doc/crossings.md (`make crossings`, **schematic**, with the loads of the macro's drawn wiring
between the blocks): the full factorial of process (tt ss ff sf
fs), supply (1.14, 1.32 V), temperature (0, 70 C) and poly (low, typical, high), 60 crossings,
benches dc, startup, stb and op at each, with the model bench (the summer's and the core's block
benches, the model and the whole circuit's 10 MHz demodulation), the bias block's bench and the power-down benches pd and wake. Every
row and design budget is met at every crossing on the schematics (the CM loop's budget is missed
by 0.4 dB at one crossing with the blocks extracted, below); the worst of each:

| figure | worst crossing | limit or budget |
|---|---|---|
| gain | 2.24 /V (fs, 1.32 V, 70 C, low R) .. 4.43 /V (sf, 1.32 V, 0 C, high R) | 2 .. 6 |
| nonlinearity | 3.22 % (sf, 1.14 V, 0 C, high R) | <= 4 % (design aim <= 3.2 %: 0.02 points over at this crossing, on signoff/pending) |
| demodulated gain, 10 MHz | 2.30 /V (fs, 1.32 V, 70 C, low R) .. 4.63 /V (sf, 1.32 V, 0 C, high R) | 2 .. 6 |
| model against transistors, 10 MHz | 5.87 % (fs, 1.32 V, 70 C, low R); 0.02 % at best | <= 10 % |
| start-up | 9.06 us (fs, 1.14 V, 70 C, low R) | <= 20 us |
| CMFB phase margin | 68.5 deg (ff, 1.32 V, 70 C, low R) | >= 55 deg |
| CM loop DC gain | 32.43 dB (sf, 1.14 V, 0 C, low R); with the four blocks extracted 32.14 dB (fs, 1.14 V, 70 C, high R; doc/crossings_blocks.md) | >= 30 dB (budget) |
| header drop, full scale | 67.7 mV (sf, 1.14 V, 0 C, low R) | >= 60 mV (budget) |
| follower sink Vds - Vdsat, full scale | 40 mV (fs, 1.32 V, 70 C, low R) | >= 30 mV (budget) |
| cmfb input pair Vsd - Vdsat, full scale | 41 mV (fs, 1.14 V, 70 C, high R) | >= 30 mV (budget) |
| vbl mirror Vsd - Vdsat | 52 mV (fs, 1.14 V, 70 C, low R) | >= 30 mV (budget) |
| quad's least overdrive Vsg minus Vt, full scale | 17.9 mV (sf, 1.14 V, 0 C, high R); under 80 mV at 19 of 60 crossings | >= 80 mV (the plan's design aim, retired: it served the nonlinearity, met at every crossing; design notes, nonlinearity margin) |
| start-up device, running: su under its threshold | 437 mV (sf, 1.32 V, 70 C, high R) | recorded |

The gain sits lower in its window than in the first release (2.54 .. 5.14 /V over the crossings):
a longer vbl diode gives the quad more current at the same output common mode, which took the
worst nonlinearity from 3.81 to 3.18 % at the price of the low end's margin (design notes,
nonlinearity margin). The quad's least overdrive at full scale stays far under the plan's 80 mV
aim at the cold, high-R crossings; the aim served only the nonlinearity, then <= 3.18 % at
every crossing, so it is retired and the overdrive is recorded only (design review, D2). Since the
cmfb's mirror and pull-downs were resized (CM loop gain >= 30 dB with the cmfb drawn) the worst
nonlinearity reads 3.22 % (at its crossing above, against 3.18 % before; the model's 10 MHz error
rose from 8.35 to 9.49 % with it, and is 5.87 % since the model holds the followers'
rectification): the nonlinearity is 0.02 points over the plan's 3.2 % aim at one
crossing (signoff/pending, nonlinearity_aim); the row's 4 % holds with 0.78 points.

Each drawn block's own bench at the 60 crossings, every block extracted (doc/crossings_blocks.md,
`make crossings-blocks`): the summer's bandwidth to the gates 40.9 MHz at worst (fs, 1.14 V, 0 C,
high R) against 20; the core's nonlinearity 1.68 % at worst (ss, 1.14 V, 0 C, low R) against 4; the
CM loop's phase margin through the drawn cmfb 69.9 deg at worst (ff, 1.32 V, 70 C, low R) against
55, and its DC gain 32.14 dB at worst (fs, 1.14 V, 70 C, high R) against the 30 dB budget, unity
gain 0.66 .. 3.49 MHz; the reference's start-up 9.05 us at worst (fs, 1.14 V, 70 C, low R) against
20.

Gain against supply and temperature at the typical process (doc/records/supply_temp.md, model
bench at each point, every block extracted): transistors' 10 MHz gain 3.21 (1.14 V, 70 C) ..
3.66 /V (1.32 V, 0 C), the model within 0.60 .. 0.80 % of it; it falls ~12 % from 0 to 70 C (the quad's K follows the hole mobility) and moves under 1 % with
the supply.

## The Verilog-A model

model/sqdemod.va (OpenVAF, `make model`; ports as the IP's) reads as the circuit's equations:
the eight input resistors to the summing nodes; per gate a follower of gain gf and a second-order
gate response with a zero and a real pole (the followers are fed from the resistors, so their
output impedance rises with frequency and the gate response peaks; the pole, fgp 518 .. 851 MHz
over the five corners, is the drawn summing resistors' middle-node capacitance and wiring: design
notes, model: the drawn summer's gate response); the followers' rectification, each gate higher
by kr (dg/dt)^2 (a follower's Vgs is concave in its current, which carries the gate's charging
current; kr = (Vov_f/8)(Cg/Isink)^2 in strong inversion; zero at DC); each
quad device's current kp/2 xe^2 (1 + theta xe) with a smooth moderate-inversion tail; the CM loop
as a first-order move of the quad's source that returns the quad's total current to its rest
value; the loads as the output resistance at the operating point, with the output capacitance;
a feedthrough term per input and the static offset; a constant supply current.

The model has the power-down pin pd as its last port, as the circuit (the architecture plan,
Beyond the first release, power-down): above vdd/2 (a smooth step
over vdd/2 -+ vpdw, 60 mV) both outputs go to vss through rout and the supply current is idd_pd;
after pd falls the whole output settles as 1 - exp(-t/tau_wake) from zero (a continuous-time wake
state, held at zero while pd is high). idd_pd = 0.9 nA (bench pd at tt) and tau_wake = 0.13 us
(bench wake at tt settles to 1 % in 0.6 us: 0.6 us / ln 100), fixed at their tt values; the model
does not show the transistors' overshoot as the start-up fires (the plot above). With pd low the model is as without the
pin: every model deck ties pd to ground, and its outputs there agree with the model's before the
pin to 1e-12 V (DC surface, 10 MHz demodulation, AC, tt card of the model's tests).

Its parameters come from two block benches that the model bench (meas/modelbench.py, bench model
of signoff/sqdemod.toml) runs at each corner with that corner's models: bench blk_summer (the
summer loaded by the real core) gives rin, gf, the gates' rest levels and the gate response, and
its circuit run large-signal at 2 and 20 MHz (V1 = V2 = 100 mV in phase) gives kr, the rise of
the gates' mean shift over that of their mean square rate between the two carriers (design notes,
model: the followers' rectification); bench blk_core (the core driven as the summer drives it,
loaded by 1 pF and the real cmfb) gives the device law, fitted to a 17-point gate sweep, the curvature K, the output resistance and pole
and the offsets. At tt (bench model, all four blocks extracted): K = 1.040 mA/V^2 (curvature), kp =
0.710 mA/V^2, vov0 = 0.211 V, theta = 0.70 /V, slope factor 1.59; gate response fgn 39.7 MHz, qg
0.905, fgz 148 MHz, fgp 660 MHz (fitted within 0.17 %); kr 32.2 ns^2/V (22.7 at ff_cold .. 56.6
at ss_cold). The card of each corner is listed in doc/records/dc_surface.md (its table leaves
kr out: a DC run has no rectification).

Accuracy (**model** against **extracted**; bench model and bench iq_model run at each corner on
the tree at 4739a6e, `signoff sim signoff/sqdemod.toml model --corner C -j 1` and `signoff sim
signoff/sqdemod_iq.toml iq_model --corner C -j 1`, and again by `make datasheet`; the DC surface
from `make records`, the bandwidth from `make datasheet`; kr changes neither: at ss_cold the DC
surface and AC response with kr and with kr = 0 agree within 1.1e-10 V. Over the 60 crossings, on
the schematic, the 10 MHz gain error is 0.02 .. 5.87 %, worst at fs, 1.32 V, 70 C, low R,
doc/crossings.md, `make crossings`):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | source |
|---|---|---|---|---|---|---|
| followers' rectification kr (ns^2/V) | 32.25 | 40.76 | 56.59 | 22.66 | 47.45 | bench model |
| 10 MHz demodulated gain, model (1/V) | 3.467 | 3.603 | 4.056 | 3.169 | 3.805 | bench model |
| the same, transistors (1/V) | 3.445 | 3.566 | 4.005 | 3.159 | 3.801 | bench model |
| model against transistors (%) (row, <= 10) | 0.62 | 1.03 | 1.27 | 0.30 | 0.09 | bench model |
| I and Q, two instances against the I/Q top level (%) (row, <= 10) | 0.37 | 0.73 | 0.93 | 0.10 | 0.18 | bench iq_model |
| four-point DC gain, model against the core bench (%) | 0.09 | 0.19 | 0.54 | 0.17 | 0.15 | bench model |
| DC surface, largest difference at the 121 shared points (% of FS) | 0.44 | 0.72 | 0.53 | 0.29 | 0.42 | doc/records/dc_surface.md |
| -3 dB bandwidth, model against transistors (%) | +10.7 | +10.4 | +10.7 | +11.3 | +9.7 | bench model_ac (`make datasheet`) |

The model reads the 10 MHz gain 0.1 .. 1.3 % high (3.6 .. 7.5 % without kr) and the small-signal
bandwidth 9.7 .. 11.3 % high. Against carrier frequency it holds 7.4 % from 1 to 20 MHz at the five
corners, worst at ss_cold, 20 MHz (section Curves).
Two interactions between blocks that neither block bench holds account for the bandwidth (design
notes, model bandwidth): the gates that V2 turns on are slower than the others, and the output
node is ~4 % slower in place than with ideal gate sources. The model holds no headroom limit: it
does not show the loss of gain towards the ends of the input common-mode range, and its gain does
not depend on the input common mode. Its output common mode is static at vcm except for the
quad's second-harmonic current; its supply current is a constant (233 uA).

The plot below is from the runs of `make datasheet` (its caption names its tree).

![Model against transistors](img/model_vs_transistors.png)

## Long records on the model

- DC transfer surface, 41 x 41 at every corner (doc/records/dc_surface.md): model gain
  3.112 .. 3.956 /V, nonlinearity 1.02 .. 2.54 % (ss_cold) of FS; checked on the transistors' dc
  bench (every block extracted) at 121 points a corner (largest difference 0.72 % of FS,
  ss_hot).
- 10,000 carrier periods at tt (doc/records/demod_long.md): demodulated gain 3.47 /V; output
  DC 17.35 mV, second harmonic 15.91 mV (-0.8 dB), fourth 24 uV (-57 dB); after a first-order
  low-pass at 100 kHz the ripple is 0.16 mV peak-to-peak (0.92 % of the mean), at 1 MHz 1.59 mV
  (9.2 %). The odd harmonics are the record's numerical floor (the nominal model has no
  feedthrough); the transistors' feedthrough is the mismatch record's.

![Output spectrum of the model at tt](img/demod_spectrum.png)

## Curves

DC transfer at tt, Vout against V1, one curve a V2 step (bench dc, extracted; `make datasheet`):

![DC transfer](img/dc_transfer_tt.png)

Small-signal response at the five corners, V1 swept with V2 at 100 mV, 1 pF a side (bench ac,
extracted; `make datasheet`):

![AC response](img/ac_response.png)

The main job: the whole circuit demodulating a 10 MHz carrier, V1 = V2 = 100 mV in phase, tt
(bench demod, extracted; `make datasheet`):

![10 MHz demodulation](img/demod_tt.png)

Demodulated gain against carrier frequency, 1 to 20 MHz, V1 = V2 = 100 mV in phase, 1 pF a side,
at the five corners: transistors (bench demod's deck, every block **extracted**) solid, the
**model** (parameters of the same corner) dashed, and |H(f)|^2 of the summer bench's gate response
times the transistors' four-point DC gain dotted (`make fcurve` on the tree at 4739a6e: bench
fcurve of bench/crossings.toml at each corner; table in doc/records/carrier_frequency.md). The
transistors' gain rises 0.2 .. 1.0 % from 1 MHz to its top at 5 or 10 MHz (1.8 .. 2.0 % over the DC gain at
10 MHz) and then falls: at 20 MHz against 1 MHz -4.7 % at tt, -1.0 % at ff_cold, -10.1 % at ss_hot,
-11.6 % at ff_cold_rhigh and -16.0 % at ss_cold (4.03 to 3.39 /V); the lowest figure at 20 MHz
is ff_cold's 3.10 /V. Two effects set that shape. The gates' linear response peaks (|H|^2 is
+4.0 .. +6.6 % at 10 MHz, +15 .. +19 % at 20 MHz), which lifts the gain; the source followers
rectify the current that charges the quad's gates, so the gates that carry the signal sit higher on
average by a shift that grows as f^2 (at tt 0.1, 0.65 and 2.7 mV at 1, 10 and 20 MHz; 4.5 mV at
20 MHz at ss_cold), which costs the quad its overdrive and takes the gain down; it wins above
10 MHz, most where the followers are weakest (design notes, carrier frequency: the gate response
does not set the curve). |H|^2 is therefore only the gates' linear part: at 20 MHz the transistors
sit 13 .. 26 % under it. At 1 MHz the gain is 0.8 .. 2.5 % over the DC gain, where |H|^2 is
under 1.001: the four-point DC gain reads the grid's corners, the demodulated gain averages the law over
the whole sine. The model has both effects, the linear gate response and each gate's shift
kr (dg/dt)^2 with kr from the summer's large-signal runs at that corner: within 0.7 % of the
transistors up to 5 MHz, 0.1 .. 1.3 % high at 10 MHz, 0.7 .. 3.2 % at 15 MHz and 1.7 .. 7.4 % at
20 MHz, high, most at ss_cold, where the followers are weakest (without kr it read 3.6 .. 7.5 %
high at 10 MHz and 16 .. 39 % at 20 MHz; design notes, model: the followers' rectification). At
10 MHz both decks are the model bench's: at tt the run gives the model bench's 3.4454
(transistors) and 3.4667 /V (model) of this tree (`signoff sim signoff/sqdemod.toml model
--corner tt`), and the four-point DC gain of bench/dc4.sp is the dc bench's (3.37829 /V at tt,
both).

![Demodulated gain against carrier frequency](img/carrier_frequency.png)

## Layout

Every block is drawn by a Magic script of its own with the kit's device generators (layout/*.tcl,
`make layout`), and each is signed off alone: DRC zero (KLayout deck and Magic's full rules), LVS
matched against its xschem netlist, and its own row on its extracted netlist (`signoff run
signoff/BLOCK.toml`, figures from runs of that command on this page's tree).

| block | size (um) | area (um^2) | drawn as | its own row (worst corner) |
|---|---|---|---|---|
| summer | 80.67 x 163.80 | 13,234 | the eight summing res_high_po as one common-centroid row of 16 segments with a dummy at each end (every resistor's and every sum's centroid at the row's centre); the four followers in one deep n-well, each in its own p-well (body = source); the four sinks as one 42-finger row with dummies; the power-down pull-ups MPG1..4 in their own n-well | summer_bandwidth >= 20 MHz at ss_hot and ss_cold (bench summer_ac) |
| core | 32.89 x 47.86 | 1,574 | the quad as two rows A B C D D C B A / C D A B B A D C with end dummies (every device's centroid at the array's centre), the loads A B B A with dummies (two 8/4 fingers a load); an n-tap ring on vs, a p-tap ring on vss | nonlinearity of the core alone <= 4 % (bench core_dc) |
| cmfb | 92.75 x 90.43 | 8,399 | the header (20 fingers) along the top edge that faces the core's vs; each DDA input pair as an A B B A common centroid; the sense diodes and pull-downs matched with dummies; Cc as a 2 x 2 array of 22.5 x 22.5 um MIM units, RZ beside it | phase margin of the CM loop through the drawn cmfb >= 55 deg (bench cmfb_stb) |
| bias | 92.57 x 73.36 | 6,791 | the PMOS mirror units in one row with dummies; MN1 in the middle of MN2a..d; Rs and Rcm in one res_high_po array with dummies; the start-up and power-down devices | reference start-up <= 20 us (bench bias_startup) |
| **macro** (sqdemod) | **203.62 x 216.58** | **44,099** | the four blocks read as drawn and wired by layout/sqdemod.tcl with straight runs (no router): summer on the left, a routing channel, bias, core and cmfb on the right top to bottom, the core on the cmfb's header; g1..g4 of equal length (92.5 um) and layers, outp and outn of equal length (134.9 um), each between vss shields; vs one 15 um met3 plate into the core's n-tap ring | macro_gain, 2 to 6 /V at every corner (bench macro_dc, the extracted macro) |
| **I/Q macro** (sqdemod_iq) | **499.63 x 189.06** | **94,460** | layout/sqdemod_iq.tcl: the same four blocks' GDS as two channels mirrored about the shared bias (the I channel's summer flipped in x, its core and cmfb turned 180 deg; the Q channel's core and cmfb flipped in y, the core under the cmfb's header); the summers' input edges face the bias, the cores sit beside the summers so that g1..g4 run 32.8 um each (met2, met3, between vss shields); the sensor's lines cross the gap at the summers' port heights and split on the axis (two runs of 52.2 um of met2 each); each channel's four carrier twins (res_high_po W 2.85 L 171, two 85.5 um segments) in one 8-strip array in a p-tap ring above the lines, the ring strapped to the gap's vss column; the bias's nets and the supplies in runs under the macro | macro_iq_gain_i and macro_iq_gain_q, 2 to 6 /V at every corner (bench macro_iq_dc, the extracted I/Q macro) |

The macro's extracted wiring between the blocks adds 11.8 .. 33.6 fF a net (`make wireload`: the
macro's capacitance on each net less the blocks' own, each extracted alone), which the top level
now carries (spice/sqdemod.spice), so every whole-circuit row reads the four extracted blocks and
the drawn wiring; the I/Q macro's likewise (spice/sqdemod_iq.spice; the I/Q section).

**Pins and abstracts.** Every pin of both macros is a strip of metal that reaches the cell's
edge, made a port with its class and use; Magic writes each macro's LEF abstract
(build/sqdemod.lef, build/sqdemod_iq.lef, `lef write -hide`: the pins, all other metal under OBS),
and signoff's lef check passes on both (size, each pin on its own net's metal, 0 pieces of metal
under no PIN or OBS: `signoff run signoff/macro.toml`, `signoff run signoff/macro_iq.toml`). Position:
the strip's centre along its edge, from the cell's origin (lower left).

| sqdemod pin | direction, use | edge | layer | strip width (um) | position (um) |
|---|---|---|---|---|---|
| vdd | inout, power | bottom | met3 | 4.00 | x 20.00 |
| vss | inout, ground | bottom | met3 | 4.00 | x 30.00 |
| in1p, in2p, in1n, in2n | input, signal | left | met2 | 0.40 | y 116.81, 115.91, 115.01, 114.11 |
| outp, outn | output, signal | bottom | met3 | 0.60 | x 107.77, 108.97 |
| pd | input, signal | bottom | met3 | 0.40 | x 101.67 |

| sqdemod_iq pin | direction, use | edge | layer | strip width (um) | position (um) |
|---|---|---|---|---|---|
| vdd | inout, power | bottom | met3 | 4.00 | x 229.81 |
| vss | inout, ground | bottom | met3 | 4.00 | x 269.81 |
| in2n, in2p | input, signal | top | met3 | 0.40 | x 247.42, 248.62 |
| in1p | input, signal | top | met3 | 0.40 | x 249.81 (the mirror axis) |
| in1n | input, signal | top | met4 | 0.40 | x 249.81 (over in1p's met3 column) |
| in3p, in3n | input, signal | top | met3 | 0.40 | x 251.01, 252.21 |
| outin, outip | output, signal | top | met3 | 0.60 | x 94.64, 95.84 |
| outqp, outqn | output, signal | top | met3 | 0.60 | x 403.78, 404.99 |
| pd | input, signal | bottom | met3 | 0.40 | x 204.53 |

The sensor pair leaves the axis on two layers (in1p met3, in1n met4, one over the other), so that
each pin's two runs to the summers start on the axis and are mirror images; a router reaches both
at the top edge.

![macro layout](img/sqdemod_layout.png)

![I/Q macro layout](img/sqdemod_iq_layout.png)

![core layout](img/core_layout.png)

The PNGs are generated: meas/plot_datasheet.py, meas/plot_demod.py, meas/plot_model.py,
meas/plot_ft_hist.py (`make datasheet`), meas/records.py (`make records`) and meas/plot_layout.py
(`make layout-png`: the core and the two macros), each from the runs named in its caption.

## The I/Q demodulator (sqdemod_iq)

A second top level (spice/sqdemod_iq.spice) of the same four drawn leaves: an in-phase channel
(V1 times the carrier V2) and a quadrature channel (V1 times V3, a carrier in quadrature with V2)
on one reference and one sensor input, so that the chip reads the sensor's response in phase and in
quadrature, magnitude and phase, in one measurement.

```
 in2p in2n (V2)              in1p in1n (V1, sensor)              in3p in3n (V3)
 + two resistor twins a pin   |  one run to each summer  |       + two resistor twins a pin
     |                        |                          |                          |
 +---v------------------------v--+                    +--v--------------------------v---+
 | summer I                      |                    | summer Q (V3 on its in2 ports)  |
 +---------------+---------------+                    +----------------+----------------+
                 | g1i..g4i                                            | g1q..g4q
 +---------------v---------------+                    +----------------v----------------+
 | core I       -> outip, outin  |                    | core Q         -> outqp, outqn  |
 +-------^-------------^---------+                    +--------^---------------^--------+
      vs_i|         vbl|           +---------------+        vbl|           vs_q|
 +-------+-------+     +-----------| bias          |-----------+     +---------+-------+
 | cmfb I        |<--vbp, vcm-----| beta mult.    |-----vbp, vcm--->| cmfb Q          |
 +---------------+                 | + start-up    |                 +-----------------+
        vbn to both summers <------+---------------+
```

| pin | direction | what |
|---|---|---|
| vdd, vss | supply | as the single channel's |
| in1p, in1n | input | V1, the sensor signal, into both summers |
| in2p, in2n | input | V2, the in-phase carrier |
| in3p, in3n | input | V3, the quadrature carrier (V2 delayed by a quarter period) |
| outip, outin | output | I = V(outip) - V(outin) = G V1 V2 |
| outqp, outqn | output | Q = V(outqp) - V(outqn) = G V1 V3 |
| pd | input | power-down of both channels and the reference, as the single channel's |

With V1 = A1 cos(wt + phi) and the carriers A2 cos(wt), A2 sin(wt), the means are I = G A1 A2
cos(phi) / 2 and Q = -G A1 A2 sin(phi) / 2 (to the quadrature error below).

**Rows** (`signoff run signoff/sqdemod_iq.toml`, every leaf **extracted**, C only, with the I/Q
macro's extracted wire loads; model rows **model**; figures read from build/.../spec/values.csv of
that run on this page's tree). I and Q read the same to four digits at every corner (nominal
models, one circuit twice).

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh |
|---|---|---|---|---|---|---|
| I and Q gain, four-point DC (1/V) | 2 .. 6 | 3.229 | 3.362 | 3.784 | 2.942 | 3.585 |
| I and Q nonlinearity (% of FS) | <= 4 | 1.36 | 1.47 | 2.51 | 1.08 | 1.85 |
| I and Q bandwidth (MHz) | >= 20 | | 26.49 | 27.58 | | |
| quadrature, offset-free, 10 MHz (%) | <= 1.7 | 0.257 | 0.242 | 0.261 | 0.270 | 0.315 |
| I/Q gain ratio within +-10 %, 40 samples | >= 38 of 40 | 40 of 40 (0.921 .. 1.076) | | | | |
| each channel's CM loop phase margin (deg) | >= 55 | 76.4 | 79.5 | 80.7 | 72.3 | 79.1 |
| reference start-up (us) | <= 20 | 7.89 | 8.24 | 8.07 | 7.49 | 7.27 |
| supply current (uA) | <= 450 | 424.4 | | | | |
| power-down supply current (nA) | <= 1000 | 1.7 | 6.6 | 0.3 | 1.3 | 1.3 |
| wake-up to 1 % of both outputs (us) | <= 20 | 0.9 | 1.2 | 1.5 | 0.6 | 0.8 |
| model against transistors, I and Q, 10 MHz (%) | <= 10 | 0.37 | 0.73 | 0.93 | 0.10 | 0.18 |

**Quadrature.** The row's figure is free of offset (design review, Q2): bench iq_quad runs four
10 MHz records, V3 at +90 and at -90 deg with V1 in phase with V2, and V2 at +90 and -90 deg with V1
in phase with V3; Q's means' half difference against I's mean, and the reverse; the worse is the
figure, the systematic phase error of the pair (0.31 % is 0.18 deg). Its cause is the carrier pins'
lag against the sensor pin's, not the channels' match: the sensor pin drives the summing resistors
of both summers, a carrier pin those of one, and each resistor reflects part of its summing node's
load back to its input. Two twins of the summing resistor on each carrier pin (both ends on the
pin, body on vss) bring the figure from 1.10 % to 0.25 % at ss_cold and from 0.87 % to 0.28 % at
ff_cold (design notes, I/Q: the carrier pins' lag; `signoff sim ... iq_quad`, extracted leaves).
On the whole drawn I/Q macro, extracted (C only), the figure reads 0.132 .. 0.196 % over the five
corners (0.155 % at tt, worst ff_cold_rhigh; doc/extracted_iq.md, `make quad-macro-iq`, a record).

**Offsets and the gain ratio** (doc/mismatch_iq.md, `make mismatch-iq`: iq_dc4 at tt over 200
mismatch samples, extracted leaves). Each channel's output offset is untrimmed: I mean 0.11 mV,
sigma 1.78 mV, largest 4.90 mV; Q mean 0.26 mV, sigma 1.55 mV, largest 3.91 mV (sigma about 5 % of
FS at tt, 32.5 mV): a chip that reads small phase angles subtracts it, e.g. from a reading with the
carriers stopped. G_Q/G_I: mean 1.004, sigma 0.035 (0.895 .. 1.104), within +-10 % in 198 of 200;
each channel's gain sigma/mean 2.8 % (I and Q).

**Over the ranges** (doc/crossings_iq.md, `make crossings-iq`, extracted leaves): at the five
crossings that bound the I/Q rows every row is met: gain 2.14 /V at its low end (fs, 1.32 V, 70 C,
low R) and 4.20 /V at sf, 1.14 V, 0 C, high R; nonlinearity 3.09 % there; phase margin >= 71.8 deg;
CM loop gain >= 34.0 dB; power-down supply current 0.34 uA at fs, 1.32 V, 70 C, low R; wake-up
<= 2.0 us (sf, 1.14 V, 0 C, high R); quadrature 0.16 .. 0.27 %.

**Supply current**: 430 uA at tt with both channels and the reference (bench iq_idd; the row binds
at tt only; the single channel draws 231 uA).

**Wire loads.** spice/sqdemod_iq.spice carries the drawn I/Q macro's extracted wiring (`make
wireload`, meas/wireload.py --top sqdemod_iq: the macro's capacitance on each net less the four
blocks' own, each extracted alone; C only), in place of the floor-plan estimates that the first
rows were signed off with:

| net | estimate (fF) | extracted (fF) |
|---|---|---|
| g1 .. g4, each channel | 13.5 / 14.1 / 13.5 / 14.0 | 5.1 / 5.8 / 5.1 / 5.6 |
| outip, outin (outqp, outqn the same) | 24.0 / 24.4 | 28.7 / 28.9 |
| vs_i, vs_q | 17.6 | 17.6 |
| vbn, vbl, vcm, vbp | 67.2, 23.6, 38.4, 34.8 | 29.7, 69.5, 91.2, 96.3 |
| pd, pdb | 38.6, 32.0 | 94.4, 61.7 |
| in1p, in1n (sensor) | 30.7, 30.7 | 29.6, 27.3 |
| in2p, in2n (in3p, in3n within 0.1) | 30.7, 30.7 | 27.4, 24.2 |

The gates' runs are short (the cores sit beside the summers), the outputs' columns run to the top
edge, and the bias's nets run under the whole macro to both channels. The rows above are the
sign-off run with these loads (`signoff run signoff/sqdemod_iq.toml -j 5`, 2026-12-25; the
quadrature figure 0.242 .. 0.315 % against 0.231 .. 0.299 % with the estimates).

**The model, two instances** (bench iq_model, meas/modelbench.py --iq: two sqdemod_va instances on
shared sensor pins, parameters from the block benches at each corner, against the I/Q top level
demodulating 10 MHz carriers, V1, V2, V3 at 100 mV in phase):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh |
|---|---|---|---|---|---|
| I and Q demodulated gain, model (1/V) | 3.310 | 3.461 | 3.894 | 3.001 | 3.652 |
| the same, transistors (1/V) | 3.298 | 3.436 | 3.858 | 2.998 | 3.659 |
| model against transistors (%) (row, <= 10) | 0.37 | 0.73 | 0.93 | 0.10 | 0.18 |

The I/Q transistors demodulate 3.7 .. 5.1 % lower than the single channel at each corner (3.298 against
3.445 /V at tt): the sensor pin now drives two summers through its 1 kOhm source, and the model,
which holds that source and both instances' input resistors, follows it as closely as the
single channel (0.37 against 0.62 % at tt).

## Not met

signoff/pending lists, with reasons: the noise stretch row (196 nV/rtHz at tt against 50; its
contributors in doc/noise.md, three attempts in the design notes, noise attempt: loads, noise
attempt: quad and noise attempt: summing resistors: out of reach in this architecture, printed by
signoff as unmet, out of reach) and the plan's nonlinearity aim (3.22 % at one crossing against
3.2 %, above).

The design review's aim of 30 dB of CM loop gain at every crossing (L4) is met with the cmfb drawn
and extracted since its PMOS mirror (56/4) and pull-downs (72/4) were resized: 32.14 dB at worst
(fs, 1.14 V, 70 C, high R) over the 60 crossings, against 29.57 dB before (design notes, CM loop
attempt: pull-downs, mirror, and mirror and pull-downs, the last kept).

Two former aims are no longer on the pending list (design review, D2). The plan's aim for the quad's least
full-scale overdrive (80 mV; 18.4 mV at sf, 1.14 V, 0 C, high R) is retired: it served only the
nonlinearity, and nonlinearity was <= 3.18 % at every crossing (3.22 % at one crossing since the
cmfb's resizing, above). The input common-mode range is a
measured figure of this datasheet (Operating conditions), not an aim: 0.72 .. 1.02 V with the four
blocks extracted (4.05 % of nonlinearity at ss_cold, 0.70 V, on the 11 x 11 grid; 3.87 % there with the core alone
extracted before the cmfb's resizing; doc/records/input_cm.md, `make records-cm`).
