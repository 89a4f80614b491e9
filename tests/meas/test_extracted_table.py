"""Tests of meas/extracted_table.py on small fake sets of sign-off run folders.

Each fake run is laid out as `signoff run CONFIG --only spec --out RUNS/NAME` leaves it
(RUNS/NAME/spec/values.csv, RUNS/NAME/report.json), with the exit status in RUNS/NAME.rc and the
output in RUNS/NAME.log, as `make extracted` writes them, for NAME core (the core alone
extracted), all (all four extracted) and macro (the assembled macro).
"""

import csv
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from tests.meas.test_sqmeas import ROOT

sys.path.insert(0, os.path.join(ROOT, "meas"))
import extracted_table as et  # noqa: E402

SCRIPT = os.path.join(ROOT, "meas", "extracted_table.py")

CORNERS_TOML = """kit = "sky130"
[[corner]]
name = "ca"
process = "tt"
[[corner]]
name = "cb"
process = "ss"
[[corner]]
name = "cc"
process = "ff"
"""

LIMITS_TOML = """include = "corners.toml"
kind = "models"
[[spec]]
name = "gain"
figure = "dc.gain"
min = 2
max = 6
unit = "1/V"
[[spec]]
name = "nonlinearity"
figure = "dc.nl_pct"
max = 4
unit = "%"
[[spec]]
name = "feedthrough"
figure = "ft.ft_ok"
samples = 40
statistic = "mean"
min = 0.95
corners = ["cb"]
at = { ftmax = 5 }
reason = "feedthrough at the slow corner only"
[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 20
unit = "MHz"
corners = ["cb"]
reason = "bandwidth at the slow corner only"
[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 50
unit = "nV/rtHz"
stretch = true
corners = ["ca"]
"""

ROWS_TOML = """[[bench]]
name = "pd"
deck = "bench/pd.sp"
[[spec]]
name = "pd_idd"
figure = "pd.idd_ua"
max = 1
unit = "uA"
"""

MACRO_TOML = """include = "corners.toml"
kind = "analog"
[[spec]]
name = "macro_gain"
figure = "macro_dc.gain"
min = 2
max = 6
unit = "1/V"
"""

FT = "cb ftmax=5, mean of 40 samples"
UNITS = {"gain": "1/V", "nonlinearity": "%", "feedthrough": "", "bandwidth": "MHz",
         "noise": "nV/rtHz", "pd_idd": "uA", "macro_gain": "1/V"}
# Figures of runs that meet every row: view -> row -> where -> value.
GOOD = {
    "core": {"gain": {"ca": 4.0, "cb": 3.5, "cc": 3.0},
             "nonlinearity": {"ca": 1.5, "cb": 2.0, "cc": 1.0},
             "feedthrough": {FT: 1.0},
             "bandwidth": {"cb": 30.0},
             "noise": {"ca": 190.0},
             "pd_idd": {"ca": 0.002, "cb": 0.004, "cc": 0.001}},
    "all": {"gain": {"ca": 3.8, "cb": 3.5, "cc": 3.0},
            "nonlinearity": {"ca": 1.6, "cb": 2.0, "cc": 1.0},
            "feedthrough": {FT: 1.0},
            "bandwidth": {"cb": 28.5},
            "noise": {"ca": 200.0},
            "pd_idd": {"ca": 0.002, "cb": 0.005, "cc": 0.001}},
    "macro": {"macro_gain": {"ca": 3.9, "cb": 3.4, "cc": 3.1}},
}
NETLIST = {"core": "schematic", "all": "configured", "macro": "layout"}
NAME = {"core": "core_extracted", "all": "sqdemod", "macro": "macro"}
LIMITS = {"gain": (2, 6), "nonlinearity": (None, 4), "feedthrough": (0.95, None),
          "bandwidth": (20, None), "pd_idd": (None, 1), "macro_gain": (2, 6)}
SCHEMATIC_NOTE = "summer, cmfb, bias: simulated from the SPICE netlist, with no layout extracted"


def within(row, value):
    lo, hi = LIMITS[row]
    return (lo is None or value >= lo) and (hi is None or value <= hi)


class FakeRuns(unittest.TestCase):
    def setUp(self):
        self._tmp = tempfile.TemporaryDirectory()
        self.dir = self._tmp.name
        self.runs = os.path.join(self.dir, "runs")
        self.files = {}
        for key, text in (("corners", CORNERS_TOML), ("limits", LIMITS_TOML),
                          ("rows", ROWS_TOML), ("macro", MACRO_TOML)):
            self.files[key] = os.path.join(self.dir, f"{key}.toml")
            with open(self.files[key], "w") as fh:
                fh.write(text)
        self.names = ["ca", "cb", "cc"]
        self.figures = {v: {r: dict(w) for r, w in rows.items()} for v, rows in GOOD.items()}
        for v in GOOD:
            self.write_view(v)

    def tearDown(self):
        self._tmp.cleanup()

    def set(self, view, row, where, value):
        """Change one figure and write that run again."""
        self.figures[view][row][where] = value
        self.write_view(view)

    def write_view(self, v, lines=None, items=None, notes=None, rc="0", extra_lines=(),
                   drop=()):
        """One run folder: values.csv from self.figures (or the raw lines given), report.json with
        an item a binding row (pass, or fail if a figure misses), the exit status and a log."""
        base = os.path.join(self.runs, v)
        if os.path.isdir(base):
            shutil.rmtree(base)
        os.makedirs(os.path.join(base, "spec"))
        figs = self.figures[v]
        if lines is None:
            lines = [["row", "where", "value", "unit", "netlist"]]
            for row, wheres in figs.items():
                for where, value in wheres.items():
                    if (row, where) not in drop:
                        lines.append([row, where, repr(value), UNITS[row], NETLIST[v]])
        lines = list(lines) + list(extra_lines)
        with open(os.path.join(base, "spec", "values.csv"), "w", newline="") as fh:
            for line in lines:
                if isinstance(line, str):
                    fh.write(line + "\r\n")
                else:
                    csv.writer(fh).writerow(line)
        if items is None:
            items = []
            for row, wheres in figs.items():
                if row == "noise":
                    continue
                ok = all(within(row, value) for value in wheres.values())
                items.append({"name": row, "status": "pass" if ok else "fail",
                              "text": f"{row}: some text"})
        if notes is None:
            notes = [SCHEMATIC_NOTE] if v == "core" else []
        report = {"version": "1.6c", "name": NAME[v], "verdict": "PARTIAL",
                  "checks": {"spec": {"status": "pass", "items": items, "notes": notes}}}
        with open(os.path.join(base, "report.json"), "w") as fh:
            json.dump(report, fh)
        if rc is None:
            if os.path.exists(base + ".rc"):
                os.remove(base + ".rc")
        else:
            with open(base + ".rc", "w") as fh:
                fh.write(f"{rc}\n")
        with open(base + ".log", "w") as fh:
            fh.write("SIGNOFF PARTIAL\n")

    def table(self):
        names, whole, gain, macro = et.config(self.files["limits"], self.files["rows"],
                                              self.files["macro"], self.files["corners"])
        views = et.load_views(self.runs, names, whole, macro)
        rows = et.summarise(names, whole, views)
        mrows = et.summarise_macro(names, gain, macro, views)
        return ({(e["row"]["name"], e["where"]): e for e in rows}, rows,
                {e["where"]: e for e in mrows}, mrows)

    def cli(self, out=None):
        out = out or os.path.join(self.dir, "extracted.md")
        p = subprocess.run([sys.executable, SCRIPT, self.runs, out, "--made", "test",
                            "--limits", self.files["limits"], "--rows", self.files["rows"],
                            "--macro-limits", self.files["macro"],
                            "--corners", self.files["corners"]],
                           capture_output=True, text=True, timeout=60)
        text = open(out).read() if os.path.exists(out) else ""
        return p.returncode, text, p.stdout, p.stderr

    def row_line(self, text, row, where):
        """The cells of the whole-circuit table's line of a row at a where."""
        lines = [ln for ln in text.splitlines()
                 if ln.startswith(f"| {row} (") and f"| {where} |" in ln]
        self.assertEqual(len(lines), 1, lines)
        return [c.strip() for c in lines[0].strip("|").split("|")]

    def macro_line(self, text, where):
        part = text.split("## The macro's gain")[1]
        lines = [ln for ln in part.splitlines() if ln.startswith(f"| {where} |")]
        self.assertEqual(len(lines), 1, lines)
        return [c.strip() for c in lines[0].strip("|").split("|")]


class Config(unittest.TestCase):
    def test_the_project_rows(self):
        # The project's own files: every whole-circuit row, with the power-down rows of the
        # benches file, and the macro's gain row.
        names, whole, gain, macro = et.config(
            os.path.join(ROOT, "signoff", "sqdemod.limits.toml"),
            os.path.join(ROOT, "bench", "sqdemod_whole.toml"),
            os.path.join(ROOT, "signoff", "macro.limits.toml"),
            os.path.join(ROOT, "signoff", "corners.toml"))
        self.assertEqual(names, ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_cold_rhigh"])
        rows = {r["name"]: r for r in whole}
        for name in ("gain", "nonlinearity", "feedthrough", "bandwidth", "model_gain", "noise",
                     "pd_idd", "pd_out", "wake_up", "pd_toggle"):
            self.assertIn(name, rows)
        self.assertEqual((gain["name"], gain["lo"], gain["hi"]), ("gain", 2, 6))
        self.assertEqual(rows["bandwidth"]["binds"], ["ss_hot", "ss_cold"])
        self.assertEqual(rows["feedthrough"]["binds"], ["ss_hot"])
        self.assertEqual(rows["pd_idd"]["binds"], names)
        self.assertTrue(rows["noise"]["stretch"])
        self.assertEqual((macro["name"], macro["lo"], macro["hi"]), ("macro_gain", 2, 6))
        self.assertEqual(macro["binds"], names)

    def test_limits_by_figure(self):
        # the limits reader that the model's records use (meas/records.py)
        names = et.corners(os.path.join(ROOT, "signoff", "corners.toml"))
        lims = et.limits(os.path.join(ROOT, "signoff", "sqdemod.limits.toml"), names)
        self.assertEqual((lims["dc.gain"]["lo"], lims["dc.gain"]["hi"]), (2, 6))
        self.assertEqual((lims["dc.nl_pct"]["lo"], lims["dc.nl_pct"]["hi"]), (None, 4))
        self.assertEqual(lims["ac.bw_mhz"]["binds"], ["ss_hot", "ss_cold"])
        self.assertEqual(lims["dc.gain"]["binds"], names)
        with self.assertRaises(et.ConfigError):
            et.limits(os.path.join(ROOT, "signoff", "sqdemod.limits.toml"), names,
                      figures=("dc.no_such_figure",))

    def test_no_gain_row_is_an_error(self):
        with tempfile.TemporaryDirectory() as d:
            files = []
            for name, text in (("c", CORNERS_TOML), ("l", LIMITS_TOML.replace('"dc.gain"', '"dc.g"')),
                               ("r", ROWS_TOML), ("m", MACRO_TOML)):
                files.append(os.path.join(d, name))
                with open(files[-1], "w") as fh:
                    fh.write(text)
            with self.assertRaises(et.ConfigError):
                et.config(files[1], files[2], files[3], files[0])

    def test_no_macro_row_is_an_error(self):
        with tempfile.TemporaryDirectory() as d:
            files = []
            for name, text in (("c", CORNERS_TOML), ("l", LIMITS_TOML), ("r", ROWS_TOML),
                               ("m", MACRO_TOML.replace("macro_gain", "macro_g"))):
                files.append(os.path.join(d, name))
                with open(files[-1], "w") as fh:
                    fh.write(text)
            with self.assertRaises(et.ConfigError):
                et.config(files[1], files[2], files[3], files[0])


class KnownAnswers(FakeRuns):
    def test_all_met(self):
        rc, text, out, err = self.cli()
        self.assertEqual(rc, 0, err)
        self.assertIn("None: every run finished", text)
        self.assertNotIn("failed**", text.split("## Whole circuit")[1])

    def test_known_difference(self):
        # gain 4.0 core alone, 3.8 all four: (3.8 - 4.0) / 4.0 = -5.00 %; bandwidth 30 -> 28.5:
        # -5.00 %; nonlinearity 1.5 -> 1.6: +6.67 %, the sign follows all four minus core alone.
        t, _, m, _ = self.table()
        self.assertAlmostEqual(t[("gain", "ca")]["diff"], -5.0)
        self.assertAlmostEqual(t[("bandwidth", "cb")]["diff"], -5.0)
        self.assertAlmostEqual(t[("nonlinearity", "ca")]["diff"], 100 * 0.1 / 1.5)
        # the macro against all four: 3.8 -> 3.9, +2.63 %
        self.assertAlmostEqual(m["ca"]["diff"], 100 * 0.1 / 3.8)
        rc, text, _, err = self.cli()
        self.assertEqual(rc, 0, err)
        self.assertEqual(self.row_line(text, "gain", "ca")[2:7], ["4", "3.8", "-5.00", "2 .. 6", "met"])
        self.assertEqual(self.row_line(text, "nonlinearity", "ca")[4], "+6.67")
        self.assertEqual(self.macro_line(text, "ca")[1:6], ["3.8", "3.9", "+2.63", "2 .. 6", "met"])

    def test_views_not_swapped(self):
        self.set("all", "gain", "ca", 5.0)
        t, _, m, _ = self.table()
        e = t[("gain", "ca")]
        self.assertEqual((e["core"].value, e["all"].value), (4.0, 5.0))
        self.assertAlmostEqual(e["diff"], 25.0)
        self.assertEqual(m["ca"]["all"].value, 5.0)

    def test_status_at_the_limit(self):
        # exactly at a limit is met; just past it is missed (upper, lower, and the macro's)
        for value, status in ((6.0, "met"), (6.001, "missed"), (2.0, "met"), (1.999, "missed")):
            self.set("all", "gain", "cc", value)
            t, _, _, _ = self.table()
            self.assertEqual(t[("gain", "cc")]["status"], status, value)
        for value, status in ((20.0, "met"), (19.99, "missed")):
            self.set("all", "bandwidth", "cb", value)
            t, _, _, _ = self.table()
            self.assertEqual(t[("bandwidth", "cb")]["status"], status, value)
        for value, status in ((1.0, "met"), (1.001, "missed")):
            self.set("all", "pd_idd", "ca", value)
            t, _, _, _ = self.table()
            self.assertEqual(t[("pd_idd", "ca")]["status"], status, value)
        self.set("macro", "macro_gain", "cb", 6.5)
        _, _, m, _ = self.table()
        self.assertEqual(m["cb"]["status"], "missed")
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)            # a miss is a finding, not a failed run
        cells = self.macro_line(text, "cb")
        self.assertEqual((cells[2], cells[5]), ("**6.5 miss**", "**missed**"))
        cells = self.row_line(text, "pd_idd", "ca")
        self.assertEqual((cells[3], cells[6]), ("**1.001 miss**", "**missed**"))

    def test_core_alone_miss_is_marked(self):
        self.set("core", "gain", "cb", 1.5)
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)
        cells = self.row_line(text, "gain", "cb")
        self.assertEqual((cells[2], cells[3], cells[6]), ("**1.5 miss**", "3.5", "met"))


class Binding(FakeRuns):
    def test_row_binding_at_fewer_corners(self):
        # bandwidth binds at cb only: it stands in the table at cb alone, and its absence at
        # ca and cc is no failure
        t, rows, _, _ = self.table()
        self.assertEqual([e["where"] for e in rows if e["row"]["name"] == "bandwidth"], ["cb"])
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)
        self.assertIn("bandwidth at cb (bandwidth at the slow corner only)", text)

    def test_recorded_outside_its_corners(self):
        # a figure that a run gives at a corner where the row does not bind is recorded, and a
        # value under the limit there is no miss
        self.set("core", "bandwidth", "ca", 16.0)
        self.set("all", "bandwidth", "ca", 15.0)
        t, rows, _, _ = self.table()
        self.assertEqual([e["where"] for e in rows if e["row"]["name"] == "bandwidth"], ["ca", "cb"])
        e = t[("bandwidth", "ca")]
        self.assertFalse(e["binding"])
        self.assertEqual(e["status"], "recorded")
        self.assertFalse(e["missed"])
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)
        cells = self.row_line(text, "bandwidth", "ca")
        self.assertEqual(cells[2:7], ["16", "15", "-6.25", "recorded (binds at cb only)", "recorded"])

    def test_mismatch_summary_line(self):
        t, _, _, _ = self.table()
        e = t[("feedthrough", FT)]
        self.assertTrue(e["binding"])
        self.assertEqual((e["core"].value, e["all"].value, e["status"]), (1.0, 1.0, "met"))

    def test_stretch_row_gates_nothing(self):
        t, _, _, _ = self.table()
        e = t[("noise", "ca")]
        self.assertFalse(e["binding"])
        self.assertEqual(e["status"], "missed (stretch row, gates nothing)")
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)
        self.assertEqual(self.row_line(text, "noise", "ca")[5], "<= 50 (stretch row)")


class Worsts(FakeRuns):
    def test_largest_difference_in_both_orders(self):
        # Against a core-alone gain of 4.0 at ca and cc: -20 % at one and +10 % at the other,
        # then +20 % and -10 %; the largest in size wins, whatever its sign, in both orders.
        self.set("core", "gain", "cc", 4.0)
        self.set("all", "gain", "cb", 3.5)
        for big, small in ((3.2, 4.4), (4.8, 3.6)):
            for a, b in (("ca", "cc"), ("cc", "ca")):
                self.set("all", "gain", a, big)
                self.set("all", "gain", b, small)
                _, rows, _, _ = self.table()
                w = et.worsts([e for e in rows if e["row"]["name"] == "gain"], "all")
                self.assertEqual(w["largest"][0], a)
                self.assertAlmostEqual(w["largest"][1], 100 * (big - 4.0) / 4.0)

    def test_least_margin_in_both_orders(self):
        # gain 2.3 is 0.3 inside 2, 5.8 is 0.2 inside 6: 5.8; then 2.1 (0.1) against 5.8: 2.1
        for low, high, least in ((2.3, 5.8, 5.8), (2.1, 5.8, 2.1)):
            for a, b in (("ca", "cc"), ("cc", "ca")):
                self.set("all", "gain", a, low)
                self.set("all", "gain", b, high)
                _, rows, _, _ = self.table()
                w = et.worsts([e for e in rows if e["row"]["name"] == "gain"], "all")
                self.assertEqual(w["least"], (a if least == low else b, least))

    def test_least_margin_only_where_the_row_binds(self):
        # bandwidth 5 MHz at ca, where the row does not bind, is not its least margin
        self.set("all", "bandwidth", "ca", 5.0)
        self.set("core", "bandwidth", "ca", 5.0)
        _, rows, _, _ = self.table()
        w = et.worsts([e for e in rows if e["row"]["name"] == "bandwidth"], "all")
        self.assertEqual(w["least"], ("cb", 28.5))

    def test_macro_worsts_in_both_orders(self):
        # all-four gain 3.8 at ca and 3.5 at cb; the macro 5.7 at one (0.3 inside 6) and 2.2
        # at the other (0.2 inside 2): least margin 2.2; differences follow.
        for a, b in (("ca", "cb"), ("cb", "ca")):
            self.set("macro", "macro_gain", a, 5.7)
            self.set("macro", "macro_gain", b, 2.2)
            _, _, _, mrows = self.table()
            w = et.worsts(mrows, "macro")
            self.assertEqual(w["least"], (b, 2.2))
            full = {"ca": 3.8, "cb": 3.5}
            diffs = {a: 100 * (5.7 - full[a]) / full[a], b: 100 * (2.2 - full[b]) / full[b]}
            big = max(diffs, key=lambda k: abs(diffs[k]))
            self.assertEqual(w["largest"][0], big)
            self.assertAlmostEqual(w["largest"][1], diffs[big])

    def test_failed_cell_is_not_the_least_margin(self):
        # the all-four gain at cc, nearest its limit, is garbled: the least margin is another's
        self.set("all", "gain", "cc", 5.9)
        self.set("all", "gain", "ca", 5.0)
        self.write_view("all", extra_lines=[], lines=None)
        path = os.path.join(self.runs, "all", "spec", "values.csv")
        text = open(path).read().replace("gain,cc,5.9,", "gain,cc,5.9e,")
        with open(path, "w") as fh:
            fh.write(text)
        _, rows, _, _ = self.table()
        w = et.worsts([e for e in rows if e["row"]["name"] == "gain"], "all")
        self.assertEqual(w["least"], ("ca", 5.0))
        self.assertEqual(w["short"], 1)
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 1)
        self.assertIn("1 of 3 binding corners without an all-four figure", text)


class Failed(FakeRuns):
    def assert_failed(self, view, row, where, why=None):
        """The cell fails in the record, its row's status (all four) or difference says so, and
        the script exits 1 after writing the record."""
        t, _, m, _ = self.table()
        e = m[where] if row == "macro_gain" else t[(row, where)]
        self.assertFalse(e[view].ok)
        self.assertIsNone(e["diff"])
        if view in ("all", "macro") and (row == "macro_gain") == (view == "macro"):
            self.assertEqual(e["status"], "FAILED")
        rc, text, _, err = self.cli()
        self.assertEqual(rc, 1, err)
        if row == "macro_gain":
            cells = self.macro_line(text, where)
            self.assertEqual(cells[{"all": 1, "macro": 2}[view]], "**failed**")
            self.assertEqual(cells[3], "**failed**")
        else:
            cells = self.row_line(text, row, where)
            self.assertEqual(cells[{"core": 2, "all": 3}[view]], "**failed**")
            self.assertEqual(cells[4], "**failed**")
            if view == "all":
                self.assertEqual(cells[6], "**FAILED**")
                self.assertNotIn("met", cells[6])
        if why:
            self.assertIn(why, text.split("## Failed")[1])
        return text

    def test_missing_run_folder(self):
        shutil.rmtree(os.path.join(self.runs, "all"))
        self.assert_failed("all", "gain", "ca", "no run folder")
        self.assert_failed("all", "pd_idd", "cc")
        self.assert_failed("all", "macro_gain", "cb")      # the macro's neighbour column too

    def test_missing_macro_run(self):
        shutil.rmtree(os.path.join(self.runs, "macro"))
        text = self.assert_failed("macro", "macro_gain", "ca", "no run folder")
        self.assertIn("macro extracted, every cell of the run (3)", text)

    def test_missing_values_csv(self):
        os.remove(os.path.join(self.runs, "core", "spec", "values.csv"))
        self.assert_failed("core", "nonlinearity", "cb", "no spec/values.csv")

    def test_missing_report_json(self):
        os.remove(os.path.join(self.runs, "macro", "report.json"))
        self.assert_failed("macro", "macro_gain", "cc", "no report.json")

    def test_garbled_report_json(self):
        with open(os.path.join(self.runs, "all", "report.json"), "w") as fh:
            fh.write('{"checks": {"spec": ')
        self.assert_failed("all", "bandwidth", "cb", "report.json unreadable")

    def test_missing_exit_status(self):
        self.write_view("core", rc=None)
        self.assert_failed("core", "gain", "ca", "did not finish")

    def test_run_that_could_not_start(self):
        self.write_view("all", rc="2")
        self.assert_failed("all", "gain", "cb", "signoff run exited 2")

    def test_garbled_value(self):
        path = os.path.join(self.runs, "all", "spec", "values.csv")
        text = open(path).read().replace("gain,cb,3.5,", "gain,cb,3.5e,")
        with open(path, "w") as fh:
            fh.write(text)
        text = self.assert_failed("all", "gain", "cb", "is not a number")
        # the other cells of the row and of the run are read
        self.assertEqual(self.row_line(text, "gain", "ca")[3], "3.8")

    def test_garbled_line_of_a_known_row(self):
        # a line with a field lost: every cell of that row in that run fails
        self.write_view("core", extra_lines=["nonlinearity,cc,1.0,%"],
                        drop=[("nonlinearity", "cc")])
        for where in self.names:
            self.assert_failed("core", "nonlinearity", where, "garbled")
        self.assertEqual(self.row_line(self.cli()[1], "gain", "ca")[2], "4")

    def test_garbled_line_of_no_known_row(self):
        # nothing says which cell it should fill: every cell of that run fails
        self.write_view("all", extra_lines=["gai#n;cb;3.5"])
        self.assert_failed("all", "gain", "ca", "garbled")
        self.assert_failed("all", "pd_idd", "cb")

    def test_bad_header(self):
        path = os.path.join(self.runs, "all", "spec", "values.csv")
        text = open(path).read().replace("row,where,value,unit,netlist", "row,where,value")
        with open(path, "w") as fh:
            fh.write(text)
        self.assert_failed("all", "gain", "ca", "does not start with the line")

    def test_row_with_no_value(self):
        # as signoff leaves it: no line in values.csv, the item an error saying why
        self.figures["all"]["nonlinearity"] = {}
        items = [{"name": "nonlinearity", "status": "error",
                  "text": "3 of 3 runs gave no value: at ca, no nl_pct printed"}]
        items += [{"name": r, "status": "pass", "text": ""} for r in
                  ("gain", "feedthrough", "bandwidth", "pd_idd")]
        self.write_view("all", items=items)
        for where in self.names:
            self.assert_failed("all", "nonlinearity", where, "no nl_pct printed")

    def test_row_with_no_value_that_fails(self):
        self.figures["core"]["pd_idd"] = {}
        items = [{"name": "pd_idd", "status": "fail", "text": "3 of 3 runs gave no value: x"}]
        items += [{"name": r, "status": "pass", "text": ""} for r in
                  ("gain", "nonlinearity", "feedthrough", "bandwidth")]
        self.write_view("core", items=items)
        self.assert_failed("core", "pd_idd", "cb", "gave no value: x")

    def test_value_missing_at_one_corner(self):
        self.write_view("all", drop=[("pd_idd", "cb")])
        self.assert_failed("all", "pd_idd", "cb", "values.csv has no value of pd_idd at cb")

    def test_no_item_for_a_row(self):
        items = [{"name": r, "status": "pass", "text": ""} for r in
                 ("gain", "nonlinearity", "feedthrough", "pd_idd")]
        self.write_view("all", items=items)
        self.assert_failed("all", "bandwidth", "cb", "report.json has no item for row bandwidth")

    def test_failed_item_with_figures_inside_limits(self):
        # signoff failed the row, yet no figure here misses: never read as a pass
        items = [{"name": r, "status": "pass", "text": ""} for r in
                 ("nonlinearity", "feedthrough", "bandwidth", "pd_idd")]
        items.append({"name": "gain", "status": "fail", "text": "measured only at ca: no"})
        self.write_view("all", items=items)
        self.assert_failed("all", "gain", "cb", "report.json: fail: measured only at ca")

    def test_stretch_row_with_no_value(self):
        self.figures["all"]["noise"] = {}
        self.write_view("all", notes=["stretch row noise, not measured: no vn_nv printed"])
        self.assert_failed("all", "noise", "ca", "no vn_nv printed")

    def test_figure_on_another_views_netlist(self):
        path = os.path.join(self.runs, "all", "spec", "values.csv")
        text = open(path).read().replace("gain,cb,3.5,1/V,configured", "gain,cb,3.5,1/V,schematic")
        with open(path, "w") as fh:
            fh.write(text)
        self.assert_failed("all", "gain", "cb", "netlist 'schematic'")

    def test_core_run_as_its_schematic(self):
        self.write_view("core", notes=["summer, core, cmfb, bias: simulated from the SPICE "
                                       "netlist, with no layout extracted"])
        self.assert_failed("core", "gain", "ca", "ran the core as its schematic")

    def test_all_four_with_a_schematic_block(self):
        self.write_view("all", notes=[SCHEMATIC_NOTE])
        self.assert_failed("all", "gain", "ca", "not extracted")

    def test_wrong_unit(self):
        path = os.path.join(self.runs, "core", "spec", "values.csv")
        text = open(path).read().replace("bandwidth,cb,30.0,MHz", "bandwidth,cb,30.0,kHz")
        with open(path, "w") as fh:
            fh.write(text)
        self.assert_failed("core", "bandwidth", "cb", "unit 'kHz'")

    def test_twice_with_different_values(self):
        self.write_view("macro", extra_lines=[["macro_gain", "cb", "3.0", "1/V", "layout"]])
        self.assert_failed("macro", "macro_gain", "cb", "twice")

    def test_bad_limits(self):
        with open(self.files["limits"], "w") as fh:
            fh.write("[[spec]\n")
        rc, text, _, err = self.cli()
        self.assertEqual(rc, 2)
        self.assertIn("error", err)

    def test_output_not_writable(self):
        rc, _, _, err = self.cli(out=os.path.join(self.dir, "no", "such", "folder", "x.md"))
        self.assertEqual(rc, 2)
        self.assertIn("error", err)


class Document(FakeRuns):
    def test_header(self):
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)
        lines = text.splitlines()
        self.assertEqual(lines[0], "<!-- Generated by meas/extracted_table.py; do not edit by hand. -->")
        head = text.split("## Whole circuit")[0]
        self.assertIn("Generated by meas/extracted_table.py", head)
        self.assertIn("make extracted", head)
        for cmd in ("signoff run bench/core_extracted.toml --only spec",
                    "signoff run signoff/sqdemod.toml --only spec",
                    "signoff run signoff/macro.toml --only spec"):
            self.assertIn(cmd, head)
        self.assertIn("Run: test.", head)
        self.assertIn("lacks the well capacitance that Magic extracts from the drawn summer", head)
        self.assertIn("spice/summer_wells.spice", head)
        self.assertIn("configuration core_extracted, verdict PARTIAL, exit 0", head)
        self.assertIn("netlist column of spec/values.csv: schematic (12 lines)", head)

    def test_one_table_in_the_rows_order(self):
        rc, text, _, _ = self.cli()
        part = text.split("## Whole circuit")[1].split("## The macro's gain")[0]
        rows = [ln.split("|")[1].strip().split(" (")[0] for ln in part.splitlines()
                if ln.startswith("| ") and not ln.startswith("| row")]
        self.assertEqual(rows, ["gain"] * 3 + ["nonlinearity"] * 3 + ["feedthrough", "bandwidth",
                                "noise"] + ["pd_idd"] * 3)
        self.assertEqual(text.count("| row | corner |"), 1)
        macro = [ln.split("|")[1].strip() for ln in text.split("## The macro's gain")[1].splitlines()
                 if ln.startswith("| c") and not ln.startswith("| corner")]
        self.assertEqual(macro, self.names)

    def test_rows_outside_the_record_are_listed(self):
        self.write_view("all", extra_lines=[["area", "ca", "12.5", "um^2", "configured"]])
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)
        self.assertIn("Rows in a run that this record does not hold: area (all four extracted)", text)


if __name__ == "__main__":
    unittest.main()


class WireLoadSection(unittest.TestCase):
    """The wire-load table of meas/wireload.py, appended to the record as its own section."""

    def write(self, text):
        fd, path = tempfile.mkstemp(suffix=".md")
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_table_is_kept(self):
        path = self.write("| net | estimate fF | extracted fF | macro fF | blocks alone fF |\n"
                          "|---|---|---|---|---|\n| g1 | 13.5 | 13.5 | 119.1 | 105.6 |\n")
        text, failure = et.wireload_section(path)
        self.assertIsNone(failure)
        self.assertIn("| g1 | 13.5 | 13.5 | 119.1 | 105.6 |", text)

    def test_missing_table_fails(self):
        text, failure = et.wireload_section("/nonexistent/wireload.md")
        self.assertIsNotNone(failure)
        self.assertIn("**failed**", text)

    def test_empty_or_garbled_table_fails(self):
        for body in ("", "| net | estimate fF | extracted fF |\n|---|---|---|\n| g1 | 5f | x |\n",
                     "| something else |\n|---|\n| 1 |\n"):
            text, failure = et.wireload_section(self.write(body))
            self.assertIsNotNone(failure, body)
            self.assertIn("**failed**", text)
