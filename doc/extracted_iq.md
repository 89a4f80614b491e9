# I/Q macro extracted: quadrature and gain of the drawn sqdemod_iq

A record outside CI. Netlist: the whole I/Q macro (build/sqdemod_iq.gds from layout/sqdemod_iq.tcl)
**extracted**, C only, as signoff/macro_iq.toml extracts it (LVS matched: 154 devices, 13 ports):
every block, the wiring between them and the carrier pins' twin resistors, flat. The DC rows of
signoff/macro_iq.toml see only the capacitance-free operating points; the quadrature bench is the
one that sees the wiring's phase.

## Quadrature, 10 MHz (bench macro_iq_quad)

Command (`make quad-macro-iq`), on the tree at eb05908 (the twins' rings strapped to vss; the
first run, at 46983cf before the straps, read the same to 0.001 points):

    signoff sim bench/macro_iq_quad.toml macro_iq_quad --corner tt,ss_hot,ss_cold,ff_cold,ff_cold_rhigh -j 3 --out build/iqrec/macro_quad

bench/macro_iq_quad.sp is bench iq_quad with the extracted macro in place of
spice/sqdemod_iq.spice: four 10 MHz records at 100 mV, the offset-free figure of meas/iqmeas.py
quad (Q's half difference with V3 at +-90 deg against I's mean, and the reverse; the worse).

| figure | limit (row quadrature) | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh |
|---|---|---|---|---|---|---|
| quadrature, extracted macro (%) | <= 1.7 | 0.156 | 0.132 | 0.141 | 0.174 | 0.196 |
| Q in I / I in Q (%) | | 0.1562 / 0.1561 | 0.1317 / 0.1316 | 0.1405 / 0.1405 | 0.1736 / 0.1735 | 0.1961 / 0.1961 |
| demodulated gain, I = Q (1/V) | | 3.311 | 3.459 | 3.893 | 3.005 | 3.675 |
| quadrature, leaves extracted, lumped wire loads (%) | <= 1.7 | 0.257 | | | | |

The last line is bench iq_quad of signoff/sqdemod_iq.toml at tt (every leaf extracted, the top
level with the macro's extracted wire loads lumped to vss, and the summer wells' part,
spice/summer_wells.spice: `signoff sim signoff/sqdemod_iq.toml iq_quad --corner tt -j 1`). The
macro reads 0.10 points lower. The wells' part, which the macro's netlist lacks (the p-wells'
sidewalls to the deep n-well that Magic does not extract, on the gate nodes), is not the cause:
the same bench on a scratch top level without the two xwells instances read 0.256 % at tt and
0.254 % at ss_cold (a run outside the tree, build/scratch/). What differs is the wiring's form:
in the macro each net's wire capacitance is where it is drawn, partly to the neighbouring nets
(the sensor's and the carriers' lines cross the gap 0.5 um apart, as the summers' ports are
pitched), where the top level lumps it on the pin to vss. Not analysed further; the row's limit is
1.7 %, and both readings are under a sixth of it.

The two channels read the same to four digits at every corner: the layout is a mirror image and
the extraction gives each I net the capacitance of its Q mirror (the wire-load table in the
datasheet's I/Q section).

## DC gain (signoff/macro_iq.toml)

`signoff run signoff/macro_iq.toml -j 3` (bench macro_iq_dc, four points, V3 = -V2): SIGNOFF PASS,
DRC zero, LVS matched, lef 3 of 3.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh |
|---|---|---|---|---|---|---|
| macro_iq_dc.gain_i (1/V) | 2 .. 6 | 3.229 | 3.362 | 3.784 | 2.942 | 3.585 |
| macro_iq_dc.gain_q (1/V) | 2 .. 6 | 3.229 | 3.362 | 3.784 | 2.942 | 3.585 |
