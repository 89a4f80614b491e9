# sqdemod datasheet (first cut, schematic)

1.2 V square-law four-quadrant multiplier, synchronous demodulator of an impedance-sensor chip,
SKY130 transistor level. Every figure on this page is of the **schematic** (xschem netlists of the
four blocks, hand-written top level with estimated wire loads, kit models); no block is drawn or
extracted yet. Source of each figure: `signoff run signoff/sqdemod.toml` (CI's run; figures in
build/signoff/sqdemod/spec/values.csv) unless another run is named.

## Interface

| pin | direction | what |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.32 V |
| in1p, in1n | input | V1, the sensor signal: in1p = 0.78 V + V1, in1n = 0.78 V - V1, |V1| <= 100 mV; ~20 kOhm a pin |
| in2p, in2n | input | V2, the carrier, likewise |
| outp, outn | output | Vout = V(outp) - V(outn) = G V1 V2; common mode held at vcm (~0.18 V at tt); 1 pF a side |

## Figures (schematic)

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| DC gain G, four-point at +-100 mV (/V) | 3.74 | 3.84 | 4.65 | 3.46 | 2 .. 6 |
| nonlinearity (% of FS) | 1.22 | 1.34 | 1.43 | 1.25 | <= 4 |
| demodulated gain, 10 MHz, in phase (/V) | 3.94 | 4.09 | 4.95 | 3.60 | 2 .. 6 |
| bandwidth (MHz) | 38.0 (a) | 32.8 | 34.5 | 44.2 (a) | >= 20 at ss |
| CMFB phase margin (deg) / unity gain (MHz) | 74.1 / 6.2 | 79.7 / 4.3 | 82.7 / 3.2 | 67.1 / 8.9 | >= 55 |
| reference start-up, 10 us ramp (us) / final current (uA) | 8.13 / 5.31 | 8.50 / 4.88 | 8.33 / 3.79 | 7.68 / 6.36 | <= 20 |
| supply current (uA) | 306 | | | | <= 370 at tt |
| quadrature output, 10 MHz (% of in-phase) | 0.0098 | | | | <= 5 at tt |
| feedthrough, 40 mismatch samples (yield at 5 % of FS) | | 1.00 (worst 4.6 %, rms 1.4 %) (b) | | | >= 0.95 at ss_hot |
| input noise at 100 kHz, .noise estimate (nV/rtHz) | 268 | | | | <= 50 (stretch; unmet) |

(a) `signoff sim signoff/sqdemod.toml ac --corner tt` and `--corner ff_cold`; the row itself runs
at ss_hot and ss_cold. (b) rms over the samples from the per-sample post logs of `signoff sim signoff/sqdemod.toml ft --corner ss_hot` (same seeds as the row's run).

The demodulated gain reads ~5 % above the DC four-point gain at every corner. The four-point gain
uses only the ±100 mV extremes, where the quad's compression is largest; the demodulated mean
also covers the smaller instantaneous amplitudes of the two sinusoids. This explanation has not
been checked by a separate run.

## Curves

DC transfer at tt, Vout against V1, one curve a V2 step (bench dc; `make datasheet`):

![DC transfer](img/dc_transfer_tt.png)

Small-signal response, V1 swept with V2 at 100 mV, at the row's corners (bench ac; `make datasheet`):

![AC response](img/ac_response.png)

The main job: the whole circuit demodulating a 10 MHz carrier, V1 = V2 = 100 mV in phase, tt
(bench demod; `make demo`, copied by `make datasheet`):

![10 MHz demodulation](img/demod_tt.png)

The three PNGs are generated files: meas/plot_datasheet.py and meas/plot_demod.py draw them from the
runs named above.

## Operating point

Full-scale operating points at tt, ss_cold, the kit's sf and fs corners at 1.14 V and 0 C, and the
other crossings are in the design notes (Operating-point record). The tightest is sf at 1.14 V,
0 C: the header keeps 32 mV at rest, and the output common mode sits 4 mV under vcm.

## Not yet built

The Verilog-A model and its gain row, the core's layout and extraction, planted faults 2 and 3:
listed in signoff/pending.
