# Input noise at 100 kHz: three attempts, row out of reach

**Seen:** the stretch row (input-referred noise at 100 kHz, V2 = 100 mV, <= 50 nV/rtHz at tt, the
specification) reads 203 nV/rtHz. The architecture plan, Beyond the first release, step 1, asks
for the contributors and three recorded attempts, each keeping every binding row at the five
corners; the design review, N4: an attempt that spends supply current without meeting its row is
recorded, not kept.

**Runs.** Every figure below is **schematic core** (all four blocks schematics, estimated wire
loads), tree at 8ffb76c with the attempt's sizes edited into xschem/ (not committed), after
`make netlist layout`:
`signoff sim signoff/sqdemod.toml dc ft ac stb startup idd model demod noise --schematic -j 2 --out build/w/attN`
(N = 0 baseline, 1..3 the attempts; each row at its own corners), and the quadrature row, which that
list leaves out, `signoff sim signoff/sqdemod.toml demod_tt --schematic -j 1 --out build/w/attNq`.
Contributors: the noise bench's deck from build/w/attN/spec/noise/tt/run.sp run again in ngspice
with one summary point (`noise v(outp,outn) vv1 lin 1 100k 100k 1`, `print all`), generator
amplitudes squared and summed by block; the sums equal onoise squared (within 0.01 nV/rtHz) in all
four runs. Shares of the input figure are each block's output noise times vn/onoise.

## Cause of the shortfall

| block, referred to the input (nV/rtHz) | att0 | att1 | att2 | att3 |
|---|---|---|---|---|
| core loads (ML1a/b, ML2a/b) | 123.8 | 94.9 | 112.0 | 86.5 |
| summing resistors (R1..R8) | 97.4 | 96.5 | 92.3 | 76.7 |
| quad (M1..M4) | 77.8 | 77.5 | 71.3 | 72.0 |
| follower sinks (MK1..MK4) | 73.8 | 73.1 | 69.9 | 71.0 |
| followers (MF1..MF4) | 70.3 | 69.7 | 66.6 | 67.7 |
| 1 kOhm sources; cmfb and bias | 5.8; < 0.1 | 5.8; < 0.1 | 5.8; < 0.1 | 5.8; < 0.1 |
| vn (bench noise, tt) | 203.2 | 185.9 | 188.4 | 168.0 |

- No block dominates: five of them lie within 70 .. 124 nV/rtHz. 50 nV/rtHz needs every one cut
  ~3.5x in amplitude (~12x in power).
- Loads: at the output, 1/f 16.4 nV/rtHz against 18.2 nV/rtHz thermal (att0). The model's thermal
  term in triode is ~1.5x the 12.2 nV/rtHz of sqrt(2*4kT*RL). The loads' thermal noise alone refers
  to ~92 nV/rtHz, above the plan's 61 nV/rtHz floor. Larger loads remove only the 1/f part (att1:
  1/f 8.8, thermal 16.4 nV/rtHz).
- Gate side (resistors, followers, sinks, quad: ~160 nV/rtHz together at att0): each gate's noise
  moves its quad device's current through the device's whole gm, K*(Vov0 +- g*V2), with Vov0 ~0.2 V
  at tt (bench model). The wanted V1 moves it only through 4*K*g^2*V2, with g*V2 = 47 mV. So the
  ~13 nV/rtHz at each sum node reaches the input as 97 nV/rtHz for the four nodes together.
  - A lower Vov0 (a larger quad at the same current) or a larger g cuts that factor.
  - The gate swing against Vov0 also sets the nonlinearity, so every gain of this kind is paid from
    the nonlinearity margin (att2, att3).
  - V2 = 100 mV is fixed by the specification.

## Attempts

| run | what changed | vn tt (nV/rtHz) | idd tt (uA) | gain dc: tt, ss_hot, ss_cold, ff_cold, ff_cold_rhigh (1/V) | spread max/min (max/tt) | demod min .. max (1/V) | nonlin. worst (%) | bw ss_hot (MHz) |
|---|---|---|---|---|---|---|---|---|
| att0 | baseline | 203.2 | 227.7 | 3.870, 3.995, 4.568, 3.551, 4.367 | 1.286 (1.180) | 3.680 .. 4.814 | 3.10 | 28.6 |
| att1 | loads ML1a/b, ML2a/b 4.5/2 -> 8/4 (area x3.6; W/L 2.25 -> 2, for the same gain: at 9/4 the gain fell to 3.51) | 185.9 | 226.1 | 3.842, 3.983, 4.404, 3.529, 4.219 | 1.248 (1.146) | 3.651 .. 4.622 | 3.02 | 27.1 |
| att2 | quad M1..M4 W 50 -> 57 (L 2.5) | 188.4 | 227.7 | 4.260, 4.394, 4.976, 3.918, 4.778 | 1.270 (1.168) | 4.069 .. 5.264 | 3.67 | 27.9 |
| att3 | summing R1..R8 2.85/171 -> 2.85/114 (~20 -> ~13 kOhm); with loads 8/4 and quad W 60 | 168.0 | 226.1 | 4.195, 4.369, 4.774, 3.835, 4.595 | 1.245 (1.138) | 3.885 .. 4.844 | 3.61 | 25.0 |

Binding rows, each run (limit; att0 / att1 / att2 / att3). All are met on the schematic in all four
runs:

| row | att0 | att1 | att2 | att3 |
|---|---|---|---|---|
| gain, 2..6 /V | met | met | met | met |
| nonlinearity, <= 4 % (ss_cold) | 3.10 | 3.02 | 3.67 | 3.61 |
| feedthrough, 40 samples at ss_hot (worst) | 40/40 (4.30 %) | 40/40 (4.31 %) | 40/40 (4.17 %) | 40/40 (4.23 %) |
| bandwidth, >= 20 MHz | 28.6 | 27.1 | 27.9 | 25.0 |
| CMFB phase margin, >= 55 deg (ff_cold) | 66.6 | 65.6 | 66.2 | 65.1 |
| start-up, <= 20 us (ss_hot) | 8.45 | 8.45 | 8.45 | 8.45 |
| supply current, <= 370 uA at tt | 227.7 | 226.1 | 227.7 | 226.1 |
| model against transistors, <= 10 % (ss_cold) | 4.20 | 4.65 | 4.69 | 5.28 |
| demod, 2..6 /V | met | met | met (5.26 at ss_cold) | met |
| demod quadrature, <= 5 % at tt | 0.0064 | 0.0083 | 0.0086 | 0.0104 |
| noise (stretch), <= 50 nV/rtHz | 203.2 missed | 185.9 missed | 188.4 missed | 168.0 missed |

- **att1.** Larger loads against 1/f, at the same gain. The quad was left alone: its 1/f is 5.7 of
  its 15.4 nV/rtHz at the output. A quick look with the quad at 100/5 (x4 area) and loads 8/4 gave
  vn 191 nV/rtHz, because the gain fell, and 14.8 MHz at ss_hot, a bandwidth fail. Loads at 11.9/6
  gave 183.6 nV/rtHz and 24.6 MHz (quick look at tt and ss_hot only).
  - Quick looks: ngspice on build/w/att0's decks with the sizes edited in their cell netlist; not a
    signoff run.
- **att2.** Gain centred higher. The limit was the nonlinearity row at ss_cold, not the gain
  window: quad W 55 / 57 / 60 gave 3.51 / 3.67 / 3.92 % (quick looks). A larger load RL (load W
  3.9) gave the same trade: 193.8 nV/rtHz at 3.80 %.
- **att3.** Lower summing resistance alone lost gain (20/21 -> 13.3/14.3 of the source's signal):
  at ~10 kOhm, vn 209.6 nV/rtHz, 3.54 /V at tt. Hence combined with att1 and a larger quad, taking
  nonlinearity up to about att2's.
  - L was shortened, not W widened: at W 5.73 (same squares, twice the area) bandwidth at ss_hot
    fell to 25.0 MHz at ~10 kOhm, against 26.4 MHz at 2.85/85.5.
  - Resistor area falls from 487 to 325 um^2.

Outside the five corners, bench dc at the crossings of doc/crossings.md that bound nonlinearity and
gain (`signoff sim bench/crossings.toml dc --corner X --schematic -j 1`, schematic core). Each cell
is nonlinearity and gain:

| crossing | att0 | att1 | att2 | att3 |
|---|---|---|---|---|
| sf, 1.14 V, 0 C, high R | 3.81 %, 5.02 | 3.75 %, 4.88 | **4.50 %**, 5.44 | **4.47 %**, 5.25 |
| sf, 1.32 V, 0 C, high R | 3.51 %, 5.14 | 3.47 %, 4.99 | **4.17 %**, 5.58 | **4.16 %**, 5.39 |
| fs, 1.32 V, 70 C, low R | 2.40 %, 2.54 | 2.39 %, 2.60 | 2.40 %, 2.81 | 2.24 %, 2.86 |

att1 at the crossings that bound the model and the header:
- the model bench at fs, 1.32 V, 70 C, low R: 6.89 % (att0 7.08 %);
- bench op at sf, 1.14 V, 0 C, low R: header drop at full scale 69.8 mV (att0 66.9 mV).

## Outcome

- The row stays unmet: 168 nV/rtHz at best (att3), against 50. None of the attempts spends supply
  current (226..228 uA).
- att2 and att3 meet every binding row at the five corners. They pay for their noise with the
  nonlinearity margin: 4.2..4.5 % at two sf crossings, where the architecture plan, Beyond the
  first release, step 1, aims the other way (<= 3.2 % at every crossing). Recorded, not kept.
- att1 (loads 8/4) improves noise by 8.5 % without spending current and narrows the gain spread
  (1.286 -> 1.248). It meets every binding row.
  - Slightly better: nonlinearity (3.10 -> 3.02 %), and at the crossings above the nonlinearity,
    the header and the model.
  - Slightly worse: bandwidth at ss_hot (28.6 -> 27.1 MHz), phase margin (66.6 -> 65.6 deg) and the
    model row at ss_cold (4.20 -> 4.65 %).
  - It is the one candidate for the circuit.
  - Kept: the loads are 8/4 in xschem/core.sch and layout/core.tcl (the same script, two fingers of
    8 um a side; DRC zero and LVS matched, `signoff run signoff/core.toml`), on top of the
    nonlinearity change of the design notes (nonlinearity margin), which had moved the baseline
    to 216 nV/rtHz on the schematic (lower gain).
  - The final circuit (`signoff run signoff/sqdemod.toml`, extracted core): 197 nV/rtHz at tt,
    supply current 233 uA, every binding row met; at the 60 crossings (doc/crossings.md) every
    row and budget met, header at sf, 1.14 V, 0 C, low R 67.5 mV (63.7 with the 4.5/2 loads).
    Its contributors: doc/noise.md (`make noise`).
