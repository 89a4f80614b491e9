# cmfb: input pair in triode at fs, 1.14 V

**Symptom.** At the fs crossings at 1.14 V (slow NMOS, fast PMOS) the DDA's input pair MI1..MI4 ran in
triode: Vsd 112 .. 151 mV against Vdsat 143 .. 219 mV in the first cut, and the CM loop's DC gain fell
to 33.6 dB at fs, 70 C (40.6 at tt). Lowering the output common mode (note on the CM loop at sf) made it
worse: the pair's gates sit at vcm, so its sources moved down with it (least margin -147 mV at fs,
1.14 V, 70 C, low R, working copy of bench op).

**Cause.** The pair's Vsd = vcm + Vsg(pair) - Vgs(sense diode). At fs the PMOS pair's |Vt| is low
(~0.22 .. 0.35 V hot) and the NMOS diodes' Vgs high, so in strong inversion the margin comes down to
vcm + |Vt| - Vgs(diode), whatever the pair's size.

**Fix.** Two steps, each measured at the fs crossings:
- the pair's n-well on vdd instead of its tail: the body effect raises |Vt| most where the tail node
  is lowest, which is this corner (margin -147 -> -59 mV); the tail keeps its headroom at ss and sf;
- the sense diodes (4 a side) from 6/2 to 45/1.5, deep in weak inversion, and the mirror outputs scaled
  to keep 4:1 (90/3): Vgs ~40 mV lower (margin at rest 49 mV; 42 mV at full scale at fs, 1.14 V, 70 C,
  high R). At 40/2 the diode node's capacitance took the phase margin at ff_cold to 54 deg; 45/1.5
  with Cc 45x45 um keeps it >= 65.6 deg over the crossings (66.1 deg at ff_cold, signoff run).
Tried and dropped: a narrower pair (5/1, 4/2) raised Vdsat as much as Vsd and cost 3 .. 5 dB of loop
gain. Record: doc/crossings.md, op.cmfb_in_margin_fs_mv.
