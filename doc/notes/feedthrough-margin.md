# Feedthrough at ss_hot: 38 of 40 samples, on the limit

**Seen:** once the well-diode artefact was gone (see the note on the summer's well-diode model),
`signoff sim signoff/sqdemod.toml ft --corner ss_hot` gave ft_ok 0.95, exactly the limit: 2 of 40
mismatch samples above 5 % (5.8 % and 6.1 %), rms over the samples 1.9 % for either input
(schematic; followers 30/1.5, sinks 40/1, summing resistors W=1 L=60).

**Cause:** feedthrough of V1 with V2 = 0 is |d1 - d2 - d3 + d4|/a, d being the offset of each quad
gate (follower Vt, sink current through the follower's 1/gm, quad Vt) and a = 100 mV; the summing
resistors' ratio error adds a term Vov0*(e1 - e2 - e3 + e4)/(4a). Scaling one group at a time in the
netlist (same seeds) split the variance as: followers ~55 %, resistors ~20 %, sinks ~15 %, the rest
(quad) ~10 %.

**Fix:** followers 40/3 (W*L 45 -> 120 um^2), sinks 80/2 (40 -> 160 um^2, the bias block's vbn diode
to 20/2 to keep the 1:4 ratio), resistors W=2 L=120 (same value, 4x area). Result (same run): ft_ok 1,
40 of 40 under 5 %, rms 1.40 % (V1) and 1.35 % (V2), worst 4.58 %.

**Follower W/L:** a first try at 60/1.5 (then 60/3) met feedthrough with rms 1.3 % but lowered the
followers' Vgs, raising F0 by 20..40 mV; at sf_cold (1.14 V, 0 C) the header drop fell to 12..15 mV and
the CM loop lost regulation (output CM 106..131 mV against vcm 150 mV; tools/run_corner.sh sf_cold op).
W/L = 13 (40/3) puts F0 back (tt 222 mV) and leaves the sf_cold header 32 mV. Bandwidth at ss_hot
went from 35.6 to 32.8 MHz (limit 20), the gate pole at tt from ~96 to 55 MHz (bench/blk_summer.sp; the first figure with the core's vs 0.2 V under vdd, the second 0.26 V).

**Benches that followed:** bench/blk_bias.sp carried its own copies of the sinks (40/1, then 18.5 uA
into them from the 20/2 diode); they are now 80/2 (30.7 uA at tt). bench/blk_cmfb.sp held vbn at
0.525 V, set for the old sinks; it is now 0.505 V, the bias block's tt value.

**Later.** Followers 42/2.7 (113 um^2), sinks 150/2 and summing resistors 2.85/171 (487 um^2) after the
crossing work (notes on the sinks and on passive widths): 40 of 40 at ss_hot in signoff run, 200 of 200
in the longer record (doc/mismatch.md, worst 4.38 %).
