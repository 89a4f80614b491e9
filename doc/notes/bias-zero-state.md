# bias: the zero state, and where a reference without its start-up stays dead

**First symptom.** The first cut of the beta multiplier (MN1 : MN2 = 1 : 4, Rs, 1:1 PMOS mirror) with
the start-up device's gate tied to vss still settled at full current at several corners from a
10 us ramp. At currents far below the operating point the drop on Rs is negligible, so the four MN2
devices conduct four times the MN1 current for the same gate voltage: the "zero" state has a loop
gain of about 4, and leakage can grow into the normal operating point.

**First fix, withdrawn.** A hold-off device MS4 (na to vss, gate on su) made the zero state stable so
that planted fault 1 (start-up never fires) failed the start-up row everywhere. It had no purpose in
the working circuit: it existed only to make a fault visible, which makes the design weaker (it also
joined the start-up's relaxation at fast, cold corners, note on the start-up release), and it is
removed. The reference is judged as it is; the fault must fail the row where the circuit really
needs its start-up.

**Where the start-up is needed.** The bias block alone, MS3's gate tied to vss, 10 us ramp, record to
100 us (a working copy of bench blk_bias run through a configuration that swaps in the faulted bias
netlist, at the 60 crossings of bench/crossings.toml, schematic):
- stays dead (final current 40 pA .. 13 nA, su at vdd): every crossing at 0 C except fs at 1.32 V,
  and ss and sf at 70 C;
- starts from junction leakage (final current as with the start-up): tt, ff and fs at 70 C, and fs at
  1.32 V, 0 C.
The whole circuit's start-up bench with the same fault (signoff sim, the five locked corners) reads
final 0.04 .. 0.46 nA and never ready at tt, ss_hot, ss_cold, ff_cold and ff_cold_rhigh: the row fails
at all five, and signoff run's faults check catches fault 1. A reference that starts only from
leakage at some corners and not at others is the reason the start-up exists.
