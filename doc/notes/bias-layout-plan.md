# bias layout: floor plan

The plan that layout/bias.tcl draws (um, origin at the PMOS mirror row's left diffusion edge and
centre line), top down. The block's row in the datasheet (Layout) gives its size.

**Why this plan.** The reference's current is set by the 1:1 mirror MP1:MP2 and the 1:4 pair
MN1:MN2 against Rs, so those and the copies that carry it out (MP3..MP5) share one row and one
centroid, and Rcm shares Rs's array (vcm = (5/6) I Rs relies on the two strings' ratio). The
dummies give the outer units the same neighbours as the inner ones.

**N-well** (n-tap ring on vdd):
- P1, the PMOS mirror row: one generated pfet_01v8_lvt cell of 24 fingers W=16 L=3 on shared
  diffusion, a dummy at each end (gate, source, drain on vdd) and 11 units of two fingers (S D S:
  each unit's drain is its own strip, sources shared with the next unit). Units, left to right:

      D C E A B C B A E C D

  A = MP1a/b (na), B = MP2a/b (nb), C = MP3a-c (vbn), D = MP4a/b (vbl), E = MP5a/b (vcm). The row
  is mirror-symmetric, so every group's centroid is the row's centre (printed); the reference pair
  A/B sits in the middle. Gates: one met1 bar over the 22 active gate contacts, joined to the B
  drain strips (the mirror's diode); drains and vdd on met2 tracks over the row.
- P2: MP6 (vbp diode), MS1 (start-up pull-up, gate pd), MIP (the pd inverter), MPB, MPV
  (power-down switches), each its own cell; sources straight down to the ring. An n-tap strip
  (li1 only, joined to the ring's li1 at both ends; the P2 gate stubs cross it in met1) between P1
  and P2 keeps P1's lower half within 15 um of a tap (latch-up rule LU.3; design notes, bias
  layout: the PMOS mirror row too far from its n-tap).

**P-substrate** (p-tap ring on vss):
- N, one row, gate contacts on a common line: MN3 (vbn diode, 8 fingers of 11.15 in one cell with
  a dummy finger at each end, drains joined to the gate bar); the L=4 row

      X MN5 MN2a MN2b MN1 MN2c MN2d MS2 X

  (one-finger cells on their own diffusion, X dummies on vss): MN1 in the middle of MN2a..d, so
  the 1:4 pair shares its centroid (printed); MN5 and MS2, the other copies of MN1, at its ends
  give MN2a and MN2d the same neighbours as the inner fingers; one gate bar na, joined to MN1's
  drain (the diode); then MN4 (vbl diode), MS3 (start-up device) and the five power-down switches
  MIN MNA MNU MNB MNL under one pd gate bar. An li1 p-tap strip under MN3 holds its sources and
  keeps it within the latch-up distance of a tap.
- R, the resistor strings: 13 generated res_high_po W=1.41 L=16 units side by side,

      X S S S C C C C C S S S X

  S = Rs (RS1..RS6, ns to vss), C = Rcm (RC1..RC5, vcm to vss), X dummies with both ends on vss;
  both strings' centroids at the array's centre (printed). Series links in met1 between
  neighbouring heads, Rs crossing Rcm in one met2 jumper. The units sit at the generator's own
  spacing, where their implant regions merge into one (design notes, bias layout: rpm lost).

**Wiring.** met2 horizontal tracks (0.4 um, pitch 0.8 um) in channels inside the rings: A above P2
(its gates), B below it (its drains), C above N (its gates), D below the short devices of N (their
sources and drains, and the resistor strings' ends; its tracks pass over MN3, which uses no met2
and whose sources go down to the tap strip in met1); over P1 its drains and vdd. met1 stubs join
each terminal to its track. Every net that spans channels runs in a met3 trunk (0.4 um, pitch 0.8
um) of a spine left of the rings, and its tracks run left to it; ns (MN2a-d to Rs) stays in
channel D. No router: every wire is a rectangle placed by the script.

**Ports**, labelled on metal in the cell: vbn vbp vbl vcm pd pdb at the bottom ends of their met3
trunks, vdd on the n-tap ring and vss on the p-tap ring (met1).

**Write order.** The GDS is written before the DRC: after `drc style drc(full)` Magic's GDS output
leaves out the resistors' implant (86/20), and they extract as plain poly (design notes, bias
layout: rpm lost).
