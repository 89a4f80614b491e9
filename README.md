# sqdemod: 1.2 V square-law four-quadrant multiplier (SKY130)

sqdemod is the synchronous demodulator of an impedance-sensor chip: an analog four-quadrant
multiplier, Vout = G * V1 * V2, that multiplies the sensor signal V1 by the carrier V2 so that the
mean of its output is the in-phase part of the sensor's response. It runs from 1.14 to 1.32 V,
0 to 70 C, on the SKY130 kit at transistor level. Four PMOS devices (the quad) work in square law;
resistor sums of the balanced inputs drive their gates through source followers, so the quad's
currents carry (V1 + V2)^2 - (V1 - V2)^2 = 4 V1 V2; triode NMOS loads turn the current difference
into Vout; a differential-difference CMFB amplifier holds the output common mode through a PMOS
header, and a beta-multiplier reference with start-up biases everything. Gain is 2 to 6 /V over
corners (design centre 3.5 /V), bandwidth over 20 MHz with 1 pF on each output, ~0.23 mA. A
power-down pin pd (active high, CMOS levels of vdd) switches it off for a duty-cycled sensor: a
few nanoamps from the supply, outputs at vss, awake again within 1.4 us of pd falling at the five
corners (bench wake, extracted; 1.6 us over the crossings, schematic). A second
top level, sqdemod_iq, puts two channels on one reference and one sensor input for in-phase and
quadrature outputs (section The I/Q demodulator).

## Block diagram

```
  in1p in1n in2p in2n   (each through 1 kOhm; common mode 0.78 V)
    |    |    |    |
 +--v----v----v----v--+  g1..g4  +------------------------+  outp, outn
 | summer             |--------->| core                   |----------+---> 1 pF each
 |  8 res_high_po sums|          |  quad: 4 pfet_01v8_lvt |          |
 |  4 nfet followers  |          |  2 triode nfet loads   |          |
 +---------^----------+          +----^-------------^-----+          |
           | vbn                   vs |         vbl |                |
 +---------+----------+  vbp, vcm +---+--------+    |                |
 | bias          pd --|---------->| cmfb  pd   |<---|----------------+
 |  beta multiplier   |           |  DDA       |    |   (outp, outn sensed)
 |  + start-up        |-----------|------------|----+
 +--------------------+  vbl      |  header    |
                                  |  vdd -> vs |
                                  +------------+
```

Blocks: `xschem/summer.sch`, `xschem/core.sch`, `xschem/cmfb.sch`, `xschem/bias.sch` (leaf cells,
each device's size with its reason beside it); top level `spice/sqdemod.spice` (hand-written, with
the loads of the drawn wiring between blocks). Every block is drawn by a Magic script with the
kit's device generators, `layout/summer.tcl`, `layout/core.tcl`, `layout/cmfb.tcl` and
`layout/bias.tcl` (summer 80.7 x 163.8 um, core 32.9 x 47.9 um, cmfb 92.8 x 86.4 um, bias
92.6 x 73.4 um), and the macro `layout/sqdemod.tcl` places them and wires them with straight runs
of metal: 203.6 x 216.6 um (44,099 um^2), pins vdd vss in1p in1n in2p in2n outp outn pd on its
edge. The I/Q macro `layout/sqdemod_iq.tcl` places the same four leaves as two channels mirrored
about the shared bias: 499.6 x 189.1 um (94,460 um^2). `make layout` writes
build/{summer,core,cmfb,bias,sqdemod,sqdemod_iq}.gds and each macro's LEF abstract
(build/sqdemod.lef, build/sqdemod_iq.lef); the pictures are doc/img/sqdemod_layout.png,
doc/img/sqdemod_iq_layout.png and doc/img/core_layout.png.

## Results

Figures from `signoff run signoff/sqdemod.toml` (the run that CI makes, `make test`): all four
blocks are their **extracted** layouts (C only), with the loads of the macro's extracted wiring
between them; the model row is the **model** against those transistors. Worst over the row's
corners unless a corner is named. Corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 70 C, high R and C),
ss_cold (1.14 V, 0 C, high R and C), ff_cold (1.32 V, 0 C, low R and C), ff_cold_rhigh (1.32 V,
0 C, ff with high R and C). The datasheet (`doc/datasheet.md`) gives every row at every corner
with its margin, and doc/extracted.md each row with the core alone extracted beside all four.

| row | limit | result | where | netlist | status |
|---|---|---|---|---|---|
| gain Vout/(V1 V2), DC, four-point at +-100 mV | 2 to 6 /V | 3.10 .. 3.94 /V (tt 3.38) | ff_cold .. ss_cold | extracted | met |
| nonlinearity, of full scale (41 x 41 grid) | <= 4 % | 2.64 % | ss_cold | extracted | met |
| feedthrough, 40 mismatch samples, <= 5 % of FS in >= 38 | yield >= 0.95 | 1.00 (40 of 40; worst 2.50 %) | ss_hot | extracted | met |
| bandwidth, V1 swept, V2 = 100 mV | >= 20 MHz | 26.4 MHz | ss_hot | extracted | met |
| CMFB phase margin | >= 55 deg | 70.6 deg | ff_cold | extracted | met |
| reference start-up, 10 us ramp | <= 20 us | 8.24 us | ss_hot | extracted | met |
| supply current | <= 370 uA | 231 uA | tt | extracted | met |
| model's 10 MHz gain against the transistors' | <= 10 % | 1.27 % (0.09 .. 1.27 %) | ss_cold | model | met |
| demodulated gain, 10 MHz carrier | 2 to 6 /V | 3.16 .. 4.01 /V (tt 3.45) | ff_cold .. ss_cold | extracted | met |
| quadrature output, 10 MHz, share of in-phase | <= 5 % | 0.15 % | tt | extracted | met |
| input noise at 100 kHz (stretch row) | <= 50 nV/rtHz | 196 nV/rtHz | tt | extracted | **unmet** (out of reach, on pending; analysed in doc/noise.md; design notes, noise attempt: loads, quad, summing resistors) |
| power-down: supply current with pd high (project row) | <= 1 uA | 3.6 nA (0.16 .. 3.6 nA; <= 0.22 uA over the crossings) | ss_hot | extracted | met |
| power-down: outputs with pd high, from vss (project row) | <= 50 mV | 0.001 mV | ss_hot | extracted | met |
| wake-up: pd falling to the demodulated output within 1 % (project row) | <= 20 us | 1.4 us (0.7 .. 1.4 us) | ss_cold | extracted | met |
| pd toggled five times, carrier running: reference starts (project row) | 5 of 5 | 5 of 5 | every corner | extracted | met |
| drawn summer alone: bandwidth to the gates, bench summer_ac (`signoff run signoff/summer.toml`) | >= 20 MHz | 42.8 MHz (42.8 .. 42.9) | ss_hot | extracted summer | met |
| drawn core alone: nonlinearity, bench core_dc (`signoff run signoff/core.toml`) | <= 4 % | 1.68 % (0.94 .. 1.68 %) | ss_cold | extracted core | met |
| drawn cmfb alone: CM loop phase margin, bench cmfb_stb (`signoff run signoff/cmfb.toml`) | >= 55 deg | 70.8 deg (70.8 .. 80.2) | ff_cold | extracted cmfb | met |
| drawn bias alone: start-up, bench bias_startup (`signoff run signoff/bias.toml`) | <= 20 us | 8.25 us (7.30 .. 8.25) | ss_hot | extracted bias | met |
| macro: gain, four-point DC (`signoff run signoff/macro.toml`, bench macro_dc) | 2 to 6 /V | 3.10 .. 3.94 /V (tt 3.38) | ff_cold .. ss_cold | extracted macro | met |

`signoff run signoff/BLOCK.toml` judges each drawn block (summer, core, cmfb, bias) and the macro:
DRC (KLayout deck and Magic's full rules) zero, LVS matched against its xschem netlist (the
macro against the top level with its four leaves, build/macro/sqdemod.spice, generated by `make
netlist`), and its own row on its extracted netlist (the table's last five lines). Planted faults,
each caught in every run: 1 (the start-up device drawn with its gate on the pd track in the bias
block's layout, against the start-up row), 2 (the core's load gates taken from vcm instead of vbl
at the top level, a slip between blocks that only the model row sees) and 4 (a power-down switch
of the reference drawn onto the wrong node of the bias block, against the power-down supply-current
row) in signoff/sqdemod.toml; 3 (two quad gates exchanged on one finger pair of the core's layout)
in signoff/core.toml and 5 (a summing resistor's input end on the wrong input track of the summer's
layout) in signoff/summer.toml, both against LVS.

The Verilog-A model (`model/sqdemod.va`, compiled with OpenVAF) reads as the circuit's equations;
the model bench (bench `model`, meas/modelbench.py) extracts its parameters at each corner from
the summer's and the core's block benches run with that corner's models, then runs the model and
the whole circuit demodulating a 10 MHz carrier: the model reads the gain within 1.3 % (it holds
the followers' rectification, each gate higher by kr (dg/dt)^2, kr fitted at each corner to the
summer's circuit run at 2 and 20 MHz; within 7.4 % from 1 to 20 MHz, doc/records/carrier_frequency.md), its
four-point DC gain is within 0.54 % of the core bench's (the gate response has a real pole fgp,
518 .. 851 MHz, that the drawn summer's resistors and wiring add), and its small-signal bandwidth reads
9.7 .. 11.3 % high (bench model_ac, `make datasheet`; causes in the design notes). The model has the
power-down pin pd as its last port, as the circuit: outputs to vss and the supply current to its
leakage idd_pd (0.9 nA) with pd high, a first-order wake-up of time constant tau_wake (0.13 us)
after pd falls, both from the tt benches pd and wake (the datasheet's model section).

Records outside CI (generated files, each naming its run; failures recorded too):
`doc/crossings.md` (`make crossings`, schematic: dc, startup, stb, op, the model bench, the
bias bench and the power-down benches pd and wake at the 60 crossings of process tt ss ff sf fs x supply 1.14 and 1.32 V x 0 and 70 C x
poly low, typical, high; every row and budget met: nonlinearity <= 3.22 % (0.02 points over the
plan's 3.2 % aim at sf, 1.14 V, 0 C, high R, on pending), gain 2.24 .. 4.43 /V, the model within
5.87 % of the transistors (with the followers' rectification); the quad's least full-scale overdrive, 17.9 mV at sf, 1.14 V, 0 C,
high R, recorded against the plan's retired 80 mV aim),
`doc/crossings_blocks.md` (`make crossings-blocks`: each drawn block's own bench at the 60
crossings, every block extracted; every block row met, the CM loop's gain 32.14 dB at worst
against its 30 dB budget), `doc/mismatch.md` (`make mismatch`, all four blocks extracted: feedthrough 200 of 200 under 5 %
at ss_hot, worst 3.72 %; offset sigma 2.0 mV and gain sigma/mean 2.5 % at tt), `doc/extracted.md` (`make extracted`:
every whole-circuit row at the five corners with the core alone extracted beside all four
extracted, gain within 0.35 %, bandwidth 4.1 .. 4.4 % lower with all four; the macro's gain equal
to the whole circuit's), `doc/noise.md` (`make noise`: the contributors to the noise at 100 kHz at
tt, every block its schematic (196.6 nV/rtHz there, 196.1 extracted), by block and mechanism, beside their hand equations, and the floor at the
specification's limits), and on the model `doc/records/` (`make records`: the 41 x 41 DC surface at every
corner, 10,000 carrier periods with the output spectrum and the ripple after a low-pass, gain and
nonlinearity against the input common mode on the transistors, gain against supply and
temperature), and `doc/records/carrier_frequency.md` (`make fcurve`: demodulated gain against carrier
frequency, 1 to 20 MHz, every block extracted beside the model; -16.0 % at 20 MHz against 1 MHz at
ss_cold, where the model reads 39 % high).

What is not met or not built is listed, with its reason, in `signoff/pending`, which CI prints:
the noise stretch row (out of reach in this architecture: doc/noise.md and the design notes' three
attempts, noise attempt: loads, noise attempt: quad and noise attempt: summing resistors; signoff
prints it as unmet, out of reach) and the plan's nonlinearity aim (3.22 % at one crossing against
3.2 %, below). The CM loop's 30 dB aim at every crossing is met with the cmfb drawn (32.14 dB at worst,
fs, 1.14 V, 70 C, high R) since the cmfb's mirror and pull-downs were resized (design notes, CM
loop attempt: mirror and pull-downs, the third of three). The plan's
aim for the quad's least overdrive at full scale is retired: it served only the nonlinearity, and
nonlinearity then read <= 3.18 % at every crossing (design review, D2); since the cmfb's resizing
it reads 3.22 % at one crossing, 0.02 points over the plan's 3.2 % aim (on pending). The input common-mode
range is a measured datasheet figure, not an aim: 0.72 .. 1.02 V with the blocks extracted (4.05 %
of nonlinearity at ss_cold, 0.70 V, on the 11 x 11 grid; doc/records/input_cm.md, `make records-cm`).

## The I/Q demodulator (sqdemod_iq)

`spice/sqdemod_iq.spice` is a second top level of the same four leaves: two channels that share
the reference and the sensor input, so that the chip reads the in-phase and the quadrature part
of the sensor's response (magnitude and phase) in one measurement. The in-phase channel
multiplies V1 by the carrier V2 (in2p, in2n), the quadrature channel V1 by V3 (in3p, in3n), a
carrier in quadrature with V2. Pins: vdd vss in1p in1n in2p in2n in3p in3n outip outin outqp
outqn pd (outi = G V1 V2, outq = G V1 V3; pd as the single channel's, for both).

```
 in2p in2n (V2)              in1p in1n (V1, sensor)              in3p in3n (V3)
 + two resistor twins a pin   |  one run to each summer  |       + two resistor twins a pin
     |                        |                          |                          |
 +---v------------------------v--+                    +--v--------------------------v---+
 | summer I                      |                    | summer Q (V3 on its in2 ports)  |
 +---------------+---------------+                    +----------------+----------------+
                 | g1i..g4i                                            | g1q..g4q
 +---------------v---------------+                    +----------------v----------------+
 | core I       -> outip, outin  |                    | core Q         -> outqp, outqn  |
 +-------^-------------^---------+                    +--------^---------------^--------+
      vs_i|         vbl|           +---------------+        vbl|           vs_q|
 +-------+-------+     +-----------| bias          |-----------+     +---------+-------+
 | cmfb I        |<--vbp, vcm-----| beta mult.    |-----vbp, vcm--->| cmfb Q          |
 +---------------+                 | + start-up    |                 +-----------------+
        vbn to both summers <------+---------------+
```

Each carrier pin carries two twins of the summing resistor (both ends on the pin), so that it lags
like the sensor pin, which drives twice as many resistor ends (design review, Q3; design notes,
I/Q: the carrier pins' lag). The I/Q macro (layout/sqdemod_iq.tcl) draws it: two channels mirrored
about the shared bias, the sensor's runs to the two summers of equal length and layers, the eight
twins in two mirrored arrays; `signoff run signoff/macro_iq.toml` signs it off (DRC zero, LVS
matched, its LEF abstract, each channel's DC gain on the extracted macro: 2.94 .. 3.78 /V, I and Q
equal). The top level carries the macro's extracted wire loads (`make wireload`). On the whole
extracted macro the quadrature figure reads 0.132 .. 0.196 % at the five corners
(doc/extracted_iq.md, `make quad-macro-iq`).

Figures from `signoff run signoff/sqdemod_iq.toml` (the run that CI makes; every leaf
**extracted**, C only, with the I/Q macro's extracted wire loads); the model row is the **model** (two
instances on shared sensor pins) against those transistors. The specification's quadrature
table; the datasheet gives every corner.

| row | limit | result | where | status |
|---|---|---|---|---|
| I and Q gain, four-point DC of the staircase (V3 = -V2) | 2 to 6 /V each | 2.94 .. 3.78 /V (tt 3.23), both channels | ff_cold .. ss_cold | met |
| I and Q nonlinearity over +-100 mV | <= 4 % each | 2.51 % | ss_cold | met |
| I and Q bandwidth, V2 = V3 = 100 mV, 1 pF a side | >= 20 MHz | 26.5 MHz (27.6 at ss_cold) | ss_hot | met |
| quadrature, 10 MHz, offset-free, the worse of Q in I and I in Q | <= 1.7 % | 0.31 % (0.24 .. 0.31) | ff_cold_rhigh | met |
| I/Q gain ratio G_Q/G_I within +-10 %, four-point DC, 40 mismatch samples | >= 38 of 40 | 40 of 40 (0.921 .. 1.076) | tt | met |
| each channel's CM loop phase margin, the other loop closed | >= 55 deg | 72.3 deg | ff_cold | met |
| reference start-up, 10 us ramp | <= 20 us | 8.24 us | ss_hot | met |
| supply current, both channels and the reference | <= 450 uA | 424 uA | tt | met |
| power-down supply current | <= 1 uA | 6.6 nA | ss_hot | met |
| wake-up to 1 % of both demodulated outputs | <= 20 us | 1.5 us | ss_cold | met |
| model against the transistors, I and Q demodulated gain at 10 MHz | <= 10 % | 0.93 % (0.10 .. 0.93) | ss_cold | met |

The planted fault of this configuration, 6 (the Q summer fed from the in-phase carrier, a copied
instance line; tests/faults/q_summer_inphase_carrier.patch), is caught on the Q gain row: -3.64 ..
-2.79 /V. Each channel's output offset is untrimmed: sigma 1.78 mV (I) and 1.55 mV (Q), largest
4.90 mV, over 200 mismatch samples at tt (doc/mismatch_iq.md, `make mismatch-iq`; there G_Q/G_I
is within +-10 % in 198 of 200). The quadrature figure is set by the lag of the carrier pins
against the sensor pin (the summing resistors' distributed capacitance and the summing nodes'
load reflected through them), not by the channels' match: without the resistor twins it reads
1.10 % at ss_cold. At the five crossings that bound the I/Q rows every row is met
(doc/crossings_iq.md, `make crossings-iq`: gain 2.14 /V at fs, 1.32 V, 70 C, low R; nonlinearity
3.09 % at sf, 1.14 V, 0 C, high R; quadrature <= 0.27 %).

## Set-up

The project needs, on PATH: **`signoff`** (the sign-off tool that judges the design), ngspice,
openvaf (the Verilog-A model), xschem, magic (the layouts), netgen and klayout (used by signoff for LVS and DRC), iverilog
(the blackboxes' test), python3,
make, and the SKY130 kit under `$PDK_ROOT` (default /opt/pdk). Python packages
are in `requirements.txt`.

The main job, the whole circuit demodulating a 10 MHz carrier at typical (prints its gain and
writes `build/demod_tt.png`):

    make setup demo

The tests (measurement-code tests, then `signoff run` on every configuration in `signoff/`, then
the pending list):

    make setup test

`.ci/run` installs what the tests use and calls `make test`. A clean run (a fresh clone, an empty
HOME, 8 cores, ../shared beside it) took 12 min 25 s, of which the tests 47 s and the eight
sign-off runs side by side the rest (sqdemod 8.5 min: spec 388 s, faults 121 s; sqdemod_iq 10.9 min:
spec 524 s, faults 131 s; each with 8 jobs). Only a last line **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that all that failed is on `signoff/pending`. Every configuration
(sqdemod, sqdemod_iq, summer, core, cmfb, bias, macro, macro_iq; `make test` runs them side by side) ends SIGNOFF PASS (the noise row is a stretch row: signoff prints it and it gates nothing).

While working: `signoff sim signoff/sqdemod.toml BENCH --corner tt` runs one bench at one corner
(`signoff sim signoff/sqdemod_iq.toml iq_dc --corner tt` the I/Q top level's).
`bench/crossings.toml` (typed out by `tools/gen_crossings.py`) includes the sign-off configuration
and adds the 60 crossings and the benches that sign-off does not run (op, the block benches
blk_bias, blk_summer, blk_core, blk_cmfb, model_ac, and the noise records noise_sum, noise_res): `signoff sim bench/crossings.toml BENCH --corner X
--schematic` runs any of them at any corner or crossing, e.g. `--corner sf_v114_t0_rtyp`.
`make blocks` runs the block benches at tt that way.

The records outside CI (each writes its generated file in `doc/`; up to 8 runs at once, one
core each):

    make crossings    # dc, startup, stb, op, model, blk_bias, pd, wake at the 60 crossings -> doc/crossings.md
    make crossings-blocks  # each drawn block's own bench at the 60 crossings, extracted -> doc/crossings_blocks.md
    make mismatch     # ft at ss_hot, 200 samples; dc at tt, 40 samples -> doc/mismatch.md
    make crossings-iq # the I/Q top's iq_dc, iq_stb, iq_pd, iq_wake, iq_quad at five crossings -> doc/crossings_iq.md
    make mismatch-iq  # iq_dc4 at tt, 200 samples: G_Q/G_I, each channel's gain and offset -> doc/mismatch_iq.md
    make extracted    # whole-circuit rows, core alone against all four extracted; the macro's gain -> doc/extracted.md
    make noise        # noise contributors at 100 kHz at tt -> doc/noise.md
    make records      # the model's long records -> doc/records/*.md
    make fcurve       # demodulated gain against carrier, 1 to 20 MHz, five corners, extracted and model -> doc/records/carrier_frequency.md
    make datasheet    # the runs and plots of the datasheet -> doc/img/*.png

`make model` compiles the Verilog-A model into build/model/; `make model-case` writes the
typical corner's block-bench records that the model's tests read (tests/cases/model_tt/).

## Layout of the project

`xschem/` leaf schematics; `spice/` top level; `model/` the Verilog-A model and its decks;
`layout/` the Magic scripts of the four blocks and the macro, with their shared helpers
(`layout/common.tcl`); `verilog/` the two top levels' SystemVerilog blackboxes (ports only, for a
chip's netlist; `tests/meas/test_blackbox.py` holds them to the `.subckt` lines); `bench/` ngspice decks, one a row (and block
benches `blk_*.sp`, `op.sp`); `meas/` measurement code (Python; `meas/README.md` gives each
figure's definition); `tests/meas/` its tests; `tests/cases/` the model tests' records; `tests/faults/` planted faults; `signoff/`
configuration, locked limits and corners, pending list; `doc/` datasheet, design review, design
notes (`doc/notes/`, one a design failure met, with cause and fix, and each block's layout
floor plan), the crossings and mismatch
records, the extracted record, the model's records (`doc/records/`), plots; `tools/` the generator of the crossings configuration; `Makefile`; `.ci/run`.
