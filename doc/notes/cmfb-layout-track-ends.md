# cmfb layout: the NMOS row's sources open from vss

**Seen:** LVS of the first drawn cmfb: "in the layout, port vss lacks 4 nfet_01v8_lvt source/drain";
the extracted sense diodes and pull-downs had their sources on a net of their own.

**Cause:** the met2 runs from the p-tap ring to the rows' source tracks ended 0.2 um outside the
rows' diffusion edges, but a track ends 0.2 um outside its outer strip's centre, which lies 0.145
um inside the diffusion's edge: a 0.145 um gap at each end, which DRC does not see.

**Fix:** the procedure that draws a row's tracks records where they end, and every run onto a track
(ring runs, the hg and pmir runs out to their columns, the join between the two NMOS cells) ends
there. LVS matched.
