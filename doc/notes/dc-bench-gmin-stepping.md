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

**Fix:** none in the circuit (the figures converge and agree with the transient benches). The dc
grid stays 41 x 41 (a coarser grid reads the nonlinearity low: design notes, nonlinearity grid);
`make signoff` runs the configurations side by side so CI stays under its time, and the macro's
bench (macro_dc) takes only the four corner points that its gain row reads.
