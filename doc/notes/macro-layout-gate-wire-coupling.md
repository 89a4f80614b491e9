# macro layout: g1..g4 of equal length with unequal loads

**Seen:** the first wiring of the macro drew g1..g4 with the same layers, widths and length (83.6
um each: 21.1 um of met2, 62.4 um of met3), the four met3 columns side by side at 0.9 um pitch
(0.5 um apart). `make wireload` (the macro extracted against the blocks alone) read what the
wiring adds on each gate node: g1 11.7, g2 14.8, g3 14.4, g4 13.6 fF, so the partners differed,
g1/g3 by 2.7 fF and g2/g4 by 1.2 fF. Between neighbours: g1-g2 6.3, g2-g3 5.0, g3-g4 6.2 fF; the
outer columns coupled instead to the summer's vss frame (g1, 4.1 fF) and to the vdd column (g4,
4.0 fF). The outputs likewise: outp 22.0, outn 20.5 fF, outp's column 0.5 um from the vbn trunk
(3.6 fF to vbn), outn's next to the cmfb's edge.

**Cause:** at 0.5 um spacing the sidewall coupling of two 60 um met3 columns is ~0.1 fF/um, more
than their area to the substrate, so a column's load depends on who its neighbours are: the inner
two have two g neighbours, the outer two one g and a supply. Equal length gives equal capacitance
only in equal surroundings. The coupling between g columns also joins signals of opposite sign
(g1 carries +V1+V2, g2 -V1-V2), a path for feedthrough at the carrier frequency (2 pi f R C =
0.09 % at 10 MHz through the followers' 2.35 kOhm for 6 fF).

**Fix:** every g column between two vss shields (met3, 0.4 um, 0.8 um from the column; S g1 S g2 S
g3 S g4 S, on a met2 bar to the vss column), and the outp and outn columns between two vss shields
(S outp outn S, down to the cmfb's vss stub); outn's column runs on above its track so that the two
outputs have the same met2 and the same met3 (40.3 and 90.7 um each). Extracted wiring then: g1
13.5, g2 14.1, g3 13.5, g4 14.0 fF (partners within 0.1 fF), no coupling between g columns (what
remains, 1.4 to 1.7 fF between neighbours, is the last 20 um of met2 at the core's 0.9 um port
pitch); outp 23.4, outn 23.7 fF. The totals hardly move (13.6 fF mean before, 13.8 after, against the
~0.7 pF of quad gate on each node): the shields take the place of the neighbouring columns. They add
8.9 um to the macro's width (203.6 x 212.6 um). The row macro_gain, DRC and LVS pass.
