# cmfb layout: the block's row not measured while the loop's other blocks were cells

**Seen:** the first `signoff run signoff/cmfb.toml`, with summer, core and bias listed beside the
cmfb as library cells (schematics, no layout): "cmfb_alone_phase_margin: summer, core, bias has no
layout yet; not measured"; the spec check failed.

**Cause:** in an analog configuration every library cell is a block to be drawn; a row whose bench
uses a cell with no layout is not measured on the extracted netlists.

**Fix:** signoff/cmfb.toml lists only the cmfb as a cell and adds the other three blocks'
schematic netlists (build/xschem/{summer,core,bias}.spice) as SPICE includes, which close the loop
in bench cmfb_stb. The row then reads the extracted cmfb (netlist column "layout" in the run's
values.csv).
