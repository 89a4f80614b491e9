# sqdemod datasheet (core drawn and extracted; model not yet built)

1.2 V square-law four-quadrant multiplier, synchronous demodulator of an impedance-sensor chip,
SKY130 transistor level. Unless a row says otherwise, each figure is from `signoff run
signoff/sqdemod.toml` (CI's run; build/signoff/sqdemod/spec/values.csv) with the **core extracted**
from its layout (C only) and summer, cmfb and bias as **schematics** with estimated loads of the
routing between blocks. The crossing and mismatch figures are from the generated records named
beside them. The Verilog-A model is not built yet.

## Interface

| pin | direction | what |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| in1p, in1n | input | V1, the sensor signal: in1p = 0.78 V + V1, in1n = 0.78 V - V1, abs(V1) <= 100 mV; ~20 kOhm a pin |
| in2p, in2n | input | V2, the carrier, likewise |
| outp, outn | output | Vout = V(outp) - V(outn) = G V1 V2; common mode held at vcm (0.116 V at tt, 0.089 .. 0.169 V over the crossings); 1 pF a side |

## Figures at the five corners

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | limit |
|---|---|---|---|---|---|---|
| DC gain G, four-point at +-100 mV (/V) | 3.87 | 3.99 | 4.57 | 3.56 | 4.38 | 2 .. 6 |
| nonlinearity (% of FS) | 1.25 | 1.35 | 2.42 | 0.98 | 1.80 | <= 4 |
| demodulated gain, 10 MHz, in phase (/V) | 4.04 | 4.18 | 4.80 | 3.69 | 4.60 | 2 .. 6 |
| bandwidth (MHz) (a) | 32.9 | 28.1 | 28.8 | 39.2 | 28.8 | >= 20 at ss |
| CMFB phase margin (deg) / unity gain (MHz) / DC loop gain (dB) | 73.0 / 3.8 / 41.2 | 78.2 / 2.8 / 41.1 | 80.3 / 2.2 / 39.7 | 66.1 / 5.4 / 41.3 | 76.8 / 3.1 / 40.8 | PM >= 55 |
| reference start-up, 10 us ramp (us) / final current (uA) | 8.11 / 5.62 | 8.45 / 5.13 | 8.28 / 3.95 | 7.71 / 6.80 | 7.53 / 4.14 | <= 20 |
| drawn core alone, nonlinearity (%) (b) | 1.15 | 1.37 | 1.74 | 0.91 | 0.91 | <= 4 |
| supply current (uA) | 228 | | | | | <= 370 at tt |
| quadrature output, 10 MHz (% of in-phase) | 0.033 | | | | | <= 5 at tt |
| feedthrough, 40 mismatch samples (yield at 5 % of FS) | | 1.00 (worst 3.49 %, rms 1.62 %) (c) | | | | >= 0.95 at ss_hot |
| input noise at 100 kHz, .noise estimate (nV/rtHz) | 203 | | | | | <= 50 (stretch; unmet) |

(a) doc/extracted.md (`make extracted`, extracted core); the row runs at ss_hot and ss_cold only.
(b) `signoff run signoff/core.toml`, bench core_dc: the extracted core alone, its gates driven
through the followers' output resistance at the tt gate level, its output common mode held by a
bench servo. (c) rms over the 40 samples' post logs of the same run.

The demodulated gain reads ~4 % above the DC four-point gain at every corner. The four-point gain
uses only the +-100 mV extremes, where the quad's compression is largest; the demodulated mean
also covers the smaller instantaneous amplitudes of the two sinusoids. This explanation has not
been checked by a separate run.

## Over the specification's ranges

doc/crossings.md (`make crossings`, schematic): the full factorial of process (tt ss ff sf fs),
supply (1.14, 1.32 V), temperature (0, 70 C) and poly (low, typical, high), 60 crossings, with the
benches dc, startup, stb and op at each. Every row and design budget is met at every crossing:

| figure | worst crossing | limit or budget |
|---|---|---|
| gain | 2.54 /V (fs, 1.32 V, 70 C, low R) .. 5.14 /V (sf, 1.32 V, 0 C, high R) | 2 .. 6 |
| nonlinearity | 2.97 % (sf, 1.14 V, 0 C, high R) | <= 4 % |
| start-up | 9.24 us (fs, 1.14 V, 70 C, low R) | <= 20 us |
| CMFB phase margin | 65.6 deg (tt, 1.32 V, 70 C, low R) | >= 55 deg |
| CM loop DC gain | 30.1 dB (fs, 1.32 V, 70 C, high R) | >= 30 dB (budget) |
| header drop, full scale | 66.9 mV (sf, 1.14 V, 0 C, low R) | >= 60 mV (budget) |
| follower sink Vds - Vdsat, full scale | 36 mV (fs, 1.32 V, 70 C, low R) | >= 30 mV (budget) |
| cmfb input pair Vsd - Vdsat, full scale | 42 mV (fs, 1.14 V, 70 C, high R) | >= 30 mV (budget) |
| vbl mirror Vsd - Vdsat | 90 mV (fs, 1.14 V, 70 C, low R) | >= 30 mV (budget) |

## Mismatch

doc/mismatch.md (`make mismatch`, extracted core): feedthrough at ss_hot over 200 samples, 200 of
200 under 5 % of FS (worst 4.38 %, mean 1.33 %, sigma 0.75 %); at tt over 40 samples, output offset
sigma 1.90 mV (largest 3.8 mV), gain sigma/mean 3.1 %.

## Curves

DC transfer at tt, Vout against V1, one curve a V2 step (bench dc; `make datasheet`):

![DC transfer](img/dc_transfer_tt.png)

Small-signal response, V1 swept with V2 at 100 mV, at the row's corners (bench ac; `make datasheet`):

![AC response](img/ac_response.png)

The main job: the whole circuit demodulating a 10 MHz carrier, V1 = V2 = 100 mV in phase, tt
(bench demod; `make demo`, copied by `make datasheet`):

![10 MHz demodulation](img/demod_tt.png)

## Layout

The core (quad and triode loads), drawn by layout/core.tcl with the kit's Magic device generators:
32.9 x 44.4 um (1459 um^2); the quad as two rows A B C D D C B A / C D A B B A D C with a dummy
at each row end (every device's centroid at the array's centre), the loads A B B A with dummies,
n-tap ring on vs, p-tap ring on vss. DRC zero, LVS matched (`signoff run signoff/core.toml`).
The other three blocks are not drawn.

![core layout](img/core_layout.png)

The four PNGs are generated files: meas/plot_datasheet.py, meas/plot_demod.py and
meas/plot_layout.py draw them from the runs named above.

## Not yet built

The Verilog-A model and its gain row, planted fault 2: listed in signoff/pending, with the noise
stretch row and three plan budgets (gate pole, quad overdrive, CM loop unity gain) that no row needs.
