# sqdemod: 1.2 V square-law four-quadrant multiplier (SKY130) — datasheet

sqdemod is the synchronous demodulator of an impedance-sensor chip: a four-quadrant analog
multiplier, Vout = G V1 V2, that multiplies the sensor signal V1 by the carrier V2, so that the
mean of its output is the in-phase part of the sensor's response. It works from one 1.14 to
1.32 V rail, 0 to 70 C, at transistor level on the SKY130 kit, with at least 20 MHz of bandwidth
into 1 pF a side.

Every figure says where it comes from:
- **extracted**: `signoff run signoff/sqdemod.toml` (the run that CI makes), the core (quad and
  loads) extracted from its layout with capacitance only, summer, cmfb and bias as schematics with
  estimated loads of the routing between blocks. The figures below were read from a run of that
  command made on this page's circuit and benches (build/signoff/sqdemod/spec/values.csv); CI
  makes the same run on every landing.
- **schematic**: the crossing record, doc/crossings.md (`make crossings`), every block a schematic.
- **model**: the Verilog-A model (model/sqdemod.va), parameters extracted at the same corner.
- Other records are named where they are used: doc/mismatch.md (`make mismatch`), doc/extracted.md
  (`make extracted`), doc/records/ (`make records`), and the runs of `make datasheet`
  (build/datasheet/, which also draws the plots).

## What it is

```
  in1p in1n in2p in2n   (each through 1 kOhm; common mode 0.78 V)
    |    |    |    |
 +--v----v----v----v--+  g1..g4  +------------------------+  outp, outn
 | summer             |--------->| core (drawn)           |----------+---> 1 pF each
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

V1 and V2 are the amplitudes of each input's balanced halves: "+-100 mV" is a +-200 mV
differential swing. Full scale (FS) is abs(Vout) at V1 = V2 = 100 mV (39 mV at tt).

## Operating conditions

| condition | value | source |
|---|---|---|
| supply | 1.14 .. 1.32 V | specification |
| temperature | 0 .. 70 C | specification |
| input common mode, both pairs | 0.78 V nominal; gain and nonlinearity rows hold from 0.70 to 1.02 V at all five corners (tt, ss_hot, ff_cold, ff_cold_rhigh to 1.10 V, the sweep's end; ss_cold to 1.02 V) | doc/records/input_cm.md, transistors (dc bench on a 20 mV grid, extracted core) |
| source impedance | 1 kOhm on each input line (every figure here is with it) | specification |
| input resistance | each pin sees one summing resistor rin to the common mode under balanced drive: rin = 19.6 kOhm at tt, 16.6 .. 22.8 kOhm over the five corners | model bench (bench blk_summer), schematic summer |
| load | 1 pF from each output to ground | specification |
| output resistance | 4.50 kOhm a side at tt, 3.91 .. 5.26 kOhm over the five corners (loads and quad, at vcm) | model bench (bench blk_core), extracted core |
| output common mode | vcm from the reference: 0.116 V at tt; 0.089 .. 0.169 V over the 60 crossings | bench op, crossings record (schematic) |

Below 0.70 V of input common mode the nonlinearity row fails first (4.9 .. 6.2 % at 0.68 V at
four corners); above 1.02 V at ss_cold the gain falls under 2 /V (1.98 at 1.04 V). The causes
have not been run down: the gates fall with the input common mode, which takes headroom from the
followers' sinks at the low end; that is the likely cause there, not a measured one.

## Rows of the specification at the five corners

Corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 70 C, high R and C), ss_cold (1.14 V, 0 C, high R and
C), ff_cold (1.32 V, 0 C, low R and C), ff_cold_rhigh (1.32 V, 0 C, fast devices, high R and C).
Margin: to the nearer limit, at the row's worst corner. All figures **extracted**
(`signoff run signoff/sqdemod.toml`) unless marked.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | margin | source |
|---|---|---|---|---|---|---|---|---|
| gain Vout/(V1 V2), DC, four-point at +-100 mV (1/V) | 2 .. 6 | 3.874 | 3.992 | 4.565 | 3.563 | 4.380 | 1.44 (ss_cold, to 6) | bench dc |
| nonlinearity, % of FS (41 x 41 grid) | <= 4 | 1.60 | 1.72 | 3.09 | 1.25 | 2.30 | 0.91 (ss_cold) | bench dc |
| feedthrough: samples <= 5 % of FS, of 40 (mismatch) | >= 38 | | 40 (worst 3.49 %) | | | | 2 samples | bench ft |
| bandwidth, V1 swept, V2 = 100 mV (MHz) | >= 20 at ss | 32.9 (a) | 28.1 | 28.8 | 39.2 (a) | 28.8 (a) | 8.1 (ss_hot) | bench ac |
| CMFB phase margin (deg) | >= 55 | 73.0 | 78.2 | 80.3 | 66.1 | 76.8 | 11.1 (ff_cold) | bench stb |
| reference start-up from a 10 us ramp (us) | <= 20 | 8.11 | 8.45 | 8.28 | 7.71 | 7.53 | 11.6 (ss_hot) | bench startup |
| supply current (uA) | <= 370 at tt | 228 | 207 (b) | 161 (b) | 278 (b) | 170 (b) | 142 (tt) | bench idd |
| model's 10 MHz gain against the transistors' (%) | <= 10 | 2.65 | 4.24 | 4.53 | 1.29 | 2.36 | 5.47 (ss_cold) | bench model (**model** against extracted) |
| main function: 10 MHz demodulation, in phase (1/V) | 2 .. 6 | 4.039 | 4.180 | 4.802 | 3.690 | 4.604 | 1.20 (ss_cold, to 6) | bench demod |
| quadrature output, 10 MHz, long record (% of in-phase) | <= 5 at tt | 0.033 | | | | | 4.97 | bench demod_tt |
| input noise at 100 kHz, V2 = 100 mV (nV/rtHz), stretch | < 50 at tt | 203 | | | | | **unmet** | bench noise, .noise estimate |

(a) Not a binding corner of the row: from `make datasheet` (bench ac at each corner,
extracted) and doc/extracted.md. (b) Not a binding corner of the row: from `make datasheet`
(bench idd at each corner, extracted).

The drawn core alone (`signoff run signoff/core.toml`): DRC zero, LVS matched, and its row
(bench core_dc: gates driven through the followers' output resistance, output common mode held by
a bench servo) nonlinearity 0.91 .. 1.74 % over the five corners against 4 %.

Schematic against extracted core (doc/extracted.md, `make extracted`, both views at the five
corners): gain within 0.33 %, nonlinearity within 0.61 %, bandwidth -1.8 .. -2.2 % (the drawn
core's wiring).

The stretch row (input noise) is an estimate from .noise (ngspice has no periodic noise, and its
devices are silent in transient): 203 nV/rtHz at tt, 40 nV/rtHz at the output. Its contributors
have not been analysed and no attempt at the row has been made.

## Mismatch

doc/mismatch.md (`make mismatch`, extracted core, signoff's fixed seeds):
- feedthrough at ss_hot over 200 samples: 200 of 200 at most 5 % of FS; worst 4.38 % (sample 48),
  mean 1.33 %, sigma 0.75 % (the row's own 40-sample run: 40 of 40, worst 3.49 %);
- output offset at tt over 40 samples: sigma 1.90 mV, largest 3.8 mV (about 10 % of FS);
- gain at tt over 40 samples: mean 3.873 /V, sigma/mean 3.1 % (3.66 .. 4.11 /V).

![Feedthrough histogram](img/ft_histogram.png)

## Supply current

From the idd bench (transient mean, inputs at their common mode, extracted core): 228 uA at tt,
207 uA at ss_hot, 161 uA at ss_cold, 278 uA at ff_cold, 170 uA at ff_cold_rhigh (`make datasheet`
runs; the row binds at tt only). It follows the reference current, which grows as 1/Rs^2: 3.95
(ss_cold) .. 6.80 uA (ff_cold) at the five corners, 3.79 .. 9.47 uA over the crossings.

## Over the specification's ranges

doc/crossings.md (`make crossings`, **schematic**): the full factorial of process (tt ss ff sf
fs), supply (1.14, 1.32 V), temperature (0, 70 C) and poly (low, typical, high), 60 crossings,
benches dc, startup, stb and op at each, with the model bench (the summer's and the core's block
benches, the model and the whole circuit's 10 MHz demodulation) and the bias block's bench. Every
row and design budget is met at every crossing; the worst of each:

| figure | worst crossing | limit or budget |
|---|---|---|
| gain | 2.54 /V (fs, 1.32 V, 70 C, low R) .. 5.14 /V (sf, 1.32 V, 0 C, high R) | 2 .. 6 |
| nonlinearity | **3.81 %** (sf, 1.14 V, 0 C, high R): the thinnest margin of the design | <= 4 % |
| demodulated gain, 10 MHz | 2.64 /V (fs, 1.32 V, 70 C, low R) .. 5.49 /V (sf, 1.32 V, 0 C, high R) | 2 .. 6 |
| model against transistors, 10 MHz | 7.08 % (fs, 1.32 V, 70 C, low R); 0.53 % at best | <= 10 % |
| start-up | 9.24 us (fs, 1.14 V, 70 C, low R) | <= 20 us |
| CMFB phase margin | 65.6 deg (tt, 1.32 V, 70 C, low R) | >= 55 deg |
| CM loop DC gain | 30.07 dB (fs, 1.32 V, 70 C, high R) | >= 30 dB (budget) |
| header drop, full scale | 66.9 mV (sf, 1.14 V, 0 C, low R) | >= 60 mV (budget) |
| follower sink Vds - Vdsat, full scale | 36 mV (fs, 1.32 V, 70 C, low R) | >= 30 mV (budget) |
| cmfb input pair Vsd - Vdsat, full scale | 42 mV (fs, 1.14 V, 70 C, high R) | >= 30 mV (budget) |
| vbl mirror Vsd - Vdsat | 90 mV (fs, 1.14 V, 70 C, low R) | >= 30 mV (budget) |
| start-up device, running: su under its threshold | 437 mV (sf, 1.32 V, 70 C, high R) | recorded |

Gain against supply and temperature at the typical process (doc/records/supply_temp.md, model
bench at each point): transistors' 10 MHz gain 3.71 (1.14 V, 70 C) .. 4.34 /V (1.32 V, 0 C); it
falls ~14 % from 0 to 70 C (the quad's K follows the hole mobility) and moves under 1 % with
the supply.

## The Verilog-A model

model/sqdemod.va (OpenVAF, `make model`; ports as the IP's) reads as the circuit's equations:
the eight input resistors to the summing nodes; per gate a follower of gain gf and a second-order
gate response with a zero (the followers are fed from the resistors, so their output impedance
rises with frequency and the gate response peaks: +3 % at 10 MHz, +14 % near 28 MHz at tt); each
quad device's current kp/2 xe^2 (1 + theta xe) with a smooth moderate-inversion tail; the CM loop
as a first-order move of the quad's source that returns the quad's total current to its rest
value; the loads as the output resistance at the operating point, with the output capacitance;
a feedthrough term per input and the static offset; a constant supply current.

Its parameters come from two block benches that the model bench (meas/modelbench.py, bench model
of signoff/sqdemod.toml) runs at each corner with that corner's models: bench blk_summer (the
summer loaded by the real core) gives rin, gf, the gates' rest levels and the gate response;
bench blk_core (the core driven as the summer drives it, loaded by 1 pF and the real cmfb) gives
the device law, fitted to a 17-point gate sweep, the curvature K, the output resistance and pole
and the offsets. At tt: K = 1.023 mA/V^2 (curvature), kp = 0.729 mA/V^2, vov0 = 0.200 V, theta =
0.65 /V, slope factor 1.60; the card of each corner is listed in doc/records/dc_surface.md.

Accuracy (**model** against **extracted**; over the 60 crossings, on the schematic, the 10 MHz gain
error is 0.53 .. 7.08 %, worst at fs, 1.32 V, 70 C, low R, doc/crossings.md):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | source |
|---|---|---|---|---|---|---|
| 10 MHz demodulated gain, model (1/V) | 4.146 | 4.357 | 5.019 | 3.738 | 4.713 | bench model |
| the same, transistors (1/V) | 4.039 | 4.180 | 4.802 | 3.690 | 4.604 | bench model |
| model against transistors (%) (row, <= 10) | 2.65 | 4.24 | 4.53 | 1.29 | 2.36 | bench model |
| four-point DC gain, model against the core bench (%) | 0.17 | 0.28 | 0.85 | 0.18 | 0.04 | bench model |
| DC surface, largest difference at the 121 shared points (% of FS) | 0.52 | 0.18 | 0.34 | 0.84 | 1.55 | doc/records/dc_surface.md |
| -3 dB bandwidth, model against transistors (%) | +9.6 | +9.3 | +9.6 | +10.1 | +8.3 | bench model_ac (`make datasheet`) |

The model reads the 10 MHz gain 1.3 .. 4.5 % high and the small-signal bandwidth 8 .. 10 % high.
Two interactions between blocks that neither block bench holds account for the bandwidth (design
notes, model bandwidth): the gates that V2 turns on are slower than the others, and the output
node is ~4 % slower in place than with ideal gate sources. The model holds no headroom limit: it
does not show the loss of gain towards the ends of the input common-mode range, and its gain does
not depend on the input common mode. Its output common mode is static at vcm except for the
quad's second-harmonic current; its supply current is a constant (228 uA).

![Model against transistors](img/model_vs_transistors.png)

## Long records on the model

- DC transfer surface, 41 x 41 at every corner (doc/records/dc_surface.md): model gain
  3.533 .. 4.552 /V, nonlinearity 1.11 .. 2.93 % (ss_cold) of FS; checked on the transistors' dc
  bench at 121 points a corner (largest difference 1.55 % of FS, ff_cold_rhigh).
- 10,000 carrier periods at tt (doc/records/demod_long.md): demodulated gain 4.149 /V; output
  DC 20.75 mV, second harmonic 17.45 mV (-1.5 dB), fourth 39 uV (-54 dB); after a first-order
  low-pass at 100 kHz the ripple is 0.17 mV peak-to-peak (0.84 % of the mean), at 1 MHz 1.74 mV
  (8.4 %). The odd harmonics are the record's numerical floor (the nominal model has no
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

## Layout

The core (quad and triode loads) is drawn by layout/core.tcl with the kit's Magic device
generators: 32.9 x 44.4 um (1459 um^2). The quad stands as two rows A B C D D C B A /
C D A B B A D C with a dummy at each row end (every device's centroid at the array's centre), the
loads A B B A with dummies, an n-tap ring on vs and a p-tap ring on vss. DRC zero and LVS matched
(`signoff run signoff/core.toml`). The summer, cmfb and bias are not drawn: they are simulated as
schematics with estimated wire loads.

![core layout](img/core_layout.png)

The PNGs are generated: meas/plot_datasheet.py, meas/plot_demod.py, meas/plot_model.py,
meas/plot_ft_hist.py (`make datasheet`), meas/records.py (`make records`) and meas/plot_layout.py
(`make layout-png`), each from the runs named in its caption.

## Not met

signoff/pending lists, with reasons: the noise stretch row (unmet, no attempt), and three of the
plan's budgets that no row needs: the gate pole (-3 dB 44 .. 62 MHz against >= 90 at tt; the
bandwidth row is met), the quad's overdrive (~0.18 V at rest at tt, bench op, against ~0.24 V
planned; the
nonlinearity row is met) and the CM loop's unity gain (3.8 MHz at tt against 5 .. 8; the phase
margin and loop gain are met).
