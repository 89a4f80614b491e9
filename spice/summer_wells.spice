* summer_wells: junction capacitance of the summer's wells, as capacitors beside the summer cell.
* The followers MF1..MF4 sit each in its own p-well (body = source = g1..g4) inside one deep n-well on
* vdd (layout/summer.tcl). Ideal capacitors in the summer's schematic fail LVS, so the estimate lives
* here, and spice/sqdemod.spice instantiates it next to the summer (instance xwells), as do the benches
* that build the summer themselves.
* Sizes read from the drawn layout (`make layout-summer`, the lines "well ..." of its log):
*   each p-well (the n-well's hole over the deep n-well): 9.67 x 21.67 um, area 209.5 um^2, perimeter 62.7 um
*   deep n-well: 45.08 x 24.47 um, area 1103.1 um^2, perimeter 139.1 um
* Values: the kit's junction parameters with their corner factors, at ~1 V reverse bias for a p-well
* (g at ~0.25 V, vdd at 1.2 V): pw2dn area cj = sw_pw_dnw_cj (0.382 fF/um^2 at tt) / (1 + 1/0.58758)^0.33982
* = /1.40, sidewall cjsw = 0.3743 fF/um x sw_func_pw_dnw_cj / (1 + 1/0.5348)^0.23357 = /1.28; and at 1.2 V
* for the deep n-well: ps2dn cj = sw_dnw_sub_cj (0.0774 fF/um^2) / 1.78, cjsw = 0.8166 fF/um x
* sw_func_dnw_sub_cj / 1.27. At tt: a p-well 57.2 fF (area) + 18.3 fF (sidewall) = 75.6 fF (ss 91.5, ff 59.6); the deep
* n-well 48 + 89 = 137 fF between the rails (ideal in every bench, so it changes no figure).
* Junction leakage (~1 pA) is left out; the kit's diode models are not used (their series resistance
* injects round-off current into g1..g4: design notes, summer well diode model).

* summer_wells: the part that Magic's extraction of the drawn summer misses, beside the EXTRACTED summer
* (every row of signoff/sqdemod.toml and signoff/summer.toml reads it).
* Magic extracts a p-well over deep n-well as area capacitance only, at a fixed 0.12 fF/um^2 (the
* technology file's pwell/dnwell overlap, no sidewall, no corner): 209.5 um^2 -> 25.1 fF a well, which
* the extracted netlist carries from g1..g4 to vdd. Missing: the sidewall, 18.3 fF at tt, and the area
* term above 0.12 fF/um^2, 32.1 fF at tt (the kit's 0.273 fF/um^2 at 1 V against Magic's 0.12): 50.4 fF
* a well at tt, 34.4 fF at ff, 66.4 fF at ss. The deep n-well to substrate is extracted at 0.12 fF/um^2 too
* (132 fF, about the kit's area and sidewall together at 1.2 V), so nothing is added between the rails.
* Beside the summer's SCHEMATIC (runs with --schematic: make crossings, blocks, mismatch) the part that
* Magic extracts is missing: 25.1 fF from each gate to vdd, against the ~0.7 pF that each gate node
* carries in the quad (W 50 L 2.5 at ~8.5 fF/um^2, two thirds of it in saturation), so ~3 % of the
* gate pole; the deep n-well's 137 fF between the rails, ideal in every bench, is missing there too.
.subckt summer_wells vdd vss g1 g2 g3 g4
cw1 vdd g1 '209.5e-12*(sw_pw_dnw_cj/1.40 - 1.2e-4) + 62.7e-6*3.743e-10*sw_func_pw_dnw_cj/1.28'
cw2 vdd g2 '209.5e-12*(sw_pw_dnw_cj/1.40 - 1.2e-4) + 62.7e-6*3.743e-10*sw_func_pw_dnw_cj/1.28'
cw3 vdd g3 '209.5e-12*(sw_pw_dnw_cj/1.40 - 1.2e-4) + 62.7e-6*3.743e-10*sw_func_pw_dnw_cj/1.28'
cw4 vdd g4 '209.5e-12*(sw_pw_dnw_cj/1.40 - 1.2e-4) + 62.7e-6*3.743e-10*sw_func_pw_dnw_cj/1.28'
.ends summer_wells
