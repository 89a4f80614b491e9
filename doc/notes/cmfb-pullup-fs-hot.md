# cmfb: hg pull-up in triode at fs, 1.32 V, 70 C

**Symptom.** After the header was widened to W=200 (note on the CM loop at sf), the CM loop's DC gain
fell to 26 .. 27.6 dB at the six fs crossings at 70 C (30 dB aimed), while it rose at sf, 1.14 V, 0 C.
Split of the loop (bench stb with the stage gains printed, fs, 1.32 V, 70 C, high R): DDA 18.6 dB
against 35 dB at tt; header and quad stages unchanged.

**Cause.** At fast PMOS and hot the header passes its current in weak inversion, so the loop drives hg
up to 1.10 V under a 1.32 V supply to hold it; the pull-up MP2 (24/4 then) had 219 mV of Vsd against a
Vdsat of 205 mV, and its output conductance rose twentyfold (4.3 uS against 0.22 uS at tt). The same
failure met the first cut at ff_hot with a narrower pull-up (note on the pull-up at ff_hot).

**Fix.** PMOS mirror MP1/MP2 48/4: Vdsat 154 mV at that corner, 63 mV of room; loop gain >= 30.2 dB at
all 60 crossings in the run made then (bench stb), and >= 30.07 dB with the later sense diodes (note on
the pair in triode; doc/crossings.md). The larger mirror node stays outside the loop's band at the
chosen Cc: phase margin >= 65.6 deg at every crossing (doc/crossings.md).
