# Operating-point record: full-scale stack at ss_cold and at sf (1.14 V, 0 C)

Run: `make crossings` (tools/run_corner.sh CORNER op, bench/op.sp), plain ngspice, schematic netlists
from xschem, quad pfet_01v8_lvt W=50 L=2.5. Inputs at 0.78 V common mode; "fs" = V1 = V2 = +100 mV.
Figures in mV.

| corner | F0 | vs | header drop (0 / fs) | header gate | quad Vov min / max (fs) | sink Vds min (fs) | sink Vdsat | vcm | output CM |
|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 227 | 946 | 254 / 264 | 635 | 156 / 337 | 138 | 82 | 178 | 178 |
| ss_cold (1.14 V, 0 C) | 213 | 1011 | 129 / 142 | 446 | 90 / 270 | 123 | 67 | 142 | 142 |
| sf_cold (sf, 1.14 V, 0 C) | 251 | 1111 | 29 / 41 | 217 | 93 / 274 | 161 | 71 | 150 | 146 |
| fs_cold (fs, 1.14 V, 0 C) | 193 | 816 | 324 / 334 | 685 | 164 / 343 | 104 | 73 | 160 | 161 |
| ff_hot (ff, 1.32 V, 70 C) | 235 | 881 | 439 / 446 | 884 | 261 / 440 | 146 | 109 | 244 | 245 |

**Reading.** The ground-referenced floor holds everywhere: the lowest sink Vds (104 mV at fs_cold) stays above
its Vdsat (73 mV), and the quad's least overdrive at full scale is 90 mV (ss_cold), so no quad device turns
off. The vdd-referenced ceiling is tightest at sf_cold: the header keeps 29 mV at rest, 41 mV at full scale,
with its gate at 0.22 V, so the CM loop still regulates (output CM 4 mV under vcm). At ss_cold the drop is
129 mV and the gate at 0.45 V, well inside the loop's range.

**VCM.** The output common mode is set by vcm from the bias block: a resistor carrying a mirrored
beta-multiplier current, so it scales as 1/(mu_n*Rs) with the loads' vbl (design review R2) and sits at
178 mV at tt, 142 mV at ss_cold, 150 mV at sf_cold. It was set from these runs: the output CM must stay below
the loads' saturation edge and the quad's drain must keep Vsd for the PMOS at full scale; a higher vcm
would eat the sf_cold header margin one for one (dCM/dvs ~2 through the triode loads).

**Before the fix.** With quad W=40 the sf_cold stack did not fit: header drop 15 mV with its gate pulled to
the rail, output CM 128 mV against vcm 150 mV (loop saturated). See the note on the cmfb at sf_cold.
