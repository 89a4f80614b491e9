# I/Q: the carrier pins' lag against the sensor pin's (two resistor twins a carrier pin)

**Seen:** with one twin of the summing resistor on each carrier pin (the design review's Q3 fix as
first built), the offset-free quadrature figure (bench iq_quad, the specification's quadrature row,
<= 1.7 %) read 0.571 % at tt, 0.629 % at ss_cold and 0.528 % at ff_cold; without any balancing
(the carrier pins carrying only their one summer and their wire) 1.095 % at ss_cold and 0.869 % at
ff_cold. Met either way, but a third to two thirds of the row spent on a lag that the floor plan
can remove.

**Runs.** `signoff sim signoff/sqdemod_iq.toml iq_quad --corner C -j 1` (C = tt, ss_cold,
ff_cold), every leaf **extracted**, the estimated wire loads of spice/sqdemod_iq.spice; the three
variants differ only in the xrd* lines of spice/sqdemod_iq.spice (none; xrd2pa, xrd2na, xrd3pa,
xrd3na; all eight). The kept variant's figures at the five corners are the sign-off run's
(README, the I/Q demodulator's results).

| carrier-pin balancing | tt | ss_cold | ff_cold |
|---|---|---|---|
| none (one summer and 30.7 fF of wire a pin) | | 1.095 % | 0.869 % |
| one twin of the summing resistor | 0.571 % | 0.629 % | 0.528 % |
| two twins (kept; `signoff run signoff/sqdemod_iq.toml -j 4`, tree at 2de63ea) | 0.256 % | 0.250 % | 0.277 % |

In every variant the error kept its sign at each corner, and each twin took 0.25 .. 0.47 points
off it: the balancing moves the carrier's lag towards the sensor's without passing it.

**Cause.** The sensor pin drives the summing resistors of both summers (four resistor ends at each
of in1p and in1n), a carrier pin those of one summer (two ends): twice the distributed
capacitance of res_high_po behind ~1 kOhm of source resistance. One twin (a res_high_po W 2.85,
L 171 with both ends on the pin, body on vss) gives a carrier pin the body capacitance of a
second summer's pair of resistor ends. It does not give it the rest of the sensor pin's load:
each summing resistor also reflects part of its summing node's capacitance (the follower's gate,
the node's run, the wells' part) back to its input end, and the sensor pin sees four such
reflections against the carrier pin's two. A twin has no far node and reflects nothing, so one
twin balances only part of the difference (0.43 of the unbalanced figure at ss_cold, 0.39 at
ff_cold); a second twin takes 0.35 and 0.29 more. By the figures, about 2.7 twins would null it at ss_cold, three at
ff_cold; two are kept (whole devices, drawn as the summer's own resistor, no new kit device), leaving a residue of
the unbalanced figure's sign, 0.24 .. 0.31 % at the five corners (worst ff_cold_rhigh). Since the
cmfb's mirror and pull-downs were resized (design notes, CM loop attempt: mirror and pull-downs)
the sign-off run reads 0.245 % at tt, 0.244 % at ss_cold, 0.258 % at ff_cold, 0.299 % at worst.

**Fix:** two twins of the summing resistor on each carrier pin (xrd2pa/b, xrd2na/b, xrd3pa/b,
xrd3na/b); each input pin carries the same estimated run (30.7 fF: the sensor's two 105 um runs
to the summers, a carrier's one 105 um run and an equal dead-end stub). The drawn I/Q macro
must carry the same twins and runs; its extracted quadrature figure is to be read once the macro
is drawn (design review, Q3).
