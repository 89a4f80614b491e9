#!/usr/bin/env python3
"""Datasheet curves: the DC transfer at tt and the small-signal response at every corner.

Usage: python3 meas/plot_datasheet.py RUNS OUT_DIR [--made TEXT]
RUNS is the run folder of `make datasheet` (meas/plot_records.py): RUNS/tt/dc (bench dc at tt)
and RUNS/X/ac (bench ac) at each corner X of signoff/corners.toml, each with its .rc and .log.
Writes OUT_DIR/dc_transfer_tt.png (Vout against V1, one curve a V2 step, with the gain and
nonlinearity that meas/sqmeas.py computes from the V1 x V2 grid) and OUT_DIR/ac_response.png
(|Vout| normalised to its level at 100 kHz, V1 swept, V2 held at 100 mV, each corner's -3 dB
frequency marked, the bandwidth row's limit drawn). Each figure computed from a record must
agree with the one its run printed. Prints the figures; fails, with no plot written, on a run
that did not run or a record that is missing, garbled or not its run's. --made names the run
(what made it, when, from which tree) in each plot's caption.
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_records as pr  # noqa: E402
import sqmeas  # noqa: E402

AC_REF_HZ = 1e5
# The nonlinearity, % of FS, may sit at zero; below this it agrees with the printed one.
NL_AGREE_PCT = 1e-3
COMMAND = "signoff sim signoff/sqdemod.toml {bench} --corner {corner} -j 1"


def read_dc(runs):
    folder, run, view = pr.load(runs, "tt", "dc")
    path = os.path.join(folder, "dc.txt")
    d = sqmeas.read_wrdata(path)
    v1, v2, vout = (sqmeas._vector(d, n, path) for n in ("v1", "v2", "vout"))
    figs = sqmeas.dc_figures(v1, v2, vout)
    pr.agree(run, "gain", figs["gain"])
    pr.agree(run, "nl_pct", figs["nl_pct"], abs_tol=NL_AGREE_PCT)
    return dict(v1=v1, v2=v2, vout=vout, figs=figs, view=view)


def read_ac(runs, names):
    out = []
    for corner in names:
        folder, run, view = pr.load(runs, corner, "ac")
        path = os.path.join(folder, "ac.txt")
        a = sqmeas.read_wrdata(path)
        f = sqmeas._scale(a, "frequency", path)
        v = np.abs(sqmeas._vector(a, "vout", path, "any"))
        bw = sqmeas.ac_figures(f, v, AC_REF_HZ)["bw_mhz"]
        pr.agree(run, "bw_mhz", bw)
        out.append(dict(corner=corner, f=f, v=v, bw=bw, view=view))
    return out


def ac_levels(f, v, ref_hz=AC_REF_HZ):
    """|v| in dB against its level at ref_hz (interpolated as sqmeas does: linear in log f, dB)."""
    db = 20.0 * np.log10(v)
    return db - float(np.interp(math.log10(ref_hz), np.log10(f), db))


def draw_dc(plt, dc, path, made):
    v1, v2, vout, figs = dc["v1"], dc["v2"], dc["vout"], dc["figs"]
    fig, ax = plt.subplots(figsize=(7, 3.5), dpi=100)
    levels = np.unique(np.round(v2, 6))
    # at most 11 curves (every 20 mV on the sign-off's 5 mV grid); the figures use every point
    shown = levels[::max(1, int(math.ceil((len(levels) - 1) / 10)))]
    for x2 in shown:
        k = np.isclose(v2, x2, atol=sqmeas.GRID_TOL_V, rtol=0)
        order = np.argsort(v1[k])
        ax.plot(v1[k][order] * 1e3, vout[k][order] * 1e3, marker=".", ms=2, lw=1,
                label=f"V2 = {x2 * 1e3:+.0f} mV")
    ax.set_xlabel("V1 (mV, amplitude of each balanced half)")
    ax.set_ylabel("Vout = V(outp) - V(outn) (mV)")
    ax.set_title(f"DC transfer at tt: gain {figs['gain']:.3g} /V (four-point), "
                 f"nonlinearity {figs['nl_pct']:.3g} % of FS", fontsize=9)
    ax.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))
    ax.grid(alpha=0.3)
    pr.finish(fig, f"{made}: {COMMAND.format(bench='dc', corner='tt')}; {dc['view']}")
    size = pr.save(fig, path)
    plt.close(fig)
    return size


def draw_ac(plt, acs, view, row, path, made):
    lo = pr.limit_number(row, "min")
    binds = row.get("corners") or [a["corner"] for a in acs]
    fig, ax = plt.subplots(figsize=(7, 3.6), dpi=100)
    for a in acs:
        line, = ax.semilogx(a["f"], ac_levels(a["f"], a["v"]), lw=1.2,
                            label=f"{a['corner']}: -3 dB at {a['bw']:.3g} MHz")
        ax.plot([a["bw"] * 1e6], [-sqmeas.HALF_POWER_DB], "o", ms=4, mfc="none",
                color=line.get_color())
    ax.axhline(-sqmeas.HALF_POWER_DB, color="grey", ls=":", lw=0.8)
    ax.axvline(lo * 1e6, color="red", ls="--", lw=0.9,
               label=f"row {row.get('name')}: >= {lo:g} MHz ({', '.join(binds)})")
    ax.set_xlim(AC_REF_HZ / 10, acs[0]["f"][-1])
    ax.set_ylim(-24, 4)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Vout| re its level at 100 kHz (dB)")
    ax.set_title("Small-signal response, V1 swept, V2 held at 100 mV, 1 pF on each output, "
                 "five corners", fontsize=9)
    ax.legend(fontsize=6.5, loc="lower left")
    ax.grid(alpha=0.3, which="both")
    pr.finish(fig, f"{made}: {COMMAND.format(bench='ac', corner='X')}, X each corner "
                    f"(o: -3 dB point); {view}")
    size = pr.save(fig, path)
    plt.close(fig)
    return size


def main(argv=None):
    p = argparse.ArgumentParser(prog="plot_datasheet.py", description=__doc__.splitlines()[0])
    p.add_argument("runs")
    p.add_argument("out_dir")
    p.add_argument("--made", default="make datasheet (date not given)")
    args = p.parse_args(argv)
    try:
        names = pr.corners()
        row = pr.spec_row("ac.bw_mhz")
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            dc = read_dc(args.runs)
            acs = read_ac(args.runs, names)
        view = pr.one_view([a["view"] for a in acs])
    except (pr.PlotError, sqmeas.MeasError, FloatingPointError) as exc:
        print(f"plot_datasheet: {exc}", file=sys.stderr)
        return 1
    plt = pr.pyplot()
    p1 = os.path.join(args.out_dir, "dc_transfer_tt.png")
    p2 = os.path.join(args.out_dir, "ac_response.png")
    s1 = draw_dc(plt, dc, p1, args.made)
    s2 = draw_ac(plt, acs, view, row, p2, args.made)
    print(f"gain = {dc['figs']['gain']:.6g}")
    print(f"nl_pct = {dc['figs']['nl_pct']:.6g}")
    for a in acs:
        print(f"bw_mhz_{a['corner']} = {a['bw']:.6g}")
    print(f"wrote {p1} ({s1} bytes, {dc['view']}) and {p2} ({s2} bytes, {view})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
