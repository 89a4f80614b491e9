"""Tests of meas/iqmeas.py on synthetic I/Q records with known answers."""

import math
import os
import sys
import unittest

import numpy as np

from tests.meas.test_sqmeas import Records

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "meas", "iqmeas.py")
sys.path.insert(0, os.path.join(ROOT, "meas"))
import iqmeas  # noqa: E402
from sqmeas import MeasError  # noqa: E402

FC = 10e6


class IqRecords(Records):
    script = SCRIPT


def grid(step=0.025):
    """A V1 x V2 grid over +-100 mV (9 x 9 at 25 mV), V3 = -V2."""
    axis = np.round(np.arange(-0.1, 0.1 + 1e-9, step), 9)
    v1, v2 = (a.ravel() for a in np.meshgrid(axis, axis, indexing="ij"))
    return v1, v2, -v2


class Naming(unittest.TestCase):
    def test_channel_before_unit(self):
        out = iqmeas.suffixed({"gain": 1, "nl_pct": 2, "dc_gain_db": 3, "t_wake_us": 4, "woke": 5},
                              "q", ("gain", "nl_pct", "dc_gain_db", "t_wake_us", "woke"))
        self.assertEqual(out, {"gain_q": 1, "nl_q_pct": 2, "dc_gain_q_db": 3, "t_wake_q_us": 4,
                               "woke_q": 5})


class Dc(IqRecords):
    def test_each_channel_against_its_own_carrier(self):
        v1, v2, v3 = grid()
        # I: 3.0 V1 V2; Q: 4.0 V1 V3 plus 1 mV of V1^2 curvature (nl = 1e-3*0.005/0.04 over FS)
        vi = 3.0 * v1 * v2
        vq = 4.0 * v1 * v3 + 0.1 * v1 ** 2
        r = iqmeas.dc_figures(v1, v2, v3, vi, vq)
        self.assertAlmostEqual(r["gain_i"], 3.0, places=9)
        self.assertAlmostEqual(r["gain_q"], 4.0, places=9)
        self.assertAlmostEqual(r["nl_i_pct"], 0.0, places=6)
        self.assertGreater(r["nl_q_pct"], 1.0)
        self.assertAlmostEqual(r["fs_q_mv"], 40.0 + 1.0, places=6)

    def test_q_fed_from_the_in_phase_carrier_reads_negative(self):
        v1, v2, v3 = grid()
        r = iqmeas.dc_figures(v1, v2, v3, 3.0 * v1 * v2, 3.0 * v1 * v2)
        self.assertAlmostEqual(r["gain_q"], -3.0, places=9)

    def test_cli_and_garbled(self):
        v1, v2, v3 = grid()
        path = self.file("dc.txt", [("v-sweep", v1), ("v1", v1), ("v2", v2), ("v3", v3),
                                    ("vouti", 2.5 * v1 * v2), ("voutq", 5.0 * v1 * v3)])
        rc, fig, _, _ = self.cli("dc", path)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig["gain_i"], 2.5, places=5)
        self.assertAlmostEqual(fig["gain_q"], 5.0, places=5)
        self.assertCliFails("dc", self.file("n.txt", [("v-sweep", v1), ("v1", v1), ("v2", v2),
                                                     ("v3", v3), ("vouti", v1)]))
        self.assertCliFails("dc", self.text_file("g.txt", "v1 v2 v3 vouti voutq\n1 x 2 3 4\n"))
        self.assertCliFails("dc", os.path.join(self.dir, "missing.txt"))


class Dc4(IqRecords):
    V1 = np.array([-0.1, -0.1, 0.1, 0.1])
    V2 = np.array([-0.1, 0.1, -0.1, 0.1])

    def figures(self, gi, gq, tol=10.0):
        return iqmeas.dc4_figures(self.V1, self.V2, -self.V2, gi * self.V1 * self.V2 + 0.01,
                                  gq * self.V1 * -self.V2 - 0.02, tol)

    def test_ratio_and_its_band(self):
        r = self.figures(3.0, 3.27)
        self.assertAlmostEqual(r["gain_i"], 3.0, places=9)
        self.assertAlmostEqual(r["gain_q"], 3.27, places=9)
        self.assertAlmostEqual(r["ratio"], 1.09, places=9)
        self.assertEqual(r["ratio_ok"], 1)
        self.assertEqual(self.figures(3.0, 3.33)["ratio_ok"], 0)   # +11 %
        self.assertEqual(self.figures(3.33, 3.0)["ratio_ok"], 1)   # 3.0/3.33 = 0.9009: in
        self.assertAlmostEqual(self.figures(3.33, 3.0)["ratio"], 3.0 / 3.33, places=9)
        self.assertEqual(self.figures(3.0, 2.69)["ratio_ok"], 0)   # -10.3 %
        self.assertEqual(self.figures(3.0, -3.0)["ratio_ok"], 0)   # carrier swapped

    def test_bad_records_fail(self):
        with self.assertRaises(MeasError):
            iqmeas.dc4_figures(self.V1[:3], self.V2[:3], -self.V2[:3], self.V1[:3],
                               self.V1[:3], 10)
        with self.assertRaises(MeasError):                      # two points alike
            iqmeas.dc4_figures(self.V1, np.array([-0.1, -0.1, -0.1, 0.1]), -self.V2,
                               self.V1, self.V1, 10)
        with self.assertRaises(MeasError):
            self.figures(3.0, 3.0, tol=0)
        path = self.text_file("g.txt", "v-sweep v1 v2 v3 vouti voutq\n0 0.1 0.1 -0.1 nan 1\n")
        self.assertCliFails("dc4", path, "--tol-pct", "10")


class Ac(IqRecords):
    def record(self, fi, fq):
        f = np.logspace(4, 9, 201)
        return f, 1 / (1 + 1j * f / fi), 2 / (1 + 1j * f / fq)

    def test_each_bandwidth_and_the_worse_in_both_orders(self):
        for fi, fq in ((30e6, 25e6), (25e6, 30e6)):
            f, vi, vq = self.record(fi, fq)
            r = iqmeas.ac_figures(f, vi, vq, 1e5)
            self.assertAlmostEqual(r["bw_i_mhz"], fi / 1e6, delta=0.05)
            self.assertAlmostEqual(r["bw_q_mhz"], fq / 1e6, delta=0.05)
            self.assertAlmostEqual(r["bw_mhz"], 25.0, delta=0.05)

    def test_cli_missing_vector_fails(self):
        f, vi, _ = self.record(30e6, 25e6)
        self.assertCliFails("ac", self.file("a.txt", [("frequency", f), ("vouti", vi)]),
                            "--ref-hz", "1e5")


class Stb(IqRecords):
    def loop(self, p2):
        # 100 (40 dB) with poles at 10 kHz and p2: two-pole loop, PM from its second pole
        f = np.logspace(3, 9, 481)
        return f, 100 / ((1 + 1j * f / 1e4) * (1 + 1j * f / p2))

    def test_worse_margin_in_both_orders(self):
        f, lo = self.loop(1e6)      # unity gain ~0.79 MHz, PM ~52 deg
        _, hi = self.loop(10e6)     # unity gain ~1 MHz, PM ~84 deg
        for a, b in ((lo, hi), (hi, lo)):
            r = iqmeas.stb_figures(f, a, f, b)
            self.assertLess(r["pm_deg"], 60)
            self.assertAlmostEqual(r["pm_deg"], min(r["pm_i_deg"], r["pm_q_deg"]))
            # |lg| at 1 kHz: 100/|1 + 0.1j| -> 39.957 dB
            self.assertAlmostEqual(r["dc_gain_i_db"], 39.957, delta=0.01)
        r = iqmeas.stb_figures(f, lo, f, hi)
        # PM = 180 - atan(fu/1e4) - atan(fu/p2) at |lg| = 1
        fu = r["ugf_i_mhz"] * 1e6
        self.assertAlmostEqual(r["pm_i_deg"], 180 - math.degrees(math.atan(fu / 1e4))
                               - math.degrees(math.atan(fu / 1e6)), delta=0.2)
        self.assertGreater(r["pm_q_deg"], 80)

    def test_positive_feedback_fails(self):
        f, lo = self.loop(1e6)
        with self.assertRaises(MeasError):
            iqmeas.stb_figures(f, lo, f, -lo)


class Quad(IqRecords):
    def record(self, mean_i, mean_q, t_end=6e-6):
        t = np.arange(0, t_end + 1e-12, 0.5e-9)
        ripple = 0.01 * np.cos(2 * 2 * np.pi * FC * t)
        return t, mean_i + ripple, mean_q - ripple

    def runs(self, sys_q, sys_i, off_i=0.004, off_q=-0.003, mean=0.016):
        # A, B: I at mean, Q at off_q +- sys_q; C, D: Q at mean, I at off_i +- sys_i
        return [self.record(mean + off_i, off_q + sys_q), self.record(mean + off_i, off_q - sys_q),
                self.record(off_i + sys_i, mean + off_q), self.record(off_i - sys_i, mean + off_q)]

    def test_offset_free_figures_in_both_orders(self):
        # q_in_i = 2 sys_q / (2 (mean + off_i)) = 0.0002/0.020 = 1 %; i_in_q = 0.0001/0.013
        r = iqmeas.quad_figures(self.runs(2e-4, 1e-4), FC, 0.1, 0.1, 20)
        self.assertAlmostEqual(r["q_in_i_pct"], 100 * 2e-4 / 0.020, places=6)
        self.assertAlmostEqual(r["i_in_q_pct"], 100 * 1e-4 / 0.013, places=6)
        self.assertAlmostEqual(r["quad_pct"], 1.0, places=6)
        self.assertAlmostEqual(r["gain_i"], 2 * 0.020 / 0.01, places=6)
        r = iqmeas.quad_figures(self.runs(1e-4, 2e-4), FC, 0.1, 0.1, 20)
        self.assertAlmostEqual(r["quad_pct"], 100 * 2e-4 / 0.013, places=6)
        self.assertEqual(r["periods"], 40)

    def test_offset_alone_reads_zero(self):
        r = iqmeas.quad_figures(self.runs(0.0, 0.0, off_i=0.01, off_q=0.01), FC, 0.1, 0.1, 20)
        self.assertAlmostEqual(r["quad_pct"], 0.0, places=9)

    def test_three_runs_or_short_runs_fail(self):
        with self.assertRaises(MeasError):
            iqmeas.quad_figures(self.runs(1e-4, 1e-4)[:3], FC, 0.1, 0.1, 20)
        short = self.runs(1e-4, 1e-4)
        short[2] = self.record(0.0, 0.016, t_end=2.2e-6)
        with self.assertRaises(MeasError):
            iqmeas.quad_figures(short, FC, 0.1, 0.1, 20)

    def test_cli(self):
        paths = [self.file(f"{k}.txt", [("time", t), ("vouti", vi), ("voutq", vq)])
                 for k, (t, vi, vq) in zip("abcd", self.runs(2e-4, 1e-4))]
        args = ("--fc", "10e6", "--a1", "0.1", "--a2", "0.1", "--settle-periods", "20")
        rc, fig, _, _ = self.cli("quad", *paths, *args)
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig["quad_pct"], 1.0, places=4)
        t, vi, _ = self.record(0.01, 0.0)
        paths[3] = self.file("n.txt", [("time", t), ("vouti", vi)])
        self.assertCliFails("quad", *paths, *args)


class Wake(IqRecords):
    def record(self, tau_i, tau_q, t_end=31e-6):
        t = np.arange(0, t_end + 1e-12, 1e-9)
        pd = np.interp(t, [0, 1e-6, 1.01e-6, t_end], [1.2, 1.2, 0, 0])
        t_pd = 1.005e-6
        out = []
        for tau in (tau_i, tau_q):
            env = np.where(t > t_pd, 1 - np.exp(-(t - t_pd) / tau), 0.0)
            out.append(3.5 / 2 * 0.01 * (1 - np.cos(2 * 2 * np.pi * FC * t)) * env)
        return t, out[0], out[1], pd

    def test_slower_channel_in_both_orders(self):
        for ti, tq in ((1e-6, 2e-6), (2e-6, 1e-6)):
            t, vi, vq, pd = self.record(ti, tq)
            r = iqmeas.wake_figures(t, vi, vq, pd, fc=FC, a1=0.1, a2=0.1, settle_us=5,
                                    tol_pct=1, min_gain=1)
            self.assertGreater(r["t_wake_us"], 8.5)            # 2 us x ln(100) = 9.2 us
            self.assertLess(r["t_wake_us"], 9.5)
            self.assertEqual(r["t_wake_us"], max(r["t_wake_i_us"], r["t_wake_q_us"]))
            self.assertLess(min(r["t_wake_i_us"], r["t_wake_q_us"]), 5)

    def test_cli_missing_pd_fails(self):
        t, vi, vq, _ = self.record(1e-6, 1e-6)
        self.assertCliFails("wake", self.file("w.txt", [("time", t), ("vouti", vi), ("voutq", vq)]),
                            "--fc", "10e6", "--a1", "0.1", "--a2", "0.1", "--settle-us", "5",
                            "--tol-pct", "1", "--min-gain", "1")


if __name__ == "__main__":
    unittest.main()
