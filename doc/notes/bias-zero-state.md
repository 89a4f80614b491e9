# bias: reference started without its start-up device

**Symptom.** First cut of the beta multiplier (MN1 : MN2 = 1 : 4, Rs, 1:1 PMOS mirror) with the
start-up device's gate tied to vss still settled at the full current: 31 uA at tt, 40 uA at ff_cold,
from a 0 -> vdd ramp of 10 us (block bench, transient to 100 us).

**Cause.** At currents far below the operating point the drop on Rs is negligible, so the four
MN2 devices conduct four times the MN1 current for the same gate voltage: the loop gain of the
"zero" state is about 4, not below 1. Leakage and the ramp's coupling into na grow into the normal
operating point. Without something else the reference does not need a start-up at all.

**Fix.** Hold-off device MS4 (nfet_01v8_lvt W=0.42 L=2) from na to vss, gate on the start-up
sense node su. While the reference is off, su is high (MS1 pull-up, MS2 off), so MS4 holds na at
0 and the zero state is stable; once running, MS2 pulls su to 0.12..0.23 V and MS4 is off (4 pA at tt, 0.2 nA at ff_hot).
With MS3's gate tied to vss the block now stays below 15 nA at all six corners (10 us ramp,
100 us record; ff_hot and ss_hot also held to 1 ms).
