# bias layout: the resistors lose their rpm implant in the written GDS

**Seen:** first `signoff run signoff/bias.toml` of layout/bias.tcl (Magic's own DRC count zero):
LVS failed with "res_generic_po: 2 in the layout, 0 in the schematic; res_high_po: 0 in the layout,
2 in the schematic" (Rs and Rcm, each string merged), and KLayout's DRC reported 12 of "rpm.1a: min.
rpm width 1.27 um", 0.08 um slivers of layer 86/20 between neighbouring resistor units.

**Cause:** the script ran `drc style drc(full)` and the DRC before `gds write` (as layout/core.tcl
does). After that style change Magic writes the generated res_high_po cells without their rpm
(86/20, the p+ poly resistor implant): a generated unit alone, written before and after the style
change in a scratch run, has rpm 1.81 um wide before and none after. Only the parent's merge pieces
between the units were written, the slivers. Without rpm the extraction of the GDS sees plain poly
resistors. The core has no resistors, so its script is not affected.

**Fix:** layout/bias.tcl writes the GDS first and runs Magic's DRC after it. The units sit at the
generator's own spacing (xpc to xpc 0.48 um, pitch 1.89 um), where their rpm regions merge into one
(changed in the same edit; pitch 2.0 um with the rpm written was not tried). Then DRC zero (Magic and
KLayout), LVS matched (42 devices, 8 ports). Any block with a generated res_high_po (the summer's
summing resistors) meets the same trap.
