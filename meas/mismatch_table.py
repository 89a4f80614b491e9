#!/usr/bin/env python3
"""Writes the mismatch record (doc/mismatch.md) from the runs of `make mismatch`.

Usage: python3 meas/mismatch_table.py RUNS OUT --ft-samples N --dc-samples M [--made TEXT]
       python3 meas/mismatch_table.py --iq RUNS OUT --samples N [--made TEXT]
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

--iq: the I/Q demodulator's record (doc/mismatch_iq.md, `make mismatch-iq`). RUNS holds mismatch/
(the --out of `signoff sim signoff/sqdemod_iq.toml iq_dc4 --corner tt --samples N`) with
mismatch.log and mismatch.rc beside it. Per sample, from meas/iqmeas.py dc4 and the deck: ratio
(G_Q/G_I), gain_i, gain_q, offset_i_mv, offset_q_mv. The ratio: how many of the N samples lie
within +-10 % (a sample without a ratio counts outside), mean, sigma, least and greatest; each
channel's gain: mean, sigma, sigma/mean; each channel's offset: mean, sigma, largest magnitude. A
run whose output does not state that every block ran extracted fails, as does a sample whose
printed ratio_ok disagrees with its ratio.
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

IQ_BENCH = "iq_dc4"
IQ_CORNER = "tt"
IQ_OUT = "mismatch"         # RUNS/mismatch is the run's --out
IQ_RATIO_TOL_PCT = 10.0     # the I/Q gain ratio row: G_Q/G_I within +-10 %
IQ_RATIO_ROW = 0.95         # in at least 38 of the row's 40 samples
IQ_ROW_SAMPLES = 40
IQ_COMMAND = ("signoff sim signoff/sqdemod_iq.toml iq_dc4 --corner tt --samples {n} -j 4 "
              "--out build/iqrec/mismatch")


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


def load_bench(runs_dir, bench, corner, n, out=None):
    """The run's status and its n samples: dict with rc_why, samples [(k, Run)], extra, summary.
    out: the run's --out folder under runs_dir (default the bench's name), its .rc and .log beside."""
    out = out or bench
    why = sim_failure(os.path.join(runs_dir, out + ".rc"), os.path.join(runs_dir, out + ".log"))
    bench_dir = os.path.join(runs_dir, out, "spec", bench)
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
                summary=sim_summary(os.path.join(runs_dir, out + ".log")))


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
    return (f"{fmt(v)}{(' ' + unit) if unit else ''} "
            f"(sample {k}, seed {seed if seed is not None else 'not found'})")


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


def within(ratio, tol_pct=IQ_RATIO_TOL_PCT):
    return abs(ratio - 1.0) <= tol_pct / 100.0


def spread(got):
    """mean, sigma, sigma/mean, least, greatest and largest magnitude of [(k, seed, value)]."""
    mean, sigma = stats([v for _, _, v in got])
    return dict(mean=mean, sigma=sigma, ratio=(sigma / mean) if sigma is not None and mean else None,
                least=min(got, key=lambda kv: kv[2]) if got else None,
                greatest=max(got, key=lambda kv: kv[2]) if got else None,
                worst=max(got, key=lambda kv: abs(kv[2])) if got else None)


def iq_summary(bench):
    """The I/Q record's figures over the samples; problems added to bench['problems']."""
    n = len(bench["samples"])
    figs, failed = {}, {}
    for name in ("ratio", "gain_i", "gain_q", "offset_i_mv", "offset_q_mv"):
        got, bad = collect(bench["samples"], name)
        figs[name] = dict(got=got, **spread(got))
        for k, why in bad:
            failed.setdefault(k, why)
    ratios = figs["ratio"]["got"]
    inside = [k for k, _, v in ratios if within(v)]
    first = [k for k in inside if k <= IQ_ROW_SAMPLES]
    ok_printed, disagree = 0, []
    for k, run in bench["samples"]:
        f, r = run.figure("ratio_ok"), run.figure("ratio")
        if f.ok and f.value == 1:
            ok_printed += 1
        if f.ok and r.ok and (f.value == 1) != within(r.value):
            disagree.append(k)
    if disagree:
        bench["problems"].append(f"ratio_ok printed against its own ratio in samples "
                                 f"{', '.join(map(str, disagree))}")
    why = extracted_failure(bench["summary"])
    if why:
        bench["problems"].append(f"not the record's netlists: {why}")
    return dict(n=n, figs=figs, failed=sorted(failed.items()), inside=len(inside),
                inside_first=len(first) if n >= IQ_ROW_SAMPLES else None, ok_printed=ok_printed)


def extracted_failure(summary):
    """Why a run did not state that it ran every block extracted; None if it did."""
    if summary is None:
        return "its output does not state the netlists it ran"
    if summary.startswith("Schematic of"):
        return f"it ran {summary}"
    return None


def render_iq(b, iq, made):
    n, f = iq["n"], iq["figs"]
    r = f["ratio"]
    out = [
        "<!-- Generated by meas/mismatch_table.py --iq; do not edit by hand. -->",
        "# Mismatch record of the I/Q demodulator",
        "",
        "Generated by meas/mismatch_table.py (`python3 meas/mismatch_table.py --iq build/iqrec "
        f"doc/mismatch_iq.md --samples {n}`) from the run of `make mismatch-iq`: "
        f"`{IQ_COMMAND.format(n=n)}` (bench iq_dc4: each channel's four-point DC gain at V1, V2 = "
        "+-100 mV, V3 = -V2, and each output at V1 = V2 = V3 = 0). Each sample is one fixed-seed "
        "mismatch draw of the kit's models, shared by both channels' devices; its seed is read "
        "from its deck. Sigma is the sample standard deviation (n - 1). This record gates nothing; "
        f"the I/Q gain ratio row is judged by sign-off on its own {IQ_ROW_SAMPLES} samples.",
        "",
        f"Run: {made}. Netlists, as the run states them: {b['summary'] or 'not stated'} (signoff/"
        "sqdemod_iq.toml: every block its extracted layout, C only; the I/Q top level with its "
        "estimated wire loads).",
        "",
        f"## I/Q gain ratio G_Q/G_I at {IQ_CORNER}, {n} samples",
        "",
        "| figure | value |",
        "|---|---|",
        f"| samples with G_Q/G_I within +-{IQ_RATIO_TOL_PCT:g} % | {iq['inside']} of {n} = "
        f"{_v(iq['inside'] / n if n else None)} (the row's bar: {IQ_RATIO_ROW:g} of its "
        f"{IQ_ROW_SAMPLES}) |",
    ]
    if iq["inside_first"] is not None:
        out.append(f"| of samples 1 .. {IQ_ROW_SAMPLES} (seeds as the deck states them) | "
                   f"{iq['inside_first']} of {IQ_ROW_SAMPLES} |")
    out += [
        f"| ratio_ok = 1 printed by the bench | {iq['ok_printed']} of {n} |",
        f"| ratio, mean | {_v(r['mean'])} |",
        f"| ratio, sigma | {_v(r['sigma'])} |",
        f"| ratio, least | {_sample(r['least'], '')} |",
        f"| ratio, greatest | {_sample(r['greatest'], '')} |",
        f"| samples without a ratio (counted outside) | {n - len(r['got'])} |",
        "",
        f"## Each channel's gain and output offset at {IQ_CORNER}, {n} samples",
        "",
        "| figure | in-phase (I) | quadrature (Q) |",
        "|---|---|---|",
    ]
    gi, gq, oi, oq = f["gain_i"], f["gain_q"], f["offset_i_mv"], f["offset_q_mv"]
    out += [
        f"| gain, mean | {_v(gi['mean'], '1/V')} | {_v(gq['mean'], '1/V')} |",
        f"| gain, sigma | {_v(gi['sigma'], '1/V')} | {_v(gq['sigma'], '1/V')} |",
        f"| gain, sigma/mean | {_v(gi['ratio'])} | {_v(gq['ratio'])} |",
        f"| gain, least | {_sample(gi['least'], '1/V')} | {_sample(gq['least'], '1/V')} |",
        f"| gain, greatest | {_sample(gi['greatest'], '1/V')} | {_sample(gq['greatest'], '1/V')} |",
        f"| output offset, mean | {_v(oi['mean'], 'mV')} | {_v(oq['mean'], 'mV')} |",
        f"| output offset, sigma | {_v(oi['sigma'], 'mV')} | {_v(oq['sigma'], 'mV')} |",
        f"| output offset, largest magnitude | {_sample(oi['worst'], 'mV')} | "
        f"{_sample(oq['worst'], 'mV')} |",
        f"| samples without the figure | {n - len(gi['got'])} gain, {n - len(oi['got'])} offset | "
        f"{n - len(gq['got'])} gain, {n - len(oq['got'])} offset |",
        "",
    ]
    out += _status_lines(b, iq["failed"]) or [
        "Every sample ran and printed ratio, gain_i, gain_q, offset_i_mv and offset_q_mv."]
    return "\n".join(out) + "\n"


def main_iq(args):
    if args.samples is None or args.samples < 1 or args.ft_samples or args.dc_samples:
        print("mismatch_table.py: error: --iq takes --samples N (positive) and no --ft/--dc-samples",
              file=sys.stderr)
        return 2
    b = load_bench(args.runs, IQ_BENCH, IQ_CORNER, args.samples, out=IQ_OUT)
    iq = iq_summary(b)
    made = args.made if args.made != DEFAULT_MADE else "the last `make mismatch-iq` (date not given)"
    try:
        with open(args.out, "w", encoding="utf-8") as fh:
            fh.write(render_iq(b, iq, made))
    except OSError as exc:
        print(f"mismatch_table.py: error: {exc}", file=sys.stderr)
        return 2
    f = iq["figs"]
    print(f"iq_dc4 {IQ_CORNER}: ratio within +-{IQ_RATIO_TOL_PCT:g} % in {iq['inside']}/{iq['n']}, "
          f"mean {_v(f['ratio']['mean'])}, sigma {_v(f['ratio']['sigma'])}; gain_i sigma/mean "
          f"{_v(f['gain_i']['ratio'])}, gain_q sigma/mean {_v(f['gain_q']['ratio'])}; offset sigma "
          f"I {_v(f['offset_i_mv']['sigma'], 'mV')}, Q {_v(f['offset_q_mv']['sigma'], 'mV')}")
    if b["rc_why"] or b["problems"] or iq["failed"]:
        print(f"mismatch_table.py: a run or sample failed; see {args.out}", file=sys.stderr)
        return 1
    return 0


DEFAULT_MADE = "the last `make mismatch` (date not given)"


def main(argv=None):
    p = argparse.ArgumentParser(prog="mismatch_table.py", description=__doc__.splitlines()[0])
    p.add_argument("runs")
    p.add_argument("out")
    p.add_argument("--ft-samples", type=int)
    p.add_argument("--dc-samples", type=int)
    p.add_argument("--iq", action="store_true", help="the I/Q demodulator's record (make mismatch-iq)")
    p.add_argument("--samples", type=int, help="with --iq: the samples of iq_dc4")
    p.add_argument("--made", default=DEFAULT_MADE)
    args = p.parse_args(argv)
    if args.iq:
        return main_iq(args)
    if args.ft_samples is None or args.dc_samples is None or args.samples is not None:
        print("mismatch_table.py: error: --ft-samples and --dc-samples are required (--samples "
              "goes with --iq)", file=sys.stderr)
        return 2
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
