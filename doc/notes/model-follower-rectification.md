# Model: the followers' rectification against carrier frequency

**Seen:** `make fcurve` (doc/records/carrier_frequency.md, tree at dbaa6ef; every block
extracted): the model, whose gates were the linear gate response only, read 3.6 .. 7.5 % high at
10 MHz (the model row, <= 10 %, met) and 16 .. 39 % high at 20 MHz, where the transistors' gain
falls (design notes, carrier frequency: the gate response does not set the curve).

**Cause:** each source follower MF1..MF4 carries its sink current plus the current that charges its
quad gate, I = Isink + Cg dg/dt, and its Vgs is concave in that current. To second order a gate
sits higher on average by

    shift = kr <(dg/dt)^2>,  kr = -(1/2) Cg^2 d2Vgs/dI2 = (1/2) Cg^2 gm' / gm^3
          = (Vov_f / 8) (Cg / Isink)^2 in strong inversion,

gm' = d2I/dVgs2. With V1 = V2 in phase, g1 and g2 carry the signal and g3, g4 rest, so the quad
devices on g1 and g2 lose that much overdrive; the shift grows as f^2.

**Check on the summer alone:** bench blk_summer's circuit (the summer loaded by the real core)
run large-signal at tt, V1 = V2 = 100 mV in phase, the bench's servo on the quad's source held
at its operating point (the servo has no pole and oscillates in a transient): the mean of
(g1 + g2)/2 over that of (g3 + g4)/2 is 0.102 / 0.115 / 0.223 / 0.654 / 1.439 / 2.600 mV at
1 / 2 / 5 / 10 / 15 / 20 MHz, the whole circuit's 0.10 / 0.65 / 2.66 mV at 1 / 10 / 20 MHz
within 0.06 mV. A part of 0.1 mV does not grow with frequency (the followers' static curvature,
which a DC run has too). The law through the 2 and 20 MHz points, 0.115 mV + kr ((2 pi f a)^2/2
less its 2 MHz value), a the gates' fundamental (92.7 mV at 2 MHz, 99.2 mV at 20 MHz), kr = 32.2
ns^2/V, gives 0.231 / 0.665 / 1.442 mV at 5 / 10 / 15 MHz.

**Fix (model):** each gate g_k = p_k + kr (dy_k/dt)^2, y_k the gate response before its real
pole and dy_k/dt = w0 (b_k + (w0/wz)(target_k - a_k - b_k/q)) from the response's states (a plain
expression: OpenVAF takes no ddt inside a nonlinear one; leaving the real pole out of the rate
changes <(dg/dt)^2> by under 0.2 % at 20 MHz). At DC the rate is zero and the small-signal
derivative of the term is zero at the operating point, so the DC surface, the four-point DC gain,
the AC response and the power-down behaviour are as before (DC surface and AC at ss_cold with kr
and with kr = 0: outputs within 1.1e-10 V). kr is extracted at each corner by the model bench
(meas/modelbench.py extract, meas/sqmodel.py fit_rectification): bench blk_summer's circuit,
its control block replaced as above, at 2 and 20 MHz, 10 periods settled then 10 averaged at 200
steps a period; kr = the rise of the shift over the rise of (2 pi f a)^2/2 between the two, so the
static part drops out and the model's DC stays the core bench's. The two runs add 6 s to the model
bench at tt (15 to 21 s).

| corner | kr (ns^2/V) | shift at 2 / 20 MHz (mV) | a at 20 MHz (mV) |
|---|---|---|---|
| tt | 32.25 | 0.115 / 2.600 | 99.2 |
| ss_hot | 40.76 | 0.129 / 3.339 | 100.3 |
| ss_cold | 56.59 | 0.124 / 4.413 | 98.4 |
| ff_cold | 22.66 | 0.111 / 1.796 | 97.5 |
| ff_cold_rhigh | 47.45 | 0.080 / 3.764 | 99.6 |

**Figures after the fix** (`make fcurve`, tree at 4739a6e, doc/records/carrier_frequency.md;
transistors every block **extracted**, **model** with the parameters of the same corner; before:
the same record at dbaa6ef). Model against transistors (%):

| corner | DC | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 15 MHz | 20 MHz |
|---|---|---|---|---|---|---|---|
| tt, before | +0.44 | +0.35 | +0.51 | +1.51 | +5.02 | +11.94 | +23.78 |
| tt, after | +0.44 | +0.31 | +0.34 | +0.44 | +0.62 | +1.41 | +3.15 |
| ss_hot, before | +0.72 | +0.55 | +0.79 | +2.06 | +6.69 | +16.05 | +32.91 |
| ss_hot, after | +0.72 | +0.49 | +0.57 | +0.70 | +1.03 | +2.24 | +4.86 |
| ss_cold, before | +0.53 | +0.09 | +0.50 | +2.13 | +7.50 | +18.62 | +39.35 |
| ss_cold, after | +0.53 | +0.03 | +0.26 | +0.65 | +1.27 | +3.23 | +7.37 |
| ff_cold, before | +0.29 | +0.27 | +0.37 | +1.05 | +3.57 | +8.39 | +16.35 |
| ff_cold, after | +0.29 | +0.24 | +0.25 | +0.25 | +0.30 | +0.70 | +1.70 |
| ff_cold_rhigh, before | -0.42 | -0.55 | -0.27 | +1.08 | +5.78 | +15.49 | +33.35 |
| ff_cold_rhigh, after | -0.42 | -0.60 | -0.49 | -0.29 | +0.09 | +1.58 | +4.91 |

The model now holds 10 % at every carrier from 1 to 20 MHz and every corner, worst +7.37 % at
ss_cold, 20 MHz. The model rows at 10 MHz (`signoff sim signoff/sqdemod.toml model --corner C -j 1`
and `signoff sim signoff/sqdemod_iq.toml iq_model --corner C -j 1`, tree at 4739a6e; before: the
datasheet's figures of the tree at afbfb31, sections The Verilog-A model and The I/Q demodulator):

| corner | single, before (%) | single, after (%) | I and Q, before (%) | I and Q, after (%) |
|---|---|---|---|---|
| tt | 5.02 | 0.62 | 4.84 | 0.37 |
| ss_hot | 6.69 | 1.03 | 6.47 | 0.73 |
| ss_cold | 7.50 | 1.27 | 7.27 | 0.93 |
| ff_cold | 3.57 | 0.30 | 3.42 | 0.10 |
| ff_cold_rhigh | 5.78 | 0.09 | 5.60 | 0.18 |

The four-point DC check against the core bench is unchanged (0.09 .. 0.54 %).

**Left:** the model still reads high above 10 MHz, most at the slowest followers (ss_cold +3.2 %
at 15 MHz, +7.4 % at 20 MHz), though the summer bench's shift at ss_cold, 20 MHz (4.41 mV) is
within 0.1 mV of the whole circuit's (4.52 mV, design notes, carrier frequency): what is left is
not the shift's size. Not chased: the terms past the second order in the follower's current,
the quad gates' voltage-dependent capacitance, and the core's response to a gate shift against
the model's.
