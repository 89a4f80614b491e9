# bias: the start-up did not let go at fast, cold corners

**Symptom.** At ff, 1.32 V, 0 C with high-resistance poly (and tt at 1.32 V, 0 C, high R; ff with
typical R) the start-up sense node su swung 0.14 .. 0.60 V and the reference current relaxed by
33 % peak to peak at several MHz, long after the ramp; vcm, vs and the output common mode followed,
and the start-up row read "never ready". At ff_cold su rested at 0.23 V, 43 mV under the start-up
device's threshold. Seen in the bias block alone on a 10 us ramp and in the whole circuit's start-up
bench (`signoff sim ... startup --corner ff_cold_rhigh`: t_ready 99.99 us, final 6.3 uA).

**Cause.** The sense node had no margin by design: its pull-up MS1 (pfet_01v8_lvt W=0.42 L=10, gate on
vss) gives ~1.1 uA at ff, 1.32 V, cold, while the sense device MS2 (W=0.42 L=4, a 1 : 4.8 copy of the
reference diode MN1) could sink only ~0.2 x the reference current, about 1.1 uA there. Running, su
therefore sat near the start-up device's threshold; MS3 conducted half a microamp into the mirror,
the reference rose, MS2 pulled su down, MS3 let go, the reference fell back: a relaxation loop
through the mirror. The hold-off MS4 (gate on su) joined it, pulling na down whenever su rose.

**Fix.** The pull-down is now a full copy of the reference diode (MS2 W=2 L=4, it can sink the
reference current, 3.8 .. 9.5 uA over the crossings) and the pull-up is half as strong (MS1 L=20:
0.15 .. 0.56 uA, ss_cold .. ff_cold), so MS2 wins by 7 x or more and holds su in triode at 4 .. 16 mV.
The start-up device sees >= 0.50 V less than its threshold at every crossing (bench blk_bias prints
su_mv and su_margin_mv; bench op prints su at each crossing, doc/crossings.md), and the block's current
over 90 .. 100 us has no ripple (ripple_pct 0 at ff_cold_rhigh). The hold-off MS4 is gone (see the note
on the zero state). Start-up row after the fix: 7.5 .. 8.5 us at the five corners (signoff run).
