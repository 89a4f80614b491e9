# Noise attempt: loads 8/4 against their 1/f noise (kept; input noise row out of reach)

**Seen:** the stretch row (input-referred noise at 100 kHz, V2 = 100 mV, <= 50 nV/rtHz at tt, the
specification) reads 203 nV/rtHz. The architecture plan, Beyond the first release, step 1, asks
for the contributors and three recorded attempts, each keeping every binding row at the five
corners; the design review, N4: an attempt that spends supply current without meeting its row is
recorded, not kept. This record is the first attempt (att1); the other two are the design notes,
noise attempt: quad, and noise attempt: summing resistors.

**Runs.** Every figure here is **schematic** (all four blocks schematics, estimated wire loads),
tree at 8ffb76c with the attempt's sizes edited into xschem/ (not committed), after
`make netlist layout`:
`signoff sim signoff/sqdemod.toml dc ft ac stb startup idd model demod noise --schematic -j 2 --out build/w/att1`
(the baseline att0 the same with `--out build/w/att0`; each row at its own corners), and the
quadrature row, which that list leaves out,
`signoff sim signoff/sqdemod.toml demod_tt --schematic -j 1 --out build/w/att1q` (att0:
`--out build/w/att0q`). Contributors: the noise bench's deck from build/w/attN/spec/noise/tt/run.sp
(N = 0, 1) run again in ngspice with one summary point (`noise v(outp,outn) vv1 lin 1 100k 100k 1`,
`print all`), generator amplitudes squared and summed by block; the sums equal onoise squared
(within 0.01 nV/rtHz) in every run. Shares of the input figure are each block's output noise times
vn/onoise.

## Cause of the shortfall

| block, referred to the input (nV/rtHz) | att0 | att1 |
|---|---|---|
| core loads (ML1a/b, ML2a/b) | 123.8 | 94.9 |
| summing resistors (R1..R8) | 97.4 | 96.5 |
| quad (M1..M4) | 77.8 | 77.5 |
| follower sinks (MK1..MK4) | 73.8 | 73.1 |
| followers (MF1..MF4) | 70.3 | 69.7 |
| 1 kOhm sources; cmfb and bias | 5.8; < 0.1 | 5.8; < 0.1 |
| vn (bench noise, tt) | 203.2 | 185.9 |

- No block dominates: five of them lie within 70 .. 124 nV/rtHz. 50 nV/rtHz needs every one cut
  ~3.5x in amplitude (~12x in power).
- Loads, the largest contributor at att0: at the output, 1/f 16.4 nV/rtHz against 18.2 nV/rtHz
  thermal (att0). The model's thermal term in triode is ~1.5x the 12.2 nV/rtHz of
  sqrt(2*4kT*RL). The loads' thermal noise alone refers to ~92 nV/rtHz, above the plan's
  61 nV/rtHz floor. Larger loads remove only the 1/f part (att1: 1/f 8.8, thermal 16.4 nV/rtHz).

## Attempt

Larger loads against 1/f, at the same gain.

| run | what changed | vn tt (nV/rtHz) | idd tt (uA) | gain dc: tt, ss_hot, ss_cold, ff_cold, ff_cold_rhigh (1/V) | spread max/min (max/tt) | demod min .. max (1/V) | nonlin. worst (%) | bw ss_hot (MHz) |
|---|---|---|---|---|---|---|---|---|
| att0 | baseline | 203.2 | 227.7 | 3.870, 3.995, 4.568, 3.551, 4.367 | 1.286 (1.180) | 3.680 .. 4.814 | 3.10 | 28.6 |
| att1 | loads ML1a/b, ML2a/b 4.5/2 -> 8/4 (area x3.6; W/L 2.25 -> 2, for the same gain: at 9/4 the gain fell to 3.51) | 185.9 | 226.1 | 3.842, 3.983, 4.404, 3.529, 4.219 | 1.248 (1.146) | 3.651 .. 4.622 | 3.02 | 27.1 |

Binding rows (limit; att0 / att1). All are met on the schematic in both runs:

| row | att0 | att1 |
|---|---|---|
| gain, 2..6 /V | met | met |
| nonlinearity, <= 4 % (ss_cold) | 3.10 | 3.02 |
| feedthrough, 40 samples at ss_hot (worst) | 40/40 (4.30 %) | 40/40 (4.31 %) |
| bandwidth, >= 20 MHz | 28.6 | 27.1 |
| CMFB phase margin, >= 55 deg (ff_cold) | 66.6 | 65.6 |
| start-up, <= 20 us (ss_hot) | 8.45 | 8.45 |
| supply current, <= 370 uA at tt | 227.7 | 226.1 |
| model against transistors, <= 10 % (ss_cold) | 4.20 | 4.65 |
| demod, 2..6 /V | met | met |
| demod quadrature, <= 5 % at tt | 0.0064 | 0.0083 |
| noise (stretch), <= 50 nV/rtHz | 203.2 missed | 185.9 missed |

- The quad was left alone: its 1/f is 5.7 of its 15.4 nV/rtHz at the output.
- A quick look with the quad at 100/5 (x4 area) and loads 8/4 gave vn 191 nV/rtHz, because the
  gain fell, and 14.8 MHz at ss_hot, a bandwidth fail.
- Loads at 11.9/6 gave 183.6 nV/rtHz and 24.6 MHz (quick look at tt and ss_hot only).
- Quick looks: ngspice on build/w/att0's decks with the sizes edited in their cell netlist; not a
  signoff run.

Outside the five corners, bench dc at the crossings of the crossings record (doc/crossings.md) that
bound nonlinearity and gain (`signoff sim bench/crossings.toml dc --corner X --schematic -j 1`,
schematic). Each cell is nonlinearity and gain:

| crossing | att0 | att1 |
|---|---|---|
| sf, 1.14 V, 0 C, high R | 3.81 %, 5.02 | 3.75 %, 4.88 |
| sf, 1.32 V, 0 C, high R | 3.51 %, 5.14 | 3.47 %, 4.99 |
| fs, 1.32 V, 70 C, low R | 2.40 %, 2.54 | 2.39 %, 2.60 |

At the crossings that bound the model and the header:
- the model bench at fs, 1.32 V, 70 C, low R: 6.89 % (att0 7.08 %);
- bench op at sf, 1.14 V, 0 C, low R: header drop at full scale 69.8 mV (att0 66.9 mV).

## Outcome

- The row stays unmet: 185.9 nV/rtHz against 50 (168 nV/rtHz at best over the three attempts, in
  the design notes, noise attempt: summing resistors).
- The loads 8/4 improve noise by 8.5 % without spending supply current (226.1 uA against 227.7)
  and narrow the gain spread (1.286 -> 1.248). They meet every binding row.
  - Slightly better: nonlinearity (3.10 -> 3.02 %), and at the crossings above the nonlinearity,
    the header and the model.
  - Slightly worse: bandwidth at ss_hot (28.6 -> 27.1 MHz), phase margin (66.6 -> 65.6 deg) and the
    model row at ss_cold (4.20 -> 4.65 %).
  - It is the one candidate for the circuit of the three attempts.
- Kept: the loads are 8/4 in xschem/core.sch and layout/core.tcl (the same script, two fingers of
  8 um a side; DRC zero and LVS matched, `signoff run signoff/core.toml`), on top of the
  nonlinearity change of the design notes (nonlinearity margin), which had moved the baseline to
  216 nV/rtHz on the schematic (lower gain).
- The final circuit (`signoff run signoff/sqdemod.toml`, extracted core): 197 nV/rtHz at tt,
  supply current 233 uA, every binding row met; at the 60 crossings (doc/crossings.md) every row
  and budget met, header at sf, 1.14 V, 0 C, low R 67.5 mV (63.7 with the 4.5/2 loads). Its
  contributors: doc/noise.md (`make noise`).
