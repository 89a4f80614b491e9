# cmfb: CM loop phase margin short at ff_cold with Cc alone

**Seen:** bench/blk_cmfb.sp, first sizing with only a MIM cap (1.27 pF, 25x25 um) from the header gate to vdd:
at ff_cold the CM loop phase margin was 61.8 deg at 7.7 MHz unity gain, under the 65 deg design row at ff_cold
(tt: 66.5 deg at 5.9 MHz).

**Cause:** ff_cold has the highest loop gm (header saturated, 144 uA), so the unity gain rises towards the output
CM pole (RL/2 with ~2.2 pF, ~36 MHz) and the mirror doublet of the DDA; their phase adds up to ~28 deg there.

**Fix:** series resistor RZ (res_high_po W=1.41 L=28, ~6.7 kOhm at tt) between the header gate and Cc: a LHP zero
at ~19 MHz. Same bench, xschem netlist: ff_cold 74.6 deg at 8.0 MHz, tt 79.9 deg at 6.0 MHz, gain margin 16.6 dB (ff_cold) and 17.6 dB (tt)
(phase -180 deg at 40..45 MHz). Raising Cc instead would have pushed the tt unity gain
below 5 MHz.
