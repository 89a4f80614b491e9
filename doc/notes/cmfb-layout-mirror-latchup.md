# cmfb layout: mirror fingers out of latch-up reach at 18 um

**Seen:** layout/cmfb.tcl with the PMOS mirror MP1/MP2 at 72/4 (four 18/4 fingers a device, wm 18,
`make layout`): Magic's full DRC, 2 boxes of "P-diff distance to N-tap must be < 15.0um (LU.3)",
both at the middle of the two mirror rows (x = 0), on their far sides from the channel. The macro
(layout/sqdemod.tcl) read the same 2.

**Cause:** the mirror's taps are the n-tap ring at the row ends and the n-tap strip along the channel
between the two rows. A middle finger's far end is a finger's height plus the contact row from that
strip, and the ring is more than 15 um away at the array's centre; 12 um fingers kept under the
limit, 18 um did not.

**Fix:** the mirror at 56/4 in 14 um fingers (DRC zero, cmfb and macro); more width would need
another tap row on the rows' far sides or six fingers a device. Attempts: design notes CM loop
attempt: mirror, and CM loop attempt: mirror and pull-downs.
