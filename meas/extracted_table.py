#!/usr/bin/env python3
"""Writes the extracted record (doc/extracted.md) from the runs of `make extracted`.

Usage: python3 meas/extracted_table.py RUNS OUT [--made TEXT] [--limits FILE] [--corners FILE]
       python3 meas/extracted_table.py --list-corners [--corners FILE]

RUNS holds, for each view V (ext: the core extracted, C only, the other blocks schematic; sch:
every block its schematic), each corner X of the corners file and each bench B of BENCHES, the
folder RUNS/V/X/B (the --out of `signoff sim signoff/sqdemod.toml B --corner X`, with
--schematic for sch), RUNS/V/X/B.rc (signoff sim's exit status, written after the run) and
RUNS/V/X/B.log (its output). Exit 1 with a `row ..., missed` line is a run that ran and missed a
sign-off row: its figures are read (meas/simrecord.py), and the miss shows against the limit here.

The record sets gain, nonlinearity and bandwidth of both views side by side at each corner, with
the difference of the extracted figure against the schematic's in %, against the
specification's rows (read from the limits file; a row binds only at its listed corners, and
elsewhere its figure is recorded). A run that failed (no exit status, a failing exit, no log, an
ngspice error), printed no readable figure, or ran another view than its folder says (its
output names the netlists it ran) is marked failed in every cell it should fill, and is never
read as a pass. Exits 1 (after writing OUT) when any run failed, 2 when OUT cannot be written or
the limits or corners cannot be read.
"""
import argparse
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from simrecord import fmt, limit_text, margin, read_exit, read_run, sim_failure, sim_summary  # noqa: E402

BENCHES = ["dc", "ac"]
VIEWS = [("sch", "schematic"), ("ext", "extracted")]
EXTRACTED_CELL = "core"

# (bench, name, label, unit): each is held to the specification row whose figure is bench.name.
FIGURES = [
    ("dc", "gain", "gain", "1/V"),
    ("dc", "nl_pct", "nonlinearity", "% of FS"),
    ("ac", "bw_mhz", "bandwidth", "MHz"),
]

LIMITS = "signoff/sqdemod.limits.toml"
CORNERS = "signoff/corners.toml"
RUN_COMMANDS = {
    "ext": "signoff sim signoff/sqdemod.toml BENCH --corner X -j 1 --out build/extracted/ext/X/BENCH",
    "sch": ("signoff sim signoff/sqdemod.toml BENCH --corner X --schematic -j 1 "
            "--out build/extracted/sch/X/BENCH"),
}

# The summary line of a signoff sim run names the blocks it ran as schematics.
SCHEMATIC_OF = re.compile(r"^Schematic of (?P<cells>[^;.]+)")


class ConfigError(Exception):
    pass


def _load(path):
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ConfigError(f"{path}: {exc}") from None


def corners(path=CORNERS):
    """Names of the [[corner]] entries of the corners file, in its order."""
    names = [c.get("name") for c in _load(path).get("corner", [])]
    if not names or not all(isinstance(n, str) and n for n in names):
        raise ConfigError(f"{path}: no named [[corner]] entries")
    if len(set(names)) != len(names):
        raise ConfigError(f"{path}: a corner name is repeated")
    return names


def limits(path=LIMITS, names=None):
    """bench.name -> dict(row, lo, hi, binds): the specification row that holds each figure of
    FIGURES; binds is the list of corners where the row holds (all of names when it lists none)."""
    rows = {}
    for spec in _load(path).get("spec", []):
        rows.setdefault(spec.get("figure"), []).append(spec)
    out = {}
    for bench, name, label, _ in FIGURES:
        key = f"{bench}.{name}"
        found = rows.get(key, [])
        if len(found) != 1:
            raise ConfigError(f"{path}: {len(found)} [[spec]] rows hold {key}, not one")
        spec = found[0]
        lo, hi = spec.get("min"), spec.get("max")
        for v in (lo, hi):
            if v is not None and (isinstance(v, bool) or not isinstance(v, (int, float))):
                raise ConfigError(f"{path}: row {spec.get('name')}: limit {v!r} is not a number")
        if lo is None and hi is None:
            raise ConfigError(f"{path}: row {spec.get('name')} has no min or max")
        binds = spec.get("corners")
        if binds is None:
            binds = list(names or [])
        elif names is not None and not set(binds) <= set(names):
            raise ConfigError(f"{path}: row {spec.get('name')} names corners not in the corners file")
        out[key] = dict(row=spec.get("name"), lo=lo, hi=hi, binds=list(binds))
    return out


def view_failure(view, summary):
    """Why a run that finished is not of its view, from its summary line; None if it is."""
    if summary is None:
        return "its output does not state the netlists it ran"
    m = SCHEMATIC_OF.match(summary)
    schematic = {c.strip() for c in m.group("cells").split(",")} if m else set()
    if view == "ext" and EXTRACTED_CELL in schematic:
        return f"ran the {EXTRACTED_CELL} as its schematic ({summary}), not extracted"
    if view == "sch" and EXTRACTED_CELL not in schematic:
        return f"did not run the {EXTRACTED_CELL} as its schematic ({summary})"
    return None


def load_runs(runs_dir, names, benches=BENCHES):
    """(view, corner, bench) -> Run; a run with a bad exit status, or of the wrong view, is
    failed whatever it printed."""
    out = {}
    for view, _ in VIEWS:
        for x in names:
            for b in benches:
                base = os.path.join(runs_dir, view, x, b)
                why = sim_failure(base + ".rc", base + ".log")
                summary = sim_summary(base + ".log")
                if why is None:
                    why = view_failure(view, summary)
                run = read_run(os.path.join(base, "spec", b, x), failure=why)
                run.row_missed = why is None and read_exit(base + ".rc")[0] == 1
                run.summary = summary
                out[(view, x, b)] = run
    return out


def difference_pct(sch, ext):
    """Extracted against schematic, in % of the schematic's figure; None if the schematic is 0."""
    if sch == 0:
        return None
    return 100.0 * (ext - sch) / abs(sch)


def summarise(names, runs, lims, figures=FIGURES):
    """One entry a (figure, corner), in FIGURES' order then the corners' order."""
    rows = []
    for bench, name, label, unit in figures:
        lim = lims[f"{bench}.{name}"]
        for x in names:
            binding = x in lim["binds"]
            cells = {}
            for view, _ in VIEWS:
                f = runs[(view, x, bench)].figure(name)
                miss = f.ok and binding and margin(f.value, lim["lo"], lim["hi"]) < 0
                cells[view] = (f, miss)
            (fs, _), (fe, _) = cells["sch"], cells["ext"]
            diff = difference_pct(fs.value, fe.value) if fs.ok and fe.ok else None
            failed = [v for v, _ in VIEWS if not cells[v][0].ok]
            missed = [v for v, _ in VIEWS if cells[v][1]]
            words = dict(VIEWS)
            parts = []
            if failed:
                parts.append("FAILED: " + ", ".join(words[v] for v in failed))
            if missed:
                parts.append("missed: " + ", ".join(words[v] for v in missed))
            if parts:
                status = "; ".join(parts)
            elif not binding:
                status = "recorded"
            else:
                status = "met"
            rows.append(dict(bench=bench, name=name, label=label, unit=unit, corner=x,
                             binding=binding, cells=cells, diff=diff, failed=failed,
                             missed=missed, status=status, **lim))
    return rows


def worsts(names, rows):
    """Per figure: the largest |difference| and the extracted figure with the least margin over
    its binding corners (the first corner in the corners' order on a tie); None where no corner
    gave one."""
    out = {}
    for bench, name, label, unit in FIGURES:
        mine = [r for r in rows if (r["bench"], r["name"]) == (bench, name)]
        diffs = [(r["corner"], r["diff"]) for r in mine if r["diff"] is not None]
        largest = max(diffs, key=lambda cd: abs(cd[1])) if diffs else None
        ext = [(r["corner"], r["cells"]["ext"][0].value, margin(r["cells"]["ext"][0].value,
                                                                 r["lo"], r["hi"]))
               for r in mine if r["binding"] and r["cells"]["ext"][0].ok]
        least = min(ext, key=lambda cvm: cvm[2]) if ext else None
        n_bind = sum(1 for r in mine if r["binding"])
        out[(bench, name)] = dict(label=label, unit=unit, largest=largest,
                                  least=least[:2] if least else None,
                                  gave=len(ext), binding=n_bind)
    return out


def cell_text(f, miss):
    if not f.ok:
        return "**failed**"
    return f"**{fmt(f.value)} miss**" if miss else fmt(f.value)


def diff_text(r):
    if r["failed"]:
        return "**failed**"
    if r["diff"] is None:
        return "undefined (schematic 0)"
    return f"{r['diff']:+.2f}"


def render(names, runs, rows, lims, made, summaries):
    failed_runs = [(k, r.failure) for k, r in runs.items() if r.failure is not None]
    bw = lims["ac.bw_mhz"]
    bw_binds = ", ".join(bw["binds"])
    out = [
        "<!-- Generated by meas/extracted_table.py; do not edit by hand. -->",
        "# Extracted record",
        "",
        "Generated by meas/extracted_table.py (`python3 meas/extracted_table.py build/extracted "
        "doc/extracted.md`) from the runs of `make extracted`: at each of the "
        f"{len(names)} corners of the sign-off configuration ({', '.join(names)}), the benches "
        f"{', '.join(BENCHES)}, each run twice: extracted as `{RUN_COMMANDS['ext']}`, schematic as "
        f"`{RUN_COMMANDS['sch']}`.",
        "",
        f"Run: {made}. Netlists, as the runs state them: "
        + ("; ".join(f"{s} ({c} runs)" for s, c in summaries) or "not stated by any run")
        + ". Kit models of each corner. These runs gate nothing; sign-off itself is "
        "`signoff run signoff/sqdemod.toml`.",
        "",
        "The two views. **Extracted**: the core (the PMOS quad and the triode NMOS loads) as drawn "
        "by layout/core.tcl (`make layout`, build/core.gds), extracted by signoff with capacitance "
        "only (no wire resistance); the summer, cmfb and bias are their schematics, and the top "
        "level adds its estimated loads of the routing outside the core. **Schematic**: every "
        "block is its xschem netlist (build/xschem/), with the top level's estimated wire loads "
        "between the blocks and none for the wiring inside the core.",
        "",
        f"Runs: {len(runs)}; failed: {len(failed_runs)}. A cell marked **failed** is a run that "
        "failed or printed no readable figure: it is not a pass. **miss** marks a value outside "
        "the specification's limit. The difference is (extracted - schematic) / schematic in %. "
        f"The bandwidth row binds at {bw_binds} only (the specification sets bandwidth at the slow "
        "corner at both ends of the temperature range); at the other corners bandwidth is "
        "recorded, against no limit.",
        "",
        "| corner | figure | unit | limit | schematic | extracted | difference (%) | status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for x in names:
        for r in (r for r in rows if r["corner"] == x):
            if r["binding"]:
                lim = limit_text(r["lo"], r["hi"])
            else:
                lim = f"recorded (binds at {', '.join(r['binds'])} only)"
            status = r["status"] if r["status"] in ("met", "recorded") else f"**{r['status']}**"
            out.append(f"| {x} | {r['label']} ({r['bench']}.{r['name']}) | {r['unit']} | {lim} | "
                       f"{cell_text(*r['cells']['sch'])} | {cell_text(*r['cells']['ext'])} | "
                       f"{diff_text(r)} | {status} |")
    out += ["", "Per figure, over the corners that gave both views (largest difference) and over "
            "the row's binding corners (least margin of the extracted figure):", ""]
    for (bench, name), w in worsts(names, rows).items():
        big = (f"largest difference {w['largest'][1]:+.2f} % at {w['largest'][0]}"
               if w["largest"] else "no difference: no corner gave both views")
        least = (f"least margin, extracted, {fmt(w['least'][1])} {w['unit']} at {w['least'][0]}"
                 if w["least"] else "no extracted figure at a binding corner")
        short = w["binding"] - w["gave"]
        tail = f" (**{short} of {w['binding']} binding corners without an extracted figure**)" \
            if short else ""
        out.append(f"- {w['label']} ({bench}.{name}): {big}; {least}{tail}.")
    out += ["", "## Failed runs", ""]
    if failed_runs:
        words = dict(VIEWS)
        for (view, x, b), why in failed_runs:
            out.append(f"- {words[view]} {x} {b}: {why}")
    else:
        out.append("None: every run finished, of its view, with no ngspice error.")
    noted = [k for k, r in runs.items() if getattr(r, "row_missed", False)]
    if noted:
        words = dict(VIEWS)
        out += ["", "Runs where signoff sim reported a missed sign-off row (exit 1; their figures "
                "are read above):", ""]
        out += [f"- {words[v]} {x} {b}" for v, x, b in noted]
    missing = [(v, r["corner"], r["bench"], r["name"], r["cells"][v][0].why)
               for r in rows for v, _ in VIEWS
               if not r["cells"][v][0].ok and runs[(v, r["corner"], r["bench"])].failure is None]
    if missing:
        words = dict(VIEWS)
        out += ["", "Runs that finished but gave no readable figure:", ""]
        out += [f"- {words[v]} {x} {b}.{n}: {why}" for v, x, b, n, why in missing]
    return "\n".join(out) + "\n"


def main(argv=None):
    p = argparse.ArgumentParser(prog="extracted_table.py", description=__doc__.splitlines()[0])
    p.add_argument("runs", nargs="?")
    p.add_argument("out", nargs="?")
    p.add_argument("--made", default="the last `make extracted` (date not given)",
                   help="which run made the folders (date, tree), for the record's header")
    p.add_argument("--limits", default=LIMITS, help="the specification's limits file")
    p.add_argument("--corners", default=CORNERS, help="the corners file")
    p.add_argument("--list-corners", action="store_true",
                   help="print the corners' names, one a line, and exit")
    args = p.parse_args(argv)
    try:
        names = corners(args.corners)
        if args.list_corners:
            print("\n".join(names))
            return 0
        if not args.runs or not args.out:
            p.error("RUNS and OUT are needed")
        lims = limits(args.limits, names)
    except ConfigError as exc:
        print(f"extracted_table.py: error: {exc}", file=sys.stderr)
        return 2
    runs = load_runs(args.runs, names)
    rows = summarise(names, runs, lims)
    counts = {}
    for r in runs.values():
        if r.summary:
            counts[r.summary] = counts.get(r.summary, 0) + 1
    text = render(names, runs, rows, lims, args.made, sorted(counts.items()))
    try:
        with open(args.out, "w", encoding="utf-8") as fh:
            fh.write(text)
    except OSError as exc:
        print(f"extracted_table.py: error: {exc}", file=sys.stderr)
        return 2
    for r in rows:
        print(f"{r['corner']} {r['bench']}.{r['name']}: schematic "
              f"{cell_text(*r['cells']['sch']).strip('*')}, extracted "
              f"{cell_text(*r['cells']['ext']).strip('*')}, {diff_text(r).strip('*')} %: "
              f"{r['status']}")
    failed = [k for k, r in runs.items() if r.failure is not None]
    lost = sum(len(r["failed"]) for r in rows)
    if failed or lost:
        print(f"extracted_table.py: {len(failed)} failed runs, {lost} cells without a figure; "
              f"see {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
