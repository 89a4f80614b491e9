# CM loop at sf, 1.14 V, 0 C: header drop and loop gain (three recorded attempts and a fourth)

**Symptom.** At the kit's sf corner (fast NMOS, slow PMOS), 1.14 V, 0 C the header kept 32 mV at rest
(45 mV at full scale) and the CM loop had 19.7 dB of DC gain and a 0.54 MHz unity gain: the output
common mode was held, but by a loop in its last few dB. The aim set for the crossings: at least
60 mV of header drop at full scale and 30 dB of CM loop gain at every crossing.

**Cause.** The stack vs = F0 + |Vtp| + Vov0 is tightest where the quad's |Vtp| is highest (slow PMOS,
cold: ~0.66 V) while the followers' F0 is high (fast NMOS). The header then runs deep in triode, where
its transconductance is small against its own conductance, so the loop loses ~20 dB there; and the
loop's gain from the DDA (~35 dB) is all that is left.

**Attempts** (bench op margins and bench stb at the 60 crossings, schematic; each figure the worst
crossing, which was sf, 1.14 V, 0 C, low R in every attempt):
1. Lower output common mode: Rcm 8 -> 5 units (vcm 0.18 -> 0.116 V at tt), loads and vbl diode resized
   to keep RL (MN4 L 4.6 -> 2, loads 7 -> 9 um), followers 60/2, sinks 100/2: header 35 mV, loop gain
   10.6 dB. Missed: the wider followers raised F0 by ~60 mV and took back what vcm gave.
2. Followers 42/2.7 and sinks 150/2 (F0 ~30 mV lower, the sinks' Vdsat lower to pay for it): header
   63 mV (met), loop gain 23 dB. Missed.
3. Header W=200 L=0.5 (more of its gm left in triode), the DDA's output mirror longer (pull-downs 60/3,
   PMOS mirror 24/4) and Cc 45x45 um for the phase margin: loop gain 31.3 dB at sf, 1.14 V, 0 C, but
   27.2 dB at fs, 1.32 V, 70 C: there the header is in weak inversion with its gate at 1.1 V, and the
   pull-up MP2 (24/4, Vdsat 205 mV) had 219 mV of Vsd (note on the pull-up at fs).
4. PMOS mirror 48/4 (Vdsat 154 mV at that corner): loop gain >= 30.2 dB at every crossing, header
   >= 62 mV at full scale, phase margin >= 72 deg (same runs).

**Fix.** Attempt 4, with the sense diodes of the cmfb note (pair in triode) on top. The record of the
final circuit (doc/crossings.md, stb.dc_gain_db, op.hdr_fs_mv, stb.pm_deg): loop gain >= 30.07 dB
(fs, 1.32 V, 70 C, high R), header >= 66.9 mV at full scale (sf, 1.14 V, 0 C, low R), phase margin
>= 65.6 deg. Both aims are met at every crossing, with thin margins. The price: the quad's overdrive
and the loop's unity gain sit under the plan's budgets (both since retired: the architecture plan,
Beyond the first release, step 1).
