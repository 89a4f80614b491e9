# summer: the kit's well-diode model injects round-off current into g1..g4

**Seen:** with the follower p-well junctions drawn as kit diodes
(`sky130_fd_pr__model__parasitic__diode_pw2dn`, area 150, perim 73, cathode on vdd), the transient
figures did not converge: the demod gain at ff_cold read 4.60, 4.45, 3.42, 3.72, 4.22 and 3.42 /V for six
choices of integration method, step and tolerance (per-period means jittering by +-3 %), and the
whole-circuit start-up stopped on "timestep too small". Without the diodes every setting agreed
(3.48..3.49 /V). A test deck (0.18 V through 10 kOhm into a 0.75 pF node with one such diode, ngspice,
tt) settled the node 17 mV high at DC with 1.7 uA flowing in through the resistor, while the diode
reported -1 pA and the vdd source delivered 1 pA: KCL did not hold. The error changed with the area
(area 1: +0.2 mV, 150: +17 mV, 1500: -46 mV), not with the reverse bias; `.option klu`, pivtol/pivrel
and abstol did not change it.

**Cause:** the kit's model has rs = 900e-12, which ngspice divides by the area (um^2 here), so the
diode's internal node hangs on a ~1e11 S conductance. Double-precision round-off of a 0.2 V node
(~1e-17 V) times that conductance is microamps, injected into g1..g4. It also shifted the DC figures:
gain at tt read 3.58 /V with the diodes, 3.75 /V without, and F0 moved by ~20 mV.

**Fix:** the well junctions stay in the schematic as what they do to the circuit, their capacitance:
CW1..CW4 from g1..g4 to vdd, computed from the kit's own pw2dn junction parameters and corner factor
(sw_pw_dnw_cj) at 1 V reverse bias, and CS1 (deep n-well to substrate) between the rails. The ~1 pA
of junction leakage is left out. After the fix (runs: `signoff sim signoff/sqdemod.toml demod --corner
ff_cold`, schematic) the demod gain at ff_cold is one number (3.51 /V before the resizing in the
feedthrough note) in under 3 s. The drawn layout's extracted well junctions will replace these
estimates.
