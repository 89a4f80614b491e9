# cmfb layout: floor plan

The plan that layout/cmfb.tcl draws (um, x = 0 on the n-well's centre line; the top edge faces the
core's vs). The block's row in the datasheet (Layout) gives its size.

**Why this plan.** The two input pairs set the loop's offset, so their centroids coincide; the
mirror and the diode banks set the balance of the two DDA halves (matched, dummies at the row
ends); the header faces the core's vs so that its drain runs straight up; the MIM and RZ are the
dominant pole and zero.

**Rows.** Each row is one generated cell placed by its diffusion's centre, upside down where its
gate contacts face down. Strip k lies between fingers k-1 and k: the odd strips are sources, an
even strip is the drain of the real fingers beside it (the script checks that they are one
device), and an end strip beside a dummy finger X belongs to that dummy and sits on the source net.
Where a row's end strips are drains, its dummies are one-finger cells on their own diffusion, 0.6
um strip to strip across the break, gate and both strips joined on the source's track. Source and
drain tracks run in met2 over each row with a via at every strip; gate stubs run in met1 from each
real finger's contact to its net's met2 track.

**N-well** (n-tap ring on vdd), top to bottom:
- header MH: one generated pfet_01v8_lvt cell of 22 fingers of 10/0.5 (20 active, a dummy at each
  end), at the top edge; gate contacts below, joined by a met1 bar (hg); vs on a met3 plate over
  the row that runs up over the ring to the top edge (port vs). MPH (the power-down pull-up of hg,
  standard pfet 1/0.5) beside it on the left: gate to the pdb track, drain along a lane under the
  header's dummy contact to its gate bar, source to the ring.
- mirror MP1/MP2 (56/4 each): two rows of one generated cell each, 6 fingers of 14/4 (4 active, a
  dummy at each end), the upper row upside down, gate contacts facing the channel between the
  rows, where one met1 bar joins them all (pmir). An n-tap strip (li1) along the channel keeps
  both rows within the latch-up distance of a tap (design notes, cmfb layout: mirror fingers out
  of latch-up reach). Active fingers, left to right, a cross-coupled common centroid (both
  devices' centroids at the array's centre):

      row 1 (top):    B B A A
      row 0 (bottom): A A B B          A = MP1 (drain pmir), B = MP2 (drain hg)

- input band, three cells side by side, diffusion tops aligned, gate contacts up. Pair A: A B B A,
  fingers of 5/1 (A = MI1, gate outp, drain sum_o; B = MI2, gate vcm, drain sum_r; sources
  tail_a); pair B the same with C = MI3 (outn) and D = MI4 (vcm), sources tail_b. Each pair is a
  one-dimensional common centroid; its end strips are drains, so its dummies are one-finger cells
  on their own diffusion, gate and strips on the pair's tail (LVS drops them). Tails: A B, one
  finger of 8/1 a device (A = MT1 -> tail_a, B = MT2 -> tail_b, gates vbp, the shared middle strip
  vdd), dummies on their own diffusion on vdd; sources straight down in met1 to the ring. The
  tails keep the schematic's single 8 um finger and the pairs take 5 um fingers (design notes,
  cmfb layout: finger widths). Gate tracks (met2) above the band, from the band up: vcm, vbp,
  outp, outn, out to the left edge (ports). The pairs' n-wells are the common well on vdd, as the
  schematic has.

**P-substrate** (p-tap ring on vss), one row of two cells on a common centre line:
- sense diodes: 18 fingers of 22.5/1.5, X S S R R R R S S S S R R R R S S X (S = MS1..MS4, sum_o;
  R = MR1..MR4, sum_r; each bank 8 fingers = 4 x 45 um, merged by LVS), sources and dummies vss.
- pull-downs: 10 fingers of 18/4, X A A B B B B A A X (A = MS5, gate sum_o, drain hg; B = MR5,
  gate sum_r, drain pmir), sources and dummies vss.
- gate tracks sum_o and sum_r (met2) above the row serve both cells. MNOP and MNON (standard nfet
  1/0.5, outputs to vss, gates pd) share one two-finger cell at the row's left end.

**Cc and RZ**, right of the n-well. Cc is the kit's MIM generator as a 2 x 2 array of 22.5 x 22.5
um units (the schematic's MF=4; design notes, cmfb layout: MIM units). The bottom plates (met3,
vdd) are joined by met3 in the gaps between the units, outside every capacitor (met3 painted over
a unit's mimcap would join its top plate to its bottom plate), and strapped in met3 to the n-tap
ring's right side, the straps ending at the plate's edge. The generator brings each column's top
plates out on a met4 strap at the column's centre and its bottom plates on a met4 strap at the
column's right side, both to the array's edges; the top-plate straps run on 1.6 um further down
and are joined there by a met4 bar (hgz), which passes 1.6 um below the bottom-plate straps' ends.
RZ (res_high_po 1.41 x 28) stands under the array, hgz at its top (a via stack up to the bar), hg
at its bottom (to the pull-downs' hg track).

**Between the sections** the nets run as met3 columns landing by via2 on the rows' met2 tracks: hg
(header bar, mirror rows, MS5's track), pmir (mirror rows and bar, MR5's track), sum_o and sum_r
(from each pair to the NMOS gate tracks; pair A's on to the diodes' drain tracks), outp and outn
(from MNOP and MNON to the band's gate tracks).

**Ports**, labelled on metal in the cell: outp outn vcm vbp pdb pd (met2, left edge), vs (met3, top
edge over the header), vdd (the n-tap ring, met1), vss (the p-tap ring, met1).

**Write order.** The GDS is written before Magic's full DRC: once the DRC style has been loaded,
`gds write` leaves out RZ's implant (86/20) (design notes, cmfb layout: RZ read back as plain poly).
