# dc bench: ~10 minutes a corner with the four blocks extracted

**Seen:** `signoff sim signoff/sqdemod.toml dc --corner tt` took 8 min 44 s with all four blocks
extracted, against 2 min 45 s with the core alone extracted (same deck, 41 x 41 points). ngspice's
log shows "dynamic gmin stepping" at ~1,200 of the 1,681 points in both.

**Cause:** at most points of the sweep Newton's iteration from the previous point does not
converge, and ngspice falls back to gmin stepping there, which costs tens of solves a point. The
extracted blocks have ~3 times the devices (the sinks in 42 fingers, the header in 20), so each
solve costs ~3 times more. Found on a 41-point cut of the deck (plain ngspice with the sign-off's
compatibility mode): the failures are the same with itl2 = 4, 50, 300 or 1000, reltol 1e-4 or 3e-3,
vntol or abstol 100 times looser, KLU, pivrel, rshunt or bypass off, and with a step five times
finer (72 % of the points fail then): Newton cycles, it does not just need more iterations.
Replacing the cmfb's DDA (tails, both input pairs, the sense diodes) by an ideal amplifier of the
output common mode removes every failure, even at a gain of 2,000; the same with an ideal servo in
place of the whole cmfb (gain up to 300,000). The DDA with its two inputs tied to the ideal average
of the outputs, with standard-threshold devices, with ideal tail currents or with longer pairs
still fails. So the cycling is in the real DDA's devices closed in the CM loop; it is not the loop's
gain, the tolerances or the extracted netlist.

**Fix:** the dc bench reads its grid from a settled staircase in a transient instead of a .dc
sweep (bench/dc.sp): V1 and V2 as behavioural sources of time, each of the 41 x 41 points held
500 ns (V1 up one row and down the next, so every step is one 5 mV grid step), read 25 ns before
the next step (over the largest time step, 20 ns, so both time points around the reading lie on the
plateau; a first try read 5 ns before it, and at ss_cold the interpolation reached across the step),
reltol 1e-4. Against the .dc sweep of the same tree (`signoff run signoff/sqdemod.toml`, all four
blocks extracted), `signoff sim signoff/sqdemod.toml dc` at the five corners:

| corner | gain, staircase / sweep (1/V) | nonlinearity, staircase / sweep (%) | worst point difference (uV) |
|---|---|---|---|
| tt | 3.39895 / 3.39895 | 1.4240 / 1.4238 | 0.061 |
| ss_hot | 3.51469 / 3.51469 | 1.5297 / 1.5297 | 0.064 |
| ss_cold | 3.95846 / 3.95845 | 2.6182 / 2.6182 | 0.314 |
| ff_cold | 3.12504 / 3.12505 | 1.1455 / 1.1451 | 0.210 |
| ff_cold_rhigh | 3.75991 / 3.75991 | 1.9276 / 1.9277 | 0.150 |

The five runs took 2 minutes side by side (the sweep: 8 to 14 minutes each). The grid stays
41 x 41 (a coarser grid reads the nonlinearity low: design notes, nonlinearity grid; on this
tree's sweep records a 41 x 21 grid read 3.8 % low at every corner), and the macro's bench
(macro_dc) takes only the four corner points that its gain row reads.
