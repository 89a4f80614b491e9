"""Tests of meas/records.py: the measurements on signals with known answers, the choice of worsts
in both orders, and records written from fake run folders where a run is missing or garbled.

Fake runs are laid out as `make records-*` leaves them: a job's BASE.rc (exit status) and
BASE.log (output) beside BASE, a signoff sim run's folder BASE/spec/BENCH/FOLDER with run.log and
post.log (a deck bench) or command.log (the model bench), a model deck's folder BASE with its
ngspice log and wrdata record.
"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from tests.meas.test_sqmeas import ROOT, write_wrdata

sys.path.insert(0, os.path.join(ROOT, "meas"))
import records as rec  # noqa: E402

SCRIPT = os.path.join(ROOT, "meas", "records.py")
FC = 10e6
SUMMARY = "Not a sign-off. Schematic of summer, cmfb, bias; runs in x/spec\n"


class Spectrum(unittest.TestCase):
    """A known sum of cosines: every harmonic at its own amplitude, none moved by a factor 2."""

    def signal(self, points, jitter=False):
        periods = 50
        t = np.arange(periods * points + 1) / (FC * points)
        if jitter:
            # non-uniform record, twice as fine: points shifted by up to 1/8 of its step, so
            # that no step is longer than the resampling grid's (1/points of a period)
            t = np.arange(2 * periods * points + 1) / (FC * 2 * points)
            t[1:-1] += (np.sin(np.arange(1, t.size - 1)) / 8) / (FC * 2 * points)
        w = 2 * math.pi * FC
        v = (0.020 + 0.017 * np.cos(2 * w * t + 0.3) + 1e-3 * np.cos(w * t - 1.0)
             + 4e-5 * np.cos(4 * w * t) + 2e-4 * np.sin(3 * w * t) + 1.3e-7 * np.cos(6 * w * t))
        return t, v, periods

    def test_known_cosines(self):
        t, v, periods = self.signal(400)
        h = rec.harmonics(t, v, FC, 0.0, periods, 400)
        want = {0: 0.020, 1: 1e-3, 2: 0.017, 3: 2e-4, 4: 4e-5, 5: 0.0, 6: 1.3e-7}
        for k, a in want.items():
            self.assertAlmostEqual(h[k], a, delta=1e-9, msg=f"harmonic {k}")

    def test_negative_mean_keeps_its_sign(self):
        t, v, periods = self.signal(200)
        h = rec.harmonics(t, -v, FC, 0.0, periods, 200)
        self.assertAlmostEqual(h[0], -0.020, delta=1e-9)
        self.assertAlmostEqual(h[2], 0.017, delta=1e-9)

    def test_nonuniform_record(self):
        # linear resampling of a non-uniform record onto 400 points a period: within 0.1 %
        t, v, periods = self.signal(400, jitter=True)
        h = rec.harmonics(t, v, FC, 0.0, periods, 400)
        self.assertAlmostEqual(h[2], 0.017, delta=0.017 * 1e-3)
        self.assertAlmostEqual(h[0], 0.020, delta=0.020 * 1e-4)

    def test_short_or_coarse_record_fails(self):
        t, v, periods = self.signal(100)
        with self.assertRaises(rec.RecordError):
            rec.harmonics(t, v, FC, 0.0, periods + 1, 100)      # window past the record's end
        with self.assertRaises(rec.RecordError):
            rec.harmonics(t, v, FC, 0.0, periods, 400)          # grid finer than the record


class Ripple(unittest.TestCase):
    """m + a sin(2 pi f t) through a first-order low-pass of corner fl:
    p-p = 2a / sqrt(1 + (f/fl)^2), mean m."""

    def check(self, f_lp):
        points, periods = 400, 400
        t = np.arange(periods * points + 1) / (FC * points)
        m, a = 0.0207, 0.0173
        v = m + a * np.sin(2 * math.pi * 2 * FC * t)
        r = rec.ripple(t, v, FC, 0.0, periods, points, f_lp)
        want = 2 * a / math.sqrt(1 + (2 * FC / f_lp) ** 2)
        self.assertAlmostEqual(r["pp_mv"], 1e3 * want, delta=1e3 * want * 1e-3)
        self.assertAlmostEqual(r["mean_mv"], 1e3 * m, delta=1e3 * m * 1e-4)
        self.assertAlmostEqual(r["pct"], 100 * want / m, delta=100 * want / m * 1e-3)
        tau = 1 / (2 * math.pi * f_lp)
        self.assertEqual(r["from_periods"], math.ceil(rec.SETTLE_TAUS * tau * FC))
        return r

    def test_1mhz(self):
        self.check(1e6)        # 2a/sqrt(401): 1.728 mV p-p

    def test_10mhz(self):
        self.check(10e6)       # 2a/sqrt(5): 15.5 mV p-p

    def test_lowpass_step(self):
        # x = 1 from the first sample, y from 0: y = 1 - exp(-t/tau) at every sample, exactly
        h, tau = 1e-9, 1e-7
        y = rec.lowpass(np.ones(1001), h, tau, 0.0)
        self.assertAlmostEqual(y[1000], 1 - math.exp(-1000 * h / tau), places=12)
        y = rec.lowpass(np.linspace(0, 1, 1001), h, tau, 0.0)
        # ramp of slope s = 1/(1000 h): y = s (t - tau (1 - exp(-t/tau)))
        s = 1 / (1000 * h)
        t = 1000 * h
        self.assertAlmostEqual(y[1000], s * (t - tau * (1 - math.exp(-t / tau))), places=12)

    def test_no_period_left_fails(self):
        t = np.arange(10 * 100 + 1) / (FC * 100)
        with self.assertRaises(rec.RecordError):
            rec.ripple(t, np.ones_like(t), FC, 0.0, 10, 100, 100e3)


def grid(step, vmax, f):
    levels = np.round(np.arange(-vmax, vmax + step / 2, step), 9)
    v1, v2 = np.meshgrid(levels, levels, indexing="ij")
    v1, v2 = v1.ravel(), v2.ravel()
    return v1, v2, f(v1, v2)


class Difference(unittest.TestCase):
    def test_largest_in_both_orders(self):
        def law(a, b):
            return 4.0 * a * b               # FS = 4 * 0.01 = 40 mV
        model = grid(0.005, 0.1, law)
        for p, q in (((0.04, -0.06), (-0.1, 0.02)), ((-0.1, 0.02), (0.04, -0.06))):
            tr = list(grid(0.02, 0.1, law))
            out = tr[2].copy()
            i = np.nonzero((np.abs(tr[0] - p[0]) < 1e-9) & (np.abs(tr[1] - p[1]) < 1e-9))[0][0]
            j = np.nonzero((np.abs(tr[0] - q[0]) < 1e-9) & (np.abs(tr[1] - q[1]) < 1e-9))[0][0]
            out[i] += 2e-3       # model - transistors = -2 mV: 5 % of FS, the largest
            out[j] -= 1e-3       # +1 mV: 2.5 %
            d = rec.largest_difference(model, (tr[0], tr[1], out))
            self.assertAlmostEqual(d["diff_pct"], 5.0, places=9)
            self.assertAlmostEqual(d["signed_mv"], -2.0, places=9)
            self.assertEqual((round(d["v1"], 3), round(d["v2"], 3)), p)
            self.assertEqual(d["points"], 121)

    def test_point_missing_from_the_model_fails(self):
        model = grid(0.005, 0.1, lambda a, b: a * b)
        tr = grid(0.02, 0.1, lambda a, b: a * b)
        gone = (np.abs(model[0] - 0.04) < 1e-9) & (np.abs(model[1] + 0.06) < 1e-9)
        with self.assertRaises(rec.RecordError):
            rec.largest_difference(tuple(a[~gone] for a in model), tr)

    def test_subset(self):
        v1, v2, vo = grid(0.005, 0.1, lambda a, b: a + 10 * b)
        s1, s2, so = rec.grid_subset(v1, v2, vo, 0.02, 0.1)
        self.assertEqual(s1.size, 121)
        np.testing.assert_allclose(so, s1 + 10 * s2)


class CmRange(unittest.TestCase):
    def cells(self, met):
        return [(v, {"met": m}) for v, m in zip(rec.CM_VALUES, met)]

    def test_range_around_nominal(self):
        n = len(rec.CM_VALUES)
        k = rec.CM_VALUES.index(rec.CM_NOMINAL)
        met = [False] * 3 + [True] * (n - 3)
        self.assertEqual(rec.cm_range(self.cells(met)),
                         (rec.CM_VALUES[3], rec.CM_VALUES[-1], "miss", "sweep's end"))
        met = [True] * (n - 2) + [False] * 2
        self.assertEqual(rec.cm_range(self.cells(met)),
                         (rec.CM_VALUES[0], rec.CM_VALUES[-3], "sweep's end", "miss"))
        # a met point beyond a miss is not in the range
        met = [True] * n
        met[k - 2] = False
        met[k + 1] = False
        self.assertEqual(rec.cm_range(self.cells(met))[:2], (rec.CM_VALUES[k - 1], rec.CM_NOMINAL))
        met[k] = False
        self.assertIsNone(rec.cm_range(self.cells(met)))

    def test_failed_run_bounds_the_range(self):
        cells = self.cells([True] * len(rec.CM_VALUES))
        cells[2] = (cells[2][0], {"why": "no exit status"})
        self.assertEqual(rec.cm_range(cells)[0], rec.CM_VALUES[3])
        self.assertEqual(rec.cm_range(cells)[2], "failed run")


class Spread(unittest.TestCase):
    def test_both_orders(self):
        for a, b in (((1.14, 0), (1.32, 70)), ((1.32, 70), (1.14, 0))):
            cells = {a: {"g": 3.9}, (1.2, 27): {"g": 4.1}, b: {"g": 4.6}, (1.2, 0): {"why": "x"}}
            self.assertEqual(rec.spread(cells, "g"), (3.9, a, 4.6, b))


class FakeRuns(unittest.TestCase):
    """Records written from fake run folders: a good set, then one run missing or garbled."""

    CORNERS = '''kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 70
'''

    def setUp(self):
        self._tmp = tempfile.TemporaryDirectory()
        self.dir = self._tmp.name
        self.runs = os.path.join(self.dir, "runs")
        self.corners = os.path.join(self.dir, "corners.toml")
        with open(self.corners, "w") as fh:
            fh.write(self.CORNERS)
        for x in ("tt", "ss_hot"):
            self.model_bench(os.path.join(self.runs, "model", x), x)
            self.dc_bench(os.path.join(self.runs, "dc", "tr", x), x)
            self.surface(os.path.join(self.runs, "dc", "model", x))

    def tearDown(self):
        self._tmp.cleanup()

    @staticmethod
    def status(base, rc="0", log=SUMMARY):
        os.makedirs(os.path.dirname(base), exist_ok=True)
        if rc is not None:
            with open(base + ".rc", "w") as fh:
                fh.write(f"{rc}\n")
        with open(base + ".log", "w") as fh:
            fh.write(log)

    def model_bench(self, base, folder, figures=None, rc="0"):
        d = os.path.join(base, "spec", "model", folder)
        os.makedirs(d, exist_ok=True)
        figs = {n: 1.0 for n, _, _ in rec.MODEL_FIGURES}
        figs.update(figures or {})
        with open(os.path.join(d, "command.log"), "w") as fh:
            fh.writelines(f"{k} = {v}\n" for k, v in figs.items())
        self.status(base, rc)
        return d

    def dc_bench(self, base, x, gain=3.8):
        d = rec.tr_dc_folder(base, x)
        os.makedirs(d, exist_ok=True)
        v1, v2, vo = grid(0.02, 0.1, lambda a, b: gain * a * b)
        write_wrdata(os.path.join(d, "dc.txt"), [("v-sweep", v1), ("v1", v1), ("v2", v2),
                                                 ("vout", vo)])
        with open(os.path.join(d, "run.log"), "w") as fh:
            fh.write("ngspice run\n")
        with open(os.path.join(d, "post.log"), "w") as fh:
            fh.write(f"gain = {gain}\nnl_pct = 0\nfs_mv = {gain * 10}\n")
        self.status(base)

    def surface(self, base, gain=4.0):
        os.makedirs(base, exist_ok=True)
        v1, v2, vo = grid(0.005, 0.1, lambda a, b: gain * a * b + 0.02 * a ** 2)
        write_wrdata(os.path.join(base, "dc_surface.txt"), [("v-sweep", v1), ("v1", v1),
                                                            ("v2", v2), ("vout", vo)])
        with open(os.path.join(base, "dc_surface.log"), "w") as fh:
            fh.write("Circuit: model_dc_surface\n")
        self.status(base)

    def write(self, record="dc"):
        out = os.path.join(self.dir, "doc", f"{record}.md")
        p = subprocess.run([sys.executable, SCRIPT, "write", record, self.runs, out, "--made",
                            "test"], capture_output=True, text=True, timeout=120,
                           env=dict(os.environ))
        return p.returncode, (open(out).read() if os.path.exists(out) else ""), p.stderr

    def table(self):
        return rec.dc_record(self.runs, ["tt", "ss_hot"])

    def test_good_set(self):
        rows = self.table()
        self.assertEqual([r["why"] for r in rows], [{}, {}])
        r = rows[0]
        # model 4.0 a b + 0.02 a^2, transistors 3.8 a b: four-point gains 4.0 and 3.8; the
        # largest difference, 0.2*0.01 + 0.02*0.01 = 2.2 mV at (+-0.1, +-0.1), is 2.2/38 of FS
        self.assertAlmostEqual(r["model"]["gain"], 4.0, places=9)
        self.assertAlmostEqual(r["tr"]["gain"], 3.8)
        self.assertAlmostEqual(r["diff"]["diff_pct"], 100 * 2.2 / 38, places=6)
        self.assertAlmostEqual(abs(r["diff"]["v1"]), 0.1)

    def test_missing_exit_status_fails(self):
        os.remove(os.path.join(self.runs, "dc", "tr", "ss_hot.rc"))
        rows = self.table()
        self.assertIn("transistors", rows[1]["why"])
        self.assertIsNone(rows[1]["tr"])
        self.assertEqual(rows[0]["why"], {})

    def test_garbled_figure_fails(self):
        d = os.path.join(rec.tr_dc_folder(os.path.join(self.runs, "dc", "tr", "tt"), "tt"),
                         "post.log")
        with open(d, "w") as fh:
            fh.write("gain = 3.8e\nnl_pct = 0\nfs_mv = 38\n")
        self.assertIn("not a number", self.table()[0]["why"]["transistors"])

    def test_garbled_record_fails(self):
        with open(os.path.join(self.runs, "dc", "model", "tt", "dc_surface.txt"), "a") as fh:
            fh.write("1 2 3\n")
        self.assertIn("model", self.table()[0]["why"])

    def test_failed_model_bench_voids_its_card(self):
        self.model_bench(os.path.join(self.runs, "model", "tt"), "tt", rc="2")
        self.assertIn("model bench", self.table()[0]["why"]["model"])

    def test_transistors_not_extracted_fails(self):
        self.status(os.path.join(self.runs, "dc", "tr", "tt"),
                    log="Not a sign-off. Schematic of summer, core, cmfb, bias; runs in x\n")
        self.assertIn("transistors", self.table()[0]["why"])

    def test_written_record_marks_failure_and_exits_1(self):
        rc, text, err = self.write_with_corners()
        self.assertEqual(rc, 0, err)
        self.assertIn("Generated by meas/records.py", text)
        self.assertIn("None: every run finished", text)
        os.remove(os.path.join(self.runs, "dc", "model", "ss_hot", "dc_surface.txt"))
        rc, text, err = self.write_with_corners()
        self.assertEqual(rc, 1)
        line = [ln for ln in text.splitlines() if ln.startswith("| ss_hot |")][0]
        self.assertIn("**failed**", line)
        self.assertIn("ss_hot, model:", text)

    def write_with_corners(self):
        # the corners file of the fake set, through the module (the CLI reads the project's)
        out = os.path.join(self.dir, "doc", "dc.md")
        failures = rec.write_record("dc", self.runs, out, "test", corners_file=self.corners)
        return (1 if failures else 0), open(out).read(), "\n".join(failures)

    def test_empty_runs_folder_fails_every_row(self):
        out = os.path.join(self.dir, "doc", "pvt.md")
        failures = rec.write_record("pvt", os.path.join(self.dir, "none"), out, "test",
                                    corners_file=self.corners)
        self.assertEqual(len(failures), len(rec.PVT_VDD) * len(rec.PVT_TEMP))
        self.assertIn("**failed**", open(out).read())

    def test_cli_exits_1_on_missing_runs(self):
        rc, text, err = self.write("demod")
        self.assertEqual(rc, 1, err)
        self.assertIn("long record", text)
        self.assertIn("**failed**", text)


class Pvt(unittest.TestCase):
    def test_point_must_match(self):
        with tempfile.TemporaryDirectory() as d:
            base = os.path.join(d, "pvt", rec.pvt_tag(1.14, 0))
            folder = os.path.join(base, "spec", "model", "tt_temp_0.0_vdd_1.14")
            os.makedirs(folder)
            with open(os.path.join(folder, "command.log"), "w") as fh:
                fh.writelines(f"{n} = 4.0\n" for n in rec.PVT_FIGURES)
            with open(os.path.join(folder, "model_demod.sp"), "w") as fh:
                fh.write("* title\n.temp 0\n.param vdd=1.2\n")     # the wrong supply
            FakeRuns.status(base)
            cells = rec.pvt_record(d)
            self.assertIn("vdd = 1.2, not 1.14", cells[(1.14, 0)]["why"])
            with open(os.path.join(folder, "model_demod.sp"), "w") as fh:
                fh.write("* title\n.temp 0\n.param vdd=1.14\n")
            cells = rec.pvt_record(d)
            self.assertNotIn("why", cells[(1.14, 0)])
            self.assertEqual(cells[(1.14, 0)]["model_gain"], 4.0)


class Jobs(unittest.TestCase):
    def test_lines(self):
        lines = rec.jobs("dc", "R", ["tt", "ss_hot"])
        self.assertEqual(len(lines), 4)
        self.assertEqual(lines[2], "R/dc/tr/tt signoff sim signoff/sqdemod.toml dc --corner tt "
                                   "--at dcstep=0.02 -j 1 --out R/dc/tr/tt")
        self.assertIn("--param vcmi=0.78", lines[0])
        cm = rec.jobs("cm", "R", ["tt"])
        self.assertEqual(len(cm), 2 * len(rec.CM_VALUES))
        self.assertIn("--at vcmi=0.60 --at dcstep=0.02 -j 1", cm[0])
        long = rec.jobs("demod", "R", ["tt"])[0]
        self.assertIn("--param tstop=0.001002 --param tmax=2.5e-10", long)
        with self.assertRaises(rec.RecordError):
            rec.jobs("nope", "R", ["tt"])

    def test_deck_without_card_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = subprocess.run([sys.executable, SCRIPT, "deck", "dc_surface", "--corner", "tt",
                                "--card", d, "--out", os.path.join(d, "o")],
                               capture_output=True, text=True, timeout=60)
            self.assertEqual(p.returncode, 1)
            self.assertIn("sqdemod.osdi", p.stderr)


if __name__ == "__main__":
    unittest.main()
