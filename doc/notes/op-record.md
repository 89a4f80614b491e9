# Operating-point record: full-scale stack at ss_cold and at sf (1.14 V, 0 C)

Run: `make crossings` (tools/run_corner.sh CORNER op, bench/op.sp), plain ngspice, schematic netlists
from xschem: quad pfet_01v8_lvt W=50 L=2.5, followers nfet_01v8_lvt 40/3, sinks 80/2, well junctions as
capacitors. Inputs at 0.78 V common mode; "fs" = V1 = V2 = +100 mV. Figures in mV.

| corner | F0 | vs | header drop (0 / fs) | header gate | quad Vov min / max (fs) | sink Vds min (fs) | sink Vdsat | vcm | output CM |
|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 222 | 940 | 260 / 270 | 636 | 153 / 338 | 130 | 79 | 178 | 178 |
| ss_cold (1.14 V, 0 C) | 214 | 1012 | 128 / 142 | 446 | 86 / 272 | 121 | 65 | 142 | 142 |
| sf_cold (sf, 1.14 V, 0 C) | 248 | 1108 | 32 / 45 | 237 | 90 / 276 | 155 | 69 | 150 | 147 |
| fs_cold (fs, 1.14 V, 0 C) | 190 | 813 | 327 / 337 | 685 | 161 / 345 | 100 | 70 | 160 | 161 |
| ff_hot (ff, 1.32 V, 70 C) | 219 | 866 | 454 / 461 | 885 | 260 / 441 | 130 | 106 | 244 | 245 |
| ff_hot_lowv (ff, 1.14 V, 70 C) | 223 | 846 | 294 / 301 | 710 | 236 / 418 | 133 | 104 | 233 | 234 |
| ss_cold_lowrc (ss, low R and C, 1.14 V, 0 C) | 179 | 1030 | 110 / 119 | 389 | 146 / 326 | 91 | 77 | 177 | 176 |
| ff_cold_highrc (ff, high R and C, 1.32 V, 0 C) | 221 | 945 | 375 / 385 | 779 | 197 / 383 | 129 | 76 | 230 | 230 |

**Reading.** The ground-referenced floor holds everywhere: the lowest sink Vds (91 mV at ss_cold_lowrc,
100 mV at fs_cold) stays above its Vdsat (77 and 70 mV), and the quad's least overdrive at full scale is
86 mV (ss_cold), so no quad device turns off. The vdd-referenced ceiling is tightest at sf_cold: the header
keeps 32 mV at rest, 45 mV at full scale, with its gate at 0.24 V, so the CM loop still regulates (output CM
4 mV under vcm). At ss_cold the drop is 128 mV and the gate at 0.45 V, well inside the loop's range.

**VCM.** The output common mode is set by vcm from the bias block: a resistor carrying a mirrored
beta-multiplier current, so it scales as 1/(mu_n*Rs) with the loads' vbl (design review R2) and sits at
178 mV at tt, 142 mV at ss_cold, 150 mV at sf_cold. It was set from these runs: the output CM must stay below
the loads' saturation edge and the quad's drain must keep Vsd for the PMOS at full scale; a higher vcm
would eat the sf_cold header margin one for one (dCM/dvs ~2 through the triode loads).

**Before the fix.** With quad W=40 the sf_cold stack did not fit: header drop 15 mV with its gate pulled to
the rail, output CM 128 mV against vcm 150 mV (loop saturated). See the note on the cmfb at sf_cold.

**Earlier figures.** The first version of this table (followers 30/1.5, well junctions as kit diodes) read
F0 227 mV at tt and 251 mV at sf_cold; those runs carried the round-off current of the kit's well-diode
model (note on the summer's well-diode model) and are superseded by the table above.

**Later.** Superseded by the crossing record (doc/crossings.md, `make crossings`): the corner loader
(tools/run_corner.sh) named above is removed, and the stack was re-set for the 60 crossings (notes on
the sinks and on the CM loop at sf). The figures above are of the first cut.
