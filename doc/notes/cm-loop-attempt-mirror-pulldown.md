# CM loop attempt: PMOS mirror 56/4, pull-downs 72/4 (kept; L4 met with the cmfb drawn)

**Aim.** The design review's L4: >= 30 dB of CM loop gain at every crossing with the cmfb drawn and
extracted; before: 29.57 dB at fs, 1.32 V, 70 C, high R and 29.76 dB at fs, 1.14 V, 70 C, high R.
Third of three attempts (design notes CM loop attempt: pull-downs 60/4, and: mirror).

**What the first two showed.** Two devices set the conductance of hg, each at its own end:
- at fs, 70 C (hg at 1.10 V), the pull-up MP2 near the edge of saturation;
- at sf, 1.14 V, 0 C (hg at 0.42 V), the pull-down MS5.

Less current (pull-downs 60/4) helps at both ends but costs 42 .. 45 % of the unity gain. A wider
mirror keeps the speed but helps only at fs (quick look, 96/4 alone: +2.7 dB there, -0.4 dB at sf,
1.14 V, 0 C, low R), and the taps stop it at 56/4 (+1.7 dB with the pull-downs at L=4). This
attempt takes some of each:
- the mirror as wide as its taps allow (14 um fingers);
- pull-downs at L=4 and 3/20 of the sense bank's W/L (between 1/4 and 1/8), so 0.69 of the
  baseline's current at fs, 1.32 V, 70 C.

**Change.** xschem/cmfb.sch: MP1/MP2 W=48 -> 56 (L=4); MS5/MR5 W=90 L=3 -> W=72 L=4.
layout/cmfb.tcl: wm 14, wq 18, lq 4; mirror tracks at +-3.5 um, the pull-downs' hg and pmir tracks
at +-4.5 um (between the diodes' tracks); the cmfb grows from 92.75 x 86.43 to 92.75 x 90.43 um
(the mirror rows), the macro from 203.62 x 212.58 to 203.62 x 216.58 um.

**Runs.** Tree at 1354a07 with these sizes uncommitted, 2026-12-25, after `make netlist layout`;
every figure is with the cmfb **extracted** (C only). Commands as in the pull-down attempt's note,
`--out build/cm/att3/...` (five corners, two crossings with cmfb_stb and the whole circuit's stb,
dc at tt); then, on the committed text (the same netlists):
- `signoff run signoff/cmfb.toml -j 2`: SIGNOFF PASS; DRC zero, LVS "Circuits match uniquely",
  phase margin 70.78 deg at ff_cold (70.78 .. 80.21), cmfb.area_um2 = 8398.5;
- `signoff run signoff/macro.toml -j 2`: SIGNOFF PASS (DRC, LVS of the macro with this cmfb);
- cmfb_stb at the 60 crossings of bench/crossings.toml, `signoff sim bench/crossings.toml cmfb_stb
  --corner X -j 1 --out build/cm/kept/x60/X`, two at once (all four blocks extracted; the same
  figures as the attempt's own 60 runs, build/cm/att3/x60);
- `signoff sim signoff/sqdemod.toml wake` and `demod` at the five corners, `-j 1`,
  `--out build/cm/kept/whole/B_C`, and the same on the baseline tree (`build/cm/base/whole`).

| run (extracted), gain dB / PM deg / UGF MHz | baseline 90/3, 48/4 | 1: pull-downs 60/4 | 2: mirror 56/4, pull-downs 90/4 | 3: mirror 56/4, pull-downs 72/4 (kept) |
|---|---|---|---|---|
| cmfb_stb tt | 40.29 / 75.09 / 3.03 | 41.36 / 77.82 / 1.72 | 41.55 / 72.05 / 2.54 | 41.39 / 75.27 / 2.04 |
| cmfb_stb ss_hot | 40.38 / 79.31 / 2.32 | 41.43 / 80.84 / 1.31 | 41.63 / 76.07 / 1.96 | 41.46 / 78.69 / 1.56 |
| cmfb_stb ss_cold | 38.77 / 80.90 / 1.81 | 39.77 / 82.16 / 1.04 | 40.02 / 77.84 / 1.55 | 39.81 / 80.21 / 1.24 |
| cmfb_stb ff_cold | 40.26 / 69.66 / 4.25 | 41.39 / 73.77 / 2.42 | 41.53 / 66.92 / 3.52 | 41.41 / 70.78 / 2.85 |
| cmfb_stb ff_cold_rhigh | 39.82 / 78.48 / 2.42 | 40.80 / 80.52 / 1.34 | 40.97 / 75.48 / 2.00 | 40.83 / 78.29 / 1.60 |
| cmfb_stb fs_v132_t70_rhigh | 29.57 / 80.37 / 2.67 | 32.29 / 81.67 / 1.49 | 31.30 / 77.24 / 2.22 | 32.18 / 79.62 / 1.77 |
| cmfb_stb fs_v114_t70_rhigh | 29.76 / 80.93 / 2.23 | 32.23 / 82.15 / 1.26 | 31.36 / 78.01 / 1.88 | 32.14 / 80.21 / 1.50 |
| stb, whole circuit, fs_v132_t70_rhigh | 29.57 / 80.37 / 2.67 | 32.29 / 81.67 / 1.49 | 31.30 / 77.24 / 2.22 | 32.18 / 79.62 / 1.77 |
| stb, whole circuit, fs_v114_t70_rhigh | 29.76 / 80.93 / 2.23 | 32.23 / 82.15 / 1.26 | 31.36 / 78.01 / 1.88 | 32.14 / 80.21 / 1.50 |
| 60 crossings: least gain | 29.57 fs_v132_t70_rhigh (2 under 30) | 32.18 sf_v114_t0_rlow | 31.30 fs_v132_t70_rhigh | **32.14 fs_v114_t70_rhigh** |
| 60 crossings: least PM | 68.92 ff_v132_t70_rlow | 72.86 ff_v132_t70_rlow | 66.15 tt_v132_t70_rlow | 69.95 ff_v132_t70_rlow |
| 60 crossings: least UGF | 0.957 sf_v114_t0_rhigh | 0.552 sf_v114_t0_rhigh | 0.822 sf_v114_t0_rhigh | 0.660 sf_v114_t0_rhigh |
| dc tt: gain 1/V, nonlinearity % | 3.399, 1.424 | 3.378, 1.437 | 3.384, 1.434 | 3.378, 1.437 |

In the kept attempt the next crossings are fs_v132_t70_rhigh 32.18 and sf_v114_t0_rlow 32.20 dB;
the greatest is 43.37 dB (sf_v132_t70_rlow).

Operating point at fs, 1.32 V, 70 C, high R (quick look: ngspice `op` on the run's deck, four
fingers summed): MP2 3.17 uA, Vsd 219.5 mV over a Vdsat of 125.4 mV (94.1 mV of room; baseline
65.6 mV), gds 1.17 uS (baseline 2.40); MS5 gm 67.4 uS, gds 0.34 uS. At sf, 1.14 V, 0 C, low R,
MS5's gds 0.39 uS (baseline 0.73). Output common mode against vcm, same quick look: tt +0.99 mV
(baseline +1.87), fs, 1.32 V, 70 C, high R +3.43 mV (baseline +5.65).

Whole circuit, all four blocks extracted (wake_up row <= 20 us; demod row 2 .. 6 /V):

| corner | wake t_wake_us, baseline / kept | demod gain 1/V, baseline / kept |
|---|---|---|
| tt | 0.8 / 0.8 | 3.466 / 3.445 |
| ss_hot | 1.0 / 1.1 | 3.583 / 3.566 |
| ss_cold | 1.1 / 1.4 | 4.027 / 4.005 |
| ff_cold | 0.6 / 0.7 | 3.182 / 3.159 |
| ff_cold_rhigh | 0.9 / 1.0 | 3.830 / 3.801 |

**Outcome.** Kept. L4 is met at all 60 crossings with the cmfb drawn: least 32.14 dB at fs,
1.14 V, 70 C, high R. The phase margin stays >= 69.9 deg over the crossings and >= 70.78 deg at
the five corners (row >= 55). Against the pull-down attempt it keeps the same margin (0.04 dB
less) with 20 % more unity gain; against the mirror attempt it has 0.84 dB more. The cost: the
unity gain falls to 66 .. 69 % of the baseline (least 0.66 MHz at sf, 1.14 V, 0 C, high R), and
the mirror is 4 um taller. Gain and demodulated gain move by -0.5 .. -0.8 %. Wake-up is 0.3 us
longer at ss_cold, 1.4 us against 20.

**Found afterwards** (`make crossings` on the kept tree, schematic, doc/crossings.md): the worst
nonlinearity over the 60 crossings moved from 3.18 to 3.22 % (sf, 1.14 V, 0 C, high R), 0.02
points over the architecture plan's 3.2 % aim; the row's 4 % holds. The supply current fell
(234 -> 231 uA at tt), so the attempt spends none. The aim is on signoff/pending
(nonlinearity_aim); no attempt on it yet.
