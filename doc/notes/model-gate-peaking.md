# model: one gate pole reads the 10 MHz demodulated gain low

**Seen:** with a single pole at the summer's -3 dB frequency (51.8 MHz at tt), the model's 10 MHz
demodulated gain was 3.83 /V against the transistors' 4.04 /V (-5.2 %, model bench at tt), while
its DC gain was above the core bench's: the transistors gain from DC to 10 MHz (3.87 -> 4.04 /V),
a single pole can only lose (its |H|^2 at 10 MHz is 0.964).

**Cause:** the summer's gate response is not one pole. The follower is fed from the input
resistors (~10 kOhm at its gate), so its output impedance rises with frequency; with the quad's
gates on it, the response peaks: |v(g1)/V1| is 1.030 at 10 MHz, 1.106 at 20 MHz and 1.14 at
28 MHz of its 100 kHz value before it falls through -3 dB at 52 MHz (bench blk_summer's AC record
at tt). The demodulated output goes with |H|^2 at the carrier: +6 % where one pole gave -3.6 %.

**Fix:** the model's gate response is second order with a zero,
H(s) = (1 + s/wz) / (1 + s/(w0 q) + s^2/w0^2), fitted to the summer bench's AC record from 100 kHz
to 150 MHz (at tt f0 = 40.3 MHz, q = 0.96, fz = 148 MHz, worst error 2 %). Model against
transistors then 1.3..4.5 % at the five corners (model bench, `signoff run`). The peaking itself
is kept: it is what the plan's gate-pole budget misses (signoff/pending), and the bandwidth row
(V1 swept at the output) is met.
