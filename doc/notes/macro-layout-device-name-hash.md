# macro layout: two different devices under one generated cell name

**Seen:** reading the four blocks' GDS into one Magic session for the macro (layout/sqdemod.tcl,
Magic 8.3.629, `gds readonly true`), Magic warned "cell sky130_fd_pr__pfet_01v8_lvt_3YZZGM already
existed before reading GDS!" when it read build/bias.gds after build/cmfb.gds. The same warning
came for sky130_fd_pr__pfet_01v8_22ZNHG (summer, cmfb and bias). A KLayout comparison of the
same-named cells of the four GDS files: 22ZNHG is the same in all three (no shape differs), but
3YZZGM is the cmfb's tail MT1/MT2 (pfet_01v8_lvt W 8 L 1, one finger) in build/cmfb.gds and the
bias's MP6 (pfet_01v8_lvt W 4 L 1) in build/bias.gds. Magic clears a cell and reads it again when a
later file defines it, so the cmfb's instances would have called the bias's 4/1 device: a macro
written that way (the script with the check below turned off, in a scratch folder) held one
3YZZGM, with the 4 um diffusion, called from both cmfb and bias. Magic's DRC count of that macro
was still zero.

**Cause:** the kit's device generators name a cell by a hash of its parameter values
(magic::get_gencell_hash in Magic's toolkit: an elf-like hash cut to 30 bits, six base-32
characters). Each character shifts the hash 4 bits, so the first values of a long parameter list
are folded into the high bits and two lists that differ there can meet. The name does not tell
two devices apart; within one block the cells are generated in one session and the clash never
shows.

**Fix:** before reading each block, the macro script scans the block's GDS (structure names and
the bytes of each structure after its name) and compares every device cell already read under
the same name: the same bytes, one device, read once (22ZNHG); different bytes, the earlier
block's cell is renamed NAME_BLOCK (sky130_fd_pr__pfet_01v8_lvt_3YZZGM_cmfb) before the read. A
resistor in that position stops the script (it could not be written verbatim: design notes, summer
layout: resistor implant lost). The log prints each shared and each renamed cell and "27 device
cells for the four blocks, none duplicated"; after writing, the script reads build/sqdemod.gds back
(each cell once, 86/20 in the three res_high_po cells), and LVS of the macro matches (77 devices,
34 nets). How the renamed cell is written: design notes, macro layout: renaming a read-only cell.
