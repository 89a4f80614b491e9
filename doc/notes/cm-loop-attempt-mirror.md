# CM loop attempt: PMOS mirror 56/4, pull-downs 90/4 (met, thin; dropped)

**Aim and cause.** As in the design note CM loop attempt: pull-downs 60/4: L4 (>= 30 dB of CM loop
gain at every crossing, cmfb drawn) was missed at fs, 70 C, high R, where MP2 has 66 mV of Vsd over
its Vdsat. This second attempt lowers MP2's Vdsat by width instead of current, to keep the DDA's
transconductance into hg and so the loop's unity gain.

**Quick looks** (not records: ngspice on the decks of the baseline runs build/cm/base/x60/X, the
cmfb's extracted finger sizes edited; gain dB at fs_v132_t70_rhigh / fs_v114_t70_rhigh /
sf_v114_t0_rlow, PM at ff_v132_t70_rlow):
- MP1/MP2 96/4 alone: 32.27 / 32.10 / 30.58 dB, 67.1 deg. At sf, 1.14 V, 0 C hg sits at 0.42 V
  and the pull-down's gds is the larger part of the node (0.73 against MP2's 0.20 uS), so a wider
  mirror gains nothing there; the pull-downs at L=4 lower it.
- MP1/MP2 48/6: 28.81 dB at fs_v132_t70_rhigh: a longer mirror raises Vdsat and loses.
- MP1/MP2 72/4, pull-downs 90/4: 32.27 / 32.22 / 32.19 dB, 65.5 deg; drawn in 18 um fingers it
  failed DRC (LU.3; design note cmfb layout: mirror fingers out of latch-up reach). 14 um fingers,
  56/4, are what the rows' taps allow.

**Change.** MP1/MP2 W=48 -> 56 (L=4); MS5/MR5 L=3 -> 4 (W=90, 3/16 of the sense bank's W/L).
layout/cmfb.tcl: wm 14 (mirror tracks at +-3.5 um), lq 4. DRC zero (`make layout`); LVS not run
for this attempt.

**Runs.** Tree at 1354a07 with the attempt's sizes uncommitted, 2026-12-25, after
`make netlist layout`; cmfb **extracted**; the commands of the pull-down attempt's note with
`--out build/cm/att2/...` (five corners of signoff/cmfb.toml, the two crossings of
bench/crossings.toml for cmfb_stb and stb, dc at tt, cmfb_stb at the 60 crossings).

| run (extracted) | baseline 90/3, 48/4: gain dB / PM deg / UGF MHz | this attempt |
|---|---|---|
| cmfb_stb tt | 40.29 / 75.09 / 3.03 | 41.55 / 72.05 / 2.54 |
| cmfb_stb ss_hot | 40.38 / 79.31 / 2.32 | 41.63 / 76.07 / 1.96 |
| cmfb_stb ss_cold | 38.77 / 80.90 / 1.81 | 40.02 / 77.84 / 1.55 |
| cmfb_stb ff_cold | 40.26 / 69.66 / 4.25 | 41.53 / 66.92 / 3.52 |
| cmfb_stb ff_cold_rhigh | 39.82 / 78.48 / 2.42 | 40.97 / 75.48 / 2.00 |
| cmfb_stb fs_v132_t70_rhigh | 29.57 / 80.37 / 2.67 | 31.30 / 77.24 / 2.22 |
| cmfb_stb fs_v114_t70_rhigh | 29.76 / 80.93 / 2.23 | 31.36 / 78.01 / 1.88 |
| stb (whole circuit) fs_v132_t70_rhigh | 29.57 / 80.37 / 2.67 | 31.30 / 77.24 / 2.22 |
| stb (whole circuit) fs_v114_t70_rhigh | 29.76 / 80.93 / 2.23 | 31.36 / 78.01 / 1.88 |
| 60 crossings: least gain | 29.57 (fs_v132_t70_rhigh) | 31.30 (fs_v132_t70_rhigh) |
| 60 crossings: least PM | 68.92 (ff_v132_t70_rlow) | 66.15 (tt_v132_t70_rlow) |
| 60 crossings: least UGF | 0.957 (sf_v114_t0_rhigh) | 0.822 (sf_v114_t0_rhigh) |

dc at tt: gain 3.384 /V, nonlinearity 1.434 % (baseline 3.399, 1.424). At fs, 1.32 V, 70 C, high R
(quick look, `op`): MP2 3.97 uA, 82.8 mV of room, 1.67 uS against MS5's 0.42 uS.

**Outcome.** L4 met at every crossing, but by 1.30 dB only, and the phase margin falls by 3 deg.
Dropped for the mirror and pull-down attempt (32.14 dB, phase margin higher than here).
