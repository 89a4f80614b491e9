# summer: follower sinks out of saturation at hot, low-resistance corners

**Symptom.** With followers 40/3 and sinks 80/2 carrying 30 uA at tt, the reference current grows as
1/(mu_n Rs^2) and the sinks follow it: at ss, 1.14 V, 70 C, low R the nonlinearity was 6.5 % (least
sink Vds 97 mV against Vdsat 106 mV); at fs, 1.14 V, 70 C, low R the gain fell to 1.84 /V (limit 2)
with 8.6 % nonlinearity, F0 173 mV and 47 uA a sink. A working copy of bench/op.sp printing the least
sink Vds - Vdsat at full scale read -15 mV (fs) and -10 mV (ss) at those crossings.

**Cause.** The floor under the quad gates is sink Vdsat + full-scale swing (g x 0.2 V ~ 92 mV); F0 =
VCM - Vgs(follower) falls where the follower's current is high and its mobility low, and the sink's
Vdsat rises there at the same time. At 40/3 (W/L 13) the follower runs in moderate inversion, so
its Vgs moved by ~60 mV between 26 and 47 uA.

**Fix.** Taken together with the header at sf, 1.14 V, 0 C (the ceiling over the same stack; note on
the CM loop at sf), since every mV of F0 moves one against the other:
- sinks 150/2 (W/L 75, area 300 um^2) from vbn, a 2.78:1 copy of a 54/2 diode: 22.6 uA at tt, ~38 uA at
  the hot, low-R corners; Vdsat 0.05 .. 0.08 V;
- followers 42/2.7 (W/L 15.6, area 113 um^2, the matching kept): F0 0.252 V at tt;
- a lower output common mode (next note) lowers the quad's Vov0 and so buys the ceiling the room
  that a higher F0 takes.
Steps tried at the worst crossings (same op copy; sink margin at fs, 70 C, low R / header at sf,
1.14 V, 0 C, low R): followers 60/2 with sinks 100/2, 62 / 35 mV; 40/3 with sinks 100/2, 16 / 71 mV;
45/2.5 with sinks 100/2, 34 / 56 mV; 45/2.5 with sinks 150/2, 45 / 56 mV. 42/2.7 with 150/2 gives >= 30 mV of
sink margin and >= 60 mV of header at all 60 crossings (doc/crossings.md, op.sink_margin_fs_mv and
op.hdr_fs_mv). Nonlinearity and gain rows at the crossings: doc/crossings.md.
