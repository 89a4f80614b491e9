#!/usr/bin/env python3
"""Plot of the main job: Vout of the whole circuit demodulating a 10 MHz carrier at tt.

Usage: python3 meas/plot_demod.py DEMOD_TXT OUT_PNG [VIEW] [--run BASE] [--made TEXT]
DEMOD_TXT is the wrdata record of bench demod (time, vout). Draws Vout and its running mean over
whole carrier periods, prints the demodulated gain (the same figure as `sqmeas.py demod`), and
writes a small PNG. VIEW names the run's netlists in the title (default "schematic"). With --run
BASE, BASE is the run's --out folder (`make datasheet`: BASE.rc its exit status, BASE.log its
output): the run must have run, the netlists are the ones its output states (VIEW is then not
given), and the gain must agree with the one the run printed (post.log beside DEMOD_TXT).
--made names the run (what made it, when, from which tree) in the caption. Fails, with no plot,
on a run that did not run or a record that sqmeas cannot read.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_records as pr  # noqa: E402
import sqmeas  # noqa: E402

FC, A1, A2, SETTLE = 10e6, 0.1, 0.1, 20


def main(argv=None):
    p = argparse.ArgumentParser(prog="plot_demod.py", description=__doc__.splitlines()[0])
    p.add_argument("record")
    p.add_argument("out_png")
    p.add_argument("view", nargs="?")
    p.add_argument("--run", help="the run's --out folder (BASE.rc, BASE.log beside it)")
    p.add_argument("--made", help="what made the run, when, from which tree")
    args = p.parse_args(argv)
    if args.run and args.view:
        print("plot_demod: give VIEW or --run, not both (--run reads the netlists from the run)",
              file=sys.stderr)
        return 2
    view = args.view or "schematic"
    try:
        if args.run:
            view = pr.base_status(args.run, "demod", "tt")
        data = sqmeas.read_wrdata(args.record)
        t = sqmeas._scale(data, "time", args.record)
        vout = sqmeas._vector(data, "vout", args.record)
        figs = sqmeas.demod_figures(t, vout, FC, A1, A2, SETTLE)
        if args.run:
            run = pr.read_run(os.path.dirname(os.path.abspath(args.record)))
            if run.failure is not None:
                raise pr.PlotError(run.failure)
            pr.agree(run, "gain", figs["gain"])
    except (pr.PlotError, sqmeas.MeasError) as exc:
        print(f"plot_demod: {exc}", file=sys.stderr)
        return 1
    plt = pr.pyplot()
    period = 1.0 / FC
    tw = np.arange(t[0], t[-1], period / 50)
    vw = np.interp(tw, t, vout)
    n = 50  # samples a period: a one-period moving mean is the demodulated (DC) output
    mean = np.convolve(vw, np.ones(n) / n, mode="valid")
    fig, ax = plt.subplots(figsize=(7, 3.3), dpi=100)
    ax.plot(tw * 1e6, vw * 1e3, lw=0.6, label="Vout")
    ax.plot(tw[n - 1:] * 1e6, mean * 1e3, lw=1.5, label="mean over one carrier period")
    ax.axvline(SETTLE * period * 1e6, color="grey", ls=":", lw=0.8,
               label=f"gain averaged after {SETTLE} periods")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("Vout = V(outp) - V(outn) (mV)")
    ax.set_title(f"10 MHz demodulation at tt, V1 = V2 = 100 mV in phase: demodulated gain "
                 f"{figs['gain']:.3g} /V", fontsize=9)
    ax.legend(fontsize=6.5, loc="lower right")
    ax.grid(alpha=0.3)
    made = args.made or f"record {args.record}"
    pr.finish(fig, f"{made}: signoff sim signoff/sqdemod.toml demod --corner tt; {view}")
    size = pr.save(fig, args.out_png)
    plt.close(fig)
    print(f"gain = {figs['gain']:.6g}")
    print(f"wrote {args.out_png} ({size} bytes, {view})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
