# I/Q macro layout: the twins' pin stubs between two strips' contacts

**Seen:** the first build of layout/sqdemod_iq.tcl (Magic 8.3.629, `make layout-macro-iq`) gave
16 Magic DRC errors, all "Metal1 spacing < 0.14um (met1.2)", four at each of the four twin
arrays' bottom ends (x = axis -25.3, -12.0, +11.6, +25.0 um, y 94.3 .. 95.2 um).

**Cause:** each carrier pin's four strips have their bottom contacts joined by a met1 bar at the
contacts' centre line, and a 0.4 um met1 stub runs from the bar's middle down to the pin's met2
track. The middle of four strips is the 0.48 um gap between the second and third strip, and the
stub crossed the lower half of the two contacts' met1 there: 0.04 um from each.

**Fix:** the bar covers the contacts from their centre line to their outer (lower) edge, and the
stub starts below that edge. Magic's DRC count 0; `signoff run signoff/macro_iq.toml -j 3`: DRC
zero, LVS matched (154 devices, 13 ports), SIGNOFF PASS.
