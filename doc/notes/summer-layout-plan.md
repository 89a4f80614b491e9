# summer layout: floor plan

The plan that layout/summer.tcl draws (um; x = 0 is the block's centre line, y = 0 the resistor
row's centre), top to bottom inside one p-tap frame on vss: a ring with two rungs, so each section
has its own tap ring. The block's row in the datasheet (Layout) gives its size.

**Resistors.** One generated res_high_po cell of 18 strips W 2.85 L 85.5 (the schematic's W 2.85
L 171 as two equal segments in series), a dummy at each end, 16 active strips:

    slot 0 .. 17:  X R1 R2 R3 R4 R5 R6 R7 R8 | R8 R7 R6 R5 R4 R3 R2 R1 X

Every resistor has one segment in each half at mirror positions, so all eight centroids and the
four sums' centroids sit on the row's centre (the script prints them). The two resistors of a sum
are neighbours (their ratio sets the feedthrough), and the sums' signs in the feedthrough
(s1 - s2 - s3 + s4) alternate from the outside in, so a gradient that bends (quadratic across the
row) cancels in the feedthrough too. Each left segment's bottom end is the resistor's input, each
right segment's bottom end its sum node; the top ends of a resistor's two segments are joined by
its own met2 jumper track above the row. Below the row, four input tracks (met2, out to the left
edge) and four sum tracks (met2); met1 stubs run from each strip's end contact to its track. The
dummies have both ends on the vss frame.

**Followers.** MF1..MF4 left to right (the order that cancels a gradient in V1's feedthrough),
each a generated nfet_01v8_lvt of 2 fingers W 18 L 2.7 (source, drain, source: the drain in the
middle on vdd, gate contacts on top), in its own p-well ringed by a p-tap on its source (body =
source); the four p-wells are holes in one n-well over one deep n-well, with an n-tap ring on vdd
in the n-well band around them. Each follower's sum node comes down on a met3 strap from its sum
track to the gate bar; its source leaves from the p-tap ring's bottom on a met3 strap down to the
sinks; a met2 track on vdd joins the four drains and the n-tap ring. The script prints the drawn
p-wells' area and perimeter, which the junction estimate of the deep n-well's capacitance uses
(design notes, summer layout: well capacitance).

**Power-down pull-ups.** MPG1..MPG4 (pfet_01v8 W 1 L 0.5, one generated cell placed four times) in
a row in their own n-well on vdd, in the follower section right of the deep n-well (n-well to deep
n-well >= 4.5 um), on an n-tap band that the followers' vdd track reaches: sources down onto the
band (met1), gates on a met1 bar to pdb (met2, out to the right edge), each drain up a via stack to
a met3 strap down to its g track.

**Sinks.** One generated nfet_01v8_lvt cell of 42 fingers W 24.8 L 1.5 (the schematic's 248/1.5
in 10 fingers, 40 active, a dummy at each end on vss). Two fingers of one sink share a drain strip;
the 20 finger pairs, left to right (A = MK1 on g1, B = MK2, C = MK3, D = MK4):

    A B C D D B C A C D A B C A D B B A D C

Each sink's centroid is within 0.1 pair pitch of the row's centre (with five pairs a sink cannot
be mirror-symmetric; printed), and their second moments agree within 1 %. Sources (vss) lie between
the pairs; met2 tracks over the row, g1 g2 vss g3 g4 top to bottom, g1..g4 running out to the right
edge; the gates are joined by a met1 bar to vbn.

**Ports**, labelled on metal in the cell: in1p in2p in1n in2n (met2, left edge, resistor section),
vdd (met2, left edge, the followers' drain track), vbn (met2, left edge, sink section), g1..g4
(met2, right edge), pdb (met2, right edge, follower section), vss (the p-tap frame, met1, left
side).

**Write order.** The GDS is written once, before the DRC check: Magic 8.3.629 emits the resistor
cell's implant (86/20) only at its first mask generation (design notes, summer layout: resistor
implant lost).
