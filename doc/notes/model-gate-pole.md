# model: the drawn summer's gate response does not fit the second-order form

**Seen:** with the summer drawn and extracted (C only) in every whole-circuit bench, the model
bench stopped at tt with "the gate response does not fit (worst error 8.3%)": the second-order
form with a zero, H(s) = (1 + s/wz) / (1 + s/(w0 q) + s^2/w0^2), missed bench blk_summer's AC
record (v(g1)/V1, 100 kHz to 150 MHz) by more than the fit's 5 % bar. The same fit on the other
four corners' records of the same tree misses by 10.9 % (ss_hot), 11.2 % (ss_cold), 5.8 %
(ff_cold) and 11.0 % (ff_cold_rhigh): the row model_gain had no figure at any corner.

**Cause:** the extracted summer adds a real pole. Each summing resistor is drawn as two segments in
series with its poly-to-substrate capacitance at the middle node, and the drawn wiring loads the
gates; together they fall the response faster above the peak than the follower, its resistors and
the quad's gates alone (the schematic summer). The record needs a third pole: at tt it fits
H(s)/(1 + s/wp) with fgp = wp/2pi = 660 MHz within 0.17 %. The schematic summer's record at tt
(`signoff sim bench/crossings.toml model --corner tt --schematic`) also shows a pole, at 3.49 GHz,
too far to break the old form (worst error 2.0 % there).

**Fix:** the model's gate response has the fourth parameter fgp,
H(s) = (1 + s/wz) / ((1 + s/(w0 q) + s^2/w0^2)(1 + s/wp)): each gate y_k goes through a first-order
state with wp in the model, and the fit gives fgn, qg, fgz and fgp at each corner, with the same
5 % bar. The pole is kept at or below 15 GHz (100 times the band's top): a record that needs no
pole gets it held there and the other three fitted with it (a response without a pole is then
fitted within 0.54 %, fgz 1.6 % low as the zero takes up the held pole; the model's 10 MHz gain
with the pole at 15 GHz is that with none within 1e-6). The fit is now taken relative to the
magnitude of the record's first point, not its complex value: the 100 kHz point's own phase
(-0.13 degree at tt) had left a 0.2 % floor on the fit that no parameter could take up.

Model bench at the five corners after the fix (`signoff sim signoff/sqdemod.toml model --corner
tt,ss_hot,ss_cold,ff_cold,ff_cold_rhigh -j 3`, every block extracted):

| corner | fgn (MHz) | qg | fgz (MHz) | fgp (MHz) | gate fit, worst (%) | model against transistors, 10 MHz (%) |
|---|---|---|---|---|---|---|
| tt | 39.67 | 0.905 | 147.7 | 660 | 0.17 | 4.32 |
| ss_hot | 34.30 | 0.895 | 130.5 | 518 | 0.32 | 6.07 |
| ss_cold | 34.58 | 0.876 | 122.3 | 539 | 0.31 | 6.77 |
| ff_cold | 46.79 | 0.921 | 174.0 | 851 | 0.07 | 2.79 |
| ff_cold_rhigh | 35.67 | 0.892 | 126.4 | 526 | 0.29 | 4.86 |

The row model_gain is met at every corner (limit 10 %), worst 6.77 % at ss_cold. The better fit
does not lower the gain error: with the old form forced onto the same records (its bar ignored,
a scratch run, not committed) the model read 3.71 / 5.04 / 5.72 / 2.46 / 3.88 %, since that misfit
put |H|^2 at 10 MHz 0.6 % low (1.046 against the record's 1.052 at tt) and so hid part of the
model's high reading. The fourth parameter reads the record as it is (1.052); the rest of the
model's high reading is the in-place gates' slower response that the summer bench does not hold
(design note "model: the small-signal bandwidth reads 8 to 10 % high").
