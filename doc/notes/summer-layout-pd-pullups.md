# summer layout: drawn without the power-down pull-ups

**Seen:** the first drawn summer (layout/summer.tcl) was made from the summer's schematic as it stood
before the power-down mode; the schematic had since gained MPG1..MPG4 (pfet_01v8 W 1 L 0.5, g1..g4
to vdd with pdb low) and the pdb port. Against the new schematic the layout would have failed LVS
(four devices and one port missing), and the whole circuit read with the extracted summer would have
lost the gate pull-ups that hold the power-down supply current (design review, B8).

**Cause:** the summer's layout and its power-down change were made side by side, each from its own
copy of the tree; the layout followed the older schematic.

**Fix:** layout/summer.tcl draws MPG1..MPG4 in a row in their own n-well in the follower section,
right of the followers' deep n-well (n-well to deep n-well >= 4.5 um), sources on an n-tap band that
the followers' vdd track reaches, gates on a met1 bar to the pdb port (met2, right edge), each drain
on a met3 strap down to its g track. `signoff run signoff/summer.toml`: DRC zero, LVS matched,
summer_bandwidth met; every whole-circuit row then reads the extracted summer with its pull-ups
(pd_idd 3.7 nA at ss_hot, `signoff run signoff/sqdemod.toml`).
