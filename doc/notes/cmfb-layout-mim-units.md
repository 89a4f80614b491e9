# cmfb layout: Cc cannot be one 45 x 45 um MIM device

**Seen:** planning the drawn cmfb (the design review, N3). The kit's Magic generator for
sky130_fd_pr__cap_mim_m3_1 has wmax = lmax = 30 um; a 45 x 45 um request is clipped to 30 x 30 um
with only a message on stderr, so the drawn Cc would be 1.8 pF against the schematic's 4.1 pF and
LVS would fail on its size.

**Cause:** one MIM unit is limited to 30 x 30 um by the generator; the schematic named one device
larger than that.

**Fix:** the schematic's CC is four 22.5 x 22.5 um units in parallel (MF=4), the 2x2 array that the
layout draws: the same 2025 um2 of plate, so the area term is kept exactly, and the four units'
longer edge adds 0.8 % at typical capacitance (0.19 fF/um; 0.03 fF/um at the low-capacitance
corner, 0.35 at the high one). A first try at 22.4 um kept the typical total (4.082 against
4.084 pF) but at the low-capacitance corner, where the edge term is small, it lost 0.75 % of Cc and
the phase margin at ff, 1.32 V, 70 C, low R fell from 67.46 to 67.23 deg; 22.5 um keeps it.

Runs (schematic of every block): `signoff sim signoff/sqdemod.toml stb --schematic` at the five
corners: phase margin 68.2 deg (ff_cold) .. 80.3 deg (ss_cold), loop gain 38.9 .. 40.6 dB (before,
45 x 45 um: ff_cold 67.9 deg). `signoff sim bench/crossings.toml stb --schematic` at the four
crossings that bound it:

| crossing | PM before (deg) | PM 4 x 22.5 um (deg) | loop gain (dB) |
|---|---|---|---|
| tt, 1.32 V, 70 C, low R | 67.58 | 67.67 | 41.02 |
| ff, 1.32 V, 70 C, low R | 67.46 | 67.55 | 37.30 |
| sf, 1.14 V, 0 C, low R | 83.64 | 83.68 | 31.14 |
| fs, 1.32 V, 70 C, high R | 78.84 | 79.20 | 30.22 |

("before" is the crossings record of the 45 x 45 um plate; the first two were run again on the
same tree as the change and read the same.)
