#!/usr/bin/env python3
"""Histogram of the feedthrough over mismatch samples, at the feedthrough row's corner.

Usage: python3 meas/plot_ft_hist.py RUNS OUT_PNG --samples N [--made TEXT]
RUNS is the run folder of `make mismatch`: RUNS/ft (the --out of `signoff sim
signoff/sqdemod.toml ft --corner ss_hot --samples N`), RUNS/ft.rc its exit status, RUNS/ft.log
its output. The samples are read as meas/mismatch_table.py reads them (sample k is the folder
spec/ft/CORNER..._sample_k, its seed from its deck, ft_pct and ft_ok from its post.log), so the
histogram and doc/mismatch.md count the same samples the same way.

The row (signoff/sqdemod.limits.toml, figure ft.ft_ok) gives the corner, the limit (its `at`
ftmax, % of full scale) and its bar (yield over its own sample count). Draws ft_pct of every
sample (the worse input, offset removed, untrimmed) with the limit, the count of samples over it,
the worst sample and the run. Every sample must have run and printed ft_pct and an ft_ok that
agrees with ft_pct against the limit (else the run was not at the row's limit), and its seed
must be found; else it fails with no plot written. --made names the run (default: make mismatch
and the time its exit status was written).
"""
import argparse
import datetime
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mismatch_table as mt  # noqa: E402
import plot_records as pr  # noqa: E402

BIN_PCT = 0.25


def read_samples(runs, n, corner, limit):
    """[(k, seed, ft_pct)] of the n samples, and the run's view; PlotError if any is missing."""
    bench = mt.load_bench(runs, "ft", corner, n)
    if bench["rc_why"]:
        raise pr.PlotError(f"ft at {corner}: {bench['rc_why']}")
    if bench["problems"]:
        raise pr.PlotError(f"ft at {corner}: {'; '.join(bench['problems'])}")
    view = pr.view_of(bench["summary"])
    got, failed = mt.collect(bench["samples"], "ft_pct")
    if failed:
        k, why = failed[0]
        raise pr.PlotError(f"{len(failed)} of {n} samples without ft_pct; sample {k}: {why}")
    runs_by_k = dict(bench["samples"])
    for k, seed, v in got:
        if seed is None:
            raise pr.PlotError(f"sample {k}: no seed found in its deck")
        ok = pr.printed(runs_by_k[k], "ft_ok")
        if ok != (1.0 if v <= limit else 0.0):
            raise pr.PlotError(f"sample {k}: ft_ok = {ok:g} with ft_pct = {v:g}: the run's "
                               f"limit is not the row's {limit:g} %")
    return got, view


def over_limit(values, limit):
    """Samples over the limit (a sample at the limit meets it)."""
    return sum(1 for v in values if v > limit)


def seeds_text(got):
    seeds = [s for _, s, _ in got]
    if seeds == list(range(1, len(got) + 1)):
        return f"seeds 1..{len(got)}"
    return f"seeds {min(seeds)}..{max(seeds)} as in each sample's deck"


def made_default(runs):
    try:
        when = os.path.getmtime(os.path.join(runs, "ft.rc"))
    except OSError:
        return "make mismatch"
    stamp = datetime.datetime.fromtimestamp(when, datetime.timezone.utc)
    return f"make mismatch, ft ended {stamp:%Y-%m-%d %H:%M} UTC"


def draw(plt, got, limit, row, corner, view, path, made):
    values = np.array([v for _, _, v in got])
    n = len(values)
    over = over_limit(values, limit)
    k_w, seed_w, worst = max(got, key=lambda kv: kv[2])
    mean = float(values.mean())
    sigma = float(values.std(ddof=1)) if n > 1 else float("nan")
    row_n = int(pr.limit_number(row, "samples"))
    bar = pr.limit_number(row, "min")
    need = math.ceil(bar * row_n - 1e-9)
    top = max(limit * 1.2, worst * 1.05)
    edges = np.arange(0.0, top + BIN_PCT, BIN_PCT)
    fig, ax = plt.subplots(figsize=(7, 3.5), dpi=100)
    ax.hist(values, bins=edges, color="tab:blue", edgecolor="white", lw=0.4)
    ax.axvline(limit, color="red", ls="--", lw=1.0)
    ax.text(limit, 0.5, f"limit {limit:g} % ", color="red", fontsize=7, rotation=90,
            va="center", ha="right", transform=ax.get_xaxis_transform())
    ax.text(0.98, 0.97,
            f"over {limit:g} %: {over} of {n}\n"
            f"worst {worst:.3g} % (sample {k_w}, seed {seed_w})\n"
            f"mean {mean:.3g} %, sigma {sigma:.2g} %\n"
            f"row: <= {limit:g} % in >= {need} of {row_n} samples",
            transform=ax.transAxes, ha="right", va="top", fontsize=7,
            bbox=dict(boxstyle="round", fc="white", ec="0.7"))
    ax.set_xlim(0, top)
    ax.set_xlabel("feedthrough ft_pct (% of full scale, worse input, offset removed)")
    ax.set_ylabel(f"samples a {BIN_PCT:g} % bin")
    ax.set_title(f"Feedthrough at {corner}, {n} mismatch samples, untrimmed", fontsize=9)
    ax.grid(alpha=0.3, axis="y")
    pr.finish(fig, f"{made}: signoff sim signoff/sqdemod.toml ft --corner {corner} --samples "
                    f"{n}, {seeds_text(got)} (signoff's fixed draw); {view}")
    size = pr.save(fig, path)
    plt.close(fig)
    return dict(over=over, worst=worst, k_w=k_w, seed_w=seed_w, mean=mean, sigma=sigma,
                size=size)


def main(argv=None):
    p = argparse.ArgumentParser(prog="plot_ft_hist.py", description=__doc__.splitlines()[0])
    p.add_argument("runs")
    p.add_argument("out_png")
    p.add_argument("--samples", type=int, required=True)
    p.add_argument("--made")
    args = p.parse_args(argv)
    if args.samples < 1:
        print("plot_ft_hist: --samples must be positive", file=sys.stderr)
        return 2
    try:
        row = pr.spec_row("ft.ft_ok")
        limit = pr.limit_number(row, "ftmax")
        binds = row.get("corners") or []
        if len(binds) != 1:
            raise pr.PlotError(f"row {row.get('name')} holds at {binds}, not one corner")
        corner = binds[0]
        got, view = read_samples(args.runs, args.samples, corner, limit)
    except pr.PlotError as exc:
        print(f"plot_ft_hist: {exc}", file=sys.stderr)
        return 1
    plt = pr.pyplot()
    made = args.made or made_default(args.runs)
    r = draw(plt, got, limit, row, corner, view, args.out_png, made)
    print(f"samples = {len(got)}")
    print(f"over_limit = {r['over']}")
    print(f"worst_ft_pct = {r['worst']:.6g}")
    print(f"worst_sample = {r['k_w']}")
    print(f"mean_ft_pct = {r['mean']:.6g}")
    print(f"sigma_ft_pct = {r['sigma']:.6g}")
    print(f"wrote {args.out_png} ({r['size']} bytes, {view})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
