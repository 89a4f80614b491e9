"""Tests of the demodulated gain against carrier frequency: the retimed decks, the settling and
|H|^2 of meas/modelbench.py (--fcurve), and the record writer meas/fcurve_record.py.

Known answers: the decks at 10 MHz are the model bench's; a square-law output 2 G A^2 sin^2 at
each carrier gives G back, and a transient inside the settling time does not reach the mean; a
one-pole gate response is 1/2 in |H|^2 at its pole and a peaking one follows its formula;
synthetic runs at the five corners give their gains back, a fall in both orders picks the
larger one. A run or record that is missing, garbled or not the run's fails with nothing written.
"""

import math
import os
import sys
import unittest

import numpy as np

from tests.meas.test_plots import CORNERS, RunFolders, figures, printed, run
from tests.meas.test_sqmeas import ROOT, write_wrdata

sys.path.insert(0, os.path.join(ROOT, "meas"))
import fcurve_record  # noqa: E402
import modelbench as mb  # noqa: E402

RECORD = os.path.join(ROOT, "meas", "fcurve_record.py")
A = 0.1


def deck(path):
    with open(os.path.join(ROOT, path), encoding="utf-8") as fh:
        return fh.read()


def tran(text):
    """(step, tstop) of a deck's one tran line."""
    line = [x for x in text.splitlines() if x.startswith("tran ")]
    assert len(line) == 1, line
    _, step, stop, _, tmax = line[0].split()
    units = {"n": 1e-9, "u": 1e-6}
    num = [float(v[:-1]) * units[v[-1]] if v[-1] in units else float(v) for v in (step, stop, tmax)]
    return num[0], num[1]


def square_law_record(path, fc, gain, settle, periods, points=40, junk=1.0):
    """vout = gain A^2 (1 - cos 2 w t) / 2 (mean gain A^2 / 2), with `junk` volts added before
    the last tenth of the settling time (a transient that settling must cut off)."""
    # two points past the record's end: the file's 9 digits must not cut the last period short
    t = np.arange(0, (settle + periods) * points + 3) / (fc * points)
    v = gain * A * A * (1 - np.cos(4 * math.pi * fc * t)) / 2
    v = v + np.where(t < 0.9 * settle / fc, junk, 0.0)
    write_wrdata(path, [("time", t), ("vout", v)])


def peaking(f, fn=40e6, q=0.9, fz=150e6):
    s = 1j * np.asarray(f)
    return (1 + s / fz) / (1 + s / (fn * q) + (s / fn) ** 2)


class Retime(unittest.TestCase):
    def test_ten_mhz_is_the_model_bench(self):
        # bench demod: 0.5 ns steps, 4 us (20 + 20 periods); the model: 22 us (20 + 200)
        for path, periods in (("bench/demod.sp", mb.TR_PERIODS),
                              ("model/demod.sp", mb.MODEL_PERIODS)):
            text = deck(path)
            new, record = mb.retime(text, 10e6, periods, "10mhz")
            for a, b in zip(tran(new), tran(text)):
                self.assertAlmostEqual(a / b, 1.0, places=12)
            self.assertEqual(new.count("sin(0 0.1 10000000 0 0 0)"), 2)
            self.assertTrue(record.endswith("demod_10mhz.txt"), record)
            self.assertIn(f"wrdata {record} vout", new)

    def test_other_carriers(self):
        text = deck("bench/demod.sp")
        for f_mhz, settle in ((1, 20), (2, 20), (5, 20), (15, 30), (20, 40)):
            fc = f_mhz * 1e6
            self.assertEqual(mb.fcurve_settle_periods(fc), settle)
            new, record = mb.retime(text, fc, 20, mb.fcurve_tag(f_mhz))
            step, stop = tran(new)
            self.assertAlmostEqual(step * fc, 1 / 200, places=12)
            self.assertAlmostEqual(stop * fc, settle + 20, places=9)
            self.assertEqual(new.count(f"sin(0 0.1 {fc:.10g} 0 0 0)"), 2)
            self.assertNotIn("10meg", new)
            self.assertEqual(record, f"demod_{f_mhz}mhz.txt")

    def test_garbled_decks_fail(self):
        text = deck("bench/demod.sp")
        one_source = text.replace("sin(0 0.1 10meg 0 0 0)", "sin(0 0.1 5meg 0 0 0)", 1)
        for bad in (one_source, text.replace("tran 0.5n", "tran 1n"),
                    text.replace("wrdata demod.txt vout", "wrdata demod.txt vout v(outp)"), ""):
            with self.assertRaises(mb.BenchError):
                mb.retime(bad, 1e6, 20, "1mhz")
        with self.assertRaises(mb.BenchError):
            mb.retime(text, 1e6, 0, "1mhz")
        with self.assertRaises(mb.BenchError):
            mb.fcurve_settle_periods(0.0)


class Settled(RunFolders):
    def test_known_gain_each_carrier(self):
        # the junk volt sits inside 2 us at 20 MHz (40 periods): 20 periods of settling would see it
        for f_mhz in mb.FCURVE_MHZ:
            fc = f_mhz * 1e6
            settle = mb.fcurve_settle_periods(fc)
            for gain in (3.5, -2.0):
                path = os.path.join(self.dir, f"r{f_mhz}.txt")
                square_law_record(path, fc, gain, settle, 20)
                got = mb.demod_gain_at(path, fc, settle)
                self.assertAlmostEqual(got["gain"], gain, delta=1e-6)
                self.assertEqual(got["periods"], 20)

    def test_missing_or_garbled_record_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.demod_gain_at(os.path.join(self.dir, "none.txt"), 1e6, 20)
        path = self.text_file("bad.txt", " time vout\n 0 x\n")
        with self.assertRaises(mb.BenchError):
            mb.demod_gain_at(path, 1e6, 20)


class GateH2(unittest.TestCase):
    F = np.logspace(5, 9, 161)   # the summer bench's ac dec 40 100k 1g

    def test_one_pole(self):
        # |H|^2 = 1/2 at the pole (|H| would read 0.707), scaled and turned records alike
        h = 3.0 * np.exp(0.4j) / (1 + 1j * self.F / 20e6)
        self.assertAlmostEqual(mb.gate_h2(self.F, h, 20e6), 0.5, delta=1e-3)
        self.assertAlmostEqual(mb.gate_h2(self.F, h, 1e6), 1 / (1 + 0.05 ** 2), delta=1e-4)

    def test_peaking(self):
        h = peaking(self.F)
        for f in (1e6, 2e6, 5e6, 10e6, 15e6, 20e6):
            want = abs(peaking(f)) ** 2 / abs(h[0]) ** 2
            self.assertAlmostEqual(mb.gate_h2(self.F, h, f) / want, 1.0, delta=2e-4)
        self.assertGreater(mb.gate_h2(self.F, h, 20e6), 1.1)

    def test_bad_records_fail(self):
        h = peaking(self.F)
        for f, hh, fc in ((self.F, h, 2e9), (self.F, h, 5e5), (self.F[::-1], h, 1e7),
                          (self.F, np.where(self.F > 5e7, 0, h), 1e7), (self.F[:1], h[:1], 1e7),
                          (self.F, np.where(self.F > 5e7, np.nan, h), 1e7)):
            with self.assertRaises(mb.BenchError):
                mb.gate_h2(f, hh, fc)


class Record(RunFolders):
    DC = {"tt": 3.4, "ss_hot": 3.5, "ss_cold": 4.0, "ff_cold": 3.1, "ff_cold_rhigh": 3.8}
    # transistors' fall to 20 MHz, linear in frequency (%): ss_cold falls most
    FALL = {"tt": -5.0, "ss_hot": -9.0, "ss_cold": -16.0, "ff_cold": -3.0, "ff_cold_rhigh": -7.0}

    def gains(self, corner):
        dc, fall = self.DC[corner], self.FALL[corner]
        tr = [dc * (1 + fall / 100 * (f - 1) / 19) for f in mb.FCURVE_MHZ]
        return tr, [1.05 * g for g in tr]

    def corner_run(self, corner, tamper=None, drop=None, **kw):
        tr, model = self.gains(corner)
        gate = peaking(GateH2.F)
        figs = {"gain_dc_tr": self.DC[corner], "gain_dc_model": 1.05 * self.DC[corner]}
        for f_mhz, g_tr, g_m in zip(mb.FCURVE_MHZ, tr, model):
            tag = mb.fcurve_tag(f_mhz)
            figs[f"gain_tr_{tag}"], figs[f"gain_model_{tag}"] = g_tr, g_m
            h2 = mb.gate_h2(GateH2.F, gate, f_mhz * 1e6)
            figs[f"h2_{tag}"], figs[f"h2g_{tag}"] = h2, h2 * self.DC[corner]
        if tamper:
            figs[tamper] *= 1.01
        folder = self.make_run(corner, "fcurve", [("blk_summer_ac.txt",
                                                   [("frequency", GateH2.F), ("v(g1)", gate)])],
                               command=printed(figs), **kw)
        for f_mhz, g_tr, g_m in zip(mb.FCURVE_MHZ, tr, model):
            fc, tag = f_mhz * 1e6, mb.fcurve_tag(f_mhz)
            settle = mb.fcurve_settle_periods(fc)
            for name, g in ((f"demod_{tag}.txt", g_tr), (f"model_demod_{tag}.txt", g_m)):
                if name != drop:
                    square_law_record(os.path.join(folder, name), fc, g, settle, 5)
        return folder

    def all_runs(self, skip=None, **kw):
        for c in CORNERS:
            if c != skip:
                self.corner_run(c, **kw)
        return self.runs()

    def paths(self):
        return os.path.join(self.dir, "out.md"), os.path.join(self.dir, "out.png")

    def test_known_curves(self):
        md, png = self.paths()
        rc, out, err = run(RECORD, self.all_runs(), md, png, "--made", "test run")
        self.assertEqual(rc, 0, err)
        fig = figures(out)
        for c in CORNERS:
            tr, model = self.gains(c)
            for i, f_mhz in enumerate(mb.FCURVE_MHZ):
                tag = mb.fcurve_tag(f_mhz)
                self.assertAlmostEqual(fig[f"tr_{c}_{tag}"], tr[i], delta=1e-4)
                self.assertAlmostEqual(fig[f"model_{c}_{tag}"], model[i], delta=1e-4)
                want = abs(peaking(f_mhz * 1e6)) ** 2 / abs(peaking(GateH2.F[0])) ** 2
                self.assertAlmostEqual(fig[f"h2g_{c}_{tag}"] / (want * self.DC[c]), 1.0, delta=2e-4)
        self.assertAlmostEqual(fig["largest_fall_pct"], -16.0, delta=1e-3)
        self.assertIn("largest fall at ss_cold", out)
        self.assertSmallPng(png)
        with open(md, encoding="utf-8") as fh:
            text = fh.read()
        self.assertIn("run: test run", text)
        self.assertIn("| ss_cold | 4.0000 | 4.0000 |", text)
        self.assertIn("-16.00 % at ss_cold", text)

    def test_largest_fall_both_orders(self):
        a = {"corner": "a", "tr": [4.0, 3.9, 3.8, 3.7, 3.6, 3.4]}    # -15 %
        b = {"corner": "b", "tr": [3.0, 3.0, 3.0, 2.95, 2.9, 2.85]}  # -5 %
        c = {"corner": "c", "tr": [3.0, 3.0, 3.05, 3.1, 3.15, 3.3]}  # +10 %
        for entries in ([a, b, c], [c, b, a], [b, a, c]):
            corner, fall = fcurve_record.largest_fall(entries)
            self.assertEqual(corner, "a")
            self.assertAlmostEqual(fall, -15.0, places=9)

    def test_worst_model_error_both_signs(self):
        e = {"tr": [3.0] * 6, "model": [3.03, 3.0, 2.85, 3.0, 3.06, 3.0]}   # +1, -5, +2 %
        self.assertEqual(fcurve_record.worst_model_error(e)[0], 5)
        self.assertAlmostEqual(fcurve_record.worst_model_error(e)[1], -5.0, places=9)
        e["model"] = [2.97, 3.0, 3.15, 3.0, 2.94, 3.0]                      # -1, +5, -2 %
        self.assertAlmostEqual(fcurve_record.worst_model_error(e)[1], 5.0, places=9)

    def assertNothingWritten(self, runs):
        md, png = self.paths()
        rc, _, err = run(RECORD, runs, md, png)
        self.assertEqual(rc, 1)
        self.assertIn("fcurve_record:", err)
        self.assertFalse(os.path.exists(md) or os.path.exists(png))

    def test_missing_corner_fails(self):
        self.assertNothingWritten(self.all_runs(skip="ss_cold"))

    def test_failed_run_fails(self):
        self.all_runs(skip="tt")
        self.corner_run("tt", rc="2")
        self.assertNothingWritten(self.runs())

    def test_missing_record_fails(self):
        self.all_runs(skip="ff_cold")
        self.corner_run("ff_cold", drop="model_demod_15mhz.txt")
        self.assertNothingWritten(self.runs())

    def test_figure_not_the_records_fails(self):
        for name in ("gain_tr_20mhz", "h2_5mhz", "h2g_1mhz"):
            with self.subTest(name=name):
                self._tmp.cleanup()
                self.setUp()
                self.all_runs(skip="tt")
                self.corner_run("tt", tamper=name)
                self.assertNothingWritten(self.runs())


if __name__ == "__main__":
    unittest.main()
