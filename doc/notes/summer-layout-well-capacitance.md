# summer layout: Magic extracts a third of the follower wells' junction capacitance

**Seen:** the first extraction of the drawn summer (`signoff extract signoff/summer.toml`, layout
/summer.tcl): each follower's p-well (9.67 x 21.67 um, 209.5 um^2, 62.7 um of perimeter, the whole
drawn well) is extracted against the deep n-well (vdd) as 209.5 um^2 x 0.12 fF/um^2 = 25.1 fF, part of
the 30.3 .. 31.7 fF from g1..g4 to vdd in the extracted netlist (the rest is metal). The kit's pw2dn
junction on the same well at ~1 V reverse bias is 57.2 fF of area and 18.3 fF of sidewall, 75.6 fF at
tt (91.5 at ss, 59.6 at ff).

**Cause:** Magic's technology file gives a p-well over deep n-well one fixed overlap capacitance,
0.12 fF/um^2, with no sidewall term, no corner factor and no bias; the kit's area capacitance is
0.382 fF/um^2 at zero bias and 0.273 fF/um^2 at 1 V. So the extraction misses the sidewall and more
than half of the area term: 50.4 fF a well at tt (34.4 at ff, 66.4 at ss), not only the 18.3 fF of
sidewall.

**Fix:** the estimates moved out of the summer's schematic (ideal capacitors fail LVS) into
spice/summer_wells.spice, with two subcircuits from the drawn wells' area and perimeter:
summer_wells, the whole junction, which spice/sqdemod.spice (and the benches that build the summer
themselves: blk_summer, blk_cmfb, stb) adds beside the schematic summer; and summer_wells_ext, the part
that the extraction misses (area above 0.12 fF/um^2 plus sidewall), which bench summer_ac adds to the
extracted summer, and which the top level should take instead of summer_wells once its benches read
the extracted summer. summer_ac at tt (`signoff sim signoff/summer.toml summer_ac --corner tt`):
50.3 MHz extracted with summer_wells_ext; the schematic summer with summer_wells reads 53.5 MHz. The
deep n-well to the substrate is extracted at 0.12 fF/um^2 too (132 fF between the rails, about the
kit's 137 fF with sidewall at 1.2 V), so summer_wells_ext adds nothing there.
