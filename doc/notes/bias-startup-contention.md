# bias: start-up device against the hold-off device (false operating points)

**Symptom 1.** With the hold-off MS4 as nfet_01v8_lvt and the start-up device MS3 as nfet_01v8
(regular Vt), the ss_cold operating point came out at ibias = 3.8 uA instead of 23 uA: su sat
at 0.66 V, MS3 and MS4 both half on, MN1 at 61 nA. The transient from 0 V reached the right state,
the .op did not.

**Symptom 2.** With MS4 widened to W=1 L=1 (to hold the zero state harder) and PMOS units of
W=8 L=2, sf_cold locked up with the start-up on: na held low by MS4, nb pulled to the bottom by
MS3, 192 uA from vdd, vcm = 0.97 V, in both .op and transient.

**Cause.** MS3 helps only through the PMOS mirror (it pulls nb, MP1 pushes into na), MS4 pulls na
directly. When MS4 can sink more than MP1 can deliver with its gate pulled low, or turns on at a
lower su than MS3 (different Vt flavours), a state with su partly or fully high is stable.

**Fix.** MS3 and MS4 of the same flavour (nfet_01v8_lvt) and MS4 far weaker: MS3 W=2 L=0.5,
MS4 W=0.42 L=2 (W/L ratio 19), PMOS mirror units W=16 L=3. Checked: start-up at all six corners in
.op and in the 10 us-ramp transient, and still with MS4 three times wider (W=1.26); the zero state
with MS3 disabled still holds with MS4 at half strength (L=4).

**Later.** The hold-off MS4 was removed (note on the zero state): it existed only to make planted
fault 1 visible. The start-up now releases with a strong sense pull-down (note on the start-up release).
