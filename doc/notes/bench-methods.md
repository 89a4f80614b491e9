# Bench methods

How each bench and model deck drives, loads and reads the circuit: the text that opened each deck,
moved here so that a deck opens with its title line and its hazard (design review, D4). Figure
definitions are in meas/README.md.

## bias_startup (bench/bias_startup.sp)

bias_startup: start-up of the bias block alone (its extracted layout under signoff/bias.toml)
from a supply ramp 0 -> {vdd} in 10 us, pd tied low, recorded to 100 us; loaded by the gates that
it drives, as bench blk_bias loads it: the four summer sinks on vbn (drains at 0.2 V), the core's
triode loads on vbl (drains at vcm), the cmfb's two tails on vbp (into 0.7 V) and its sense-pair
gates on vcm (20 fF). meas/sqmeas.py startup: final = the mean reference current over
90..100 us; t_ready_us = the last time it was outside +-10 % of final, from the ramp's start; a
reference under 30 % of the typical 5.3 uA never started (t_ready_us = the record's end).

The reference current, without a device probe (the extracted block's devices are renumbered):
the vcm mirror MP5a/b is a copy of MP1a/b, the two units that feed MN1, with the same gate nb
and source vdd, and its current flows into Rcm (5 res_high_po units W=1.41 L=16) to vss. The
bench copies v(vcm) onto a replica of Rcm (the same kit model at the same corner and temperature)
and senses the replica's current with a 0 V source: iref = v(vcm)/Rcm = I(MP5a/b). It differs
from MN1's drain current only by the mirror's channel-length modulation (MP5 works at
|Vds| = vdd - vcm ~ 1.08 V, MP1 at vdd - Vgs(MN1) ~ 0.6 V at tt) and, during the ramp, by the
charging current of vcm's ~20 fF (nanoamperes). Checked against the MN1 probe on the schematic at
the five corners (design notes, bias layout: reading the reference current): the replica reads
the final current 3.8..5.2 % high (at tt 5.85 against 5.62 uA) and t_ready 0.13..0.17 us early
(at tt 7.94 against 8.11 us). A constant ratio only scales the final current, and the +-10 % band
is relative to it; the small lead is vcm following the mirror at once in the ramp.

## blk_bias (bench/blk_bias.sp)

blk_bias: block bench of bias (beta-multiplier reference, vbn vbp vbl vcm)
Uses the cell by name; models, corner (.temp, vdd) and the cell come from signoff sim:
signoff sim bench/crossings.toml blk_bias --corner CORNER --schematic (`make blocks`: tt).
Supply: DC {vdd} for op/ac; PWL 0 -> {vdd} in 10 us for the start-up transient.
Runs with --schematic (device probes: the start-up device MS3's threshold, for su_margin_mv).

## blk_cmfb (bench/blk_cmfb.sp)

blk_cmfb: block bench of cmfb (output common-mode loop) loaded by the real summer and core
Models, the corner (.temp, .param vdd) and the cells come from signoff sim:
signoff sim bench/crossings.toml blk_cmfb --corner CORNER --schematic (`make blocks`: tt).
Summer and core biased with ideal sources: vbn 0.458 V (the bias block at tt, 22.6 uA a sink), vbl 0.771 V, vcm 0.116 V; vbp from a
pfet_01v8_lvt W=4 L=1 diode fed by a 5.6 uA sink (the reference current at tt); inputs in1p..in2n at 0.78 V through 1 kOhm;
1 pF on each output; the summer's well junctions as the top level adds them (spice/summer_wells.spice).
CM loop gain by voltage injection: vjp/vjn (0 V DC, AC 1 each) in series between each core
output (outp, outn) and the DDA sense input (outp_s, outn_s); lg = -v(core)/v(sense).
Prints (echo "name = value"): outp_v outn_v vs_v hdr_gate_v hdr_drop_v hdr_i_ua cm_err_mv iblk_ua
(cmfb supply current without the header, from op) lg_dc_db pm_deg ugf_mhz gm_db; lg to blk_cmfb_lg.txt.
The loop is broken at PMOS gates (high impedance), the core output is ~2 kOhm: injection is accurate.

## blk_core (bench/blk_core.sp)

blk_core: block bench of core (quad and triode loads), driven as the summer drives it
Models, the corner and the cells come from signoff sim:
signoff sim bench/crossings.toml blk_core --corner CORNER --schematic (`make blocks`: tt);
the model bench (meas/modelbench.py) runs it at each sign-off corner, with f0 and gg set to
the summer's figures at that corner (bench blk_summer); the defaults below are tt's.
Gates from ideal sources at the summer's rest level f0 plus gg*(+-V1 +-V2); vbl and vcm from
the real bias block. vs comes from a bench servo, not the cmfb: an ideal amplifier (gain 300)
that holds the output common mode at vcm, as the cmfb does at DC; it is switched off (gain 0,
vs held at its rest value) where the outputs are held. Loaded by its next stage: 1 pF on each
output and the real cmfb, whose sense inputs hang on outp and outn; its header drives a copy of
vs (an ideal follower of the servo's vs), outside the loop, so the DDA sits at its operating
point (its inputs at vcm, the servo's work) and loads the outputs as in the whole circuit.
Prints (echo "name = value"):
  vs_v, vcm_v, voc_v  servo's vs, bias's vcm and the output common mode at rest
  gain   four-point Vout/(V1*V2) of the core at V1 = V2 = +-100 mV (gates gg*V), servo on, 1/V
  vos_mv output offset at zero input, servo on
  ft1_v, ft2_v  d Vout / d V1 at V2 = 0 (and the same for V2) over +-100 mV, V/V
  ud_v   d = gg*0.1, the step of the gate sweep
  iq_ua_00..iq_ua_16  current a quad device (vs current / 4) with all four gates moved together by
         u = (k - 8)*d/4, k = 0..16 (u from -2d to +2d), outputs held at vcm, vs held
  k_ma   curvature of one device's current against its gate, mA/V^2:
         [I(f0+d) + I(f0-d) - 2 I(f0)] / d^2 (the model's K, design review R6)
  iq_ua  quad current a device at rest, outputs held at vcm
  rl_kohm  small-signal output resistance a side at vcm (load and quad, quad current held)
  fo_mhz output pole: -3 dB of Vout against V1 at V2 = 100 mV, outputs free, servo on

## blk_summer (bench/blk_summer.sp)

blk_summer: block bench of summer, loaded by its next stage (the real core's quad gates)
Models, the corner and the cells come from signoff sim:
signoff sim bench/crossings.toml blk_summer --corner CORNER --schematic (`make blocks`: tt);
the model bench (meas/modelbench.py) runs it at each sign-off corner for the model's parameters.
Inputs at 0.78 V through 1 kOhm each line (bal1k). vbn, vbl and vcm from the real bias block.
The summer's well junctions beside it as the top level adds them (spice/summer_wells.spice).
The core's vs comes from a bench servo, not the cmfb: an ideal amplifier (gain 300) that holds
the core's output common mode at vcm, as the cmfb does at DC; its outputs carry 1 pF each.
The servo moves vs only with the output common mode, which V1 alone or V2 alone leaves still to
first order, so it does not touch the gate response measured here.
Prints (echo "name = value"):
  f01_v..f04_v, f0_v  rest level of each gate and their mean, inputs at 0.78 V
  ain    pin attenuation d v(in1p) / d V1 (the 1 kOhm source against the summer's input resistance)
  rin_kohm  each input resistor, 1 kOhm * ain / (1 - ain): a pin sees one R to the common mode
  g1_v   d v(g1) / d V1 (the model's g: gate per volt of V1 at the source)
  g2_v   d v(g1) / d V2
  gsum   g1_v + g2_v
  gf     follower gain, 2 * g1_v / ain (gate per volt of its summing node)
  fg_mhz gate pole: -3 dB of v(g1) against V1 from its 100 kHz level
Writes blk_summer_ac.txt: v(g1) against V1 from 100 kHz to 1 GHz (the model's gate response;
it peaks near 30 MHz, so fg_mhz alone does not describe it).
  vs_v, vcm_v  the servo's vs and the bias's vcm at rest

## cmfb_stb (bench/cmfb_stb.sp)

cmfb_stb: the output common-mode loop through the drawn cmfb (row cmfb_alone_phase_margin)
The cmfb is its extracted layout (signoff/cmfb.toml); the summer, the core and the bias block
are their schematics, instantiated and wired as in the top level (spice/sqdemod.spice) with its
estimated loads of the routing between blocks; 1 pF on each output; pd low (pdb from the bias
block's inverter). The loop is broken and measured as bench stb breaks it: a 0 V DC / 1 V AC
source in series with each DDA sense input (the same stimulus on both: a common-mode injection);
the sense inputs are PMOS gates fed from the core's outputs (~2 kOhm of common-mode source), so
lg = -v(core side)/v(sense side), common mode of both sides. pm_deg from meas/sqmeas.py stb.

## core_dc (bench/core_dc.sp)

core_dc: the drawn core alone (extracted), DC grid of V1 x V2 in -100..100 mV, 20 mV steps
Prints gain (1/V), nl_pct (% of FS) and fs_mv through the post script meas/sqmeas.py dc, and at rest
(V1 = V2 = 0) the servo's vs and the header drop vdd - vs that it asks for (drop_v, V; the cmfb's
header needs >= 0.03 V) and the output common mode (ocm_v, V).
The core is driven as the summer drives it and loaded as the cmfb and the outputs load it:
- gates: gk = F0 + g*(+-V1 +-V2), signs of M1..M4 (+V1+V2), (-V1-V2), (+V1-V2), (-V1+V2), each
  from an ideal source through the followers' output resistance 1/gm_f: 2.35 kOhm at tt, 1.93
  (ff_cold) to 2.96 kOhm (ss_cold) over the five corners, measured once with a 1 kHz test current
  into g1 on the summer block bench's set-up (summer and bias schematics, quad gates attached,
  outputs held then at 0.18 V). At DC it carries only gate leakage, so the figure does not hang on
  its value. F0 = 0.252 V (the gate level at tt, bench blk_summer); g = 0.46
  a input (architecture, Budgets: 1/2 x 0.95 input attenuation x 0.97 follower gain).
- vs: an ideal supply at vdd - 0.296 V (the header's drop at tt, bench op) plus a bench servo, a
  VCVS of gain 1000 that moves vs, as the cmfb does through the header, so that the output common
  mode sits at vcm, 0.116 V at tt (bench blk_bias); the differential output stays free.
- vbl: a bench source at 0.771 V (the reference's vbl diode at tt, bench blk_bias).
- each output: 1 pF and one sense device of the cmfb (pfet_01v8_lvt W=10 L=1, its source and well
  its source on its own tail fed 4.7 uA, its n-well on vdd, its drain at 0.41 V, near the sense
  diodes' level at tt).
reltol 1e-5: the residuals are ~0.1 % of a 35 mV full scale; with ngspice's default (1e-3, ~1 mV
on vs) the same deck read nl_pct 0.53 % for 0.46 % at tt, from up to 33 uV of solver error in Vout.

## dc (bench/dc.sp)

dc: whole circuit, DC grid of V1 x V2 in -100..100 mV; four-point gain and nonlinearity
Prints gain (1/V) and nl_pct (% of FS) through the post script meas/sqmeas.py dc.
vcmi: both inputs' common mode, 0.78 V (interface requirement); records sweep it with --at.
dcstep: the grid's step, 5 mV (41 x 41 points): the fit residual's worst point lies inside the
range, and a 20 mV grid read it ~1.3 times low (design notes, nonlinearity grid).
The grid is a settled staircase, each point held tplat = 500 ns and read tdel = 25 ns before the
next step (V1 up one row and down the next, V2 one step a row, so every step is one dcstep), not
a .dc sweep: with the extracted blocks ngspice's DC sweep needs gmin stepping at ~70 % of the
points (Newton cycles in the cmfb's DDA closed in the CM loop) and took ~7 to 13 minutes a
corner; the staircase takes ~1.5 minutes. Each point settles 475 ns, ~5 loop time constants of the
CM loop's slowest (unity gain 1.8 MHz at ss_cold), with reltol 1e-4: at the five corners the
1,681 points agree with the .dc sweep's within 0.31 uV (ss_cold), the nonlinearity within
0.0004 % of FS and the gain within 3 ppm (design notes, dc bench: gmin stepping).

## demod_tt (bench/demod_tt.sp)

demod_tt: whole circuit, 10 MHz carrier, long record: in phase, then the carrier at 90 deg
quad_pct = |mean Vout (quadrature)| / |mean Vout (in phase)| in %, each over 200 whole periods
after 20 periods of settling (meas/sqmeas.py quad); also prints the in-phase gain.

## ft (bench/ft.sp)

ft: whole circuit with mismatch; feedthrough of each input with the other at zero, offset removed
A 3 x 3 DC grid (V1, V2 in -100, 0, +100 mV) holds every point the definition needs:
FT1 = |Vout(+a,0) - Vout(-a,0)|/2, FT2 likewise, FS = |Vout(+a,+a) - Vout(0,0)|; the worse input
counts. ft_ok = 1 when ft_pct <= ftmax (the row's limit, {ftmax} %), computed by meas/sqmeas.py ft.

## idd (bench/idd.sp)

idd: whole circuit, quiescent supply current from a transient, inputs at their common mode
The supply starts at {vdd}; the record runs 40 us and idd_ua is the mean over 30..40 us
(meas/sqmeas.py idd), after the reference and the CM loop have settled.

## iq_dc (bench/iq_dc.sp)

iq_dc: I/Q top level, DC grid of V1 x V2 in -100..100 mV with V3 = -V2; gain and nonlinearity of each channel
staircase as bench dc (design notes, dc bench: gmin stepping); meas/iqmeas.py dc

## iq_dc4 (bench/iq_dc4.sp)

iq_dc4: I/Q top level, four-point DC gain of each channel and the I/Q gain ratio (V1, V2 at +-100 mV, V3 = -V2)
offset_i_mv, offset_q_mv: each output at V1 = V2 = V3 = 0 (operating point)

## iq_quad (bench/iq_quad.sp)

iq_quad: I/Q top level, 10 MHz carriers in exact quadrature; offset-free quadrature figure of each channel
Runs A, B: V2 in phase with V1, V3 at +90 and -90 deg; C, D: V3 in phase, V2 at +90 and -90 deg.
100 mV each; 60 periods a run, 20 to settle (meas/iqmeas.py quad)

## macro_dc (bench/macro_dc.sp)

macro_dc: the drawn macro (build/sqdemod.gds, signoff/macro.toml: the one cell sqdemod extracted
with all the wiring between its blocks, C only), DC gain from four points.
gain (1/V): the four-point figure of bench dc and meas/sqmeas.py dc (meas/README.md, dc),
  [Vout(+,+) - Vout(+,-) - Vout(-,+) + Vout(-,-)] / (4 V1max V2max), Vout = V(outp) - V(outn),
taken here from the four corners alone, V1 and V2 = +-100 mV: on that 2 x 2 grid it equals
  mean(V1 V2 Vout) / (mean(V1^2) mean(V2^2)),
which needs no point order (checked: exactly four points, else no figure). V1 and V2 are the
amplitudes of each input's balanced halves, each line through 1 kOhm (bench/drive.inc, bal1k),
common mode 0.78 V (interface requirement); pd tied low; 1 pF on each output, as bench dc.
Four points, not bench dc's 41 x 41 grid: the row reads only the gain, and four points take
seconds.
No spice/summer_wells.spice: the part of the summer's well junctions that the extraction misses
is a capacitance on internal nets (g1..g4 to vdd), which changes no DC figure.

## noise (bench/noise.sp)

noise: input-referred noise density at 100 kHz (an estimate from .noise; ngspice has no periodic
noise analysis, so the carrier is held as DC: V2 = +100 mV). Referred to the differential V1
input (2*V1): vn = onoise / |dVout/d(2*V1)| = 2 * (onoise / |dVout/dV1|). Includes the bench's
1 kOhm source resistors. Default solver (KLU breaks .noise).

## noise_res (bench/noise_res.sp)

noise_res: does the kit's res_high_po make thermal noise in .noise? (a record, no row)
One sky130_fd_pr__res_high_po of the summer's size (W = 2.85, L = 171, body on ground) alone,
between node a and ground, fed by an ideal (noiseless) current source. Its R is measured at the
operating point (1 uA: r_ohm = V(a)/1 uA, head and body together); its .noise output at node a
at 100 kHz (where the kit's poly-to-substrate capacitance of the resistor, tens of fF, is
megohms against its ~20 kOhm) is set against the thermal noise of that R, sqrt(4kTR) at the
run's temperature (temp_c, the resistor body's own instance temperature in C). Prints r_ohm,
temp_c, onoise_nv, thermal_nv (sqrt(4kTR), nV/rtHz), ratio = onoise / thermal (1 when the
kit's resistor is a thermal-noise resistor, 0 when it is silent), and the body's and the
head's own parts.

## noise_sum (bench/noise_sum.sp)

noise_sum: every noise generator's share of the output noise at 100 kHz (a record, no row).
The circuit and drive of bench noise (bench/noise.sp): V2 held at +100 mV DC (ngspice has no
periodic noise analysis), V1 the AC input, the bench driver's 1 kOhm source resistors, 1 pF on
each output. .noise with one point a summary gives each generator's output-noise amplitude at
100 kHz (V/rtHz; vectors onoise.<device>, its parts .id .rd .rs .rg .rb* .1overf .ig* for a
MOS and _thermal _1overf for a resistor) in the plot noise1; they go, with onoise_spectrum and
inoise_spectrum, into noise_sum.raw (ngspice's ASCII raw format) in the run folder, which
meas/noise_table.py reads (`make noise`). Prints vn_nv and onoise_nv as bench noise does
(vn = 2 * onoise / |dVout/dV1|, referred to the differential V1 input), and the operating point
and small-signal figures of the hand equations (doc/noise.md):
  vdd_v, idd_ua (supply), iq_ua (the header's current = the quad's total), voutp_mv, voutn_mv (the
  loads' Vds), v2_mv (V2 as held), r_src_ohm (one bench source resistor), temp_c, r_sum_ohm
  (one summing resistor, body and head, xr1), gm_f_us, gds_f_us, id_f_ua (the followers
  xmf1..4, mean; a follower's current is its sink's), gm_k_us, gds_k_us (the sinks xmk1..4, mean);
  ac at 100 kHz, V1 driven: gain_v1 = |dVout/dV1|, g_sum = mean |dV(gk)/dV1| over g1..g4 (the
  summer's gain a gate, source resistance included), a_f = mean |dV(gk)/dV(sk)| (follower gain);
  ac at 100 kHz, +1 A into outp and -1 A into outn: r_side_ohm = Re(Vout)/2, the resistance of
  one output node to ground for a differential current (loads, quad and all);
  ac at 100 kHz, 1 A into one quad gate gk at a time (k = 1..4): a_gk = |Vout/V(gk)|, the gain
  from that gate to the output (gm_k * r_side), and z_gk = |V(gk)|/1 A (ohm), the gate node's
  impedance (the follower's source, its sink and the quad gate).
The probe sources ipp, ipn, ipg1..4 carry no DC and no AC during .noise (the noise is that of
bench noise: onoise 40.26 nV/rtHz with or without them, extracted core, tt).
Default solver (KLU breaks .noise).

## op (bench/op.sp)

op: operating point and headroom margins of the whole circuit, at rest and at full scale
Runs on the schematic only (device probes need device names): signoff sim bench/crossings.toml op
--corner X --schematic (`make crossings` runs it at each crossing). At V1 = V2 = 0 and at the
full-scale corner V1 = V2 = +100 mV (the worst gate of the quad), prints, in mV:
  f0_mv (follower level, mean of g1..g4, rest), vs_mv, voc_mv (output common mode), vcm_mv (the
  bias block's common-mode reference), hdr_gate_mv (the header's gate), vdsat_sink_mv (MK1, rest);
  ovq_min_mv / ovq_max_mv (quad overdrive Vsg - |Vt|, least and most over M1..M4, full scale),
  vds_sink_min_mv (the lowest sink drain, i.e. the lowest follower source, full scale);
and the margins, each at rest (_mv) and at full scale (_fs_mv):
  sink_margin     least Vds - Vdsat of the four follower sinks xsum.xmk1..4 (budget >= 30 mV FS)
  hdr             header drop vdd - vs (budget >= 60 mV at full scale)
  cmfb_in_margin  least Vsd - Vdsat of the cmfb input pairs xcmfb.xmi1..4 (budget >= 30 mV)
  vbl_mir_margin  least Vsd - Vdsat of the vbl mirror xbias.xmp4a/b (budget >= 30 mV)
  su              start-up sense node xbias.su (no budget; low once the reference runs)
Device probes: the kit's BSIM4 instances give [vds] and [vdsat] with the type's sign applied, so
a PMOS reads Vsd and |Vdsat| (checked at tt against its node voltages: xmi1 256 mV, tail_a - sum_o).

## pd (bench/pd.sp)

pd: the whole circuit in power-down (pd at vdd), inputs at their common mode, V1 = V2 = 0.
Operating point only (the mode is static): prints idd_ua, the current from the supply (every
device's leakage; the pd pin's source is separate and draws only gate leakage), the two outputs
vop_mv, von_mv and out_mv = the larger of abs(v(outp)), abs(v(outn)) (rows pd_idd, pd_out), the
pd pin's current ipd_na, and the nodes that the switches hold: vbn, vbl, vcm, vbp, vs, g1..g4.
(No device probes: the drawn blocks are extracted, and their devices are renumbered.)

## startup (bench/startup.sp)

startup: whole circuit, supply ramp 0 -> {vdd} in 10 us, record to 100 us
The reference current (read at vcm, below: MN1 has no fixed name once the bias block is extracted);
final = its mean over 90..100 us; t_ready = the last
time it was outside +-10 % of final, from the ramp's start; no value when final is under 30 %
of the typical design current (5.3 uA at tt): meas/sqmeas.py startup. The input common mode
ramps with the supply (0 -> 0.78 V in 10 us), as the sensor channel's bias does.

## stb (bench/stb.sp)

stb: whole circuit, loop gain of the output common-mode feedback by voltage injection
The top level of spice/sqdemod.spice is built here again with the loop broken: a 0 V DC / 1 V AC
source in series with each DDA sense input (the same stimulus on both: a common-mode injection).
The sense inputs are PMOS gates (high impedance) fed from the core's outputs (RL/2 ~2 kOhm of
common-mode source), so the injected ratio is the loop gain: lg = -v(core side)/v(sense side),
common mode of both sides. pm_deg from meas/sqmeas.py stb. Wire loads and the summer's well junctions
(spice/summer_wells.spice) as in the top level.

## summer_ac (bench/summer_ac.sp)

summer_ac: the drawn summer alone (extracted, C only), V1 swept, V2 held at +100 mV DC: -3 dB bandwidth
from V1 to the quad gates' differential g1 - g2, from its 100 kHz level (bw_mhz through meas/sqmeas.py ac;
the record's vector is named vout as that subcommand reads it, and holds v(g1) - v(g2)).
signoff run signoff/summer.toml (row summer_bandwidth, ss_hot and ss_cold); any corner with
signoff sim signoff/summer.toml summer_ac --corner X.
Set-up as the summer's block bench (bench/blk_summer.sp), so that the gates see their next stage at each
corner's operating point:
- inputs at 0.78 V through 1 kOhm each line (bal1k, bench/drive.inc);
- vbn, vbl and vcm from the bias block's schematic (build/xschem/bias.spice), pd low;
- each gate loaded by the core's quad (the core's schematic, build/xschem/core.spice): its vs from a bench
  servo, an ideal amplifier (gain 300) that holds the core's output common mode at vcm as the cmfb does at
  DC, its outputs carrying 1 pF each. V1 alone leaves the output common mode still to first order, so the
  servo does not touch the gate response.
- the wells' junction capacitance that Magic's extraction misses (spice/summer_wells.spice: the p-well
  sidewalls, and the area term beyond Magic's 0.12 fF/um^2), as the top level adds it; the extracted
  summer carries the rest. Run with --schematic the summer lacks that rest (25 fF a gate), so the
  figure reads a little high there.
The core and the bias are not cells of signoff/summer.toml: their netlists are plain includes here.

## toggle (bench/toggle.sp)

toggle: pd toggled five times with the 10 MHz carrier running (V1 and V2 at 100 mV in phase).
pd high from the start (operating point in power-down), then five times low for 5 us and high
for 2 us, the fifth low phase to the record's end (34 us); 10 ns edges. meas/sqmeas.py toggle:
the reference current (read at vcm, below) must be off (under 2 % of its final
value) at the end of each high phase and within 10 % of final over the last 1 us of each low
phase; starts = the count of such wake-ups (final = its mean over the record's last 1 us).

## wake (bench/wake.sp)

wake: wake-up from power-down with the 10 MHz carrier running, V1 and V2 at 100 mV in phase.
pd is high from the start (the operating point is the power-down state) and falls at 1 us
(10 ns edge); the record runs to 31 us. meas/sqmeas.py wake: each whole carrier period's mean of
Vout from pd falling; settled = the mean over the last 5 us; t_wake_us = the end of the last
period whose mean is outside +-1 % of settled, from pd falling (no value if that period lies in
the settled window itself, or if the settled demodulated gain is under 1 /V: it never woke).
Also writes the reference current (read at vcm, below) for the datasheet's plot.

## model_ac (model/ac.sp)

model_ac: the Verilog-A model's small-signal response, as bench/ac.sp drives the transistors
V2 held at +100 mV DC, V1 small-signal swept; 1 pF on each output; inputs through 1 kOhm.
The model bench (meas/modelbench.py) writes the corner's .temp, vdd and .model card
(sqdemod_model.inc) beside it; bw from meas/sqmeas.py's ac figures.
The model's power-down pin pd (its last port) is tied to ground: awake, as without the pin.

## model_dc4 (model/dc4.sp)

model_dc4: the Verilog-A model's four-point DC gain, as bench blk_core measures the core's
V1 and V2 at -100, 0 and +100 mV (V2 the outer sweep), each line through 1 kOhm, 1 pF loads.
gain = [Vout(+,+) - Vout(-,+) - Vout(+,-) + Vout(-,-)] / (4 * 0.1 * 0.1). The model bench and
the model's tests write the corner's .temp, vdd and .model card (sqdemod_model.inc) beside it.
The model's power-down pin pd (its last port) is tied to ground: awake, as without the pin.

## model_dc_surface (model/dc_surface.sp)

model_dc_surface: the Verilog-A model's DC transfer surface, V1 and V2 in -100..+100 mV, 5 mV steps
41 x 41 points (V2 the outer sweep), each line through 1 kOhm, 1 pF loads, as bench/dc.sp drives
the transistors (whose grid, 20 mV steps, is a subset of this one). meas/records.py writes after
this title line the corner's .temp and vdd and the inputs' common mode `.param vcmi=...`, and
runs it in a folder holding the corner's .model card (sqm, sqdemod_model.inc) and the .spiceinit
that loads the OSDI file. Writes dc_surface.txt (v1, v2, vout) for meas/sqmeas.py's dc_figures.
The model's power-down pin pd (its last port) is tied to ground: awake, as without the pin.

## model_demod (model/demod.sp)

model_demod: the Verilog-A model (model/sqdemod.va) demodulating a 10 MHz carrier
Driven as bench/demod.sp drives the transistors: V1 and V2 at 100 mV each, in phase, each line
through 1 kOhm, 1 pF on each output. 220 carrier periods: 20 to settle, 200 averaged.
The model bench (meas/modelbench.py) writes the corner's .temp and vdd and the .model card of
the corner's parameters (sqm, in sqdemod_model.inc) beside it; ngspice loads the OSDI file.
The model's power-down pin pd (its last port) is tied to ground: awake, as without the pin.

## model_demod_iq (model/demod_iq.sp)

model_demod_iq: two instances of the Verilog-A model (model/sqdemod.va) as the I/Q demodulator, 10 MHz carriers
V1, V2 and V3 at 100 mV, all in phase; both instances on the sensor pins; 220 periods, 20 to settle
the model bench (meas/modelbench.py --iq) writes .temp, vdd and the .model card sqm beside it

## model_demod_long (model/demod_long.sp)

model_demod_long: the Verilog-A model (model/sqdemod.va) demodulating a 10 MHz carrier, long record
Driven as model/demod.sp: V1 and V2 at 100 mV each, in phase, each line through 1 kOhm, 1 pF on
each output. meas/records.py writes after this title line the corner's .temp and vdd and the
record's length and step as `.param tstop=... tmax=...` (tstop: settling plus the periods to
average; tmax: the largest time step, which also sets the output's points), and runs it in a
folder holding the corner's .model card (sqm, sqdemod_model.inc) and the .spiceinit that loads
the OSDI file.
The model's power-down pin pd (its last port) is tied to ground: awake, as without the pin.

## macro_iq_dc (bench/macro_iq_dc.sp)

macro_iq_dc: the drawn I/Q macro extracted (signoff/macro_iq.toml, C only), DC gain of each channel from four points
V1 and V2 at +-100 mV, V3 = -V2 (xd3 swaps V2's halves): a carrier swapped reads a negative gain.
gain_i = mean(V1 V2 VoutI) / (mean(V1^2) mean(V2^2)), gain_q likewise against V3 (bench macro_dc's
four-point figure); each line through 1 kOhm (bench/drive.inc, bal1k), common mode 0.78 V; pd low;
1 pF on each output. No wells include: a capacitance, no DC effect.

## macro_iq_quad (bench/macro_iq_quad.sp)

macro_iq_quad: the extracted I/Q macro, 10 MHz carriers in exact quadrature; offset-free quadrature figure of each channel
Bench iq_quad on the macro (bench/macro_iq_quad.toml) in place of spice/sqdemod_iq.spice: the same
runs A..D and figures (meas/iqmeas.py quad). No summer_wells part: the macro's gates are internal nets.
Runs A, B: V2 in phase with V1, V3 at +90 and -90 deg; C, D: V3 in phase, V2 at +90 and -90 deg.
