# cmfb: output CM low at sf_cold (core headroom, not regulation)

**Seen:** bench/blk_cmfb.sp at sf_cold (sf, 1.14 V, 0 C), with quad W=40 and ideal vcm 0.18 V: header gate at
0.027 V (pull-down in triode, header fully on), header drop 16 mV at 108 uA, output CM 0.120 V: -60 mV. No CM
loop crossover (loop gain -35 dB at DC, the loop is saturated). The whole circuit (bench/op.sp, vcm from the
bias block, 150 mV at sf_cold) gave header drop 15 mV and output CM 128 mV against vcm 150 mV.

**Cause:** summer and core needed vs = 1.163 V at sf_cold to put their outputs at 0.18 V (ideal vs swept;
dCM/dvs ~2), more than the 1.14 V supply. sf raises the quad's |Vt| and lowers the followers' Vt, so the quad
needs more source voltage for the same gate level. Nothing inside the cmfb can mend that: its header was
already fully on.

**Fix:** the quad widened from W=40 to W=50 (L=2.5): the same current at a lower overdrive (Vov0 toward
0.2 V, as the architecture's headroom table asks), which lowers the vs that the core needs. Whole circuit
after the fix (bench/op.sp via tools/run_corner.sh sf_cold op): header drop 29 mV at rest, 41 mV at full
scale, gate 0.22 V, output CM 146 mV against vcm 150 mV. The block bench with an ideal vcm of 0.18 V still
saturates at sf_cold (CM -20 mV): the fixed 0.18 V is above what the bias block gives there; the
whole-circuit run is the one that counts. The margin is small: 29 mV of header drop. A larger margin needs a
lower-Vdsat sink or a lower vcm, and is left for the layout pass.

**Later:** those figures still carried the kit well-diode model's round-off current (note on the summer's
well-diode model). With the well junctions as capacitors and the followers at 40/3 (feedthrough note),
tools/run_corner.sh sf_cold op reads header drop 32 mV at rest, 45 mV at full scale, gate 0.24 V, output
CM 147 mV against vcm 150 mV.

**Later.** The stack was re-set for all 60 crossings: lower output common mode, followers 42/2.7,
sinks 150/2, header W=200; header drop at full scale >= 66.9 mV everywhere (note on the CM loop at sf,
doc/crossings.md).
