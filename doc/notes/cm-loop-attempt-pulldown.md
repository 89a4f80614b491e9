# CM loop attempt: pull-downs 60/4 (met; dropped for the mirror and pull-down attempt)

**Aim.** The design review's L4: CM loop gain >= 30 dB at every crossing with the cmfb drawn and
extracted. Before this record: 29.57 dB at fs, 1.32 V, 70 C, high R and 29.76 dB at fs, 1.14 V,
70 C, high R (doc/crossings_blocks.md), the other 58 crossings >= 30 dB. This is the first of three
attempts; the others are the design notes CM loop attempt: mirror, and CM loop attempt: mirror and
pull-downs (kept).

**Cause of the shortfall.** At fs, 70 C the header passes its current in weak inversion, so the
loop holds hg at 1.10 V and the pull-up MP2 has only the header's Vsg as its Vsd. Operating point of
the extracted cmfb at fs, 1.32 V, 70 C, high R (a quick look: ngspice `op` on the deck of run
build/cm/base/x_fs_v132_t70_rhigh, the sum over the four fingers of each device):

| | MP2 current | MP2 Vsd / Vdsat (room) | MP2 gds | MS5 gm / gds | gm(MS5) / g(hg) |
|---|---|---|---|---|---|
| 90/3 (baseline) | 4.59 uA | 220.6 / 154.9 mV (65.6) | 2.40 uS | 98.5 / 0.62 uS | 32.7 |
| 60/4 (this attempt) | 2.64 uA | 219.5 / 123.9 mV (95.6) | 0.96 uS | 56.0 / 0.28 uS | 45.4 (+2.9 dB) |

MP2's conductance is 80 % of the hg node's; MP1, the same device as a diode at 372 mV, has 0.41 uS.

**Change.** MS5 and MR5 from W=90 L=3 (1/4 of the sense bank's W/L) to W=60 L=4 (1/8): half the
current into the PMOS mirror, so MP2's Vdsat falls and its Vsd stays where the header puts it.
layout/cmfb.tcl followed it: pull-down fingers 15/4 (wq 15, lq 4), their hg and pmir tracks at
+-4.5 um (between the diodes' tracks). DRC zero (`make layout`); LVS not run for this attempt.

**Runs.** Tree at 1354a07 with the attempt's sizes uncommitted, 2026-12-25, after
`make netlist layout`; every figure is with the cmfb **extracted** (C only):
- five corners: `signoff sim signoff/cmfb.toml cmfb_stb --corner C -j 1 --out build/cm/att1/C`
  (summer, core and bias their schematics, as signoff/cmfb.toml has them);
- the two bounding crossings: `signoff sim bench/crossings.toml cmfb_stb --corner X -j 1
  --out build/cm/att1/x_X`, and the whole circuit's `stb` the same way (`--out build/cm/att1/stb_X`),
  all four blocks extracted;
- `signoff sim signoff/sqdemod.toml dc --corner tt -j 1 --out build/cm/att1/dc_tt`;
- the 60 crossings: the same cmfb_stb command at each, `--out build/cm/att1/x60/X`, two at once.

The baseline (90/3) is the same set on the unchanged tree (1354a07, `--out build/cm/base/...`).

| run (extracted) | baseline 90/3: gain dB / PM deg / UGF MHz | 60/4: gain / PM / UGF |
|---|---|---|
| cmfb_stb tt | 40.29 / 75.09 / 3.03 | 41.36 / 77.82 / 1.72 |
| cmfb_stb ss_hot | 40.38 / 79.31 / 2.32 | 41.43 / 80.84 / 1.31 |
| cmfb_stb ss_cold | 38.77 / 80.90 / 1.81 | 39.77 / 82.16 / 1.04 |
| cmfb_stb ff_cold | 40.26 / 69.66 / 4.25 | 41.39 / 73.77 / 2.42 |
| cmfb_stb ff_cold_rhigh | 39.82 / 78.48 / 2.42 | 40.80 / 80.52 / 1.34 |
| cmfb_stb fs_v132_t70_rhigh | 29.57 / 80.37 / 2.67 | 32.29 / 81.67 / 1.49 |
| cmfb_stb fs_v114_t70_rhigh | 29.76 / 80.93 / 2.23 | 32.23 / 82.15 / 1.26 |
| stb (whole circuit) fs_v132_t70_rhigh | 29.57 / 80.37 / 2.67 | 32.29 / 81.67 / 1.49 |
| stb (whole circuit) fs_v114_t70_rhigh | 29.76 / 80.93 / 2.23 | 32.23 / 82.15 / 1.26 |
| 60 crossings: least gain | 29.57 (fs_v132_t70_rhigh), 2 under 30 | 32.18 (sf_v114_t0_rlow), none under 30 |
| 60 crossings: least PM | 68.92 (ff_v132_t70_rlow) | 72.86 (ff_v132_t70_rlow) |
| 60 crossings: least UGF | 0.957 (sf_v114_t0_rhigh) | 0.552 (sf_v114_t0_rhigh) |

dc at tt: gain 3.399 -> 3.378 /V, nonlinearity 1.424 -> 1.437 %. Output common mode against vcm at
tt (quick look, `op` on the deck of build/cm/<run>/tt): +1.87 -> +0.96 mV.

**Outcome.** L4 met at every crossing (least 32.18 dB) and the phase margin rises. The text the
first try left beside MS5 ("CM loop gain >= 32.4 dB over the crossings (30.2 at 90/3)") had no
run behind it; the runs above give 32.18 dB, and 29.57 dB at 90/3 with the cmfb drawn. The price
is the loop's speed: the transconductance into hg halves with the current, so the unity gain falls
to 55 .. 58 % (0.55 MHz at sf, 1.14 V, 0 C, high R). At sf, 1.14 V, 0 C, low R, where this attempt
is least, hg sits at 0.42 V and the pull-down, not MP2, sets most of the node's conductance.
Dropped: the mirror and pull-down attempt keeps the same margin (32.14 dB) with 20 % more unity gain.
