# bias layout: the PMOS mirror row too far from its n-tap

**Seen:** first run of layout/bias.tcl, Magic's full DRC: 16 boxes of "P-diff distance to N-tap must
be < 15.0 um (LU.3)" along the lower part of the mirror row P1 (fingers 16 um tall), at x = 16..66 um.

**Cause:** P1's only tap was the n-tap ring. Its top side is 1.7 um above the row, but below the row
lie the gate channel of P2, P2 and P2's drain channel (about 11 um) before the ring's bottom side; the
lower half of the row's middle fingers was more than 15 um from either.

**Fix:** an n-tap strip between P1 and P2, in li1 only (nsubdiff, contacts, li1, no mcon) and joined
to the ring's li1 at both ends, as the core's gate channel has; P2's met1 gate stubs cross it. The
tall MN3 (fingers 11.15 um) has the same kind of strip under it from the start, holding its sources
(met1 stubs with mcon onto the strip). Magic's DRC count is then zero.
