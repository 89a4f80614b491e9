"""Tests of meas/extracted_table.py on small fake sets of run folders.

Each fake run is laid out as `signoff sim signoff/sqdemod.toml BENCH --corner X [--schematic]
--out RUNS/VIEW/X/BENCH` leaves it (spec/BENCH/X/run.log, post.log), with the exit status in
RUNS/VIEW/X/BENCH.rc and the output in BENCH.log, as `make extracted` writes them.
"""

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

# Figures of a run that meets everything, by view and bench.
GOOD = {
    "sch": {"dc": {"gain": 4.0, "nl_pct": 1.5, "fs_mv": 40.0, "offset_mv": 0.0},
            "ac": {"bw_mhz": 32.0}},
    "ext": {"dc": {"gain": 3.8, "nl_pct": 1.6, "fs_mv": 38.0, "offset_mv": 0.0},
            "ac": {"bw_mhz": 30.0}},
}
SUMMARY = {"sch": "Schematic of summer, core, cmfb, bias", "ext": "Schematic of summer, cmfb, bias"}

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
[[spec]]
name = "nonlinearity"
figure = "dc.nl_pct"
max = 4
[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 20
corners = ["cb"]
[[spec]]
name = "startup"
figure = "startup.t_ready_us"
max = 20
"""


class FakeRuns(unittest.TestCase):
    def setUp(self):
        self._tmp = tempfile.TemporaryDirectory()
        self.dir = self._tmp.name
        self.runs = os.path.join(self.dir, "runs")
        self.corners = os.path.join(self.dir, "corners.toml")
        self.limits = os.path.join(self.dir, "limits.toml")
        with open(self.corners, "w") as fh:
            fh.write(CORNERS_TOML)
        with open(self.limits, "w") as fh:
            fh.write(LIMITS_TOML)
        self.names = ["ca", "cb", "cc"]
        for v in ("sch", "ext"):
            for x in self.names:
                for b in et.BENCHES:
                    self.write_run(v, x, b)

    def tearDown(self):
        self._tmp.cleanup()

    def folder(self, v, x, b):
        return os.path.join(self.runs, v, x, b, "spec", b, x)

    def write_run(self, v, x, b, post_extra=None, rc="0", post_text=None, log="", summary=None):
        d = self.folder(v, x, b)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "run.log"), "w") as fh:
            fh.write("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
        post = dict(GOOD[v][b], **(post_extra or {}))
        with open(os.path.join(d, "post.log"), "w") as fh:
            if post_text is not None:
                fh.write(post_text)
            else:
                fh.writelines(f"{k} = {val}\n" for k, val in post.items())
        base = os.path.join(self.runs, v, x, b)
        if rc is None:
            if os.path.exists(base + ".rc"):
                os.remove(base + ".rc")
        else:
            with open(base + ".rc", "w") as fh:
                fh.write(f"{rc}\n")
        summary = SUMMARY[v] if summary is None else summary
        with open(base + ".log", "w") as fh:
            fh.write(f"{b} {x}: ...\n{log}")
            if summary:
                fh.write(f"Not a sign-off. {summary}; runs in {base}/spec\n")

    def table(self):
        names = et.corners(self.corners)
        lims = et.limits(self.limits, names)
        runs = et.load_runs(self.runs, names)
        rows = et.summarise(names, runs, lims)
        return {(r["corner"], r["bench"], r["name"]): r for r in rows}, rows, runs

    def cli(self):
        out = os.path.join(self.dir, "extracted.md")
        p = subprocess.run([sys.executable, SCRIPT, self.runs, out, "--made", "test",
                            "--limits", self.limits, "--corners", self.corners],
                           capture_output=True, text=True, timeout=60)
        text = open(out).read() if os.path.exists(out) else ""
        return p.returncode, text, p.stdout, p.stderr

    def row_line(self, text, corner, figure):
        lines = [ln for ln in text.splitlines()
                 if ln.startswith(f"| {corner} |") and f"({figure})" in ln]
        self.assertEqual(len(lines), 1, lines)
        return [c.strip() for c in lines[0].strip("|").split("|")]


class Limits(unittest.TestCase):
    def test_the_specification_rows(self):
        # The project's own files: gain 2..6, nl <= 4, bandwidth >= 20 at ss_hot and ss_cold only.
        names = et.corners(os.path.join(ROOT, "signoff", "corners.toml"))
        self.assertEqual(names, ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_cold_rhigh"])
        lims = et.limits(os.path.join(ROOT, "signoff", "sqdemod.limits.toml"), names)
        self.assertEqual((lims["dc.gain"]["lo"], lims["dc.gain"]["hi"]), (2, 6))
        self.assertEqual((lims["dc.nl_pct"]["lo"], lims["dc.nl_pct"]["hi"]), (None, 4))
        self.assertEqual((lims["ac.bw_mhz"]["lo"], lims["ac.bw_mhz"]["hi"]), (20, None))
        self.assertEqual(lims["ac.bw_mhz"]["binds"], ["ss_hot", "ss_cold"])
        self.assertEqual(lims["dc.gain"]["binds"], names)

    def test_missing_row_is_an_error(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "l.toml")
            with open(p, "w") as fh:
                fh.write(LIMITS_TOML.replace('figure = "ac.bw_mhz"', 'figure = "ac.bw"'))
            with self.assertRaises(et.ConfigError):
                et.limits(p, ["ca", "cb", "cc"])


class Difference(FakeRuns):
    def test_known_difference(self):
        # gain 4.0 schematic, 3.8 extracted: (3.8 - 4.0)/4.0 = -5.00 %; bw 32 -> 30: -6.25 %.
        t, _, _ = self.table()
        self.assertAlmostEqual(t[("ca", "dc", "gain")]["diff"], -5.0)
        self.assertAlmostEqual(t[("cb", "ac", "bw_mhz")]["diff"], -6.25)
        # nl 1.5 -> 1.6: +6.67 %, the sign follows extracted minus schematic
        self.assertAlmostEqual(t[("cc", "dc", "nl_pct")]["diff"], 100 * 0.1 / 1.5)
        rc, text, _, err = self.cli()
        self.assertEqual(rc, 0, err)
        cells = self.row_line(text, "ca", "dc.gain")
        self.assertEqual(cells[4:8], ["4", "3.8", "-5.00", "met"])
        self.assertEqual(self.row_line(text, "cb", "ac.bw_mhz")[6], "-6.25")

    def test_views_not_swapped(self):
        self.write_run("ext", "ca", "dc", post_extra={"gain": 5.0})
        t, _, _ = self.table()
        r = t[("ca", "dc", "gain")]
        self.assertEqual((r["cells"]["sch"][0].value, r["cells"]["ext"][0].value), (4.0, 5.0))
        self.assertAlmostEqual(r["diff"], 25.0)

    def test_largest_difference_in_both_orders(self):
        # Against a schematic gain of 4.0: -20 % at one corner and +10 % at another, then +20 %
        # and -10 %; the largest in size wins, whatever its sign, in both orders of the corners.
        for big, small in ((3.2, 4.4), (4.8, 3.6)):
            for a, b in (("ca", "cc"), ("cc", "ca")):
                self.write_run("ext", a, "dc", post_extra={"gain": big})
                self.write_run("ext", b, "dc", post_extra={"gain": small})
                self.write_run("ext", "cb", "dc", post_extra={"gain": 4.0})
                _, rows, _ = self.table()
                w = et.worsts(self.names, rows)[("dc", "gain")]
                self.assertEqual(w["largest"][0], a)
                self.assertAlmostEqual(w["largest"][1], 100 * (big - 4.0) / 4.0)

    def test_least_margin_in_both_orders(self):
        # extracted gain 2.3 is 0.3 inside 2; 5.8 is 0.2 inside 6: the least margin is 5.8.
        for a, b in (("ca", "cc"), ("cc", "ca")):
            self.write_run("ext", a, "dc", post_extra={"gain": 2.3})
            self.write_run("ext", b, "dc", post_extra={"gain": 5.8})
            _, rows, _ = self.table()
            self.assertEqual(et.worsts(self.names, rows)[("dc", "gain")]["least"], (b, 5.8))

    def test_least_margin_lower_limit_in_both_orders(self):
        for low, high in ((21.0, 40.0), (40.0, 21.0)):
            self.write_run("ext", "cb", "ac", post_extra={"bw_mhz": low})
            # cc is not a binding corner of bandwidth: its lower figure is not the least margin
            self.write_run("ext", "cc", "ac", post_extra={"bw_mhz": 5.0})
            _, rows, _ = self.table()
            self.assertEqual(et.worsts(self.names, rows)[("ac", "bw_mhz")]["least"], ("cb", low))


class Binding(FakeRuns):
    def test_bandwidth_recorded_outside_its_corners(self):
        self.write_run("ext", "ca", "ac", post_extra={"bw_mhz": 15.0})
        t, _, _ = self.table()
        r = t[("ca", "ac", "bw_mhz")]
        self.assertFalse(r["binding"])
        self.assertEqual(r["status"], "recorded")
        self.assertEqual(r["missed"], [])
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)
        cells = self.row_line(text, "ca", "ac.bw_mhz")
        self.assertEqual(cells[3], "recorded (binds at cb only)")
        self.assertEqual(cells[5], "15")
        self.assertIn("binds at cb only", text.split("| corner |")[0])

    def test_miss_at_binding_corner(self):
        self.write_run("ext", "cb", "ac", post_extra={"bw_mhz": 18.0}, rc="1",
                       log="row bandwidth, missed on the schematic: 18 MHz (at least 20) at cb\n")
        t, _, runs = self.table()
        self.assertIsNone(runs[("ext", "cb", "ac")].failure)
        r = t[("cb", "ac", "bw_mhz")]
        self.assertEqual(r["missed"], ["ext"])
        self.assertEqual(r["status"], "missed: extracted")
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)            # a miss is a finding, not a failed run
        cells = self.row_line(text, "cb", "ac.bw_mhz")
        self.assertEqual(cells[5], "**18 miss**")
        self.assertEqual(cells[7], "**missed: extracted**")

    def test_upper_limit_miss(self):
        self.write_run("sch", "cc", "dc", post_extra={"nl_pct": 4.5})
        t, _, _ = self.table()
        self.assertEqual(t[("cc", "dc", "nl_pct")]["missed"], ["sch"])


class Failed(FakeRuns):
    def assert_failed(self, v, x, bench, name):
        t, _, _ = self.table()
        r = t[(x, bench, name)]
        self.assertIn(v, r["failed"])
        self.assertTrue(r["status"].startswith("FAILED"), r["status"])
        self.assertIsNone(r["diff"])
        rc, text, _, err = self.cli()
        self.assertEqual(rc, 1)
        cells = self.row_line(text, x, f"{bench}.{name}")
        self.assertEqual(cells[4 if v == "sch" else 5], "**failed**")
        self.assertEqual(cells[6], "**failed**")
        self.assertTrue(cells[7].startswith("**FAILED"), cells[7])
        self.assertNotIn("met", cells[7])
        return text

    def test_missing_run_folder(self):
        shutil.rmtree(os.path.join(self.runs, "ext", "cb", "ac"))
        self.assert_failed("ext", "cb", "ac", "bw_mhz")

    def test_missing_exit_status(self):
        self.write_run("sch", "ca", "dc", rc=None)
        text = self.assert_failed("sch", "ca", "dc", "gain")
        self.assertIn("did not finish", text)

    def test_non_zero_exit_with_figures(self):
        self.write_run("ext", "cc", "dc", rc="1")
        self.assert_failed("ext", "cc", "dc", "nl_pct")

    def test_garbled_figure(self):
        self.write_run("ext", "ca", "dc", post_text="gain = 3.8e\nnl_pct = 1.6\n")
        self.assert_failed("ext", "ca", "dc", "gain")

    def test_figure_not_printed(self):
        self.write_run("sch", "cb", "ac", post_text="ref_db = -3\n")
        self.assert_failed("sch", "cb", "ac", "bw_mhz")

    def test_wrong_view(self):
        # an "extracted" run whose output says that the core ran as its schematic
        self.write_run("ext", "cb", "dc", summary=SUMMARY["sch"])
        text = self.assert_failed("ext", "cb", "dc", "gain")
        self.assertIn("not extracted", text)

    def test_view_not_stated(self):
        self.write_run("sch", "cc", "ac", summary="")
        self.assert_failed("sch", "cc", "ac", "bw_mhz")

    def test_failed_run_is_not_the_least_margin(self):
        # the extracted run at cc failed after printing the gain nearest its limit
        self.write_run("ext", "cc", "dc", post_extra={"gain": 5.9}, rc="2")
        self.write_run("ext", "ca", "dc", post_extra={"gain": 5.0})
        _, rows, _ = self.table()
        w = et.worsts(self.names, rows)[("dc", "gain")]
        self.assertEqual(w["least"], ("ca", 5.0))
        self.assertEqual(w["gave"], 2)
        rc, text, _, _ = self.cli()
        self.assertIn("1 of 3 binding corners without an extracted figure", text)

    def test_bad_limits(self):
        with open(self.limits, "w") as fh:
            fh.write("[[spec]\n")
        rc, _, _, err = self.cli()
        self.assertEqual(rc, 2)
        self.assertIn("error", err)


class Document(FakeRuns):
    def test_header_names_generator_and_command(self):
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)
        head = "\n".join(text.splitlines()[:5])
        self.assertIn("Generated by meas/extracted_table.py", head)
        self.assertIn("make extracted", head)
        self.assertIn("signoff sim signoff/sqdemod.toml BENCH --corner X -j 1", head)
        self.assertIn("--schematic", head)
        self.assertIn("Run: test.", text)
        self.assertIn("Schematic of summer, cmfb, bias (6 runs)", text)
        self.assertIn("Schematic of summer, core, cmfb, bias (6 runs)", text)
        # one table: every corner three rows, in the corners' order
        rows = [ln.split("|")[1].strip() for ln in text.splitlines() if ln.startswith("| c")
                and not ln.startswith("| corner")]
        self.assertEqual(rows, [x for x in self.names for _ in range(3)])
        self.assertEqual(text.count("| corner |"), 1)

    def test_list_corners(self):
        p = subprocess.run([sys.executable, SCRIPT, "--list-corners", "--corners", self.corners],
                           capture_output=True, text=True, timeout=60)
        self.assertEqual(p.returncode, 0)
        self.assertEqual(p.stdout.split(), self.names)


if __name__ == "__main__":
    unittest.main()
