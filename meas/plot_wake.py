#!/usr/bin/env python3
"""Plot of a wake-up from power-down at tt: pd, the reference current and the demodulated output.

Usage: python3 meas/plot_wake.py WAKE_TXT OUT_PNG [VIEW] [--run BASE] [--made TEXT]
WAKE_TXT is the wrdata record of bench wake (time, vout, iref, vpd). Draws pd, the reference
current (the bias block's diode MN1) and Vout's mean over each carrier period, marks the wake-up
time that `sqmeas.py wake` gives (printed too) and writes a small PNG of the first 4 us after pd
falls. VIEW names the run's netlists in the title (default "schematic"). With --run BASE, BASE is
the run's --out folder (`make datasheet`): the run must have run, the netlists are the ones its
output states, and the wake-up time must agree with the one the run printed. --made names the run
in the caption. Fails, with no plot, on a run that did not run or a record that sqmeas cannot read.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_records as pr  # noqa: E402
import sqmeas  # noqa: E402

FC, A1, A2, SETTLE_US, TOL_PCT, MIN_GAIN = 10e6, 0.1, 0.1, 5.0, 1.0, 1.0
SPAN_US = 4.0


def main(argv=None):
    p = argparse.ArgumentParser(prog="plot_wake.py", description=__doc__.splitlines()[0])
    p.add_argument("record")
    p.add_argument("out_png")
    p.add_argument("view", nargs="?")
    p.add_argument("--run", help="the run's --out folder (BASE.rc, BASE.log beside it)")
    p.add_argument("--made", help="what made the run, when, from which tree")
    args = p.parse_args(argv)
    if args.run and args.view:
        print("plot_wake: give VIEW or --run, not both (--run reads the netlists from the run)",
              file=sys.stderr)
        return 2
    view = args.view or "schematic"
    try:
        if args.run:
            view = pr.base_status(args.run, "wake", "tt")
        data = sqmeas.read_wrdata(args.record)
        t = sqmeas._scale(data, "time", args.record)
        vout = sqmeas._vector(data, "vout", args.record)
        iref = sqmeas._vector(data, "iref", args.record)
        vpd = sqmeas._vector(data, "vpd", args.record)
        figs = sqmeas.wake_figures(t, vout, vpd, FC, A1, A2, SETTLE_US, TOL_PCT, MIN_GAIN)
        if not figs["woke"]:
            raise pr.PlotError("the record shows no wake-up (sqmeas.py wake: woke = 0)")
        low = np.nonzero(vpd < 0.5 * vpd[0])[0]
        t_pd = float(t[low[0]])
        ends, means = sqmeas.period_means(t, vout, t_pd, FC)
        if args.run:
            run = pr.read_run(os.path.dirname(os.path.abspath(args.record)))
            if run.failure is not None:
                raise pr.PlotError(run.failure)
            pr.agree(run, "t_wake_us", figs["t_wake_us"])
    except (pr.PlotError, sqmeas.MeasError) as exc:
        print(f"plot_wake: {exc}", file=sys.stderr)
        return 1
    plt = pr.pyplot()
    x0, x1 = t_pd - 1e-6, t_pd + SPAN_US * 1e-6
    keep = (t >= x0) & (t <= x1)
    fig, axes = plt.subplots(3, 1, figsize=(7, 4.6), dpi=100, sharex=True)
    axes[0].plot(t[keep] * 1e6, vpd[keep], lw=1.0)
    axes[0].set_ylabel("pd (V)")
    axes[1].plot(t[keep] * 1e6, np.abs(iref[keep]) * 1e6, lw=1.0)
    axes[1].set_ylabel("reference (uA)")
    k = ends <= x1
    axes[2].step(ends[k] * 1e6, means[k] * 1e3, where="pre", lw=1.0,
                 label="Vout, mean over each carrier period")
    t_w = t_pd + figs["t_wake_us"] * 1e-6
    for ax in axes:
        ax.axvline(t_w * 1e6, color="grey", ls=":", lw=0.8)
        ax.grid(alpha=0.3)
    axes[2].set_ylabel("Vout (mV)")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(fontsize=6.5, loc="lower right")
    axes[0].set_title(f"wake-up at tt, carrier running, V1 = V2 = 100 mV: within 1 % after "
                      f"{figs['t_wake_us']:.3g} us (dotted)", fontsize=9)
    made = args.made or f"record {args.record}"
    pr.finish(fig, f"{made}: signoff sim signoff/sqdemod.toml wake --corner tt; {view}")
    size = pr.save(fig, args.out_png)
    plt.close(fig)
    print(f"t_wake_us = {figs['t_wake_us']:.6g}")
    print(f"wrote {args.out_png} ({size} bytes, {view})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
