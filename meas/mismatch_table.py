#!/usr/bin/env python3
"""Writes the mismatch record (doc/mismatch.md) from the runs of `make mismatch`.

Usage: python3 meas/mismatch_table.py RUNS OUT --ft-samples N --dc-samples M [--made TEXT]
RUNS holds ft/ (the --out of `signoff sim signoff/sqdemod.toml ft --corner ss_hot --samples N`),
dc/ (likewise dc at tt, M samples), and for each its output NAME.log and exit status NAME.rc (exit
1 with a `row ..., missed` line ran: a sign-off row missed; any other non-zero exit failed).
Sample k of a bench is the run folder spec/BENCH/CORNER..._sample_k; its seed is read from its deck
(.option seed). Figures are the printed `name = value` lines (meas/sqmeas.py ft and dc).

ft: yield = share of the N samples with ft_pct <= 5 % (the specification's feedthrough limit); a
sample that failed or printed no ft_pct counts against it, and is listed. Worst sample (highest
ft_pct) with its index and seed; mean and sigma of ft_pct. dc: mean and sigma of offset_mv
(Vout at V1 = V2 = 0), mean, sigma and sigma/mean of the gain, and the samples at their extremes.
Sigma is the sample standard deviation (n - 1). Exits 1 (after writing OUT) when a run or sample
failed, 2 when OUT cannot be written.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from simrecord import SAMPLE_FOLDER, fmt, read_run, sim_failure, sim_summary  # noqa: E402

FT_LIMIT_PCT = 5.0          # the specification's feedthrough row: <= 5 % of FS
FT_YIELD_ROW = 0.95         # its bar, 38 of 40 samples (the row's own run is 40 samples)
FT_CORNER = "ss_hot"
DC_CORNER = "tt"

FT_COMMAND = "signoff sim signoff/sqdemod.toml ft --corner ss_hot --samples {n} -j 8 --out build/mismatch/ft"
DC_COMMAND = "signoff sim signoff/sqdemod.toml dc --corner tt --samples {n} -j 8 --out build/mismatch/dc"


def sample_folders(bench_dir, corner):
    """index -> folder of the samples of one corner; problems found (several prefixes)."""
    found, prefixes = {}, set()
    if os.path.isdir(bench_dir):
        for entry in sorted(os.listdir(bench_dir)):
            m = SAMPLE_FOLDER.match(entry)
            if m and (m.group("corner") == corner or m.group("corner").startswith(corner + "_")):
                prefixes.add(m.group("corner"))
                found[int(m.group("index"))] = os.path.join(bench_dir, entry)
    problems = []
    if len(prefixes) > 1:
        problems.append(f"samples under several settings: {', '.join(sorted(prefixes))}")
    return found, problems


def load_bench(runs_dir, bench, corner, n):
    """The run's status and its n samples: dict with rc_why, samples [(k, Run)], extra, summary."""
    why = sim_failure(os.path.join(runs_dir, bench + ".rc"), os.path.join(runs_dir, bench + ".log"))
    bench_dir = os.path.join(runs_dir, bench, "spec", bench)
    found, problems = sample_folders(bench_dir, corner)
    samples = []
    for k in range(1, n + 1):
        if k in found:
            samples.append((k, read_run(found[k])))
        else:
            samples.append((k, read_run(os.path.join(bench_dir, f"{corner}_sample_{k}"),
                                        failure=f"sample {k}: no run folder")))
    extra = sorted(k for k in found if k < 1 or k > n)
    if extra:
        problems.append(f"{len(extra)} sample folders beyond the {n} asked for (not counted)")
    nominal = read_run(os.path.join(bench_dir, corner)) if os.path.isdir(
        os.path.join(bench_dir, corner)) else None
    return dict(rc_why=why, samples=samples, problems=problems, nominal=nominal,
                summary=sim_summary(os.path.join(runs_dir, bench + ".log")))


def stats(values):
    """mean and sample sigma (n - 1); sigma None below two values."""
    if not values:
        return None, None
    mean = sum(values) / len(values)
    if len(values) < 2:
        return mean, None
    var = sum((v - mean) ** 2 for v in values) / (len(values) - 1)
    return mean, math.sqrt(var)


def collect(samples, name):
    """[(k, seed, value)] of the samples that gave the figure, and [(k, why)] of those that did not."""
    got, failed = [], []
    for k, run in samples:
        f = run.figure(name)
        if f.ok:
            got.append((k, run.seed, f.value))
        else:
            failed.append((k, f.why))
    return got, failed


def ft_summary(bench):
    n = len(bench["samples"])
    got, failed = collect(bench["samples"], "ft_pct")
    passed = sum(1 for _, _, v in got if v <= FT_LIMIT_PCT)
    worst = max(got, key=lambda kv: kv[2]) if got else None   # first index on a tie
    mean, sigma = stats([v for _, _, v in got])
    return dict(n=n, got=got, failed=failed, passed=passed, yield_=passed / n if n else None,
                worst=worst, mean=mean, sigma=sigma)


def dc_summary(bench):
    off, off_failed = collect(bench["samples"], "offset_mv")
    gain, gain_failed = collect(bench["samples"], "gain")
    om, osd = stats([v for _, _, v in off])
    gm, gsd = stats([v for _, _, v in gain])
    return dict(n=len(bench["samples"]), off=off, gain=gain,
                failed=sorted(dict(gain_failed + off_failed).items()),
                off_mean=om, off_sigma=osd, gain_mean=gm, gain_sigma=gsd,
                gain_ratio=(gsd / gm) if gsd is not None and gm else None,
                off_worst=max(off, key=lambda kv: abs(kv[2])) if off else None,
                gain_least=min(gain, key=lambda kv: kv[2]) if gain else None,
                gain_greatest=max(gain, key=lambda kv: kv[2]) if gain else None)


def _v(x, unit=""):
    return "not computed" if x is None else f"{fmt(x)}{(' ' + unit) if unit else ''}"


def _sample(kv, unit):
    if kv is None:
        return "no sample gave it"
    k, seed, v = kv
    return f"{fmt(v)} {unit} (sample {k}, seed {seed if seed is not None else 'not found'})"


def _status_lines(bench, failed):
    lines = []
    if bench["rc_why"]:
        lines.append(f"- **Run failed**: {bench['rc_why']}.")
    for p in bench["problems"]:
        lines.append(f"- **Problem**: {p}.")
    for k, why in failed:
        lines.append(f"- **Sample {k} failed**: {why}.")
    return lines


def render(ft_b, dc_b, ft, dc, made):
    out = [
        "<!-- Generated by meas/mismatch_table.py; do not edit by hand. -->",
        "# Mismatch record",
        "",
        "Generated by meas/mismatch_table.py (`python3 meas/mismatch_table.py build/mismatch "
        f"doc/mismatch.md --ft-samples {ft['n']} --dc-samples {dc['n']}`) from the runs of "
        f"`make mismatch`: `{FT_COMMAND.format(n=ft['n'])}` and `{DC_COMMAND.format(n=dc['n'])}`. "
        "Each sample is one fixed-seed mismatch draw of the kit's models; its seed is read from "
        "its deck. Sigma is the sample standard deviation (n - 1). This record gates nothing; the "
        "feedthrough row of the specification is judged by sign-off on its own 40 samples.",
        "",
        f"Run: {made}. Netlists, as the runs state them: ft: {ft_b['summary'] or 'not stated'}; "
        f"dc: {dc_b['summary'] or 'not stated'}.",
        "",
        f"## Feedthrough at {FT_CORNER}, {ft['n']} samples (bench ft)",
        "",
        "| figure | value |",
        "|---|---|",
        f"| yield: samples with ft_pct <= {FT_LIMIT_PCT:g} % | {ft['passed']} of {ft['n']} = "
        f"{_v(ft['yield_'])} (the row's bar: {FT_YIELD_ROW:g}) |",
        f"| worst sample, ft_pct | {_sample(ft['worst'], '%')} |",
        f"| ft_pct mean | {_v(ft['mean'], '%')} |",
        f"| ft_pct sigma | {_v(ft['sigma'], '%')} |",
        f"| samples without a figure (counted as failing the limit) | {len(ft['failed'])} |",
        "",
    ]
    out += _status_lines(ft_b, ft["failed"]) or ["Every sample ran and printed ft_pct."]
    out += [
        "",
        f"## Offset and gain at {DC_CORNER}, {dc['n']} samples (bench dc)",
        "",
        "| figure | value |",
        "|---|---|",
        f"| offset Vout(0,0), mean | {_v(dc['off_mean'], 'mV')} |",
        f"| offset sigma | {_v(dc['off_sigma'], 'mV')} |",
        f"| largest offset magnitude | {_sample(dc['off_worst'], 'mV')} |",
        f"| gain, mean | {_v(dc['gain_mean'], '1/V')} |",
        f"| gain sigma | {_v(dc['gain_sigma'], '1/V')} |",
        f"| gain sigma/mean | {_v(dc['gain_ratio'])} |",
        f"| gain, least | {_sample(dc['gain_least'], '1/V')} |",
        f"| gain, greatest | {_sample(dc['gain_greatest'], '1/V')} |",
        f"| samples without a figure | {len(dc['failed'])} |",
    ]
    nom = dc_b["nominal"]
    if nom is not None:
        g, o = nom.figure("gain"), nom.figure("offset_mv")
        out.append(f"| without mismatch (the nominal run): gain, offset | "
                   f"{fmt(g.value) + ' 1/V' if g.ok else 'failed: ' + g.why}, "
                   f"{fmt(o.value) + ' mV' if o.ok else 'failed: ' + o.why} |")
    out.append("")
    out += _status_lines(dc_b, dc["failed"]) or ["Every sample ran and printed gain and offset_mv."]
    return "\n".join(out) + "\n"


def main(argv=None):
    p = argparse.ArgumentParser(prog="mismatch_table.py", description=__doc__.splitlines()[0])
    p.add_argument("runs")
    p.add_argument("out")
    p.add_argument("--ft-samples", type=int, required=True)
    p.add_argument("--dc-samples", type=int, required=True)
    p.add_argument("--made", default="the last `make mismatch` (date not given)")
    args = p.parse_args(argv)
    if args.ft_samples < 1 or args.dc_samples < 1:
        print("mismatch_table.py: error: sample counts must be positive", file=sys.stderr)
        return 2
    ft_b = load_bench(args.runs, "ft", FT_CORNER, args.ft_samples)
    dc_b = load_bench(args.runs, "dc", DC_CORNER, args.dc_samples)
    ft, dc = ft_summary(ft_b), dc_summary(dc_b)
    try:
        with open(args.out, "w", encoding="utf-8") as fh:
            fh.write(render(ft_b, dc_b, ft, dc, args.made))
    except OSError as exc:
        print(f"mismatch_table.py: error: {exc}", file=sys.stderr)
        return 2
    print(f"ft {FT_CORNER}: yield {ft['passed']}/{ft['n']}, worst {_sample(ft['worst'], '%')}, "
          f"mean {_v(ft['mean'], '%')}, sigma {_v(ft['sigma'], '%')}")
    print(f"dc {DC_CORNER}: offset mean {_v(dc['off_mean'], 'mV')}, sigma {_v(dc['off_sigma'], 'mV')}; "
          f"gain mean {_v(dc['gain_mean'], '1/V')}, sigma/mean {_v(dc['gain_ratio'])}")
    bad = (ft_b["rc_why"] or dc_b["rc_why"] or ft["failed"] or dc["failed"]
           or ft_b["problems"] or dc_b["problems"])
    if bad:
        print(f"mismatch_table.py: a run or sample failed; see {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
