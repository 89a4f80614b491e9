#!/usr/bin/env python3
"""The Verilog-A model against the transistors: 10 MHz demodulated gain at every corner, and
the two output waveforms at tt.

Usage: python3 meas/plot_model.py RUNS OUT_PNG [--made TEXT]
RUNS is the run folder of `make datasheet` (meas/plot_records.py): RUNS/X/model, bench model
(meas/modelbench.py) at each corner X of signoff/corners.toml, with its .rc and .log. Its
command.log gives model_gain (model/sqdemod.va, its parameters from that corner's block
benches), tr_gain (the whole circuit, bench demod), gain_err_pct, model_dc_gain and
core_dc_gain; at tt its folder's model_demod.txt and demod.txt (wrdata: time, vout) are the two
outputs.

Left panel: both gains at each corner, the model_gain row's band (transistors' gain +-10 %, read
from the limits file) behind each pair, gain_err_pct above it. Right panel: at tt, the two Vout
waveforms over the last whole carrier periods that both records hold, overlaid, each with its
demodulated level (gain A1 A2 / 2). The gains at tt are computed again from the waveforms
(meas/sqmeas.py demod, 20 periods settling) and must agree with the printed ones, and
gain_err_pct with the printed gains, else the record is not the run's. Prints the figures and
the count of corners outside the band; fails, with no plot written, on a run that did not run or
a record or figure that is missing or garbled.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_records as pr  # noqa: E402
import sqmeas  # noqa: E402

FC, A1, A2, SETTLE = 10e6, 0.1, 0.1, 20
WAVE_CORNER = "tt"
WAVE_PERIODS = 4
# gain_err_pct recomputed from the printed gains (6 significant figures each) agrees with the
# printed one within this many percentage points.
ERR_AGREE_PP = 0.01
FIGURES = ("model_gain", "tr_gain", "gain_err_pct", "model_dc_gain", "core_dc_gain")


def read_corner(runs, corner):
    folder, run, view = pr.load(runs, corner, "model", command=True)
    figs = {name: pr.printed(run, name) for name in FIGURES}
    if figs["tr_gain"] == 0:
        raise pr.PlotError(f"{folder}: tr_gain is zero")
    err = 100.0 * abs(figs["model_gain"] - figs["tr_gain"]) / abs(figs["tr_gain"])
    if abs(err - figs["gain_err_pct"]) > ERR_AGREE_PP:
        raise pr.PlotError(f"{folder}: gain_err_pct = {figs['gain_err_pct']:.6g} printed, "
                           f"{err:.6g} from the printed gains")
    return dict(corner=corner, folder=folder, run=run, view=view, **figs)


def read_wave(entry):
    """(t, vout, gain) of the model's and the transistors' records at one corner."""
    out = {}
    for key, name, figure in (("model", "model_demod.txt", "model_gain"),
                              ("tr", "demod.txt", "tr_gain")):
        path = os.path.join(entry["folder"], name)
        d = sqmeas.read_wrdata(path)
        t = sqmeas._scale(d, "time", path)
        v = sqmeas._vector(d, "vout", path)
        gain = sqmeas.demod_figures(t, v, FC, A1, A2, SETTLE)["gain"]
        pr.agree(entry["run"], figure, gain)
        out[key] = (t, v, gain)
    return out


def wave_window(t_end, fc=FC, periods=WAVE_PERIODS, settle=SETTLE):
    """(t0, t1): the last `periods` whole carrier periods, counted from t = 0, that end by t_end
    and start after the settling periods."""
    last = int(np.floor(t_end * fc + 1e-6))
    if last - periods < settle:
        raise pr.PlotError(f"the records end at {t_end:g} s: fewer than {periods} periods "
                           f"after {settle} periods of settling")
    return (last - periods) / fc, last / fc


def draw(plt, entries, wave, row, view, path, made):
    band = pr.limit_number(row, "max")
    fig, (ax, aw) = plt.subplots(1, 2, figsize=(9.6, 3.7), dpi=100,
                                 gridspec_kw=dict(width_ratios=(1.05, 1)))
    x = np.arange(len(entries))
    w = 0.36
    for i, e in enumerate(entries):
        lo, hi = sorted((e["tr_gain"] * (1 - band / 100), e["tr_gain"] * (1 + band / 100)))
        ax.add_patch(plt.Rectangle((i - 0.46, lo), 0.92, hi - lo, color="0.88", lw=0,
                                   label=f"transistors +-{band:g} % (row {row.get('name')})"
                                   if i == 0 else None))
        ax.text(i, hi, f"{e['gain_err_pct']:.2g} %", ha="center", va="bottom", fontsize=7)
    ax.bar(x - w / 2, [e["model_gain"] for e in entries], w, label="model (Verilog-A)",
           color="tab:orange")
    ax.bar(x + w / 2, [e["tr_gain"] for e in entries], w, label="transistors",
           color="tab:blue")
    top = max(max(e["model_gain"], e["tr_gain"] * (1 + band / 100)) for e in entries)
    ax.set_ylim(0, top * 1.3)
    ax.set_xticks(x, [e["corner"] for e in entries], fontsize=7, rotation=12)
    ax.set_ylabel("demodulated gain 2 mean(Vout)/(V1 V2) (1/V)", fontsize=8)
    ax.set_title("10 MHz demodulated gain (above: model's error)", fontsize=9)
    ax.legend(fontsize=6.5, loc="upper left", ncol=2)
    ax.grid(alpha=0.3, axis="y")

    t0, t1 = wave_window(min(wave["model"][0][-1], wave["tr"][0][-1]))
    for key, label, color in (("model", "model", "tab:orange"), ("tr", "transistors", "tab:blue")):
        t, v, gain = wave[key]
        k = (t >= t0 - 1e-15) & (t <= t1 + 1e-15)
        aw.plot((t[k] - t0) * 1e9, v[k] * 1e3, lw=1.1, color=color,
                ls="-" if key == "tr" else "--", label=f"{label}: gain {gain:.3g} /V")
        aw.axhline(gain * A1 * A2 / 2 * 1e3, color=color, lw=0.8, ls=":")
    aw.set_xlabel(f"time from {t0 * 1e6:.2f} us (ns; carrier period 100 ns)")
    aw.set_ylabel("Vout (mV)")
    aw.set_title(f"Vout at {WAVE_CORNER}, V1 = V2 = 100 mV in phase (dotted: mean)", fontsize=9)
    aw.legend(fontsize=6.5, loc="lower right")
    aw.grid(alpha=0.3)
    fig.suptitle("Verilog-A model (model/sqdemod.va) against the transistors, five corners",
                 fontsize=10)
    pr.finish(fig, f"{made}: signoff sim signoff/sqdemod.toml model --corner X -j 1, X each "
                    f"corner; model parameters from that corner's block benches; "
                    f"transistors: {view}")
    size = pr.save(fig, path)
    plt.close(fig)
    return size


def main(argv=None):
    p = argparse.ArgumentParser(prog="plot_model.py", description=__doc__.splitlines()[0])
    p.add_argument("runs")
    p.add_argument("out_png")
    p.add_argument("--made", default="make datasheet (date not given)")
    args = p.parse_args(argv)
    try:
        names = pr.corners()
        if WAVE_CORNER not in names:
            raise pr.PlotError(f"no corner {WAVE_CORNER} in {pr.CORNERS}")
        row = pr.spec_row("model.gain_err_pct")
        entries = [read_corner(args.runs, x) for x in names]
        view = pr.one_view([e["view"] for e in entries])
        wave = read_wave(entries[names.index(WAVE_CORNER)])
        band = pr.limit_number(row, "max")
    except (pr.PlotError, sqmeas.MeasError) as exc:
        print(f"plot_model: {exc}", file=sys.stderr)
        return 1
    plt = pr.pyplot()
    size = draw(plt, entries, wave, row, view, args.out_png, args.made)
    for e in entries:
        for name in FIGURES:
            print(f"{name}_{e['corner']} = {e[name]:.6g}")
    worst = max(entries, key=lambda e: e["gain_err_pct"])
    print(f"worst_gain_err_pct = {worst['gain_err_pct']:.6g}")
    print(f"outside_band = {sum(1 for e in entries if e['gain_err_pct'] > band)}")
    print(f"wrote {args.out_png} ({size} bytes; worst at {worst['corner']}; transistors: {view})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
