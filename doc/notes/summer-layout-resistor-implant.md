# summer layout: the resistors' high-resistance implant missing from the GDS

**Seen:** the first `signoff extract signoff/summer.toml` of the drawn summer (layout/summer.tcl,
Magic 8.3.629) failed LVS: "res_generic_po: 8 in the layout, 0 in the schematic; res_high_po: 0 in the
layout, 8 in the schematic". The GDS held the poly, the resistor marker (66/13) and the p+ implant,
but no RPM layer (86/20), so the extraction read the strips as generic poly resistors.

**Cause:** Magic makes RPM from the resistor body by a `bloat-all` rule, and only the first mask
generation of a cell in a session emits it. Test scripts in a scratch folder (one generated
res_high_po_2p85 cell placed in a parent): a first `gds write` held 86/20; a second write in the same
session, or a write after `drc check` (which also generates the masks), did not. The script ran the
DRC check before `gds write`, as layout/core.tcl does (the core has no resistor, so it never showed).

**Fix:** layout/summer.tcl writes the GDS once, before its DRC check. 86/20 is in build/summer.gds,
the eight resistors extract as res_high_po_2p85 (two segments of L 85.5 each, merged in series by
LVS against the schematic's L 171), and LVS matches. A script that draws a poly resistor must write
its GDS first and once.
