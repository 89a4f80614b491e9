"""Plot of the main job: Vout of the whole circuit demodulating a 10 MHz carrier at tt.

Usage: python3 meas/plot_demod.py DEMOD_TXT OUT_PNG [VIEW]
VIEW names the run's netlists in the title (default "schematic"). DEMOD_TXT is the wrdata record of bench demod (time, vout). Draws Vout and its running mean over
whole carrier periods, prints the demodulated gain (the same figure as `sqmeas.py demod`), and
writes a small PNG. Fails, with no plot, on a record that sqmeas cannot read.
"""
import sys

import numpy as np

sys.path.insert(0, __import__("os").path.dirname(__file__))
import sqmeas  # noqa: E402

FC, A1, A2, SETTLE = 10e6, 0.1, 0.1, 20


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    view = argv[3] if len(argv) == 4 else "schematic"
    try:
        data = sqmeas.read_wrdata(argv[1])
        t = data["time"] if "time" in data else next(iter(data.values()))
        vout = data["vout"]
        figs = sqmeas.demod_figures(t, vout, FC, A1, A2, SETTLE)
    except (sqmeas.MeasError, KeyError) as exc:
        print(f"plot_demod: {exc}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    period = 1.0 / FC
    tw = np.arange(t[0], t[-1], period / 50)
    vw = np.interp(tw, t, vout)
    n = 50  # samples a period: a one-period moving mean is the demodulated (DC) output
    mean = np.convolve(vw, np.ones(n) / n, mode="valid")
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    ax.plot(tw * 1e6, vw * 1e3, lw=0.6, label="Vout")
    ax.plot(tw[n - 1:] * 1e6, mean * 1e3, lw=1.5, label="mean over one carrier period")
    ax.axvline(SETTLE * period * 1e6, color="grey", ls=":", lw=0.8)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("Vout (mV)")
    ax.set_title(f"10 MHz demodulation, V1 = V2 = 100 mV, tt ({view}): gain {figs['gain']:.3g} /V", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    print(f"gain = {figs['gain']:.6g}")
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
