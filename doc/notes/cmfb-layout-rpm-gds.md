# cmfb layout: RZ read back as plain poly (the GDS lost its RPM layer)

**Seen:** `signoff run signoff/cmfb.toml`, LVS: "res_generic_po: 1 in the layout, 0 in the
schematic; res_high_po: 0 in the layout, 1 in the schematic". Magic reading build/cmfb.gds back
found the resistor's body as mrp1 (generic poly resistor), not xhrpoly.

**Cause:** the script, like layout/core.tcl, ran Magic's full DRC (`drc style drc(full)`, which
loads its own CIF style) before `gds write`. Written after that, the GDS had every layer of the
res_high_po cell except RPM (86/20), the high-resistance implant that Magic derives from xhrpoly;
without it the body is plain poly. `cif ostyle gdsii` before writing did not bring it back. The same
generated cell written before the DRC has 86/20 (a scratch run of the generator alone, both orders).
The core has no resistor, so its order never showed it.

**Fix:** layout/cmfb.tcl writes the GDS first and runs the DRC after. The resistor cell in
build/cmfb.gds has 86/20, LVS matched (sky130_fd_pr__res_high_po_1p41, L = 28). A drawn block with a
res_high_po (summer, bias) needs the same order.
