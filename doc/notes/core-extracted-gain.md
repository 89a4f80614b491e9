# core: the drawn core has 2 to 5 % more gain than its schematic

**Seen:** bench/core_dc.sp at the five corners (`signoff sim signoff/core.toml core_dc`, and the same with
`--schematic`): four-point gain of the extracted core 3.47 (tt), 3.55 (ss_hot), 4.47 (ss_cold), 3.24
(ff_cold) /V against 3.36, 3.48, 4.27, 3.13 /V for the schematic (+3.2, +2.3, +4.6, +3.5 %); nl_pct
0.46..0.54 % against 0.45..0.50 %. Quad and loads: W/L 50/2.5 and 9/2.

**Cause:** the loads are drawn as two fingers of W/2 each (A B B A), and the kit's nfet_01v8_lvt model
treats a 4.5 um device differently from a 9 um one (narrow-width terms or its size bins), which
nf = 2 on one instance does not reproduce. Plain ngspice, tt, the
same bench: one W = 9 load 3.360 /V; W = 9 with nf = 2 3.378 /V (only the junctions change); two
W = 4.5 instances 3.457 /V, as extracted. Splitting the quad into 12.5 um fingers changed nothing
(2.992 against 2.994 /V in an earlier run with 10.5 um loads). Wiring (232 fF in all, ~5 fF a gate to
its own output) is not the cause.

**Fix:** none in the layout: the extracted netlist is the drawn devices. The schematic now carries the
drawn form: each load is two instances of W/2 (xschem/core.sch, ML1a/b and ML2a/b, same total W and L,
which LVS merges), so schematic and extracted core agree on the loads' model bin. The figures above
are of the core alone as it was then (loads 9/2 as one device); the whole circuit's schematic and
extracted figures now agree within 0.4 % in gain (doc/extracted.md, `make extracted`).
