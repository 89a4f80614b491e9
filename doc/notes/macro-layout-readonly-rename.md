# macro layout: renaming a read-only cell

**Seen:** the fix for the clashing device name (design notes, macro layout: two different devices
under one generated cell name) first tried `cellname rename` on the cmfb's cell after reading
build/cmfb.gds with `gds readonly true`. Magic 8.3.629 refused: "Attempt to rename read-only cell".
A second try removed the cell's GDS pointers (properties GDS_START, GDS_END, GDS_FILE), renamed it
and put the pointers back: `gds write` then printed "Structure name not found at GDS file position
16780" and "Can't write cell from vendor GDS. Using magic's internal definition", and the GDS it
left could not be read by KLayout ("Invalid record or data type").

**Cause:** a read-only cell is copied into the output from its file between GDS_START and
GDS_END, and this Magic checks that the structure name at GDS_START is the cell's own name: a
renamed cell no longer matches. Its parent, if also copied verbatim, would still call the old
name too (the copied bytes hold the reference by name), so it would call the other block's device
of that name.

**Fix:** the renamed device cell and the block cell that calls it (here the cmfb) lose their GDS
pointers and are written from Magic's database: the block cell then calls the device by its new
name. Both are MOS or plain wiring, which Magic writes back as it read them (no implant lost); the
other 26 device cells and the summer, core and bias cells are still copied verbatim. DRC (KLayout
deck and Magic's full rules) and LVS of build/sqdemod.gds pass.
