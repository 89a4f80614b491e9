# Noise attempt: quad W 57, the gain centred higher (not kept; input noise row out of reach)

**Seen:** the stretch row (input-referred noise at 100 kHz, V2 = 100 mV, <= 50 nV/rtHz at tt, the
specification) reads 203 nV/rtHz. The architecture plan, Beyond the first release, step 1, asks
for the contributors and three recorded attempts, each keeping every binding row at the five
corners; the design review, N4: an attempt that spends supply current without meeting its row is
recorded, not kept. This record is the second attempt (att2); the other two are the design notes,
noise attempt: loads, and noise attempt: summing resistors.

**Runs.** Every figure here is **schematic** (all four blocks schematics, estimated wire loads),
tree at 8ffb76c with the attempt's sizes edited into xschem/ (not committed), after
`make netlist layout`:
`signoff sim signoff/sqdemod.toml dc ft ac stb startup idd model demod noise --schematic -j 2 --out build/w/att2`
(the baseline att0 the same with `--out build/w/att0`; each row at its own corners), and the
quadrature row, which that list leaves out,
`signoff sim signoff/sqdemod.toml demod_tt --schematic -j 1 --out build/w/att2q` (att0:
`--out build/w/att0q`). Contributors: the noise bench's deck from build/w/attN/spec/noise/tt/run.sp
(N = 0, 2) run again in ngspice with one summary point (`noise v(outp,outn) vv1 lin 1 100k 100k 1`,
`print all`), generator amplitudes squared and summed by block; the sums equal onoise squared
(within 0.01 nV/rtHz) in every run. Shares of the input figure are each block's output noise times
vn/onoise.

## Cause of the shortfall

| block, referred to the input (nV/rtHz) | att0 | att2 |
|---|---|---|
| core loads (ML1a/b, ML2a/b) | 123.8 | 112.0 |
| summing resistors (R1..R8) | 97.4 | 92.3 |
| quad (M1..M4) | 77.8 | 71.3 |
| follower sinks (MK1..MK4) | 73.8 | 69.9 |
| followers (MF1..MF4) | 70.3 | 66.6 |
| 1 kOhm sources; cmfb and bias | 5.8; < 0.1 | 5.8; < 0.1 |
| vn (bench noise, tt) | 203.2 | 188.4 |

- No block dominates: five of them lie within 70 .. 124 nV/rtHz. 50 nV/rtHz needs every one cut
  ~3.5x in amplitude (~12x in power).
- Gate side (resistors, followers, sinks, quad: ~160 nV/rtHz together at att0): each gate's noise
  moves its quad device's current through the device's whole gm, K*(Vov0 +- g*V2), with Vov0 ~0.2 V
  at tt (bench model). The wanted V1 moves it only through 4*K*g^2*V2, with g*V2 = 47 mV. So the
  ~13 nV/rtHz at each sum node reaches the input as 97 nV/rtHz for the four nodes together.
  - A lower Vov0 (a larger quad at the same current) or a larger g cuts that factor.
  - The gate swing against Vov0 also sets the nonlinearity, so every gain of this kind is paid from
    the nonlinearity margin.
  - V2 = 100 mV is fixed by the specification.

## Attempt

The gain centred higher in its window, by a larger quad at the same current (lower Vov0).

| run | what changed | vn tt (nV/rtHz) | idd tt (uA) | gain dc: tt, ss_hot, ss_cold, ff_cold, ff_cold_rhigh (1/V) | spread max/min (max/tt) | demod min .. max (1/V) | nonlin. worst (%) | bw ss_hot (MHz) |
|---|---|---|---|---|---|---|---|---|
| att0 | baseline | 203.2 | 227.7 | 3.870, 3.995, 4.568, 3.551, 4.367 | 1.286 (1.180) | 3.680 .. 4.814 | 3.10 | 28.6 |
| att2 | quad M1..M4 W 50 -> 57 (L 2.5) | 188.4 | 227.7 | 4.260, 4.394, 4.976, 3.918, 4.778 | 1.270 (1.168) | 4.069 .. 5.264 | 3.67 | 27.9 |

Binding rows (limit; att0 / att2). All are met on the schematic in both runs:

| row | att0 | att2 |
|---|---|---|
| gain, 2..6 /V | met | met |
| nonlinearity, <= 4 % (ss_cold) | 3.10 | 3.67 |
| feedthrough, 40 samples at ss_hot (worst) | 40/40 (4.30 %) | 40/40 (4.17 %) |
| bandwidth, >= 20 MHz | 28.6 | 27.9 |
| CMFB phase margin, >= 55 deg (ff_cold) | 66.6 | 66.2 |
| start-up, <= 20 us (ss_hot) | 8.45 | 8.45 |
| supply current, <= 370 uA at tt | 227.7 | 227.7 |
| model against transistors, <= 10 % (ss_cold) | 4.20 | 4.69 |
| demod, 2..6 /V | met | met (5.26 at ss_cold) |
| demod quadrature, <= 5 % at tt | 0.0064 | 0.0086 |
| noise (stretch), <= 50 nV/rtHz | 203.2 missed | 188.4 missed |

- The limit was the nonlinearity row at ss_cold, not the gain window: quad W 55 / 57 / 60 gave
  3.51 / 3.67 / 3.92 % (quick looks).
- A larger load RL (load W 3.9) gave the same trade: 193.8 nV/rtHz at 3.80 %.
- Quick looks: ngspice on build/w/att0's decks with the sizes edited in their cell netlist; not a
  signoff run.

Outside the five corners, bench dc at the crossings of the crossings record (doc/crossings.md) that
bound nonlinearity and gain (`signoff sim bench/crossings.toml dc --corner X --schematic -j 1`,
schematic). Each cell is nonlinearity and gain:

| crossing | att0 | att2 |
|---|---|---|
| sf, 1.14 V, 0 C, high R | 3.81 %, 5.02 | **4.50 %**, 5.44 |
| sf, 1.32 V, 0 C, high R | 3.51 %, 5.14 | **4.17 %**, 5.58 |
| fs, 1.32 V, 70 C, low R | 2.40 %, 2.54 | 2.40 %, 2.81 |

## Outcome

- The row stays unmet: 188.4 nV/rtHz against 50 (168 nV/rtHz at best over the three attempts, in
  the design notes, noise attempt: summing resistors). The attempt spends no supply current
  (227.7 uA, as the baseline).
- It meets every binding row at the five corners, but pays for its noise with the nonlinearity
  margin: 4.50 % and 4.17 % at the two sf crossings above, where the architecture plan, Beyond the
  first release, step 1, aims the other way (<= 3.2 % at every crossing). Recorded, not kept: the
  quad stays at W 50.
