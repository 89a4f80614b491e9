# cmfb: CM error over the limit at ff_hot (header gate too close to vdd)

**Seen:** bench/blk_cmfb.sp, sizing with header pfet_01v8_lvt W=60 L=0.35 and PMOS pull-up W=4 L=2:
at ff_hot (1.32 V, 70 C) the header gate sat at 1.026 V, the DDA gain fell from ~46 (tt) to 10.8 and the
output CM error was +10.8 mV, over the +-10 mV row. Other corners were within +-4 mV.

**Cause:** at ff_hot the header carries 113 uA with a 0.49 V drop and works in weak inversion, so its gate sits
at vdd - |Vt| - a little; with |Vt| ~0.3 V that left the pull-up MP2 only 0.29 V of Vsd against a Vdsat of
0.24 V, so its output resistance collapsed.

**Fix:** header L=0.5 W=100 (nf=10): the longer channel has a higher |Vt| (gate at ff_hot 0.94 V), and W/L=200
still passes 121 uA at ss_cold with 39 mV drop and the gate at 0.29 V. Pull-up mirror W=12 L=2 (Vdsat 0.15 V at
ff_hot). Same bench, xschem netlist: ff_hot CM error +1.4 mV, DDA gain ~32, loop DC gain 37 dB.

**Later.** The pull-up went to 48/4 when a wider header pushed hg to 1.10 V at fs, 1.32 V, 70 C (note
on the pull-up at fs).
