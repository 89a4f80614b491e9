#!/usr/bin/env python3
"""The runs behind the datasheet's plots, read and checked before anything is drawn.

`make datasheet` runs each bench B at corner X as `signoff sim signoff/sqdemod.toml B --corner X
-j 1 --out RUNS/X/B`, its output to RUNS/X/B.log and its exit status to RUNS/X/B.rc after it ends.
A run is read only if it ran (meas/simrecord.py: exit 0, or exit 1 with a `row ..., missed` line)
and its output names the netlists it ran; its folder is RUNS/X/B/spec/B/X. A deck bench prints
its figures into run.log and post.log, a command bench (model) into command.log.

Each plot takes its figures from its records (wrdata files, read by meas/sqmeas.py) and checks
them against what the run printed: a record that does not give the run's own figure is not that
run's record, and no plot is drawn from it.

    python3 meas/plot_records.py --list-corners   the corners of signoff/corners.toml, a line each
"""
import io
import math
import os
import re
import sys
import textwrap
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extracted_table  # noqa: E402
from simrecord import FIGURE_LINE, Run, read_run, sim_failure, sim_summary  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = os.path.join(ROOT, "signoff", "corners.toml")
LIMITS = os.path.join(ROOT, "signoff", "sqdemod.limits.toml")
# A figure computed here from a record agrees with the one the run printed (6 significant
# figures) within this share of it.
AGREE_REL = 1e-4
SCHEMATIC_OF = re.compile(r"^Schematic of (?P<cells>[^;.]+)")
CELLS = ("summer", "core", "cmfb", "bias")


class PlotError(Exception):
    """A run or record that cannot give a plot: missing, failed, garbled or not the run's."""


def _load(path):
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise PlotError(f"{path}: {exc}") from None


def corners(path=CORNERS):
    """Names of the [[corner]] entries of the corners file, in its order (extracted_table's
    reader, its error as a PlotError)."""
    try:
        return extracted_table.corners(path)
    except extracted_table.ConfigError as exc:
        raise PlotError(str(exc)) from None


def spec_row(figure, path=LIMITS):
    """The one [[spec]] row of the limits file that holds figure (BENCH.NAME), as a dict."""
    rows = [s for s in _load(path).get("spec", []) if s.get("figure") == figure]
    if len(rows) != 1:
        raise PlotError(f"{path}: {len(rows)} [[spec]] rows hold {figure}, not one")
    return rows[0]


def limit_number(row, key):
    """A number of a spec row (min, max, or an entry of its `at`), PlotError if it is none."""
    value = row.get(key) if key in ("min", "max", "samples") else row.get("at", {}).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"row {row.get('name')}: {key} = {value!r} is not a number")
    return float(value)


def view_of(summary):
    """The netlists a run states it ran, in words for a plot: 'every block extracted', 'extracted
    core; summer, cmfb, bias schematics' (the drawn blocks it read, then the schematics), or
    'schematic' when every block was its schematic."""
    if summary is None:
        raise PlotError("the run's output does not state the netlists it ran")
    m = SCHEMATIC_OF.match(summary)
    schematic = [c.strip() for c in m.group("cells").split(",")] if m else []
    if set(CELLS) <= set(schematic):
        return "schematic"
    unknown = [c for c in schematic if c not in CELLS]
    if unknown:
        raise PlotError(f"the run states netlists this plot cannot name: {summary}")
    if not schematic:
        return "every block extracted"
    extracted = [c for c in CELLS if c not in schematic]
    return f"extracted {', '.join(extracted)}; {', '.join(schematic)} schematics"


def command_run(folder, failure=None):
    """The figures of a command bench's run folder (its command.log) as a simrecord Run."""
    path = os.path.join(folder, "command.log")
    if failure is None and not os.path.isfile(path):
        failure = f"no command.log in {folder}"
    printed = {}
    if failure is None:
        with open(path, "r", encoding="utf-8", errors="replace") as fh:
            for line in fh:
                m = FIGURE_LINE.match(line)
                if m:
                    printed.setdefault(m.group(1), []).append(m.group(2))
    return Run(folder, printed, failure)


def load(runs, corner, bench, command=False):
    """(folder, Run, view) of one run of `make datasheet`; PlotError if it did not run."""
    base = os.path.join(runs, corner, bench)
    why = sim_failure(base + ".rc", base + ".log")
    if why is not None:
        raise PlotError(f"{bench} at {corner}: {why}")
    view = view_of(sim_summary(base + ".log"))
    folder = os.path.join(base, "spec", bench, corner)
    run = command_run(folder) if command else read_run(folder)
    if run.failure is not None:
        raise PlotError(f"{bench} at {corner}: {run.failure}")
    return folder, run, view


def base_status(base, bench, corner):
    """(view) of a run given by its --out folder BASE (BASE.rc, BASE.log); PlotError if it did
    not run."""
    why = sim_failure(base + ".rc", base + ".log")
    if why is not None:
        raise PlotError(f"{bench} at {corner}: {why}")
    return view_of(sim_summary(base + ".log"))


def printed(run, name):
    """A figure the run printed; PlotError when it printed none, or a garbled one."""
    f = run.figure(name)
    if not f.ok:
        raise PlotError(f"{run.folder}: {f.why}")
    return f.value


def agree(run, name, value, abs_tol=0.0):
    """value (computed from the run's record) against the figure the run printed: within
    AGREE_REL of it, or abs_tol (for a figure that may sit at zero, as the nonlinearity of an
    ideal record)."""
    ran = printed(run, name)
    if abs(value - ran) > max(AGREE_REL * abs(ran), abs_tol):
        raise PlotError(f"{run.folder}: the record gives {name} = {value:.6g}, the run printed "
                        f"{ran:.6g}: not this run's record")
    return ran


def one_view(views):
    """The view shared by several runs; PlotError when they differ."""
    found = sorted(set(views))
    if len(found) != 1:
        raise PlotError(f"runs of different netlists: {'; '.join(found)}")
    return found[0]


def pyplot():
    """matplotlib's pyplot on the Agg backend (no display)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(fig, text, fontsize=6.5):
    """Lay the figure out above a caption at its foot: the run that made it and its netlists,
    wrapped to the figure's width."""
    width_chars = int(fig.get_figwidth() * 72 / (0.63 * fontsize))
    lines = textwrap.wrap(text, width_chars) or [""]
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=fontsize, ha="left", va="bottom",
             color="0.25", linespacing=1.25)
    foot = (0.02 + len(lines) * 1.25 * fontsize / 72) / fig.get_figheight()
    fig.tight_layout(rect=(0, foot, 1, 1))


def save(fig, path, colours=256):
    """Write the figure as a palette PNG (its folder made if needed): line plots need few
    colours, and a palette keeps the file small. Returns the file's size in bytes."""
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    buf.seek(0)
    with Image.open(buf) as img:
        small = img.convert("RGB").quantize(colors=colours, method=Image.Quantize.FASTOCTREE)
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    small.save(path, format="PNG", optimize=True)
    return os.path.getsize(path)


def main(argv):
    if argv[1:] == ["--list-corners"]:
        try:
            for name in corners():
                print(name)
        except PlotError as exc:
            print(f"plot_records: {exc}", file=sys.stderr)
            return 1
        return 0
    print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
