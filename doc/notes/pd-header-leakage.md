# Power-down: the header's leakage through the quad at fs, 70 C

**Seen:** the first power-down circuit (reference held off, vbn and vbl at vss, header gate at
vdd, outputs pulled to vss) met the supply-current row at the five corners (<= 9.4 nA against
1 uA, bench pd), but the crossing record read 1.74 uA at fs, 1.14 V, 70 C (all three R) and
0.62 uA at ff, 1.32 V, 70 C (`make crossings`, schematic).

**Cause:** bench pd's own split of the supply current: 1.60 of the 1.74 uA went through the header
(pfet_01v8_lvt W=200 L=0.5) with its gate at vdd, i.e. its subthreshold leakage at Vgs = 0. It had
a path: the quad's gates g1..g4 float up to ~0.70 V in power-down (the followers' sources, with the
sinks off), vs rose to ~0.85 V, and the quad (sources on vs, drains on the outputs held at vss)
carried whatever the header leaked. A low-threshold device 200 um wide at 70 C leaks microamps.

**Fix:** PMOS switches MPG1..MPG4 in the summer pull g1..g4 to vdd in power-down (gate pdb, the
summer gains the pdb port). The quad's gates then sit at or above vs, so it cannot conduct and the
header has no path; the followers are off too. Bench pd at fs, 1.14 V, 70 C: 0.22 uA (header
0.08 uA); ff, 1.32 V, 70 C: 0.066 uA; tt: 0.9 nA. Standard-threshold W=1 L=0.5: awake they leak a
few pA into the gate nodes. The header itself is not changed: it sets the CM loop's gain and the
header budget at sf, 1.14 V, 0 C.
