# cmfb layout: narrow fingers raised the DDA's current and cost CM loop gain

**Seen:** the first drawn cmfb had the tails as four 2/1 fingers a device and the pairs as four
2.5/1 fingers a device (one-dimensional common centroids with dummies on the shared diffusion). Its
row was met (`signoff run signoff/cmfb.toml`, 71.2 deg at ff_cold), but bench cmfb_stb on the
extracted cmfb at the crossings that bound the CM loop (a scratch configuration that includes
signoff/cmfb.toml and adds those corners of bench/crossings.toml) read 27.5 dB of loop gain at fs,
1.32 V, 70 C, high R, against 30.2 dB for the schematic and the design budget of 30 dB. An
operating point there gave tail A 13.1 uA drawn against 10.3 uA in the schematic.

**Cause:** the kit's continuous model gives a narrow PMOS more current per um: pfet_01v8_lvt,
L = 1, fs, 70 C, Vsg 0.47 V (scratch deck): 1.52 uA/um at W = 2, 1.47 at 2.5, 1.33 at 4, 1.26 at 5,
1.19 at 8 and at 10. The tails copy the bias block's vbp diode (4/1) at W = 8 in one finger; cut
into 2 um fingers they gave 26 % more current, which moved every DDA node. (At L = 4 and for the
NMOS at 22.5 against 45 or 90 um fingers the model is flat within 1 %.)

**Fix:** the tails keep the schematic's single 8 um finger a device (A B on one diffusion, the
shared middle strip vdd, dummies on their own diffusion); the pairs take two 5/1 fingers a device,
A B B A, the fewest that make a common centroid (dummies on their own diffusion, on the tail).
Tail A is then 10.4 uA (schematic 10.3 uA) and the row reads 69.7 deg at ff_cold.

| crossing (bench cmfb_stb) | schematic PM / gain | 2 and 2.5 um fingers | 8 and 5 um fingers (kept) |
|---|---|---|---|
| tt, 1.32 V, 70 C, low R | 67.67 deg / 41.02 dB | 70.42 / 40.27 | 69.16 / 40.75 |
| ff, 1.32 V, 70 C, low R | 67.55 / 37.30 | 70.57 / 35.82 | 69.11 / 36.92 |
| sf, 1.14 V, 0 C, low R | 83.68 / 31.14 | 84.94 / 30.70 | 84.25 / 31.02 |
| fs, 1.32 V, 70 C, high R | 79.20 / 30.22 | 83.18 / 27.51 | 80.54 / 29.57 |

**Not fixed:** 29.57 dB at fs, 1.32 V, 70 C, high R is 0.43 dB under the 30 dB design budget (a
budget of the crossings record, not a row; the schematic had 0.22 dB of margin there). Of the
0.65 dB lost, 0.46 dB is the pairs' 5 um fingers: the schematic with MI1..MI4 as two 5/1 devices
each reads 29.76 dB (scratch run of the same deck). There the header gate hg sits at 1.099 V, where
MP2 is at the edge of saturation (schematic note on MP1/MP2), so a few mV of DDA operating point
move its output resistance. A common centroid needs at least two fingers a device, so the layout
cannot take this back; it needs a circuit change (for example the pairs' schematic as drawn and
more output resistance at hg), which was not tried here.

**Later.** Mended by a circuit change: PMOS mirror 56/4 and pull-downs 72/4, 32.14 dB at worst over
the 60 crossings with the cmfb drawn (design notes, CM loop attempt: mirror and pull-downs, and the
two attempts before it).
