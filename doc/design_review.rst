Design review of sqdemod
========================

The cases that reviews of the plan and of the landed circuit found, in the project's own words: the
failing case, how severe it is, the fix (or the reason for none) and the test or run that now
covers it. Each figure names its run. "signoff run" is ``signoff run signoff/sqdemod.toml`` (the
four blocks extracted, C only, with the macro's extracted wiring between them, at the five locked
corners). A row's figures are those of the run when the row was written: the rows up to B8 and N1,
N2, N4 were read with the core alone extracted (or, before the core was drawn, on the schematics),
and keep those figures as the record of that fix; the datasheet gives today's; "crossings" is the record
doc/crossings.md (``make crossings``: dc, startup, stb and op at the 60 crossings of the
specification's ranges, schematic); block benches run as ``signoff sim bench/crossings.toml
BENCH --corner X --schematic``. Where the covering part is not built yet, the row says so and the
part is on the pending list (signoff/pending).

First review (R1..R7)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Followers driving the summing resistors see them as a ~10 kOhm load: the gate gain g drops
       from ~0.48 to ~0.39 and the gain falls below 2 /V at the low corners.
     - high
     - The resistors sum at the followers' gates (high impedance); the followers drive only the
       quad gates. g per input is 0.461 .. 0.469 over the five locked corners.
     - bench/blk_summer.sp (summer loaded by the real core); the gain row (bench dc) at every
       corner (signoff run); 2.27 .. 4.45 /V over the crossings.
   * - R2
     - Feedthrough at ss_hot over 40 mismatch samples: with the planned spread a sample fails
       often enough that 38 of 40 is a coin toss.
     - high
     - Matched devices sized for a small spread: quad 50/2.5 (125 um^2), followers then 42/2.7
       (113 um^2; now 36/2.7, N2), sinks then 150/2 (now 248/1.5 in ten fingers, 372 um^2, N2),
       summing resistors W=2.85 L=171. The first sizes (followers 30/1.5,
       sinks 40/1, resistors W=1 L=60) gave exactly 38 of 40; the design notes (feedthrough
       margin) give the split of the spread.
     - The feedthrough row (bench ft, 40 samples, ss_hot): 40 of 40 (signoff run). The longer
       record (``make mismatch``, doc/mismatch.md): 200 of 200 under 5 %, worst 4.38 %, mean
       1.33 %, sigma 0.75 %.
   * - R3
     - The kit's sf corner (fast NMOS, slow PMOS) at 1.14 V and 0 C: the stack does not fit,
       the header saturates fully on and the CM loop stops regulating.
     - high
     - Quad at a lower overdrive (W 50), a lower output common mode (vcm 0.116 V at tt), and the
       followers' F0 set between the sinks' floor and this ceiling (L3, L4 below).
     - Crossings: header drop at full scale >= 67.5 mV, CM loop DC gain >= 30.2 dB at every
       crossing; the design notes (CM loop at sf, three attempts and a fourth).
   * - R4
     - A start-up measure that passes a kick that decays to nothing, or a slow settling
       inside a short record.
     - medium
     - Record to 100 us; final current = mean over 90..100 us; t_ready = the last exit from
       +-10 % of final; a reference whose final current is under 30 % of the typical one never
       started, and is reported as never ready (t_ready = the record's end), which fails the row.
     - The start-up row (bench startup) at every corner: 7.53 .. 8.45 us (signoff run); planted
       fault 1 (tests/faults/startup_never_fires.patch) fails it at all five corners, caught by
       signoff's faults check in every run; the measurement's tests (tests/meas).
   * - R5
     - Loads treated as linear 4 kOhm resistors under-estimate the quad current and the
       header drop.
     - low
     - The loads are sized by the triode law at their operating point: RL 3.9 kOhm at tt
       (bench blk_bias; 4.5 kOhm before N2), 19 uA a quad device (bench blk_core).
     - The supply-current row (bench idd): 228 uA at tt against 370 (signoff run); the header
       drop at every crossing (bench op, crossings).
   * - R6
     - A model using K = 2 I / Vov0^2 reads the gain 21..28 % low because the kit's PMOS
       mobility rises with gate drive.
     - medium
     - K is the curvature [I(f0+d) + I(f0-d) - 2 I(f0)] / d^2 from the core bench (bench
       blk_core, d = g*0.1): 1.023 mA/V^2 at tt, where the law's square-law coefficient kp is
       0.729 mA/V^2 (the curvature is 1.40 times it). The model's law is
       kp/2 xe^2 (1 + theta xe) with a moderate-inversion tail, fitted to the core bench's
       17-point gate sweep at each corner (worst error <= 0.04 %; theta 0.12 .. 1.07 /V), and it
       carries the CM loop's move of the quad's source (design notes, model CM correction).
     - The model row (model_gain) at every corner: 1.29 .. 4.53 % (signoff run, bench model:
       model/sqdemod.va against the whole circuit's demod bench); 0.53 .. 7.08 % over the 60
       crossings (crossings, schematic); the model bench's four-point
       DC check against the core bench, 0.04 .. 0.85 %. Tests (tests/meas/test_sqmodel.py): the
       curvature of a known quadratic-plus-cubic curve within 1 %; the law's fit gives back known
       parameters; the compiled model's four-point DC gain within 2 % of the core bench's at tt
       (tests/cases/model_tt, ``make model-case``); a missing or garbled block-bench record fails.
       Planted fault 2 (tests/faults/vbl_from_vcm.patch: the core's load gates on vcm at the top
       level, which the block benches cannot see) fails the model row at all five corners.
   * - R7
     - The gate pole of the quad, loaded through the followers, lowers the bandwidth; a model
       with only an output pole reads the 10 MHz demodulation high.
     - medium
     - Followers drive the gates directly (22.6 uA at tt). The gate response, -3 dB at 44 .. 62
       MHz over the locked corners (bench blk_summer), is not one pole: fed from the summing
       resistors, the followers' output impedance rises with frequency and the response peaks
       (+3 % at 10 MHz, +14 % near 28 MHz at tt), so the demodulated gain is ~4 % above the DC
       gain. The model has a second-order gate response with a zero per gate, fitted to the
       summer bench's AC record to 150 MHz (worst error 2 %). The plan's budget (>= 90 MHz at
       tt, >= 60 MHz at ss) stays unmet and listed on the pending list.
     - The bandwidth row (bench ac) at ss_hot and ss_cold: 28.1 and 28.8 MHz (signoff run,
       extracted core). The model row at every corner, 1.29 .. 4.53 % (signoff run); a model
       with one gate pole read 5.2 % low at tt (design notes, model gate peaking).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 2.1
     - At ff, 1.32 V, 70 C the header needs its gate near 0.7 V; a DDA whose output sits on its
       PMOS pair's drains cannot raise it that far, so the output common mode drifts up and the
       loads' resistance rises.
     - medium
     - Already handled: the cmfb's DDA has a current-mirror output (NMOS mirrors into a PMOS
       mirror on vdd) and can drive the header gate close to either rail. At ff, 1.32 V, 70 C the
       header gate sits at 1.01 .. 1.05 V and the output CM 3.6 mV above vcm (bench op, crossings).
     - Crossings (op, stb at ff, 1.32 V, 70 C: CM loop gain >= 36.7 dB, PM >= 65.7 deg); bench
       blk_cmfb at ff, 1.32 V, 70 C, low R: CM error +3.5 mV, PM 71.6 deg.

Review of the first landing (L1..L8)
------------------------------------

Runs at corners outside the four then locked and readings of the schematics at their operating
points. Each fix was run again at the 60 crossings (doc/crossings.md) and at the five locked corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - ff, 1.32 V, 0 C, high-R poly: the start-up sense node su swings 0.14 .. 0.60 V and the
       reference relaxes 5.3 .. 7.5 uA at several MHz; the start-up row reads never ready.
     - high
     - The sense pull-down MS2 is a full copy of the reference diode and the pull-up MS1 is half
       as strong (L=20): MS2 wins by >= 7 x and holds su at 4 .. 16 mV, >= 0.50 V under the
       start-up device's threshold at every crossing. Design notes (start-up release).
     - Start-up row at the five corners, now with ff_cold_rhigh: 7.53 .. 8.45 us (signoff run);
       crossings: startup 7.5 .. 9.2 us, su 3.2 .. 16.7 mV; bench blk_bias prints su_mv,
       su_margin_mv and ripple_pct (0 at ff_cold_rhigh).
   * - L2
     - The hold-off MS4 existed only so that planted fault 1 is caught.
     - high (rule)
     - Removed. With the start-up disabled the reference stays dead at every 0 C crossing but
       fs at 1.32 V, and at ss and sf at 70 C; it starts from leakage at tt, ff and fs at 70 C
       (design notes, zero state). Fault 1 stands: the whole circuit stays dead at all five
       locked corners.
     - signoff run, faults check (fault 1, spec:startup); the design notes (zero state) record
       the 60-crossing run.
   * - L3
     - Follower sinks out of saturation where the reference current is high (hot, low R):
       nonlinearity 6.5 % at ss, 1.14 V, 70 C, low R; gain 1.84 /V and 8.6 % at fs, 1.14 V, 70 C,
       low R.
     - high
     - Sinks 150/2, followers 42/2.7, set together with the ceiling of L4; since N2 sinks
       248/1.5 in ten fingers (Vdsat 42 .. 63 mV at rest), followers 36/2.7 (F0 0.189 .. 0.296 V).
       Design notes (sinks; nonlinearity margin).
     - Crossings: sink Vds - Vdsat at full scale >= 39.9 mV; gain 2.27 .. 4.45 /V, nonlinearity
       <= 3.18 % at every crossing (41 x 41 grid; B6).
   * - L4
     - sf, 1.14 V, 0 C: header drop 32 mV, CM loop gain 19.7 dB, unity gain 0.54 MHz.
     - medium
     - Met at the fourth of the recorded attempts: output common mode lowered (vcm 0.116 V at
       tt), F0 set as in L3, header W=200, the DDA's output devices lengthened (pull-downs 90/3,
       PMOS mirror 48/4), Cc 45x45 um. Design notes (CM loop at sf; pull-up at fs).
     - Crossings: header drop at full scale >= 67.5 mV, CM loop DC gain >= 30.2 dB, phase
       margin >= 67.5 deg at every crossing; the phase-margin row at five corners: 67.8 .. 79.8
       deg (signoff run).
   * - L5
     - The crossing record covered the operating point only.
     - medium
     - bench/crossings.toml (typed out by tools/gen_crossings.py) includes the sign-off
       configuration and adds the 60 crossings and the block benches; ``make crossings`` runs
       dc, startup, stb and op at each with signoff sim and writes the generated record.
       The project's own corner loader is removed.
     - doc/crossings.md (every figure against its limit or budget, the worst crossing of each;
       no miss).
   * - L6
     - cmfb input pair in triode at fs, 1.14 V; CM loop gain 33.6 dB at fs, 70 C.
     - medium
     - The pair's n-well on vdd (body effect raises the threshold where the tail is lowest), sense diodes
       45/1.5 in weak inversion (lower Vgs), mirror outputs scaled to keep 4:1. Design notes
       (pair in triode).
     - Crossings: pair Vsd - Vdsat >= 42 mV at full scale, >= 49 mV at rest.
   * - L7
     - vbl mirror out of saturation at hot, low-supply corners; vbl follows vdd and RL stops
       tracking Rs.
     - medium
     - vbl lowered (vbl diode 1/2, loads 9/2 for the same RL at the lower output common mode:
       0.77 V at tt) and the bias mirror units 32/3 (lower Vdsat). Design notes (vbl mirror).
     - Crossings: vbl mirror Vsd - Vdsat >= 51.7 mV (90 mV before the vbl diode's L went from 2
       to 2.5, N2).
   * - L8
     - (read) res_high_po at W=2 (summer) and W=1 (bias): widths the kit's generator cannot draw.
     - low now, high once drawn
     - Every res_high_po at a drawable width with its squares kept: summer 2.85/171, bias
       1.41/16, cmfb Rz 1.41/28. Design notes (passive widths).
     - ft and ac rows after the change: feedthrough 40 of 40 at ss_hot, bandwidth 28.1 MHz
       (signoff run); 200 of 200 in doc/mismatch.md.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The kit's p-well/deep-n-well diode model (series resistance divided by area) injects
       microamps of round-off current into the follower outputs; transient figures did not
       converge and DC figures moved.
     - high (false results)
     - The well junctions stay in the schematic as their capacitance at 1 V reverse bias, from
       the kit's junction parameters and corner factor.
     - Design notes (summer well-diode model); every row's run.
   * - B2
     - The drawn core read 2 to 5 % more gain than its schematic: its loads are two 4.5 um
       fingers, which the kit models in another width bin than one 9 um device.
     - low
     - The schematic carries the drawn form (two 4.5/2 instances a load), so schematic and
       extracted core agree. Design notes (core extracted gain).
     - signoff run signoff/core.toml (LVS match); doc/extracted.md (schematic against
       extracted at the five corners).
   * - B3
     - With the header widened for loop gain at sf, 1.14 V, 0 C, the hg pull-up entered triode at
       fs, 1.32 V, 70 C (gate at 1.10 V) and the loop gain fell to 27 dB.
     - medium
     - PMOS mirror 48/4 (lower Vdsat). Design notes (pull-up at fs).
     - Crossings: CM loop DC gain >= 30.2 dB.
   * - B4
     - The first model (one gate pole, overdrive held fixed) read the four-point DC gain 3.1 %
       above the core bench's at tt, over the 2 % its test allows, and the 10 MHz demodulated
       gain 5.2 % low.
     - medium
     - The model carries the CM loop's move of the quad's source (the total current returns to
       its rest value) and a second-order gate response with a zero fitted to the summer bench's
       AC record, where the gates peak. Design notes (model CM correction, model gate peaking).
     - The model row at every corner (2.48 .. 6.10 %, signoff run); the model bench's DC check
       (0.09 .. 0.54 %); tests/meas/test_sqmodel.py (four-point gain within 2 % at tt).
   * - B5
     - The model's small-signal bandwidth reads 8 .. 10 % above the transistors' at the five
       corners (9 .. 11 % since N2's slower gates): the gates that V2 turns on answer slower, and the output node is slower in place
       than with ideal gate sources; neither block bench holds these interactions.
     - low (no row; the bandwidth row is on the transistors)
     - None in the model: a level-dependent gate response raised the demodulated gain error, and
       its charge form did not fit. Stated in the datasheet beside the gain error. Design notes
       (model bandwidth).
     - Bench model_ac (bench/crossings.toml, `make datasheet`) at the five corners.
   * - B6
     - The dc bench's 20 mV grid read the nonlinearity ~1.3 times low: the fit residual peaks
       between its points (worst crossing 2.97 % on 20 mV, 3.81 % on 5 mV).
     - medium (a margin read too wide)
     - bench/dc.sp on a 41 x 41 grid (5 mV). Design notes (nonlinearity grid).
     - The nonlinearity row (2.59 % at ss_cold, signoff run); crossings (3.18 % at sf, 1.14 V,
       0 C, high R; 3.81 % before N2).
   * - B7
     - With the sinks' margin at full scale near its 30 mV budget (an attempt for N2), the
       nonlinearity at fs, 1.32 V, 70 C, low R rose from 2.4 to 3.8 %: the budget alone does not
       hold the row there. The sinks then drawn as one 330 um finger slowed the gates with their
       junction and overlap, and the model row read 10.1 % at fs, 1.14 V, 0 C, high R.
     - medium
     - Sinks 248/1.5 in ten fingers (the same W/L, a third of the junction); the sinks kept at
       >= 39.9 mV. Design notes (nonlinearity margin).
     - Crossings: sink Vds - Vdsat at full scale >= 39.9 mV, nonlinearity 2.50 % at fs, 1.32 V,
       70 C, low R, the model row <= 8.60 % (fs, 1.32 V, 70 C, low R).
   * - B8
     - Power-down, first circuit: the supply current with pd high read 1.74 uA at fs, 1.14 V,
       70 C (0.62 uA at ff, 1.32 V, 70 C), while the five corners read <= 9.4 nA: the header's
       subthreshold leakage (W=200, low threshold) flowed through the quad, whose gates float to
       ~0.7 V in power-down, into the outputs held at vss.
     - high (a row missed at the crossings)
     - MPG1..MPG4 in the summer pull g1..g4 to vdd with pd high (the summer gains pdb), so the
       quad cannot conduct. Design notes (power-down header leakage).
     - Crossings: pd_idd at every crossing (doc/crossings.md, bench pd); bench pd's split of
       the current (ihdr_ua, isum_ua, irest_ua).
   * - B9
     - The summer drawn from its schematic as it stood before the power-down mode: no MPG1..MPG4,
       no pdb port. LVS against the new schematic would fail, and the extracted summer would lose
       the pull-ups that hold the power-down supply current (B8).
     - high
     - MPG1..MPG4 drawn in their own n-well beside the followers' deep n-well, gates on a pdb
       port. Design notes (summer layout: drawn without the power-down pull-ups).
     - lvs of signoff/summer.toml; the pd_idd row with the summer extracted (signoff run).
   * - B10
     - With the summer drawn and extracted, the model's gate response (second order with a zero)
       no longer fits the summer bench's record (8.3 % at tt, up to 11.2 % at ss_cold against the
       fit's 5 % bar): the model row had no figure at any corner.
     - high (a row without a figure)
     - A real pole fgp in the gate response (660 MHz at tt: the drawn resistors' middle-node
       capacitance and the wiring), fitted at each corner with the same bar. Design notes (model:
       the drawn summer's gate response).
     - The model_gain row (signoff run), gate_fit_err_pct printed by the model bench; the model's
       tests (a known pole, the held pole, garbled records).
   * - B11
     - Two different devices under one generated cell name (the cmfb's tail 8/1 and the bias's
       MP6 4/1, both sky130_fd_pr__pfet_01v8_lvt_3YZZGM): the macro read from the blocks' GDS
       would call the bias's device in the cmfb, with Magic's DRC still zero.
     - high
     - The macro script compares same-named device cells byte for byte before each read and
       renames a clashing one. Design notes (macro layout: two different devices under one
       generated cell name).
     - lvs of signoff/macro.toml (77 devices, 34 nets matched).
   * - B12
     - g1..g4 wired with the same length and layers in the macro but unequal loads (11.7 ..
       14.8 fF): neighbouring gate columns coupled ~6 fF, joining signals of opposite sign.
     - medium
     - Each gate column and each output column between vss shields: 13.5 .. 14.1 fF, partners
       within 0.1 fF. Design notes (macro layout: g1..g4 of equal length with unequal loads).
     - make wireload (meas/wireload.py), whose figures the top level carries.
   * - B13
     - With the four blocks drawn and extracted, the CM loop's gain at fs, 1.32 V, 70 C, high R is
       29.57 dB, under the 30 dB that L4's fix asks at every crossing (30.22 dB on the schematics).
     - low (an aim, not a row)
     - Three attempts on the cmfb, each recorded with its figures at the five corners and the
       two bounding crossings (design notes, CM loop attempt: pull-downs 60/4; mirror 56/4;
       mirror 56/4 and pull-downs 72/4). The third is kept and drawn: the PMOS mirror 56/4 keeps
       MP2 saturated at fs, 70 C, and the pull-downs at L = 4 (3/20 of the sense bank) lower
       hg's conductance at sf, 1.14 V, 0 C. The loop's unity gain falls to 66 .. 69 % of before,
       its phase margin stays >= 70 deg at the five corners. Off signoff/pending. Its cost on the
       schematic crossings: the worst nonlinearity 3.18 -> 3.22 % (sf, 1.14 V, 0 C, high R), 0.02
       points over the plan's 3.2 % aim (signoff/pending, nonlinearity_aim), the model's worst
       10 MHz error 8.35 -> 9.49 % (5.87 % since the model holds the followers' rectification).
     - cmfb_stb at the 60 crossings, every block extracted (doc/crossings_blocks.md, ``make
       crossings-blocks``): 32.14 dB at worst (fs, 1.14 V, 70 C, high R); ``signoff run
       signoff/cmfb.toml``: DRC zero, LVS matched, phase margin 70.78 .. 80.21 deg.
   * - B14
     - With the four blocks drawn and extracted, the nonlinearity at ss_cold and an input common
       mode of 0.70 V reads 4.03 % (3.87 % with the core alone extracted): the datasheet's input
       common-mode range starts at 0.72 V there instead of 0.70 V.
     - low (a datasheet range, not a row: the rows hold at 0.78 V)
     - None yet; the range is stated as measured. Since D2 a datasheet figure, not an aim, and no
       longer on signoff/pending.
     - doc/records/input_cm.md (``make records-cm``, every block extracted).
   * - B15
     - The input common-mode record's 11 x 11 grid reads nonlinearity lower than the row's
       41 x 41; at 0.70 V ss_hot fails.
     - low
     - The datasheet names the grid.
     - ``signoff sim signoff/sqdemod.toml dc --corner ss_hot --at vcmi=0.70`` (extracted)

Review of the plan beyond the first release (N1..N5)
----------------------------------------------------

Findings on the plan's steps 1 to 4 (noise and margins, power-down, every block drawn, quadrature
channel). Steps 1 to 4 are built; N5 is covered by the quadrature channel's ratio row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The start-up pull-up MS1 (gate on vss) would flow 0.15 .. 0.56 uA into the su pull-down
       in power-down, over half of the 1 uA row.
     - high
     - MS1's gate from pd (off in power-down), and the su pull-down MNU on pd. With MS1's gate
       left on vss the supply current in power-down read 0.57 uA at ff_cold, 0.30 at tt, 0.16 at
       ss_cold (bench pd, scratch netlist); with the fix 6.7 nA, 4.0 nA, 0.09 nA (before the gate
       pull-ups of B8).
     - The pd_idd row (bench pd) at the five corners: <= 3.6 nA against 1 uA (signoff run; 3.7 nA with
       every block extracted), and
       <= 0.22 uA at the 60 crossings (doc/crossings.md).
   * - N2
     - The plan's overdrive levers (the gates' rest level F0, the threshold stack) do nothing:
       the CM loop sets the quad's current to the loads' current, so Vov0 = sqrt(I_side / K)
       and, at a fixed gain, Vov0 / delta = sqrt(2 c vcm / G) / ((V1 + V2) / 2) whatever g, K
       or RL (c ~ 1.4, the triode loads' I RL / Vds).
     - medium
     - Aim restated (nonlinearity <= 3.2 % at every crossing, least full-scale overdrive
       >= 80 mV) and tried with bench op and dc at the bounding crossings: three recorded
       attempts (vcm up 20 %: gain 6.04 /V; vbl up alone: header 52 mV; vbl and vcm up with F0
       lowered: sinks under 30 mV and 3.8 % at fs, 70 C), then kept: vbl diode MN4 L 2 -> 2.5
       (more quad current at the same vcm, lower RL), sinks 248/1.5 in ten fingers, followers
       36/2.7. The nonlinearity aim is met; the gain's centre moved down (low end 2.54 ->
       2.27 /V at fs, 1.32 V, 70 C, low R). The overdrive aim is out of reach: 18.4 mV at sf,
       1.14 V, 0 C, high R would need 2.4 times the quad's current or vcm c / G. Design notes
       (nonlinearity margin); the aim since retired (D2).
     - Crossings: nonlinearity <= 3.18 % (sf, 1.14 V, 0 C, high R), op.ovq_min_mv printed at
       every crossing against the 80 mV aim (missed at 18 of 60, recorded), header >= 67.5 mV,
       sinks >= 39.9 mV, CM loop >= 30.2 dB; the five corners: every binding row met (signoff
       run).
   * - N3
     - The cmfb's 45 x 45 um MIM cannot be drawn as one device (the kit's generator stops at
       30 x 30 um).
     - medium
     - Cc in the schematic as the 2 x 2 array of 22.5 x 22.5 um units that the layout draws (the
       same 2025 um^2 of plate; 22.4 um lost 0.75 % of Cc at the low-capacitance corner), stb
       run again before drawing: phase margin 68.2 deg (ff_cold) .. 80.3 deg (ss_cold), loop
       gain 38.9 .. 40.6 dB at the five corners (schematics), and at the four crossings that
       bound it within 0.4 deg of the single plate (67.55 deg at ff, 1.32 V, 70 C, low R). Design
       notes (cmfb layout: Cc cannot be one MIM device).
     - lvs of signoff/cmfb.toml (the four units matched) and its row cmfb_alone_phase_margin
       (bench cmfb_stb, the drawn cmfb); the cmfb_phase_margin row with every block extracted
       (signoff run); stb in the crossings.
   * - N4
     - The quadrature IP (two channels, one reference) would exceed 370 uA, and the noise
       attempts could spend the same margin.
     - medium
     - The noise attempts spent no current: three recorded on the schematic (loads 8/4 186,
       quad W 57 188, summing resistors 2.85/114 with both 168 nV/rtHz at tt; the last two over
       4 % at sf, 0 C, high R, not kept); the loads 8/4 kept, core redrawn. Supply current
       233 uA at tt (228 before; the nonlinearity change adds ~5 uA of quad current). The
       I/Q variant's own supply limit comes with its issue. Design notes (noise attempt: loads;
       noise attempt: quad; noise attempt: summing resistors).
     - The supply-current row (bench idd): 233 uA at tt against 370 (signoff run; 234 uA with every
       block extracted); doc/noise.md (make noise) and the noise row, 197 nV/rtHz at tt (signoff run,
       stretch, pending; 196 with every block extracted).
   * - N5
     - A 2 % I/Q gain match is tighter than each channel's mismatch (gain sigma 3.1 % at tt).
     - medium
     - The specification's ratio row, G_Q/G_I within +-10 % in >= 38 of 40 mismatch samples at
       tt, from a four-point DC bench on both channels (Q1); no trim.
     - Row iq_gain_ratio of ``signoff run signoff/sqdemod_iq.toml``: 40 of 40, G_Q/G_I 0.921 ..
       1.076; doc/mismatch_iq.md (``make mismatch-iq``, 200 samples: 198 of 200, sigma 0.035).

Review of the quadrature plan (Q1..Q4)
--------------------------------------

Findings on the plan's step 4 (the quadrature channel, sqdemod_iq) and step 5 (the I/Q macro and
its views), read before the channel was built. "I/Q run" is ``signoff run
signoff/sqdemod_iq.toml`` (every leaf extracted, C only, the top level's estimated wire loads, the
five locked corners).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - A 40-sample ratio row on the 41 x 41 staircase costs ~120 CPU-minutes; with V2 = V3 on one
       staircase a Q summer fed from the in-phase carrier reads the I channel's gain and a ratio
       of 1.000, so the fault would hide.
     - high
     - The ratio from a four-point DC bench (iq_dc4, seconds a sample); V3 = -V2 in the DC
       benches (iq_dc: one staircase drives both channels), so that the fault reads -G;
       sqdemod_iq gets SIGNOFF_JOBS in ``make signoff`` as sqdemod does; the README states the
       measured CI time.
     - The I/Q run's planted fault q_summer_inphase_carrier (tests/faults/, one copied instance
       line): caught on gain_q, -3.66 .. -2.81 /V at the five corners; row iq_gain_ratio on
       iq_dc4; the README's CI time.
   * - Q2
     - Nominal models have no offset; with mismatch the untrimmed output offset (sigma ~2 mV at
       tt) in Q's mean would be ~12 % of I's mean at one sigma against a 1.7 % limit.
     - high
     - The row's figure is offset-free and nominal: four 10 MHz runs (V3 at +90 and -90 deg with
       V1 in phase with V2; V2 at +90 and -90 deg with V1 in phase with V3); Q's means' half
       difference against I's mean, and the reverse, the worse of the two. Each channel's offset
       is a datasheet figure from the mismatch record.
     - Row quadrature of the I/Q run (bench iq_quad, meas/iqmeas.py quad with its tests):
       0.24 .. 0.31 % at the five corners, <= 0.27 % at the five bounding crossings
       (doc/crossings_iq.md); offsets in doc/mismatch_iq.md (``make mismatch-iq``, 200 samples at
       tt) and the datasheet.
   * - Q3
     - The sensor pin carries two summers' resistor ends, a carrier pin one summer's: the carrier
       leads the sensor by a lag that mirroring the layout does not remove (~0.5 .. 0.7 % of I in
       Q estimated).
     - medium
     - Each carrier pin carries two twins of the summing resistor (both ends on the pin) and the
       same estimated run as the sensor pin (30.7 fF); the figure before and after in the design
       notes (I/Q: the carrier pins' lag): 1.095 / 0.629 / 0.250 % at ss_cold and 0.869 /
       0.528 / 0.277 % at ff_cold with none, one and two twins. The quadrature bench on the
       extracted I/Q macro belongs to the drawn macro (step 5).
     - Row quadrature of the I/Q run; the design note's runs. The I/Q macro (layout/sqdemod_iq.tcl)
       draws the twins and mirrors the channels; the quadrature bench on the whole extracted I/Q
       macro reads 0.132 .. 0.196 % at the five corners (doc/extracted_iq.md, ``make
       quad-macro-iq``), and the top level carries its extracted wire loads.
   * - Q4
     - The datasheet's cause of the carrier-frequency curve's shape ("the square of a 43 MHz
       pole") contradicts the 10 MHz gain being 1.7 .. 2 % above the DC gain.
     - low
     - The curve drawn beside abs(H(f))^2 of the summer bench's gate response (step 5).
     - doc/records/carrier_frequency.md (``make fcurve``, every block extracted, model beside, the
       five corners) and the datasheet's curve. The gate response does not set the shape above
       10 MHz: the followers' rectification does (design notes, carrier frequency: the gate
       response does not set the curve).

Review of the drawn-IP landing
------------------------------

Read from the landed tree and runs of its benches at corners and conditions that no row names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The datasheet lacks the demodulated gain against carrier frequency: 3.44 / 3.25 /V at 1 and
       20 MHz at tt, 4.05 / 3.39 /V at ss_cold (-16 %).
     - medium
     - The curve at 1 .. 20 MHz at the five corners, transistors beside the model and the gate
       response (Q4), in the datasheet (step 5).
     - The datasheet's curve (Curves): 3.42 / 3.25 /V at 1 and 20 MHz at tt, 4.03 / 3.39 /V at
       ss_cold (-16.0 %); doc/records/carrier_frequency.md, ``make fcurve``.
   * - D2
     - Two aims of the architecture plan no longer serve a row. The quad's least full-scale
       overdrive (80 mV; 18.4 mV at sf, 1.14 V, 0 C, high R) served the nonlinearity aim, which is
       met at every crossing (<= 3.18 %, crossings); the input common-mode range of 0.70 ..
       1.02 V was to be kept while the nonlinearity changed, and reads 0.72 .. 1.02 V with the
       blocks extracted (B14).
     - low (aims, not rows)
     - Both aims retired (the architecture plan, Beyond the first release, step 1, outcome). The
       overdrive stays printed at every crossing and recorded; the range is a datasheet figure,
       stated as measured. The CM loop's 30 dB aim stayed, and is met since (B13).
     - signoff/pending, which no longer lists either aim; the datasheet's input common-mode range
       (Operating conditions), 0.72 .. 1.02 V, 4.03 % of nonlinearity at ss_cold, 0.70 V
       (doc/records/input_cm.md, ``make records-cm``, every block extracted).
   * - D3
     - The noise stretch row is unmet, 196 nV/rtHz at tt against 50 (signoff run), and out of
       reach: analysed by contributor and mechanism with its floor (doc/noise.md), and three
       attempts each kept every binding row (168 nV/rtHz at best, on the schematic).
     - low (a stretch row, gates nothing)
     - None in the circuit beyond the loads 8/4 (N4). Each attempt has its own record, and the
       locked row names the three as out_of_reach: design notes, noise attempt: loads; noise
       attempt: quad; noise attempt: summing resistors.
     - The noise row's out_of_reach records, printed by ``signoff run signoff/sqdemod.toml`` as
       unmet, out of reach; its reason on signoff/pending.
   * - D4
     - The files open with summaries (the model with 40 lines, benches with 10 to 15), meas/ holds
       more lines than the circuit with functions of 180 and 208 lines, and the layout scripts
       repeat their painting helpers beside layout/common.tcl.
     - low (no figure moves)
     - A file opens with its title line and its hazard; the explanations move to the design notes
       and the datasheet; long functions are split; the block and macro scripts share
       layout/common.tcl (step 5). The I/Q files added with step 4 open so (title line, hazard).
     - The four block scripts (layout/summer.tcl, core.tcl, cmfb.tcl, bias.tcl) use
       layout/common.tcl's helpers and open with title and hazard, their floor plans in the design
       notes (BLOCK layout: floor plan); each block's GDS unchanged record for record, and
       ``signoff run signoff/BLOCK.toml`` passes for all four. meas/: noise_table's and
       extracted_table's render, extracted_table's View, crossings_table's render and records'
       render_demod split into named steps, every text the tests write byte-identical. The benches,
       the model's decks, the Verilog-A model and the leaf schematics open with their title line
       and hazard; what opened them is in the design notes (bench methods; model: the equations;
       blocks: how each leaf works), the xschem netlists unchanged. Both macro scripts share
       common.tcl's placing, wiring and set-up (mac::setup) and open with title and hazard, their
       floor plans in the design notes; ``duplicates`` lists no layout pair, and every GDS and
       LEF is unchanged by the moves (KLayout XOR per layer). The meas scripts keep their usage
       docstrings; extracted_table's View and RunValues are ~85 lines, every method short.
