# I/Q macro layout: the twins' p-tap rings had no metal path to vss

**Seen:** in the first drawn I/Q macro each carrier-twin array (eight res_high_po strips) sat in a
p-tap ring whose li1 and met1 reached vss only through the substrate. LVS matched (the ring's tap
is the substrate node, which the extraction names vss) and DRC was clean, but a ring that is
not strapped holds the substrate under the twins only through the substrate's own resistance to
the nearest strapped tap: it does not do the job of a guard ring, and the twins' bodies (their
capacitance is the reason they are there) sit on a substrate node that moves with whatever
current the neighbourhood injects.

**Cause:** the twins were placed above the input lines, away from every vss run; the ring was
drawn for DRC's well and latch-up rules and left there.

**Fix:** layout/sqdemod_iq.tcl carries the gap's vss column (met3, 1.2 um, the one that feeds the
summer's and the bias's vss) on up past the input lines, across to the ring's outer side, and
down to its met1 through two via stacks, on each channel (mirror images). `make layout` (DRC
zero) and `signoff run signoff/macro_iq.toml -j 3`: SIGNOFF PASS, LVS matched, lef check pass.
The arrays have no end dummies: the twins are loads, not matched devices (their resistance is not
used; only their capacitance to the substrate, which an end strip has as the middle ones do to
within its edge's fringe).
