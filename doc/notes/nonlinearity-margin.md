# Nonlinearity margin at sf, 0 C, high R (three recorded attempts and the kept point)

**Symptom.** The crossing record's worst nonlinearity was 3.81 % (sf, 1.14 V, 0 C, high R) against
the 4 % row, and 3.51 % at sf, 1.32 V, 0 C, high R: every other crossing read <= 3.1 %. Bench op
there showed the quad's least overdrive at full scale at 7.8 mV (Vsg - |Vt| of the device whose
gate rises, M1..M4 spanning 7.8 .. 195 mV). The aim of the architecture plan (Beyond the first
release, step 1): nonlinearity <= 3.2 % at every crossing and the least full-scale overdrive
>= 80 mV, with the sinks at Vdsat + 30 mV and the header at 60 mV at full scale, the CM loop at
30 dB, and the input common-mode range 0.70 .. 1.02 V kept.

**Cause.** The gates of a pair move by +-delta = +-g (V1 + V2)/2 about the rest overdrive Vov0;
at full scale delta ~ 93 mV at every crossing (ovq_max - ovq_min ~ 186 mV in bench op). The CM
loop sets the quad's current to the loads' current at vcm, I_side ~ c vcm / RL (c ~ 1.4, the
triode loads' I RL / Vds), and G = 4 RL K g^2, so Vov0^2 = I_side / (2K) = 2 c vcm g^2 / G and

    Vov0 / delta = sqrt(2 c vcm / G) / ((V1 + V2) / 2)

which does not depend on g, K or RL at a fixed G (design review, N2). The reference makes every
current ~ 1/(mu_n Rs^2): at high R vcm is lowest (88.6 mV at sf, 1.14 V, 0 C) and G is highest
(G ~ RL K_p ~ Rs mu_p), so the ratio is least exactly where the fast PMOS and 0 C raise G further.
The levers left: vcm, c (vbl against vcm) and the gain's centre; each moves vs, and so the header
at sf, 1.14 V, 0 C, low R (66.9 mV at full scale), and the followers' level F0 trades that header
against the sinks at fs, 1.32 V, 70 C, low R (36.4 mV) one for one.

**Attempts** (bench op and the dc bench's 41 x 41 grid at the named crossings, schematic, every
block; `signoff sim bench/crossings.toml op|dc --corner X --schematic -j 1` on scratch copies of the
netlists; figures at sf, 1.14 V, 0 C, high R unless named):
1. vcm up 20 % (Rcm units L 16 -> 19.2): least overdrive 17.6 mV, nonlinearity 3.43 %, but G 6.04 /V
   there (> 6, gain row missed; RL rises as vcm nears Vov_L) and header 55 mV at sf, 1.14 V, 0 C,
   low R. Not kept.
2. vbl up alone (vbl diode MN4 L 2 -> 2.6: more load current at the same vcm, RL lower): least
   overdrive 21.3 mV, nonlinearity 3.06 %, G 4.37 /V (2.17 /V at fs, 1.32 V, 70 C, low R), header
   52.2 mV at sf, 1.14 V, 0 C, low R (budget 60 missed: vs rose with Vov0). Not kept.
3. Attempt 2 with vcm up 10 % and F0 lowered to pay the header (followers 42/2.7 -> 32/2.7, sinks
   150/2 -> 220/2 and 330/2 at the same current): header 62.6 mV, least overdrive 27.7 mV,
   nonlinearity 2.83 %, but the sinks at fs, 1.32 V, 70 C, low R kept 23 .. 30 mV and the
   nonlinearity there rose from 2.40 to 3.81 %: at ~30 mV of margin the sinks leave saturation at
   the full-scale corner, so the sinks' 30 mV budget alone does not hold the nonlinearity. Narrower
   followers lower F0 ~1.3 times more at fs, 70 C than at sf, 0 C (they run above their
   zero-temperature-coefficient point), so F0 cannot buy header without selling the sinks.
4. Kept: MN4 L = 2.5 (L 2.3 and 2.4, with the summer resized alike, read 3.41 and 3.28 %), the
   sinks wider at the same current and the followers 37/2.7. The narrower followers lower F0 to pay
   the header for Vov0's rise; the wider sinks lower their Vdsat by more than F0 falls at fs, 70 C,
   so the sinks keep more margin than before. With the sinks first as 330/2 in one finger (copy
   118.8/2), the crossings read nonlinearity <= 3.16 %, but the model row (10 MHz demodulated gain,
   model against transistors) 10.11 % at fs, 1.14 V, 0 C, high R (5.01 % before): the sinks' drain
   junction and overlap on g1..g4 slowed the gates (gate response 43.0 -> 39.2 MHz there) and the
   model's gate peaking no longer matched them (model bench alone: MN4 change 6.10 %, summer change
   in ten fingers 7.03 %, both 8.29 %). Kept form: sinks 248/1.5 in ten fingers (copy 89.2/1.5,
   W/L 165 as before, 372 um^2 for matching): 6.78 % there (model bench, schematic).

**Fix and result.** The kept point adds followers 36/2.7 (not 37: at 37 the CM loop read 29.9 dB
at sf, 1.14 V, 0 C, low R, with 62 mV of header) and, from the noise attempts, the loads 8/4
(design notes, noise attempt: loads). The record of the final circuit (doc/crossings.md, `make crossings`,
schematic, 41 x 41 grid): nonlinearity <= 3.18 % at every crossing (sf, 1.14 V, 0 C, high R; 3.81 %
before), gain 2.27 .. 4.45 /V (2.54 .. 5.14 before), header >= 67.5 mV, sinks >= 39.9 mV, CM loop
>= 30.2 dB, phase margin >= 67.5 deg, the model row <= 8.58 % (7.08 % before), the quad's least
full-scale overdrive 18.4 mV. The five corners (`signoff run signoff/sqdemod.toml`, extracted
core): every binding row met, supply current 233 uA at tt (228 before). The nonlinearity aim is
met by centring the gain lower: the gain's low end fell from 27 % to 13 % over the row's 2 /V,
which is where that margin went; at sf, 1.14 V, 0 C, high R the aim has 0.02 % to spare.

The overdrive aim (>= 80 mV) is out of reach in this architecture: at sf, 1.14 V, 0 C, high R it
needs Vov0 >= 80 + 93 = 173 mV against ~112 mV, i.e. 2.4 times the quad's current at the same K
(and vs ~60 mV higher, more than the header has at sf, 1.14 V, 0 C, low R) or the same factor in
vcm c / G. It served only the nonlinearity aim, which is met, so it is retired, not pending
(design review, D2); the crossing record prints the overdrive at every crossing (op.ovq_min_mv).
