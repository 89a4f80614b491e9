Design review of sqdemod
========================

The cases that reviews of the plan found, in the project's own words: the failing case, how
severe it is, the fix (or the reason for none) and the test or run that now covers it. Figures are
of the schematic; each names its run. Where the covering part is not built yet, the row says so
and the part is on the pending list (signoff/pending).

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
       quad gates. g per input is 0.460 .. 0.468 over the four locked corners.
     - bench/blk_summer.sp (summer loaded by the real core; ``tools/run_corner.sh CORNER
       blk_summer``); the gain row (bench dc) at every corner: 3.46 .. 4.65 /V.
   * - R2
     - Feedthrough at ss_hot over 40 mismatch samples: with the planned spread a sample fails
       often enough that 38 of 40 is a coin toss.
     - high
     - Matched devices sized for a small spread: quad 50/2.5 (125 um^2), followers 40/3, sinks
       80/2, summing resistors W=2 L=120. The first sizes (followers 30/1.5, sinks 40/1,
       resistors W=1 L=60) gave exactly 38 of 40 once the well-diode artefact was removed;
       the design notes (feedthrough margin) give the split of the spread and the change.
     - The feedthrough row (bench ft, 40 samples, ss_hot): 40 of 40 under 5 %, worst 4.6 %.
       A longer mismatch run as a recorded make target is not built yet.
   * - R3
     - The kit's sf corner (fast NMOS, slow PMOS) at 1.14 V and 0 C: the stack does not fit,
       the header saturates fully on and the CM loop stops regulating.
     - high
     - Quad widened (W 40 -> 50) for a lower overdrive; the followers' W/L (13) chosen so that
       F0 does not rise. sf at 1.14 V, 0 C: header drop 32 mV at rest, gate 0.24 V, output CM
       4 mV under vcm (the loop regulates). The margin is small and is listed in the notes.
     - Full-scale operating-point bench bench/op.sp at tt, ss_cold, sf_cold, fs_cold and the
       other crossings (``make crossings``); the design notes (Operating-point record, cmfb at
       sf_cold).
   * - R4
     - A start-up measure that passes a kick that decays to nothing, or a slow settling
       inside a short record.
     - medium
     - Record to 100 us; final current = mean over 90..100 us; t_ready = the last exit from
       +-10 % of final; a reference whose final current is under 30 % of the typical one never
       started, and is reported as never ready (t_ready = the record's end), which fails the row.
     - The start-up row (bench startup) at every corner: 7.68 .. 8.50 us; planted fault 1
       (tests/faults/startup_never_fires.patch, the start-up device's gate tied to vss) fails
       it, checked by signoff's faults check in every run; the measurement's tests
       (tests/meas) include a dead reference and glitches in both orders.
   * - R5
     - Loads treated as linear 4 kOhm resistors under-estimate the quad current and the
       header drop.
     - low
     - The loads are sized by the triode law at their operating point (core schematic):
       RL 4.05 kOhm at 31 uA a quad device, tt (bench/blk_core.sp, ``make blocks``).
     - The supply-current row (bench idd): 306 uA at tt against 370; the header drop printed by
       bench/op.sp at each crossing.
   * - R6
     - A model using K = 2 I / Vov0^2 reads the gain 21..28 % low because the kit's PMOS
       mobility rises with gate drive.
     - medium
     - K to be taken as the curvature from the core bench, with theta in the model's law.
     - Not built yet: the Verilog-A model and its row (model_gain) are pending.
   * - R7
     - The gate pole of the quad, loaded through the followers, lowers the bandwidth; a model
       with only an output pole reads the 10 MHz demodulation high.
     - medium
     - Followers drive the gates directly (gm 0.40 mS at 30.8 uA, tt). Gate pole 49 .. 62 MHz
       over the locked corners (bench/blk_summer.sp): under the plan's budget (>= 90 MHz tt,
       >= 60 MHz ss) since the followers went to 40/3 for feedthrough; listed on the pending
       list. The model's input pole is not built yet.
     - The bandwidth row (bench ac) at ss_hot and ss_cold: 32.8 and 34.5 MHz. The model row is
       pending.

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
       mirror on vdd) and can drive the header gate close to either rail. At ff, 1.32 V, 70 C
       the header gate sits at 0.885 V and the output CM 1 mV above vcm (whole circuit).
     - bench/op.sp at ff_hot (and ff_hot_lowv) in ``make crossings``; bench/blk_cmfb.sp at
       ff_hot (``tools/run_corner.sh ff_hot blk_cmfb``): header gate 0.946 V, CM error +1.6 mV,
       CM loop phase margin 76.6 deg.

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
