# bias: hold-off lost the race at low supply (ff_hot, slow ramps)

**Symptom.** With MS3 disabled, the reference stayed off for a 10 us ramp but started at ff_hot
for 30 us and 100 us ramps (transient, block bench with the ramp time changed).

**Cause.** Below ~0.3 V every device is in weak inversion with small Vds; the wide PMOS mirror
pulls na up to almost vdd (na = vdd - 5 mV at ff_hot), and the sense device MS2 (then W=1 L=2,
gate na) held su below na, so the hold-off MS4 never got control before the loop gained.
A first pull-up MS1 of pfet_01v8 W=0.42 L=20 also failed the BSIM parameter check at ss
(Pclm < 0 in that bin, fatal), so the run aborted.

**Fix.** MS1 as pfet_01v8_lvt W=0.42 L=10 (conducts from a lower vdd, valid bin), MS2 made weak
(W=0.42 L=4) so that MS1 wins while vdd is low, and still pulls su to 0.12..0.23 V when running
(MS1 0.6 uA at tt, 1.1 uA at ff). Disabled start-up now holds at all six corners for 1, 10, 30
(ff_hot, ss_hot) and 100 us ramps.

**Later.** The hold-off MS4 was removed (note on the zero state): it existed only to make planted
fault 1 visible. The start-up now releases with a strong sense pull-down (note on the start-up release).
