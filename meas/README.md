# meas: figures of sqdemod from ngspice `wrdata` files (`python3 meas/sqmeas.py SUBCOMMAND FILE ...`)
Each subcommand prints `name = value` lines, or one error on stderr, a non-zero exit and no figure. V1, V2: balanced-half amplitudes; Vout = V(outp) - V(outn).
- `dc FILE`: on a full V1 x V2 grid (+-Vmax), `gain` = [Vout(+,+) - Vout(+,-) - Vout(-,+) + Vout(-,-)]/(4 V1max V2max) in 1/V; `nl_pct` = worst residual of the fit a + bV1 + cV2 + dV1V2 in % of FS = |Vout(+,+)|; `fs_mv`; `offset_mv` = Vout(0,0), signed, in mV (the grid must hold V1 = V2 = 0).
- `ft FILE`: `ft1_pct`, `ft2_pct` = |Vout(+a,0) - Vout(-a,0)|/2 (likewise input 2) in % of |Vout(+a,+a) - Vout(0,0)|; `ft_pct` the worse; `ft_ok` = 1 if ft_pct <= the deck's ftmax.
- `ac FILE --ref-hz F`: `bw_mhz`, first frequency above F where |vout| is 3.0103 dB below its level at F (linear in log f and dB).
- `stb FILE`: `pm_deg` = 180 + unwrapped phase of the loop gain lg where |lg| first falls through 1; `ugf_mhz` there; `dc_gain_db` at the first point.
- `startup FILE --typical-ua X`: `final_ua` = time-weighted mean |iref| over 90..100 us; `t_ready_us` = last time |iref| is over 10 % from final (0 if never); `started` = 1; if final < 0.3 X the reference never started: `started` = 0 and `t_ready_us` is the record's end (it was ready nowhere), which fails the row.
- `demod FILE --fc F --a1 A --a2 A --settle-periods N`: `gain` = 2 mean(vout)/(a1 a2) over the whole carrier periods after N (`periods`, at least 5).
- `quad FILE_I FILE_Q` (same options): in-phase `gain` and `quad_pct` = 100 |mean_Q|/|mean_I| over the same periods.
- `wake FILE --fc F --a1 A --a2 A --settle-us S --tol-pct P --min-gain G`: power-down wake-up (bench wake: time, vout, iref, vpd). t_pd = pd falling through half its first level; each whole carrier period's mean of vout from t_pd; settled = the mean over the record's last S us; `t_wake_us` = the end of the last period more than P % from settled, from t_pd; `gain_settled` = 2 settled/(a1 a2); `woke` = 1. If the settled gain is under G, or a period inside the settled window is still outside the band, it woke nowhere in the record: `t_wake_us` = the record's end from t_pd and `woke` = 0. Fails if pd is not high at the start or never falls.
- `toggle FILE --final-us W --on-band-pct B --off-pct O`: pd toggles (bench toggle: time, iref, vpd). final = mean |iref| over the record's last W us (pd must be low there); for each low phase of pd a good start is one where |iref| at the end of the high phase before it is under O % of final and its mean over the phase's last W us is within B % of final; `starts` = good starts, `cycles` = low phases, `final_ua`.
- `idd FILE --from-us T0 --to-us T1`: `idd_ua` = time-weighted mean |idd| over the window. Tests: `python3 -m unittest discover -s tests/meas -t .` (tests/meas/test_sqmodel.py compiles the model with OpenVAF and runs it in ngspice; tests/meas/test_sqmodel_pd.py runs its power-down pin: outputs and supply current with pd high, the wake-up's time constant, pd low as without the pin)

Record generators (read the `name = value` lines that `signoff sim` runs printed, via `meas/simrecord.py`; a run that failed, or printed no figure or a garbled one, is marked failed and never read as a pass; they exit 1 after writing when any run failed):
- `crossings_table.py CONFIG RUNS OUT`: `doc/crossings.md` from `make crossings`: each figure of dc, startup, stb, op, model, blk_bias, pd and wake at each crossing of CONFIG against the specification's limit, the design budget or the design aim (the quad's least full-scale overdrive), misses marked, and the worst crossing of each (least margin to the nearer limit; the first crossing in CONFIG's order on a tie). `--blocks`: each drawn block's own bench (`make crossings-blocks`, doc/crossings_blocks.md). `--iq`: the I/Q demodulator's iq_dc, iq_stb, iq_pd, iq_wake and iq_quad (`make crossings-iq`, bench/crossings_iq.toml, doc/crossings_iq.md) against the rows of bench/sqdemod_iq.toml, a run that does not state every block extracted marked failed. `--crossings "X Y ..."`: only those crossings of CONFIG, in that order (an unknown name exits 2); the record lists what each bounds and every miss with its figure.
- `mismatch_table.py RUNS OUT --ft-samples N --dc-samples M`: `doc/mismatch.md` from `make mismatch`: yield (share of the N samples with ft_pct <= 5 %, failed samples counting against it), the worst sample with its index and seed, mean and sigma (n - 1) of ft_pct; mean and sigma of offset_mv, mean, sigma and sigma/mean of the gain over the M dc samples. `--iq RUNS OUT --samples N`: `doc/mismatch_iq.md` from `make mismatch-iq` (iq_dc4 at tt in RUNS/mismatch): the I/Q gain ratio G_Q/G_I (samples within +-10 %, a sample without a ratio counting outside; mean, sigma, least, greatest), each channel's gain (mean, sigma, sigma/mean) and output offset (mean, sigma, largest magnitude); a run that does not state every block extracted, or a printed ratio_ok that disagrees with its ratio, fails.
- `extracted_table.py RUNS OUT`: `doc/extracted.md` from `make extracted`: the three sign-off runs of the specification check (core alone extracted, bench/core_extracted.toml; all four extracted, signoff/sqdemod.toml; the macro, signoff/macro.toml), read from each run's spec/values.csv and report.json; every whole-circuit row at each corner, core alone against all four, the difference in %, the all-four figure's status against the limits (binding at the row's corners, recorded elsewhere, stretch rows gating nothing), and the macro's gain beside the all-four gain against macro_gain's limits; a missing run or file, a row without a value, a garbled line or a figure on another view's netlists is marked failed, and the script exits 1.
- `noise_table.py RUNS OUT`: `doc/noise.md` from `make noise` (benches noise_sum and noise_res at tt): reads the per-generator summary noise_sum.raw (each generator's output-noise amplitude at 100 kHz), groups the generators' powers (squares of their totals) by block (summing resistors, followers, sinks, well junctions, quad, loads, cmfb, bias, bench source resistors, other; the core's devices named from the run's core netlist by their nets) and by mechanism (thermal: .id .rd .rs .rg .rb* and a resistor's _thermal; 1/f: .1overf, _1overf; gate: .ig*), refers each to the differential V1 input as 2 x output/|dVout/dV1| (|dVout/dV1| = onoise/inoise), and sets each group beside its hand equation from the deck's operating-point and small-signal figures, with the floor at the specification's limits and the one-resistor check (.noise against sqrt(4kTR)). It fails, writing nothing, on a failed run, a missing or empty file, an unparsed line or vector, a missing onoise or inoise total, a generator whose parts do not add up to its total, generators that do not add up to onoise squared within 1 %, or a missing figure.

The model (model/sqdemod.va):
- `sqmodel.py`: the model's parameters from the block benches' records (bench blk_summer's figures and gate AC record, bench blk_core's figures and gate sweep): the quad law I = kp/2 xe^2 (1 + theta xe) with its moderate-inversion tail fitted to the gate sweep (Levenberg-Marquardt, relative error, fails above 1 %), the curvature K = [I(d) + I(-d) - 2 I(0)]/d^2, the gate response, second order with a zero and a real pole (fgn, qg, fgz, fgp; the pole held at 15 GHz, 100 times the band's top, when the record needs none), fitted to the AC record up to 150 MHz relative to its 100 kHz magnitude (fails above 5 %, or on a record that is short, garbled or not finite), the .model card. A missing or garbled record, an error line, a figure printed twice with two values or not a finite number raises ModelError. `python3 meas/sqmodel.py --case RUN OUT --made TEXT` writes the model tests' case (`make model-case`).
- `modelbench.py`: the command of bench `model` (signoff/sqdemod.toml), run by signoff at each corner: compiles the model, runs the two block benches with the corner's models and cells, extracts the parameters, runs the model's 10 MHz demodulation (model/demod.sp, 200 periods after 20) and four-point DC gain (model/dc4.sp) and the transistors' demod bench (bench/demod.sp), prints `gain_err_pct` = 100 |G_model - G_transistors| / |G_transistors|, `dc_err_pct` (model against the core bench, four-point DC) and the parameters; exits non-zero with no figure when a step fails. With `--ac` (bench model_ac of bench/crossings.toml) it extracts the parameters anew and prints the -3 dB bandwidth of the model (model/ac.sp) and of the transistors (bench/ac.sp) and `bw_err_pct`.

Wire loads: `wireload.py TOP MACRO LEAF...` (`make wireload`): for each net that the top level (spice/sqdemod.spice) gives an estimated load (its cw_* lines), the estimate and the extracted wire load, the macro's total capacitance on the net (every capacitor with a terminal on it, to ground and to other nets, in `signoff extract signoff/macro.toml`'s build/extracted/sqdemod.spice) less the totals of the block ports that the top level joins to it, each block extracted alone (build/extracted/{summer,core,cmfb,bias}.spice), as a Markdown table; it fails, printing no table, on a missing or unreadable file, a value that is not a number, a port count that differs from the block's netlist, an estimated net that joins fewer than two block ports of the netlists given, or an estimated net missing in the macro.

Plots: `plot_layout.py GDS PNG` draws `doc/img/core_layout.png`, the drawn core from build/core.gds (KLayout's Python module). `make datasheet` draws the others from the runs it makes under build/datasheet/ (`plot_records.py` reads and checks them: a run that failed, a missing or garbled record, or a record that disagrees with what its run printed fails with no plot): `plot_datasheet.py` (DC transfer at tt, AC response at the five corners with each -3 dB point), `plot_demod.py` (the 10 MHz demodulation at tt), `plot_model.py` (model against transistors at the five corners, bench model), `plot_ft_hist.py` (feedthrough of the `make mismatch` samples at ss_hot, with the count over 5 %), `plot_wake.py` (a wake-up from power-down at tt: pd, the reference current and the demodulated output, bench wake).

Model records: `records.py` (`make records`) lists each record's runs (`jobs`), runs the model's decks with a corner's .model card (`deck`) and writes doc/records/*.md (`write`): the model's 41 x 41 DC surface against the transistors' dc bench, the 10,000-period demodulation (spectrum over whole periods, ripple after a first-order low-pass, a time-step check), gain and nonlinearity against the input common mode (transistors), and the model bench over supply and temperature; a failed or garbled run is marked failed in the record and the generator exits 1 after writing.
