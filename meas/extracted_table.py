#!/usr/bin/env python3
"""Writes the extracted record (doc/extracted.md) from the three sign-off runs of `make extracted`.

Usage: python3 meas/extracted_table.py RUNS OUT [--made TEXT] [--limits FILE] [--rows FILE]
                                       [--macro-limits FILE] [--corners FILE]

RUNS holds, for each view V of VIEWS, the folder RUNS/V (the --out of `signoff run CONFIG --only
spec`), RUNS/V.rc (its exit status, written after it ended) and RUNS/V.log (its output):
core, the core alone extracted (bench/core_extracted.toml: the other blocks their schematics);
all, all four blocks extracted (signoff/sqdemod.toml, the sign-off configuration); macro, the
assembled macro extracted (signoff/macro.toml). Of each folder it reads spec/values.csv (columns
row, where, value, unit, netlist; a line a row and corner, or a mismatch row's summary) and
report.json (checks.spec: an item a binding row, with its status and, for a row that gave no
value, the reason; notes).

The record sets every row of the whole circuit (the [[spec]] rows of the limits file and of the
rows file) at each corner, core alone against all four, with the difference of the second
against the first in % and the status of the all-four figure against the row's limit: a row binds
at the corners it lists (every corner when it lists none), elsewhere its figure is recorded, and
a stretch row gates nothing. Then the macro's gain (row macro_gain of the macro's limits file)
beside the all-four gain at each corner, against macro_gain's limits.

A run that is missing, did not finish (no exit status), exited other than 0 or 1, has no
values.csv or report.json, a row without a value, a garbled line, or a line on another view's
netlists, is marked failed in every cell it should fill, and is never read as a pass. Exits 1
(after writing OUT) when any cell failed or any line could not be read; 2 when OUT cannot be
written or the limits, rows or corners file cannot be read.
"""
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from simrecord import NUMBER, Figure, fmt, limit_text, margin, read_exit  # noqa: E402

LIMITS = "signoff/sqdemod.limits.toml"
ROWS = "bench/sqdemod_whole.toml"
MACRO_LIMITS = "signoff/macro.limits.toml"
CORNERS = "signoff/corners.toml"
MACRO_ROW = "macro_gain"
GAIN_FIGURE = "dc.gain"

# key, words, configuration, netlist column(s) that values.csv must give for this view.
# signoff writes "schematic" where a bench held a block with no layout (the core alone: summer,
# cmfb and bias), "configured" for kind models with every block extracted, "layout" for kind analog.
VIEWS = [
    dict(key="core", words="core alone extracted", config="bench/core_extracted.toml",
         netlists=("schematic", "configured")),
    dict(key="all", words="all four extracted", config="signoff/sqdemod.toml",
         netlists=("configured",)),
    dict(key="macro", words="macro extracted", config="signoff/macro.toml",
         netlists=("layout",)),
]
WORDS = {v["key"]: v["words"] for v in VIEWS}
COMMAND = "signoff run {config} --only spec -j $(EXTRACTED_JOBS) --out build/extracted/{key}"
HEADER = ["row", "where", "value", "unit", "netlist"]
# signoff's note for a row whose bench held blocks as their schematics (no layout extracted).
SCHEMATIC_NOTE = re.compile(
    r"^(?P<cells>.+): simulated from the SPICE netlist, with no layout extracted$")


class ConfigError(Exception):
    pass


def _load(path):
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise ConfigError(f"{path}: {exc}") from None


def corner_entries(path=CORNERS):
    """The [[corner]] entries of the corners file (dicts), in its order."""
    found = _load(path).get("corner", [])
    names = [c.get("name") for c in found]
    if not names or not all(isinstance(n, str) and n for n in names):
        raise ConfigError(f"{path}: no named [[corner]] entries")
    if len(set(names)) != len(names):
        raise ConfigError(f"{path}: a corner name is repeated")
    return found


def corners(path=CORNERS):
    """Names of the [[corner]] entries of the corners file, in its order."""
    return [c["name"] for c in corner_entries(path)]


def _number(path, name, v):
    if v is not None and (isinstance(v, bool) or not isinstance(v, (int, float))
                          or not math.isfinite(v)):
        raise ConfigError(f"{path}: row {name}: limit {v!r} is not a number")
    return v


def read_rows(paths, corner_list):
    """The [[spec]] rows of the files, in their order: dicts name, figure, lo, hi, unit, binds
    (the corners where the row binds: those it lists, every corner when it lists none, the typical
    corner for a mismatch row that lists none), stretch, reason."""
    names = [c["name"] for c in corner_list]
    typical = next((c["name"] for c in corner_list if c.get("process") == "tt"), names[0])
    rows = []
    for path in paths:
        for spec in _load(path).get("spec", []):
            name = spec.get("name")
            if not isinstance(name, str) or not name:
                raise ConfigError(f"{path}: a [[spec]] row has no name")
            if name in [r["name"] for r in rows]:
                raise ConfigError(f"{path}: row {name} is given twice")
            lo, hi = _number(path, name, spec.get("min")), _number(path, name, spec.get("max"))
            stretch = bool(spec.get("stretch", False))
            if lo is None and hi is None and not stretch:
                raise ConfigError(f"{path}: row {name} has no min or max")
            listed = spec.get("corners")
            if listed is None:
                binds = [typical] if spec.get("samples") else list(names)
            elif not listed or not set(listed) <= set(names):
                raise ConfigError(f"{path}: row {name} names corners not in the corners file")
            else:
                binds = [x for x in names if x in listed]
            rows.append(dict(name=name, figure=spec.get("figure", ""), lo=lo, hi=hi,
                             unit=spec.get("unit", ""), binds=binds, stretch=stretch,
                             reason=spec.get("reason", "")))
    return rows


def limits(path, names, figures=("dc.gain", "dc.nl_pct", "ac.bw_mhz")):
    """figure (BENCH.NAME) -> dict(row, lo, hi, binds) for the [[spec]] rows of one limits file
    over the corners names (binds as read_rows gives it); each of figures must be held by
    exactly one row."""
    found = {}
    for r in read_rows([path], [dict(name=x) for x in names]):
        found.setdefault(r["figure"], []).append(r)
    for f in figures:
        if len(found.get(f, [])) != 1:
            raise ConfigError(f"{path}: {len(found.get(f, []))} [[spec]] rows hold {f}, not one")
    return {f: dict(row=rs[0]["name"], lo=rs[0]["lo"], hi=rs[0]["hi"], binds=rs[0]["binds"])
            for f, rs in found.items() if len(rs) == 1}


def config(limits_path=LIMITS, rows_path=ROWS, macro_path=MACRO_LIMITS, corners_path=CORNERS):
    """(corner names, whole-circuit rows, the whole circuit's gain row, the macro's gain row)."""
    corner_list = corner_entries(corners_path)
    whole = read_rows([limits_path, rows_path], corner_list)
    gain = [r for r in whole if r["figure"] == GAIN_FIGURE]
    if len(gain) != 1:
        raise ConfigError(f"{limits_path}, {rows_path}: {len(gain)} rows hold {GAIN_FIGURE}, "
                          "not one")
    macro = [r for r in read_rows([macro_path], corner_list) if r["name"] == MACRO_ROW]
    if len(macro) != 1:
        raise ConfigError(f"{macro_path}: no row {MACRO_ROW}")
    if macro[0]["lo"] is None and macro[0]["hi"] is None:
        raise ConfigError(f"{macro_path}: row {MACRO_ROW} has no min or max")
    return [c["name"] for c in corner_list], whole, gain[0], macro[0]


def corner_of(where):
    """The corner of a values.csv 'where': its first word ('ss_hot ftmax=5, mean of 40 samples')."""
    words = where.split()
    return words[0].rstrip(",") if words else ""


class RunReport:
    """A run's report.json: its name and verdict, spec items and notes, the blocks it simulated
    from their schematics; failure is the first thing that kept it from being read."""

    def __init__(self, folder):
        self.folder = folder
        self.failure = None
        self.name = self.verdict = None
        self.items = {}           # row -> (status, text)
        self.notes = []
        self.schematic_cells = []
        self._read(os.path.join(folder, "report.json"))

    def _fail(self, why):
        if self.failure is None:
            self.failure = why

    def _read(self, path):
        try:
            with open(path, "r", encoding="utf-8") as fh:
                report = json.load(fh)
        except FileNotFoundError:
            self._fail(f"no report.json in {self.folder}")
            return
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
            self._fail(f"report.json unreadable: {exc}")
            return
        spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
        if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
            self._fail("report.json holds no spec check with its items")
            return
        self.name, self.verdict = report.get("name"), report.get("verdict")
        for item in spec["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                self._fail(f"report.json: a spec item without a name: {item!r}")
                return
            self.items[item["name"]] = (str(item.get("status")), str(item.get("text", "")))
        self.notes = [n for n in spec.get("notes", []) if isinstance(n, str)]
        for note in self.notes:
            m = SCHEMATIC_NOTE.match(note)
            if m:
                for c in re.split(r",\s*| and ", m.group("cells")):
                    if c and c not in self.schematic_cells:
                        self.schematic_cells.append(c)


class RunValues:
    """A run's spec/values.csv, each line held to the record's rows, the view's netlists and the
    corners; failure is the first thing that spoils every cell of the run."""

    def __init__(self, folder, rows, netlists, corner_names):
        self.folder = folder
        self.rows = rows
        self.netlists = netlists
        self.corner_names = corner_names
        self.failure = None
        self.values = {}          # (row, where) -> Figure
        self.wheres = {}          # row -> [where, ...] in the file's order
        self.row_why = {}         # row -> why all its cells failed in this view
        self.problems = []        # lines that could not be read, whatever their cell
        self.extra = []           # rows of the run that this record does not hold
        self.netlist_count = {}
        self._read(os.path.join(folder, "spec", "values.csv"))

    def _fail(self, why):
        if self.failure is None:
            self.failure = why

    def _read(self, path):
        try:
            with open(path, "r", encoding="utf-8", newline="") as fh:
                lines = list(csv.reader(fh))
        except FileNotFoundError:
            self._fail(f"no spec/values.csv in {self.folder}")
            return
        except (OSError, UnicodeDecodeError, csv.Error) as exc:
            self._fail(f"spec/values.csv unreadable: {exc}")
            return
        if not lines or lines[0] != HEADER:
            self._fail(f"spec/values.csv does not start with the line {','.join(HEADER)}")
            return
        for n, fields in enumerate(lines[1:], start=2):
            if not fields or fields == [""]:
                continue
            self._read_line(n, fields)

    def _read_line(self, n, fields):
        text = ",".join(fields)
        row = fields[0].strip()
        where = fields[1].strip() if len(fields) > 1 else ""
        known = row in self.rows
        if len(fields) != len(HEADER) or not where:
            why = f"values.csv line {n} garbled: {text!r}"
            self.problems.append(why)
            if known:
                self.row_why.setdefault(row, why)
            else:
                # no row to hold it to: any cell of this run could be the one it should fill
                self._fail(why)
            return
        value, unit, netlist = (f.strip() for f in fields[2:])
        if not known:
            if NUMBER.match(value) and math.isfinite(float(value)):
                self.extra.append(row)
            else:
                self.problems.append(f"values.csv line {n} garbled: {text!r}")
                self._fail(f"values.csv line {n} garbled: {text!r}")
            return
        self.netlist_count[netlist] = self.netlist_count.get(netlist, 0) + 1
        if NUMBER.match(value) and math.isfinite(float(value)):
            fig = Figure(float(value))
        else:
            fig = Figure(why=f"values.csv line {n}: value {value!r} is not a number")
            self.problems.append(f"values.csv line {n} garbled: {text!r}")
        expect_unit = self.rows[row]["unit"]
        if fig.ok and unit != expect_unit:
            fig = Figure(why=f"values.csv line {n}: unit {unit!r}, not the row's {expect_unit!r}")
            self.problems.append(fig.why)
        if fig.ok and netlist not in self.netlists:
            fig = Figure(why=f"values.csv line {n}: netlist {netlist!r}, not this view's "
                             f"({' or '.join(self.netlists)})")
        if fig.ok and corner_of(where) not in self.corner_names:
            fig = Figure(why=f"values.csv line {n}: {where!r} names no corner of the corners file")
        old = self.values.get((row, where))
        if old is not None:
            if not (old.ok and fig.ok and old.value == fig.value):
                fig = Figure(why=f"values.csv gives {row} at {where} twice, differently")
                self.problems.append(fig.why)
        else:
            self.wheres.setdefault(row, []).append(where)
        self.values[(row, where)] = fig


class View:
    """One sign-off run, read back: whole-run failure, figures by (row, where), spec items, notes."""

    def __init__(self, spec, runs_dir, rows, names):
        self.key = spec["key"]
        self.corner_names = list(names)
        self.words = spec["words"]
        self.netlists = spec["netlists"]
        self.folder = os.path.join(runs_dir, self.key)
        self.rows = {r["name"]: r for r in rows}
        self.failure = None
        self.rc = None
        if not os.path.isdir(self.folder):
            self._fail(f"no run folder {self.folder}")
        else:
            self._read_exit()
        report = RunReport(self.folder)
        values = RunValues(self.folder, self.rows, self.netlists, self.corner_names)
        for part in (report, values):
            if part.failure is not None:
                self._fail(part.failure)
        self.name, self.verdict, self.items = report.name, report.verdict, report.items
        self.notes, self.schematic_cells = report.notes, report.schematic_cells
        self.values, self.wheres, self.row_why = values.values, values.wheres, values.row_why
        self.problems, self.extra = values.problems, values.extra
        self.netlist_count = values.netlist_count
        if self.failure is None:
            self._check_rows()

    def _fail(self, why):
        if self.failure is None:
            self.failure = why

    def _read_exit(self):
        self.rc, why = read_exit(self.folder + ".rc")
        if why is not None:
            self._fail(why)
        elif self.rc not in (0, 1):
            self._fail(f"signoff run exited {self.rc} (see {self.folder}.log)")

    def _check_rows(self):
        if self.key == "core" and "core" in self.schematic_cells:
            self._fail(f"ran the core as its schematic (report.json: "
                       f"{', '.join(self.schematic_cells)} simulated from the SPICE netlist)")
        elif self.key != "core" and self.schematic_cells:
            self._fail(f"ran {', '.join(self.schematic_cells)} as schematics (report.json), "
                       "not extracted")
        elif (self.key == "core" and self.netlist_count.get("schematic")
              and not self.schematic_cells):
            self._fail("values.csv gives schematic netlists, and report.json does not say "
                       "which blocks were schematics")
        for name, r in self.rows.items():
            item = self.items.get(name)
            if r["stretch"]:
                continue
            if item is None:
                self.row_why.setdefault(name, f"report.json has no item for row {name}")
            elif item[0] not in ("pass", "fail"):
                self.row_why.setdefault(name, f"report.json: {item[0]}: {item[1]}")
            elif item[0] == "fail" and not self._misses(r):
                # signoff failed the row, and no figure here misses its limit: not a pass
                self.row_why.setdefault(name, f"report.json: fail: {item[1]}")

    def _misses(self, r):
        return any(f.ok and margin(f.value, r["lo"], r["hi"]) < 0
                   for (name, _), f in self.values.items() if name == r["name"])

    def cell(self, row, where):
        """The Figure of one row at one where in this view."""
        if self.failure is not None:
            return Figure(why=self.failure)
        if row in self.row_why:
            return Figure(why=self.row_why[row])
        if corner_of(where) not in self.corner_names:
            return Figure(why=f"{where!r} names no corner of the corners file")
        fig = self.values.get((row, where))
        if fig is not None:
            return fig
        why = f"values.csv has no value of {row} at {where}"
        item = self.items.get(row)
        if item is not None and item[0] != "pass" and item[1]:
            why += f" (report.json: {item[1]})"
        stretch = [n for n in self.notes if n.startswith(f"stretch row {row},")]
        if stretch:
            why += f" (report.json: {stretch[0]})"
        return Figure(why=why)


def load_views(runs_dir, names, whole, macro):
    return {v["key"]: View(v, runs_dir, [macro] if v["key"] == "macro" else whole, names)
            for v in VIEWS}


def difference_pct(base, other):
    """other against base, in % of base; None if base is 0."""
    if base == 0:
        return None
    return 100.0 * (other - base) / abs(base)


def wheres_of(row, names, views):
    """Where a row stands in the table: each where that a view gave, grouped by corner in the
    corners' order (wheres on no known corner last), and each binding corner that none gave."""
    given = []
    for v in views:
        if v.failure is None:
            given += [w for w in v.wheres.get(row["name"], []) if w not in given]
    out = []
    for x in names:
        mine = [w for w in given if corner_of(w) == x]
        if not mine and x in row["binds"]:
            mine = [x]
        out += mine
    return out + [w for w in given if corner_of(w) not in names]


def judge(row, where, fig):
    """(binding, missed) of a figure of a row at a where."""
    binding = not row["stretch"] and corner_of(where) in row["binds"]
    limited = row["lo"] is not None or row["hi"] is not None
    missed = fig.ok and limited and margin(fig.value, row["lo"], row["hi"]) < 0
    return binding, missed


def status_text(row, binding, fig, missed):
    if not fig.ok:
        return "FAILED"
    if row["stretch"]:
        if row["lo"] is None and row["hi"] is None:
            return "measured (stretch row, gates nothing)"
        return ("missed" if missed else "met") + " (stretch row, gates nothing)"
    if not binding:
        return "recorded"
    return "missed" if missed else "met"


def summarise(names, whole, views):
    """One entry a (row, where) of the whole circuit, in the rows' order."""
    out = []
    for row in whole:
        for where in wheres_of(row, names, [views["core"], views["all"]]):
            core, full = views["core"].cell(row["name"], where), views["all"].cell(row["name"], where)
            binding, missed = judge(row, where, full)
            _, core_missed = judge(row, where, core)
            diff = difference_pct(core.value, full.value) if core.ok and full.ok else None
            out.append(dict(row=row, where=where, corner=corner_of(where), binding=binding,
                            core=core, all=full,
                            core_missed=core_missed and (binding or row["stretch"]),
                            missed=missed and (binding or row["stretch"]), diff=diff,
                            status=status_text(row, binding, full, missed)))
    return out


def summarise_macro(names, gain, macro, views):
    """One entry a where of the macro's gain, beside the all-four gain at its corner."""
    out = []
    for where in wheres_of(macro, names, [views["macro"]]):
        fig = views["macro"].cell(macro["name"], where)
        full = views["all"].cell(gain["name"], corner_of(where))
        binding, missed = judge(macro, where, fig)
        diff = difference_pct(full.value, fig.value) if fig.ok and full.ok else None
        out.append(dict(row=macro, where=where, corner=corner_of(where), binding=binding,
                        all=full, macro=fig, missed=missed and binding, diff=diff,
                        status=status_text(macro, binding, fig, missed)))
    return out


def worsts(entries, key):
    """Over entries of one row: the largest |difference| (where, %), and the figure of view key
    with the least margin over the binding wheres (where, value); the first in order on a tie;
    None where none gave one. Also how many binding wheres gave no figure of view key."""
    diffs = [(e["where"], e["diff"]) for e in entries if e["diff"] is not None]
    largest = max(diffs, key=lambda wd: abs(wd[1])) if diffs else None
    row = entries[0]["row"] if entries else None
    limited = row is not None and (row["lo"] is not None or row["hi"] is not None)
    gave = [(e["where"], e[key].value) for e in entries if e["binding"] and e[key].ok]
    least = (min(gave, key=lambda wv: margin(wv[1], row["lo"], row["hi"]))
             if gave and limited else None)
    short = sum(1 for e in entries if e["binding"] and not e[key].ok)
    return dict(largest=largest, least=least, short=short,
                binding=sum(1 for e in entries if e["binding"]))


def cell_text(fig, miss=False):
    if not fig.ok:
        return "**failed**"
    return f"**{fmt(fig.value)} miss**" if miss else fmt(fig.value)


def diff_text(e, base="core", other="all"):
    """The difference cell: other against base."""
    if e["diff"] is not None:
        return f"{e['diff']:+.2f}"
    if not (e[base].ok and e[other].ok):
        return "**failed**"
    return f"undefined ({WORDS[base]} 0)"


def limit_cell(row, binding):
    if row["stretch"]:
        return f"{limit_text(row['lo'], row['hi'])} (stretch row)"
    if not binding:
        return f"recorded (binds at {', '.join(row['binds'])} only)"
    return limit_text(row["lo"], row["hi"])


def status_cell(status):
    plain = status in ("met", "recorded") or status.startswith(("met (", "measured ("))
    return status if plain else f"**{status}**"


def _failures(entries, keys):
    """(view key, row, where, why) of each failed cell."""
    return [(k, e["row"]["name"], e["where"], e[k].why) for e in entries for k in keys
            if not e[k].ok]


def render(names, whole, gain, macro, views, rows, mrows, made):
    """The record's text: runs and views, the whole circuit, the macro's gain, what failed."""
    out = (render_runs(names, whole, views, made) + render_whole(whole, rows)
           + render_macro(gain, macro, mrows) + render_failed(views, rows, mrows))
    return "\n".join(out) + "\n"


def render_runs(names, whole, views, made):
    """Header, each run as it reports itself, the views, the rows' binding corners."""
    out = [
        "<!-- Generated by meas/extracted_table.py; do not edit by hand. -->",
        "# Extracted record",
        "",
        "Generated by meas/extracted_table.py (`python3 meas/extracted_table.py build/extracted "
        "doc/extracted.md`) from the three runs of `make extracted`, one after the other, each the "
        f"specification check alone at the {len(names)} sign-off corners ({', '.join(names)}):",
        "",
    ]
    for v in VIEWS:
        out.append(f"- {v['words']}: `{COMMAND.format(**v)}`")
    out += ["", f"Run: {made}. As each run reports itself:", ""]
    for v in VIEWS:
        r = views[v["key"]]
        if r.name is None and r.rc is None:
            said = "no report"
        else:
            said = (f"configuration {r.name or '(unnamed)'}, verdict {r.verdict or '(none)'}, "
                    f"exit {r.rc if r.rc is not None else '(none: did not finish)'}")
        nl = ", ".join(f"{k} ({n} lines)" for k, n in sorted(r.netlist_count.items())) or "none"
        sch = ", ".join(r.schematic_cells) or "none"
        out.append(f"- {v['words']}: {said}; netlist column of spec/values.csv: {nl}; blocks it "
                   f"says were simulated from their schematics: {sch}.")
    out += [
        "",
        "The views. **Core alone extracted** (bench/core_extracted.toml): the core (the PMOS quad "
        "and the triode NMOS loads) as drawn by layout/core.tcl, extracted by signoff with "
        "capacitance only (no wire resistance); the summer, cmfb and bias are their schematics "
        "(build/xschem/). The summer's schematic lacks the well capacitance that Magic extracts "
        "from the drawn summer (the followers' p-wells over the deep n-well, 25.1 fF from each of "
        "g1..g4 to vdd, and the deep n-well's capacitance between the rails, which the benches' "
        "ideal supplies make moot), as spice/summer_wells.spice says: the top level adds beside the "
        "summer only the part of the wells that the extraction misses. "
        "**All four extracted** (signoff/sqdemod.toml, the sign-off configuration): summer, core, "
        "cmfb and bias as drawn (layout/summer.tcl, core.tcl, cmfb.tcl, bias.tcl), each extracted "
        "with capacitance only. Both views run the same benches and rows (bench/sqdemod_whole.toml) "
        "on the hand-written top level spice/sqdemod.spice, with the loads of the routing "
        "between the blocks (the drawn macro's, as its extraction gives them) and the summer's missed well junctions (summer_wells). **Macro "
        "extracted** (signoff/macro.toml, bench macro_dc): the IP drawn and assembled as one cell, "
        "every block and the wiring between them, extracted as that configuration sets it; "
        "row macro_gain of signoff/macro.limits.toml.",
        "",
        "A cell marked **failed** is a figure that a run did not give (the run missing or "
        "unfinished, no values.csv or report.json, the row without a value, a garbled line, a "
        "figure on another view's netlists): it is not a pass, and the reasons are listed below. "
        "**miss** marks a figure outside its row's limit at a corner where the row binds. The "
        "difference is (all four - core alone) / |core alone| in %. The status is that of the "
        "all-four figure: met or missed where the row binds, recorded elsewhere. These runs are "
        "records; sign-off itself is `signoff run signoff/sqdemod.toml`.",
    ]
    fewer = [r for r in whole if not r["stretch"] and r["binds"] != names]
    if fewer:
        out += ["", f"Rows that bind at fewer corners than the {len(names)}: " + "; ".join(
            f"{r['name']} at {', '.join(r['binds'])} ({r['reason'] or 'no reason given'})"
            for r in fewer) + "."]
    stretch = [r["name"] for r in whole if r["stretch"]]
    if stretch:
        out += ["", f"Stretch rows, printed and gating nothing: {', '.join(stretch)}."]
    return out


def render_whole(whole, rows):
    """Every whole-circuit row at every corner, core alone against all four extracted."""
    out = ["", "## Whole circuit: core alone against all four extracted", "",
            "| row | corner | core alone extracted | all four extracted | difference (%) | limit "
            "| status |",
            "|---|---|---|---|---|---|---|"]
    for e in rows:
        r = e["row"]
        unit = f", {r['unit']}" if r["unit"] else ""
        out.append(f"| {r['name']} ({r['figure']}{unit}) | {e['where']} | "
                   f"{cell_text(e['core'], e['core_missed'])} | {cell_text(e['all'], e['missed'])} | "
                   f"{diff_text(e)} | {limit_cell(r, e['binding'])} | {status_cell(e['status'])} |")
    out += ["", "Per row, over the corners that gave both views (largest difference) and over "
            "the corners where the row binds (least margin of the all-four figure):", ""]
    for row in whole:
        mine = [e for e in rows if e["row"] is row]
        w = worsts(mine, "all")
        out.append(f"- {row['name']}: " + _worst_words(w, row, "all-four"))
    return out


def render_macro(gain, macro, mrows):
    """The macro's gain beside the all-four gain at each corner."""
    g = macro
    out = ["", "## The macro's gain beside the all-four gain", "",
            f"Row {g['name']} ({g['figure']}), against its limits "
            f"({limit_text(g['lo'], g['hi'])} {g['unit']}), beside row {gain['name']} "
            f"({gain['figure']}) of the all-four run at the same corner; the difference is "
            "(macro - all four) / |all four| in %, the status that of the macro's figure.", "",
            f"| corner | all four extracted, {gain['name']} ({gain['unit']}) | macro extracted, "
            f"{g['name']} ({g['unit']}) | difference (%) | limit | status |",
            "|---|---|---|---|---|---|"]
    for e in mrows:
        out.append(f"| {e['where']} | {cell_text(e['all'])} | {cell_text(e['macro'], e['missed'])} | "
                   f"{diff_text(e, 'all', 'macro')} | {limit_cell(g, e['binding'])} | "
                   f"{status_cell(e['status'])} |")
    out += ["", f"- {g['name']}: " + _worst_words(worsts(mrows, "macro"), g, "macro")]
    return out


def render_failed(views, rows, mrows):
    """Failed runs, cells without a figure, unreadable lines, rows the record does not hold."""
    out = ["", "## Failed", ""]
    whole_failed = [(v["words"], views[v["key"]].failure) for v in VIEWS
                    if views[v["key"]].failure is not None]
    cells = _failures(rows, ("core", "all")) + _failures(mrows, ("all", "macro"))
    problems = [(v["words"], p) for v in VIEWS for p in views[v["key"]].problems]
    if not (whole_failed or cells or problems):
        out.append("None: every run finished and gave every figure of this record.")
    for words, why in whole_failed:
        out.append(f"- run {words}: {why}")
    if cells:
        out += ["", f"Cells without a figure: {len(cells)}. By run and row, with the reason:", ""]
        groups = {}
        for k, name, where, why in cells:
            if why == views[k].failure:
                # the whole run failed: every cell of it, on one line
                groups.setdefault((k, None, why), []).append(where)
            elif where not in groups.setdefault((k, name, why), []):
                groups[(k, name, why)].append(where)
        for (k, name, why), wheres in groups.items():
            if name is None:
                out.append(f"- {WORDS[k]}, every cell of the run ({len(wheres)}): {why}")
            else:
                out.append(f"- {WORDS[k]}, {name} at {', '.join(wheres)}: {why}")
    if problems:
        out += ["", "Lines that could not be read:", ""]
        out += [f"- {words}: {p}" for words, p in problems]
    extra = [(v["words"], x) for v in VIEWS for x in dict.fromkeys(views[v["key"]].extra)]
    if extra:
        out += ["", "Rows in a run that this record does not hold: "
                + "; ".join(f"{x} ({w})" for w, x in extra) + "."]
    return out


def _worst_words(w, row, whose):
    unit = f" {row['unit']}" if row["unit"] else ""
    big = (f"largest difference {w['largest'][1]:+.2f} % at {w['largest'][0]}" if w["largest"]
           else "no difference: no corner gave both figures")
    if row["stretch"]:
        least = "a stretch row, binding nowhere"
    elif w["least"]:
        least = f"least margin, {whose} figure, {fmt(w['least'][1])}{unit} at {w['least'][0]}"
    else:
        least = f"no {whose} figure where the row binds"
    article = "an" if whose[0] in "aeiou" else "a"
    tail = (f" (**{w['short']} of {w['binding']} binding corners without {article} {whose} figure**)"
            if w["short"] else "")
    return f"{big}; {least}{tail}."



WIRELOAD_HEAD = "| net | estimate fF | extracted fF |"


def wireload_section(path):
    """The section on the wire loads between the blocks from meas/wireload.py's table (its output
    saved to PATH): (text, failure). The table must start with WIRELOAD_HEAD, hold at least one net,
    and give numbers in its estimate and extracted columns; otherwise the section says why, and
    failure is that reason."""
    head = ("## Wire loads between the blocks\n\nThe top level's loads of the routing between the "
            "blocks (spice/sqdemod.spice, cw_*) against what the drawn macro's extracted wiring adds on "
            "each net (meas/wireload.py: the macro's capacitance on the net less the blocks' own, each "
            "extracted alone; C only), from `make extracted`'s run of it. The top level's figures were set "
            "from this table once the macro was drawn; the floorplan's estimates before it were 5 fF "
            "(g1..g4), 6 fF (outp, outn, vs, vbl, pdb), 8 fF (vcm, vbp, pd) and 15 fF (vbn).\n\n")
    try:
        with open(path, encoding="utf-8") as fh:
            lines = [ln.rstrip("\n") for ln in fh if ln.startswith("|")]
    except OSError as exc:
        why = f"no wire-load table: {exc}"
        return head + f"**failed**: {why}\n", why
    if not lines or not lines[0].startswith(WIRELOAD_HEAD) or len(lines) < 3:
        why = f"{path}: not a wire-load table of meas/wireload.py"
        return head + f"**failed**: {why}\n", why
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        try:
            float(cells[1]), float(cells[2])
        except (IndexError, ValueError):
            why = f"{path}: garbled line: {ln}"
            return head + f"**failed**: {why}\n", why
    return head + "\n".join(lines) + "\n", None

def main(argv=None):
    p = argparse.ArgumentParser(prog="extracted_table.py", description=__doc__.splitlines()[0])
    p.add_argument("runs")
    p.add_argument("out")
    p.add_argument("--made", default="the last `make extracted` (date not given)",
                   help="which run made the folders (date, tree), for the record's header")
    p.add_argument("--limits", default=LIMITS, help="the specification's limits file")
    p.add_argument("--rows", default=ROWS, help="the whole circuit's benches and own rows")
    p.add_argument("--macro-limits", default=MACRO_LIMITS, help="the macro's limits file")
    p.add_argument("--corners", default=CORNERS, help="the corners file")
    p.add_argument("--wireload", help="meas/wireload.py's table, saved: appended as its own section")
    args = p.parse_args(argv)
    try:
        names, whole, gain, macro = config(args.limits, args.rows, args.macro_limits, args.corners)
    except ConfigError as exc:
        print(f"extracted_table.py: error: {exc}", file=sys.stderr)
        return 2
    views = load_views(args.runs, names, whole, macro)
    rows = summarise(names, whole, views)
    mrows = summarise_macro(names, gain, macro, views)
    text = render(names, whole, gain, macro, views, rows, mrows, args.made)
    wire_failure = None
    if args.wireload is not None:
        section, wire_failure = wireload_section(args.wireload)
        text = text.rstrip("\n") + "\n\n" + section
    try:
        with open(args.out, "w", encoding="utf-8") as fh:
            fh.write(text)
    except OSError as exc:
        print(f"extracted_table.py: error: {exc}", file=sys.stderr)
        return 2
    for e in rows:
        print(f"{e['row']['name']} {e['where']}: core alone {cell_text(e['core']).strip('*')}, "
              f"all four {cell_text(e['all']).strip('*')}, {diff_text(e).strip('*')} %: {e['status']}")
    for e in mrows:
        print(f"{macro['name']} {e['where']}: all four {cell_text(e['all']).strip('*')}, macro "
              f"{cell_text(e['macro']).strip('*')}, {diff_text(e, 'all', 'macro').strip('*')} %: "
              f"{e['status']}")
    failed = (_failures(rows, ("core", "all")) + _failures(mrows, ("all", "macro")))
    broken = [v for v in views.values() if v.failure is not None or v.problems]
    if wire_failure is not None:
        print(f"extracted_table.py: {wire_failure}", file=sys.stderr)
    if failed or broken or wire_failure is not None:
        print(f"extracted_table.py: {len(failed)} cells without a figure, "
              f"{sum(v.failure is not None for v in views.values())} failed runs, "
              f"{sum(len(v.problems) for v in views.values())} unreadable lines; see {args.out}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
