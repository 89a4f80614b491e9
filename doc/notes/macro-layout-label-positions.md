# macro layout: port positions with Magic's null display

**Seen:** the first macro script found each block's ports with `findlabel NAME` after `load
BLOCK`. Under `magic -dnull` (as `make layout-macro` runs it) Magic answered "Put the box in a
window first." and left the box empty, so no port position was found.

**Cause:** `findlabel` moves the box tool, which needs a layout window; the null display has none.
`findlabel -glob *` lists the labels but not where they are.

**Fix:** the script reads the positions from each block's GDS itself: a short scan of its records
(TEXT elements of the block's own structure: string, layer, position, with the file's database
unit from UNITS), the same scan that compares the device cells. The blocks' bounding boxes come
from Magic (`select top cell; box values`), and two shapes that no label marks from `layer_bbox`
(layout/common.tcl): the cmfb's vs plate at its top edge (met3 in a window round its label) and the
core's n-tap ring (its lowest contact line). Each position then follows the block's script.
