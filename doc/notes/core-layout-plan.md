# core layout: floor plan

The plan that layout/core.tcl draws (um, origin at the quad's centre); the block's row in the
datasheet (Layout) gives its size.

**Quad.** Two rows of one generated pfet_01v8_lvt cell each: 10 fingers on shared diffusion, a
dummy at each end, 8 active. The top row is upside down, so both rows' gate contacts face the gate
channel between them. Active fingers, left to right (4 a device, 2 in each row):

    row 1 (top):    C D A B B A D C
    row 0 (bottom): A B C D D C B A

A = M1 (g1, outp), B = M2 (g2, outp), C = M3 (g3, outn), D = M4 (g4, outn). Each row is
mirror-symmetric, so every device's centroid is the array's centre (the script prints them).
Diffusion strips alternate source (vs) and drain; a drain strip is shared by two fingers of one
output (A|B on outp, C|D on outn), so the end strips are sources and the end dummies (gate, source
and drain) sit on vs.

**Partners.** Turning the quad by 180 degrees maps row 0 onto row 1 and A <-> C, B <-> D, that is
M1 <-> M3 and M2 <-> M4 with outp <-> outn (the same as V2 -> -V2). Everything in the quad is drawn
with that symmetry: the gate tracks, bottom to top g1 g2 g4 g3 (a device's track and its partner's
at mirror heights); a met1 stub from every active gate contact to its track (row 0 from the left
part of the contact, row 1 from the right part), so every device has two stubs in each row and the
same total stub length; source/drain tracks over each row, outp above and outn below vs; met3
straps of equal length, outp on the left, outn on the right, running down to the loads.

**N-well.** Over the quad, on vs, with an n-tap ring and an n-tap strip (li1 only, joined to the
ring's li1 at both ends) along the gate channel's centre line. The strip keeps every p-diffusion
within half a row of a tap (latch-up rule LU.3, 15 um), for wider fingers too; the met1 stubs
cross it, two for every device.

**Loads.** One generated nfet_01v8_lvt cell of 4 fingers, A B B A (A = ML1 on outp, B = ML2 on
outn, sources on vss between them). Its end strips are drains, so the two dummies have their own
diffusion, with gate, source and drain on vss (design notes, core layout: the loads' end dummies);
the gates are joined by a met1 bar to vbl; a p-tap ring on vss.

**Ports**, labelled on metal in the cell: g1..g4 and vbl (met2, left edge), vs (the n-tap ring,
met1), vss (the p-tap ring, met1), outp and outn (the met3 straps' bottom ends).
