# core layout: wider quad fingers break the latch-up rule

**Seen:** trying the layout script with other sizes, as the schematic's sizes may still move (runs of
layout/core.tcl in scratch folders, Magic's full DRC): at W = 60 um a quad device (15 um fingers,
L = 3) Magic reported 2 errors, "P-diff distance to N-tap must be < 15.0um (LU.3)", at the inner edge
of both quad rows; at the drawn W = 50 um the farthest p-diffusion lies 13.5 um from the ring (the script's
coordinates).

**Cause:** the n-tap was only the ring around the quad. The inner edge of each row (next to the gate
channel) is a whole finger height plus the ring gap away from the ring's nearest side.

**Fix:** an n-tap strip along the gate channel's centre line, in li1 only (nsubdiff, contacts, li1,
no mcon), joined to the ring's li1 at both ends, so the met1 gate stubs cross it. Every p-diffusion is
then within half a row (plus the channel) of a tap. W = 50, 60 and 70 um all give zero Magic DRC
errors; the drawn core passes `signoff run signoff/core.toml` (DRC zero, LVS matched). Each device has
two stubs that cross the strip, so its gate sees the same added capacitance to vs (g1, g3: 9.18 fF;
g2, g4: 8.91 fF of wiring to vs in the extraction).
