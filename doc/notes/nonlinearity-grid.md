# dc bench: a 20 mV grid read the nonlinearity ~1.3 times low

**Seen:** the model's DC surface record (`make records-dc`) read the model's nonlinearity on its
41 x 41 grid (5 mV steps) 1.28 times higher than on the 11 x 11 points (20 mV steps) that the dc
bench then used (ss_cold 2.93 % against 2.28 %). The transistors, dc bench with the grid at 5 mV
(`signoff sim` with a scratch copy of bench/dc.sp, core extracted, other blocks schematic):
tt 1.60 % against 1.25 %, ss_cold 3.09 % against 2.42 %, and at the crossing sf, 1.14 V, 0 C,
high R 3.81 % (the crossing record's figure there, on the schematic and the 20 mV grid, was
2.97 %). Every figure stayed under the 4 % limit, the last with 0.19 % to spare.

**Cause:** nonlinearity is the worst residual of the least-squares fit a + b V1 + c V2 + d V1 V2.
The quad's residual (its cubic and quartic terms) peaks inside the +-100 mV square, between the
20 mV points, and the coarse grid also weighs the fit towards the edges.

**Fix:** bench/dc.sp runs a 41 x 41 grid (`.param dcstep=0.005`, ~2 min a run), so the
nonlinearity row, the crossings and the extracted record see the residual's peak; the records that
sweep the common mode keep 20 mV steps (`--at dcstep=0.02`) and say so.
