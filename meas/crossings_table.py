#!/usr/bin/env python3
"""Writes the crossings record (doc/crossings.md) from the runs of `make crossings`.

Usage: python3 meas/crossings_table.py CONFIG RUNS OUT [--made TEXT] [--blocks | --iq]
                                      [--crossings "X Y ..."]
With --blocks the benches are the drawn blocks' own (BLOCK_BENCHES, run without --schematic: every
block extracted) and OUT the record doc/crossings_blocks.md. With --iq they are the I/Q
demodulator's (IQ_BENCHES of bench/crossings_iq.toml, `make crossings-iq`, every block extracted:
a run whose output does not state that it ran every block's extracted netlist is failed) against
the rows of bench/sqdemod_iq.toml, and OUT the record doc/crossings_iq.md. --crossings takes only
those crossings of CONFIG, in that order (each must be one of its [[corner]] entries).
CONFIG is bench/crossings.toml: its own [[corner]] entries are the crossings, in its order. RUNS
holds, for each crossing X and bench B of BENCHES, the folder RUNS/X/B (the --out of
`signoff sim CONFIG B --corner X --schematic`), RUNS/X/B.rc (signoff sim's exit status, written
after the run) and RUNS/X/B.log (its output). Exit 1 with a `row ..., missed` line is a run that
ran and missed a sign-off row: its figures are read (and the miss shows against the limit here). Each figure of FIGURES is read from the run's printed
`name = value` lines and set against the specification's limit or the design budget where it has
one. A run that failed (no exit status, a failing exit, no log, an ngspice error) or printed no
readable figure is marked failed in every cell it should fill, and is never read as a pass: the worst
of a figure is over the runs that gave it, and its status says how many did not. Exits 1 (after
writing OUT) when any run failed, 2 when OUT cannot be written or CONFIG read.
"""
import argparse
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from simrecord import (SCHEMATIC_OF, fmt, limit_text, margin, read_exit, read_run,  # noqa: E402
                       sim_failure, sim_summary)

# Whole-circuit benches, then the block benches that move with the corner: the model bench
# (meas/modelbench.py) runs the summer's and the core's block benches and the whole circuit's
# demod bench; blk_bias the reference alone. (blk_cmfb is a tt bench, its biases ideal at their tt
# values: at the crossings the CM loop is judged on the whole circuit by bench stb.)
BENCHES = ["dc", "startup", "stb", "op", "model", "blk_bias", "pd", "wake"]

SPEC = "specification"
BUDGET = "design budget"
# an aim of the design plan that is not met yet: its misses are recorded like a budget's
AIM = "design aim"

# (bench, name, label, unit, lo, hi, source): source None = recorded, no limit.
FIGURES = [
    ("dc", "gain", "gain", "1/V", 2.0, 6.0, SPEC),
    ("dc", "nl_pct", "nonlinearity", "% of FS", None, 4.0, SPEC),
    ("dc", "offset_mv", "output offset Vout(0,0)", "mV", None, None, None),
    ("startup", "t_ready_us", "start-up ready", "us", None, 20.0, SPEC),
    ("startup", "final_ua", "reference current, final", "uA", None, None, None),
    ("stb", "pm_deg", "CMFB phase margin", "deg", 55.0, None, SPEC),
    ("stb", "dc_gain_db", "CM loop DC gain", "dB", 30.0, None, BUDGET),
    ("stb", "ugf_mhz", "CM loop unity gain", "MHz", None, None, None),
    ("op", "sink_margin_fs_mv", "sink Vds - Vdsat, FS", "mV", 30.0, None, BUDGET),
    ("op", "sink_margin_mv", "sink Vds - Vdsat, rest", "mV", None, None, None),
    ("op", "hdr_fs_mv", "header drop, FS", "mV", 60.0, None, BUDGET),
    ("op", "hdr_mv", "header drop, rest", "mV", None, None, None),
    ("op", "ovq_min_mv", "quad least overdrive, FS (Vsg minus Vt)", "mV", 80.0, None, AIM),
    ("op", "ovq_max_mv", "quad greatest overdrive, FS (Vsg minus Vt)", "mV", None, None, None),
    ("op", "cmfb_in_margin_fs_mv", "cmfb input pair Vsd - Vdsat, FS", "mV", 30.0, None, BUDGET),
    ("op", "cmfb_in_margin_mv", "cmfb input pair Vsd - Vdsat, rest", "mV", 30.0, None, BUDGET),
    ("op", "vbl_mir_margin_fs_mv", "vbl mirror Vsd - Vdsat, FS", "mV", 30.0, None, BUDGET),
    ("op", "vbl_mir_margin_mv", "vbl mirror Vsd - Vdsat, rest", "mV", 30.0, None, BUDGET),
    ("op", "su_mv", "start-up sense node su, rest", "mV", None, None, None),
    ("op", "su_fs_mv", "start-up sense node su, FS", "mV", None, None, None),
    ("model", "tr_gain", "demodulated gain, 10 MHz (transistors)", "1/V", 2.0, 6.0, SPEC),
    ("model", "gain_err_pct", "model against transistors, 10 MHz", "%", None, 10.0, SPEC),
    ("model", "dc_err_pct", "model four-point DC against the core bench", "%", None, None, None),
    ("model", "g_v", "gate gain g (summer bench)", "V/V", None, None, None),
    ("model", "fg_mhz", "gate response -3 dB (summer bench)", "MHz", None, None, None),
    ("model", "rout_kohm", "output resistance a side (core bench)", "kOhm", None, None, None),
    ("blk_bias", "ibias_ua", "bias block supply current (bias bench)", "uA", None, None, None),
    ("blk_bias", "i_sink_ua", "follower sink current at Vds 0.2 V (bias bench)", "uA", None, None, None),
    ("blk_bias", "vbl_v", "vbl (bias bench)", "V", None, None, None),
    ("blk_bias", "vcm_v", "vcm (bias bench)", "V", None, None, None),
    ("blk_bias", "su_margin_mv", "start-up device off: su under its Vt (bias bench)", "mV", None, None, None),
    ("pd", "idd_ua", "supply current in power-down", "uA", None, 1.0, SPEC),
    ("pd", "out_mv", "outputs in power-down, from vss", "mV", None, 50.0, SPEC),
    ("wake", "t_wake_us", "wake-up from power-down, carrier running", "us", None, 20.0, SPEC),
]

RUN_COMMAND = ("signoff sim bench/crossings.toml BENCH --corner X --schematic -j 1 "
               "--out build/crossings/X/BENCH")

# --blocks: each drawn block's own bench at the crossings, every block extracted (`make
# crossings-blocks` -> doc/crossings_blocks.md). The rows are those of each block's configuration
# (signoff/BLOCK.limits.toml), held here at every crossing.
BLOCK_BENCHES = ["summer_ac", "core_dc", "cmfb_stb", "bias_startup"]
BLOCK_FIGURES = [
    ("summer_ac", "bw_mhz", "summer alone: bandwidth to the gates", "MHz", 20.0, None, SPEC),
    ("core_dc", "gain", "core alone: gain", "1/V", None, None, None),
    ("core_dc", "nl_pct", "core alone: nonlinearity", "% of FS", None, 4.0, SPEC),
    ("cmfb_stb", "pm_deg", "CM loop through the drawn cmfb: phase margin", "deg", 55.0, None, SPEC),
    ("cmfb_stb", "dc_gain_db", "CM loop through the drawn cmfb: DC gain", "dB", 30.0, None, BUDGET),
    ("cmfb_stb", "ugf_mhz", "CM loop through the drawn cmfb: unity gain", "MHz", None, None, None),
    ("bias_startup", "t_ready_us", "bias alone: start-up", "us", None, 20.0, SPEC),
    ("bias_startup", "final_ua", "bias alone: reference current, final", "uA", None, None, None),
]
BLOCK_RUN_COMMAND = ("signoff sim bench/crossings.toml BENCH --corner X -j 1 "
                     "--out build/crossings-blocks/X/BENCH")
MODE = {"title": "Crossings record", "make": "make crossings", "runs": "build/crossings",
        "out": "doc/crossings.md", "flag": "",
        "netlists": "Kit models of each crossing, the loads of the macro's drawn wiring at the top level.",
        "limits": "the specification's rows (gain, nonlinearity, phase margin, start-up, demodulated "
                  "gain, model against transistors, power-down supply current and outputs, wake-up) and "
                  "the design budgets of the margins and the CM loop gain, and the design aim of the "
                  "quad's least overdrive at full scale (80 mV, the architecture plan, Beyond the first "
                  "release)"}
BLOCK_MODE = {"title": "Crossings record of the drawn blocks", "make": "make crossings-blocks",
              "runs": "build/crossings-blocks", "out": "doc/crossings_blocks.md", "flag": " --blocks",
              "netlists": "Kit models of each crossing; every block its extracted layout (C only), "
                          "each bench built as in its block's configuration.",
              "limits": "each block's own row (signoff/summer, core, cmfb, bias.limits.toml: bandwidth "
                        ">= 20 MHz, nonlinearity <= 4 %, phase margin >= 55 deg, start-up <= 20 us), "
                        "held here at every crossing, and the CM loop's 30 dB design budget"}


# --iq: the I/Q demodulator's benches at the crossings that bound them, every block extracted (`make
# crossings-iq` -> doc/crossings_iq.md). Limits: the rows of bench/sqdemod_iq.toml; the CM loop's
# 30 dB as in the single channel's records (design budget); outputs in power-down recorded (no I/Q row).
IQ_BENCHES = ["iq_dc", "iq_stb", "iq_pd", "iq_wake", "iq_quad"]
IQ_FIGURES = [
    ("iq_dc", "gain_i", "in-phase gain, four-point DC", "1/V", 2.0, 6.0, SPEC),
    ("iq_dc", "gain_q", "quadrature gain, four-point DC", "1/V", 2.0, 6.0, SPEC),
    ("iq_dc", "nl_i_pct", "in-phase nonlinearity", "% of FS", None, 4.0, SPEC),
    ("iq_dc", "nl_q_pct", "quadrature nonlinearity", "% of FS", None, 4.0, SPEC),
    ("iq_stb", "pm_i_deg", "in-phase CM loop phase margin", "deg", 55.0, None, SPEC),
    ("iq_stb", "pm_q_deg", "quadrature CM loop phase margin", "deg", 55.0, None, SPEC),
    ("iq_stb", "dc_gain_i_db", "in-phase CM loop DC gain", "dB", 30.0, None, BUDGET),
    ("iq_stb", "dc_gain_q_db", "quadrature CM loop DC gain", "dB", 30.0, None, BUDGET),
    ("iq_pd", "idd_ua", "supply current in power-down", "uA", None, 1.0, SPEC),
    ("iq_pd", "out_mv", "outputs in power-down, from vss", "mV", None, None, None),
    ("iq_wake", "t_wake_i_us", "in-phase wake-up from power-down", "us", None, 20.0, SPEC),
    ("iq_wake", "t_wake_q_us", "quadrature wake-up from power-down", "us", None, 20.0, SPEC),
    ("iq_quad", "q_in_i_pct", "Q in I, offset-free, 10 MHz", "%", None, 1.7, SPEC),
    ("iq_quad", "i_in_q_pct", "I in Q, offset-free, 10 MHz", "%", None, 1.7, SPEC),
    ("iq_quad", "quad_pct", "quadrature, the worse", "%", None, 1.7, SPEC),
]
IQ_RUN_COMMAND = ("signoff sim bench/crossings_iq.toml BENCH --corner X -j 1 "
                  "--out build/iqrec/crossings/X/BENCH")
# What each crossing of `make crossings-iq` bounds (the name: process, supply in cV, temperature, poly).
IQ_BOUNDS = {
    "fs_v132_t70_rlow": "gain, low end",
    "sf_v114_t0_rhigh": "nonlinearity",
    "ff_v132_t70_rlow": "leakage in power-down",
    "ss_v114_t0_rhigh": "quadrature, like ss_cold",
    "ff_v132_t0_rlow": "quadrature, like ff_cold",
}
IQ_MODE = {"title": "Crossings record of the I/Q demodulator", "make": "make crossings-iq",
           "runs": "build/iqrec/crossings", "out": "doc/crossings_iq.md", "flag": " --iq",
           "config": "bench/crossings_iq.toml", "generator": "tools/gen_crossings.py --iq",
           "extracted": True,
           "netlists": "Kit models of each crossing; every block its extracted layout (C only), the I/Q "
                       "top level (spice/sqdemod_iq.spice) with its estimated wire loads, as "
                       "signoff/sqdemod_iq.toml builds it.",
           "limits": "the rows of bench/sqdemod_iq.toml (gain 2 .. 6 /V, nonlinearity <= 4 %, phase "
                     "margin >= 55 deg, power-down supply current <= 1 uA, wake-up <= 20 us, "
                     "quadrature <= 1.7 %), held here at every crossing, and the CM loop's 30 dB design "
                     "budget (no I/Q row holds the outputs in power-down)"}


class ConfigError(Exception):
    pass


def crossings(config):
    """Names of the [[corner]] entries of CONFIG itself (not of the files it includes), in order."""
    try:
        with open(config, "rb") as fh:
            data = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ConfigError(f"{config}: {exc}") from None
    names = [c.get("name") for c in data.get("corner", [])]
    if not names or not all(isinstance(n, str) and n for n in names):
        raise ConfigError(f"{config}: no named [[corner]] entries")
    if len(set(names)) != len(names):
        raise ConfigError(f"{config}: a corner name is repeated")
    return names


def select(names, wanted):
    """The crossings named in wanted (a list), in its order; each must be one of names."""
    unknown = [w for w in wanted if w not in names]
    if unknown:
        raise ConfigError(f"not a crossing of the configuration: {', '.join(unknown)}")
    if not wanted or len(set(wanted)) != len(wanted):
        raise ConfigError("--crossings is empty or repeats a crossing")
    return list(wanted)


def extracted_failure(summary):
    """Why a run that finished did not run every block extracted (from its summary line); None
    if it did."""
    if summary is None:
        return "its output does not state the netlists it ran"
    m = SCHEMATIC_OF.match(summary)
    if m:
        return f"ran {m.group('cells').strip()} as schematic, not every block extracted"
    return None


def load_runs(runs_dir, names, benches=BENCHES, extracted=False):
    """(crossing, bench) -> Run; a run with a bad exit status is failed whatever it printed; with
    extracted, so is one that does not state that every block ran extracted."""
    out = {}
    for x in names:
        for b in benches:
            base = os.path.join(runs_dir, x, b)
            why = sim_failure(base + ".rc", base + ".log")
            if why is None and extracted:
                why = extracted_failure(sim_summary(base + ".log"))
            run = read_run(os.path.join(base, "spec", b, x), failure=why)
            run.row_missed = why is None and read_exit(base + ".rc")[0] == 1
            out[(x, b)] = run
    return out


def summarise(names, runs, figures=FIGURES):
    """Per figure: the cells of each crossing and the worst. Returns a list of dicts."""
    rows = []
    for bench, name, label, unit, lo, hi, source in figures:
        cells = []
        for x in names:
            f = runs[(x, bench)].figure(name)
            miss = f.ok and source is not None and margin(f.value, lo, hi) < 0
            cells.append((x, f, miss))
        got = [(x, f.value) for x, f, _ in cells if f.ok]
        failed = [(x, f.why) for x, f, _ in cells if not f.ok]
        worst = None
        if got and source is not None:
            # the least margin; on a tie the first crossing in the configuration's order
            worst = min(got, key=lambda xv: margin(xv[1], lo, hi))
        least = min(got, key=lambda xv: xv[1]) if got else None
        greatest = max(got, key=lambda xv: xv[1]) if got else None
        misses = [x for x, _, m in cells if m]
        if failed:
            status = f"FAILED: {len(failed)} of {len(names)} without a figure"
            if misses:
                status += f"; missed at {len(misses)}"
        elif source is None:
            status = "recorded"
        elif misses:
            status = f"missed at {len(misses)} of {len(names)}"
        else:
            status = "met"
        rows.append(dict(bench=bench, name=name, label=label, unit=unit, lo=lo, hi=hi,
                         source=source, cells=cells, worst=worst, least=least,
                         greatest=greatest, misses=misses, failed=failed, status=status))
    return rows


def cell_text(f, miss):
    if not f.ok:
        return "**failed**"
    return f"**{fmt(f.value)} miss**" if miss else fmt(f.value)


def render(names, runs, rows, made, summaries, subset=False):
    """The record's text: header, worst crossings, misses, each bench's table, failed runs."""
    out = render_head(names, runs, made, summaries, subset)
    if subset:
        out += render_crossings(names)
    out += render_worst(rows) + render_benches(names, rows) + render_failed(runs, rows)
    return "\n".join(out) + "\n"


def render_head(names, runs, made, summaries, subset):
    """Header: the command, the runs, the netlists, how to read a cell."""
    n_runs = len(runs)
    failed_runs = [(k, r.failure) for k, r in runs.items() if r.failure is not None]
    config = MODE.get("config", "bench/crossings.toml")
    flag = MODE["flag"] + (f' --crossings "{" ".join(names)}"' if subset else "")
    which = (f"{len(names)} crossings named below, of the 60 of {config}" if subset
             else f"{len(names)} crossings of {config}")
    out = [
        "<!-- Generated by meas/crossings_table.py; do not edit by hand. -->",
        f"# {MODE['title']}",
        "",
        f"Generated by meas/crossings_table.py (`python3 meas/crossings_table.py {config} "
        f"{MODE['runs']} {MODE['out']}{flag}`) from the runs of `{MODE['make']}`: at each of the "
        f"{which} ({MODE.get('generator', 'tools/gen_crossings.py')}: process tt ss ff sf fs, "
        "supply 1.14 and 1.32 V, 0 and 70 C, poly resistance and capacitance low, typical, high), "
        f"the benches {', '.join(BENCHES)}, each run as `{RUN_COMMAND}`.",
        "",
        f"Run: {made}. Netlists, as the runs state them: "
        + ("; ".join(f"{s} ({c} runs)" for s, c in summaries) or "not stated by any run")
        + f". {MODE['netlists']} These runs gate nothing.",
        "",
        f"Runs: {n_runs}; failed: {len(failed_runs)}. A cell marked **failed** is a run that failed "
        "or printed no readable figure: it is not a pass. **miss** marks a value outside its "
        f"limit. Limits: {MODE['limits']}; figures with no limit are recorded.",
        "",
    ]
    return out


def render_crossings(names):
    """The named crossings, read from their names."""
    out = ["## Crossings", "", "| crossing | process | supply | temperature | poly R and C | bounds |",
           "|---|---|---|---|---|---|"]
    for x in names:
        parts = x.split("_")
        if len(parts) == 4 and parts[1][:1] == "v" and parts[2][:1] == "t" and parts[3][:1] == "r":
            proc, vdd = parts[0], f"{int(parts[1][1:]) / 100:g} V"
            temp, poly = f"{parts[2][1:]} C", parts[3][1:]
        else:
            proc = vdd = temp = poly = "(not read from the name)"
        out.append(f"| {x} | {proc} | {vdd} | {temp} | {poly} | "
                   f"{IQ_BOUNDS.get(x, 'not stated') if MODE is IQ_MODE else ''} |")
    out.append("")
    return out


def render_worst(rows):
    """Each figure's worst crossing and span, then the misses."""
    out = [
        "## Worst crossing of each figure",
        "",
        "| figure | bench.name | unit | limit | source | worst | at | least .. greatest | status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lim = limit_text(r["lo"], r["hi"]) if r["source"] else "none"
        if r["worst"]:
            worst, at = fmt(r["worst"][1]), r["worst"][0]
        else:
            worst, at = ("no figure", "") if not r["least"] else ("", "")
        span = (f"{fmt(r['least'][1])} ({r['least'][0]}) .. {fmt(r['greatest'][1])} "
                f"({r['greatest'][0]})") if r["least"] else "no figure"
        status = r["status"] if "met" == r["status"] or "recorded" == r["status"] \
            else f"**{r['status']}**"
        out.append(f"| {r['label']} | {r['bench']}.{r['name']} | {r['unit']} | {lim} | "
                   f"{r['source'] or 'record'} | {worst} | {at} | {span} | {status} |")
    out += ["", "## Misses", ""]
    misses = [(x, r, f) for r in rows for x, f, m in r["cells"] if m]
    if misses:
        out += ["| crossing | figure | value | limit | source |", "|---|---|---|---|---|"]
        out += [f"| {x} | {r['bench']}.{r['name']} | {fmt(f.value)} {r['unit']} | "
                f"{limit_text(r['lo'], r['hi'])} | {r['source']} |" for x, r, f in misses]
    else:
        out.append("None: every figure that was read is within its limit (failed cells are listed "
                   "below and are not passes).")
    return out


def render_benches(names, rows):
    """One table a bench: every figure at every crossing."""
    out = []
    for bench in BENCHES:
        brows = [r for r in rows if r["bench"] == bench]
        if not brows:
            continue
        out += ["", f"## Bench {bench}", ""]
        out.append("| crossing | " + " | ".join(f"{r['name']} ({r['unit']})" for r in brows) + " |")
        out.append("|---" * (len(brows) + 1) + "|")
        out.append("| limit | " + " | ".join(
            limit_text(r["lo"], r["hi"]) if r["source"] else "none" for r in brows) + " |")
        for i, x in enumerate(names):
            out.append(f"| {x} | " + " | ".join(
                cell_text(r["cells"][i][1], r["cells"][i][2]) for r in brows) + " |")
    return out


def render_failed(runs, rows):
    """Failed runs, runs with a missed sign-off row, runs that gave no readable figure."""
    failed_runs = [(k, r.failure) for k, r in runs.items() if r.failure is not None]
    out = ["", "## Failed runs", ""]
    if failed_runs:
        for (x, b), why in failed_runs:
            out.append(f"- {x} {b}: {why}")
    else:
        out.append("None: every run finished with no ngspice error.")
    noted = [k for k, r in runs.items() if getattr(r, "row_missed", False)]
    if noted:
        out += ["", "Runs where signoff sim reported a missed sign-off row (exit 1; their figures "
                "are read above):", ""]
        out += [f"- {x} {b}" for x, b in noted]
    missing = [(x, r["bench"], r["name"], f.why) for r in rows for x, f, _ in r["cells"]
               if not f.ok and runs[(x, r["bench"])].failure is None]
    if missing:
        out += ["", "Runs that finished but gave no readable figure:", ""]
        out += [f"- {x} {b}.{n}: {why}" for x, b, n, why in missing]
    return out


def main(argv=None):
    p = argparse.ArgumentParser(prog="crossings_table.py", description=__doc__.splitlines()[0])
    p.add_argument("config")
    p.add_argument("runs")
    p.add_argument("out")
    p.add_argument("--made", default="the last `make crossings` (date not given)",
                   help="which run made the folders (date, tree), for the record's header")
    mode = p.add_mutually_exclusive_group()
    mode.add_argument("--blocks", action="store_true",
                      help="the drawn blocks' own benches (make crossings-blocks) instead")
    mode.add_argument("--iq", action="store_true",
                      help="the I/Q demodulator's benches (make crossings-iq) instead")
    p.add_argument("--crossings", help="only these crossings of CONFIG, in this order "
                   "(names separated by spaces or commas)")
    args = p.parse_args(argv)
    global BENCHES, FIGURES, RUN_COMMAND, MODE
    if args.blocks:
        BENCHES, FIGURES, RUN_COMMAND, MODE = BLOCK_BENCHES, BLOCK_FIGURES, BLOCK_RUN_COMMAND, BLOCK_MODE
    if args.iq:
        BENCHES, FIGURES, RUN_COMMAND, MODE = IQ_BENCHES, IQ_FIGURES, IQ_RUN_COMMAND, IQ_MODE
    try:
        names = crossings(args.config)
        if args.crossings is not None:
            names = select(names, args.crossings.replace(",", " ").split())
    except ConfigError as exc:
        print(f"crossings_table.py: error: {exc}", file=sys.stderr)
        return 2
    runs = load_runs(args.runs, names, BENCHES, extracted=MODE.get("extracted", False))
    rows = summarise(names, runs, FIGURES)
    counts = {}
    for x in names:
        for b in BENCHES:
            s = sim_summary(os.path.join(args.runs, x, b + ".log"))
            if s:
                counts[s] = counts.get(s, 0) + 1
    text = render(names, runs, rows, args.made, sorted(counts.items()),
                  subset=args.crossings is not None)
    try:
        with open(args.out, "w", encoding="utf-8") as fh:
            fh.write(text)
    except OSError as exc:
        print(f"crossings_table.py: error: {exc}", file=sys.stderr)
        return 2
    for r in rows:
        where = f" worst {fmt(r['worst'][1])} at {r['worst'][0]}" if r["worst"] else ""
        print(f"{r['bench']}.{r['name']}: {r['status']}{where}")
    failed = [k for k, r in runs.items() if r.failure is not None]
    lost = sum(len(r["failed"]) for r in rows)
    if failed or lost:
        print(f"crossings_table.py: {len(failed)} failed runs, {lost} cells without a figure; "
              f"see {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
