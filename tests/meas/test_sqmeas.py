"""Tests of meas/sqmeas.py on synthetic records with known answers.

Each record is written in the wrdata layout (names line, then rows in "% .8e"
as ngspice prints them) to a temporary directory. The expected values are
worked out by hand in the comments beside them.
"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "meas", "sqmeas.py")
sys.path.insert(0, os.path.join(ROOT, "meas"))
import sqmeas  # noqa: E402
from sqmeas import MeasError  # noqa: E402


def write_wrdata(path, columns):
    """Write [(name, array), ...] as wrdata does; a complex array takes two columns."""
    names, cols = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            cols += [values.real, values.imag]
        else:
            names.append(name)
            cols.append(values.astype(float))
    with open(path, "w") as fh:
        fh.write("".join(f" {n:<15}" for n in names) + "\n")
        for row in zip(*cols):
            fh.write("".join(f"{x: .8e} " for x in row) + "\n")


class Records(unittest.TestCase):
    script = SCRIPT
    """Temporary directory, file writer and command-line runner."""

    def setUp(self):
        self._tmp = tempfile.TemporaryDirectory()
        self.dir = self._tmp.name

    def tearDown(self):
        self._tmp.cleanup()

    def file(self, name, columns):
        path = os.path.join(self.dir, name)
        write_wrdata(path, columns)
        return path

    def text_file(self, name, text):
        path = os.path.join(self.dir, name)
        with open(path, "w") as fh:
            fh.write(text)
        return path

    def cli(self, *args):
        run = subprocess.run([sys.executable, self.script, *args],
                             capture_output=True, text=True, timeout=60)
        figures = {}
        for line in run.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return run.returncode, figures, run.stdout, run.stderr

    def assertCliFails(self, *args):
        rc, _, out, err = self.cli(*args)
        self.assertNotEqual(rc, 0)
        self.assertEqual(out, "", "a figure was printed by a failing run")
        self.assertIn("error", err)


# ----------------------------------------------------------------------------


class ReadWrdata(Records):
    AC = (" frequency       lg              lg              vdb\n"
          " 1.00000000e+03  9.99960523e-01 -6.28293727e-03  1.00000000e+00\n"
          " 2.00000000e+03  9.99842100e-01 -1.25650000e-02  2.00000000e+00\n"
          "\n")

    def test_real_and_complex_columns(self):
        d = sqmeas.read_wrdata(self.text_file("ac.txt", self.AC))
        self.assertEqual(list(d), ["frequency", "lg", "vdb"])
        self.assertFalse(np.iscomplexobj(d["frequency"]))
        self.assertTrue(np.iscomplexobj(d["lg"]))
        self.assertEqual(d["lg"][0], 9.99960523e-01 - 6.28293727e-03j)
        np.testing.assert_array_equal(d["vdb"], [1.0, 2.0])

    def check_bad(self, text, word):
        path = self.text_file("bad.txt", text)
        with self.assertRaises(MeasError) as ctx:
            sqmeas.read_wrdata(path)
        self.assertIn(word, str(ctx.exception))

    def test_missing_file(self):
        with self.assertRaises(MeasError):
            sqmeas.read_wrdata(os.path.join(self.dir, "none.txt"))

    def test_empty_file(self):
        self.check_bad("", "empty")
        self.check_bad("\n  \n", "empty")

    def test_no_data_rows(self):
        self.check_bad(" time vout\n", "no data rows")

    def test_wrong_field_count(self):
        self.check_bad(" time vout\n 0 1\n 1e-9\n", "fields")
        self.check_bad(" time vout\n 0 1\n 1e-9 1 2\n", "fields")

    def test_non_numeric_field(self):
        self.check_bad(" time vout\n 0 1\n 1e-9 1.0x\n", "not a number")
        self.check_bad(" time vout\n 0 1\n 1e-9 1_0\n", "not a number")
        # A second header (wrdata appended to an old file) is a non-numeric row.
        self.check_bad(" time vout\n 0 1\n time vout\n", "not a number")

    def test_nan_and_inf(self):
        for tok in ("nan", "-nan", "inf", "-inf", "NaN"):
            self.check_bad(f" time vout\n 0 1\n 1e-9 {tok}\n", "not finite")
        self.check_bad(" time vout\n 0 1\n 1e-9 1e999\n", "overflows")

    def test_header_missing(self):
        self.check_bad(" 0 1\n 1e-9 2\n", "vector names")

    def test_repeated_name(self):
        self.check_bad(" time a b a\n 0 1 2 3\n", "repeated")
        self.check_bad(" time a a a\n 0 1 2 3\n", "repeated")


# ----------------------------------------------------------------------------


def dc_grid(func, vmax=0.1, n=11, v2_outer=False):
    """Rows of a V1 x V2 sweep as a nested ngspice dc sweep would give them."""
    levels = -vmax + (2 * vmax / (n - 1)) * np.arange(n)
    a, b = np.meshgrid(levels, levels, indexing="ij")
    if v2_outer:
        a, b = b, a
    v1, v2 = a.ravel(), b.ravel()
    return v1, v2, func(v1, v2)


class Dc(Records):
    def test_bilinear_surface(self):
        # Vout = 3 mV + 4 V1 V2 + 0.01 V1 - 0.02 V2: an exact fit, gain 4 /V;
        # FS = 3 + 40 + 1 - 2 = 42 mV.
        f = lambda x, y: 3e-3 + 4 * x * y + 0.01 * x - 0.02 * y
        for outer in (False, True):
            r = sqmeas.dc_figures(*dc_grid(f, v2_outer=outer))
            self.assertAlmostEqual(r["gain"], 4.0, places=9)
            self.assertLess(r["nl_pct"], 1e-9)
            self.assertAlmostEqual(r["fs_mv"], 42.0, places=9)

    def test_gain_twice_and_swapped_sign(self):
        self.assertAlmostEqual(
            sqmeas.dc_figures(*dc_grid(lambda x, y: 8 * x * y))["gain"], 8.0, places=9)
        r = sqmeas.dc_figures(*dc_grid(lambda x, y: -4 * x * y))
        self.assertAlmostEqual(r["gain"], -4.0, places=9)
        self.assertAlmostEqual(r["fs_mv"], 40.0, places=9)

    def test_cubic_term(self):
        # V1 = 0.02 m, m = -5..5. The fit takes k V1^3 onto V1 with slope
        # k sum(V1^4)/sum(V1^2) = k 4e-4 * 1958/110 = k 7.12e-3; residual
        # k (V1^3 - 7.12e-3 V1) is largest at V1 = +-0.1: k 2.88e-4.
        # k = 2: FS = 0.04 + 0.002 = 0.042 V, nl = 5.76e-4/0.042 = 1.371429 %.
        # k = -2: FS = 0.038 V, nl = 5.76e-4/0.038 = 1.515789 %. The four-point
        # gain does not see a term in V1 alone: 4 /V in both.
        cases = [(2.0, 1.3714286), (-2.0, 1.5157895)]
        for k, nl in cases:
            for on_v1 in (True, False):
                f = (lambda x, y: 4 * x * y + k * x ** 3) if on_v1 else \
                    (lambda x, y: 4 * x * y + k * y ** 3)
                r = sqmeas.dc_figures(*dc_grid(f))
                self.assertAlmostEqual(r["nl_pct"], nl, places=6)
                self.assertAlmostEqual(r["gain"], 4.0, places=9)

    def test_row_order_does_not_matter(self):
        v1, v2, vout = dc_grid(lambda x, y: 4 * x * y + 2 * x ** 3)
        p = np.random.default_rng(1).permutation(v1.size)
        r = sqmeas.dc_figures(v1[p], v2[p], vout[p])
        self.assertAlmostEqual(r["nl_pct"], 1.3714286, places=6)

    def test_incomplete_grid_fails(self):
        v1, v2, vout = dc_grid(lambda x, y: 4 * x * y)
        with self.assertRaisesRegex(MeasError, "incomplete"):
            sqmeas.dc_figures(v1[:-1], v2[:-1], vout[:-1])
        with self.assertRaisesRegex(MeasError, "incomplete"):
            sqmeas.dc_figures(np.delete(v1, 50), np.delete(v2, 50), np.delete(vout, 50))

    def test_duplicated_point_fails(self):
        v1, v2, vout = dc_grid(lambda x, y: 4 * x * y)
        with self.assertRaisesRegex(MeasError, "more than once"):
            sqmeas.dc_figures(np.append(v1, v1[3]), np.append(v2, v2[3]),
                              np.append(vout, vout[3]))

    def test_asymmetric_axis_fails(self):
        v1, v2, vout = dc_grid(lambda x, y: 4 * x * y)
        with self.assertRaisesRegex(MeasError, "Vmax"):
            sqmeas.dc_figures(v1 + 0.01, v2, vout)
        with self.assertRaisesRegex(MeasError, "Vmax"):
            sqmeas.dc_figures(v1, v2 + 2e-6, vout)

    def test_offset_sign_and_scale(self):
        # Vout(0,0) is the constant term alone: +3 mV and -3 mV, read in mV (not V, not
        # the value at a grid corner, where V1 and V2 terms add 4*0.01 + 0.01*0.1 ...).
        for c in (3e-3, -3e-3):
            for outer in (False, True):
                f = lambda x, y: c + 4 * x * y + 0.01 * x - 0.02 * y + 0.5 * x * x
                r = sqmeas.dc_figures(*dc_grid(f, v2_outer=outer))
                self.assertAlmostEqual(r["offset_mv"], 1e3 * c, places=9)

    def test_offset_needs_a_zero_point(self):
        # 10 levels over -0.1..0.1 step 0.0222 hold no 0 V point: no offset can be read.
        with self.assertRaisesRegex(MeasError, "no value at 0 V"):
            sqmeas.dc_figures(*dc_grid(lambda x, y: 4 * x * y, n=10))

    def test_too_few_values_fails(self):
        with self.assertRaisesRegex(MeasError, "at least 3"):
            sqmeas.dc_figures(*dc_grid(lambda x, y: 4 * x * y, n=2))

    def test_zero_full_scale_fails(self):
        # Vout(+,+) = 4 * 0.1 * 0.1 - 0.04 is zero up to rounding (~1e-17 V).
        with self.assertRaisesRegex(MeasError, "zero"):
            sqmeas.dc_figures(*dc_grid(lambda x, y: 4 * x * y - 0.04))
        with self.assertRaisesRegex(MeasError, "zero"):
            sqmeas.dc_figures(*dc_grid(lambda x, y: 0.0 * x))

    def test_cli(self):
        v1, v2, vout = dc_grid(lambda x, y: 4 * x * y + 2 * x ** 3)
        path = self.file("dc.txt", [("v-sweep", v1), ("v1", v1), ("v2", v2), ("vout", vout)])
        rc, fig, _, err = self.cli("dc", path)
        self.assertEqual(rc, 0, err)
        self.assertEqual(list(fig), ["gain", "nl_pct", "fs_mv", "offset_mv"])
        self.assertAlmostEqual(fig["gain"], 4.0, places=4)
        self.assertAlmostEqual(fig["nl_pct"], 1.37143, places=4)
        self.assertAlmostEqual(fig["fs_mv"], 42.0, places=4)
        self.assertAlmostEqual(fig["offset_mv"], 0.0, places=6)

    def test_cli_offset(self):
        # Vout = -2.5 mV + 4 V1 V2 + 0.01 V1: Vout(0,0) = -2.5 mV, in mV and signed.
        v1, v2, vout = dc_grid(lambda x, y: -2.5e-3 + 4 * x * y + 0.01 * x)
        path = self.file("dc.txt", [("v-sweep", v1), ("v1", v1), ("v2", v2), ("vout", vout)])
        rc, fig, _, err = self.cli("dc", path)
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(fig["offset_mv"], -2.5, places=5)

    def test_cli_fails(self):
        v1, v2, vout = dc_grid(lambda x, y: 4 * x * y)
        self.assertCliFails("dc", self.file("a.txt", [("v-sweep", v1[:-1]), ("v1", v1[:-1]),
                                                      ("v2", v2[:-1]), ("vout", vout[:-1])]))
        self.assertCliFails("dc", self.file("b.txt", [("v-sweep", v1), ("v1", v1), ("vout", vout)]))
        self.assertCliFails("dc", os.path.join(self.dir, "none.txt"))
        self.assertCliFails("dc", self.text_file("c.txt", " v-sweep v1 v2 vout\n 0 0 0 x\n"))


# ----------------------------------------------------------------------------


def ft_points(f1, f2, gain=4.0, offset=5e-3, a=0.1, ftmax=5.0):
    """The six points of the feedthrough deck plus (-a,-a), on
    Vout = offset + gain V1 V2 + f1 V1 + f2 V2 + 0.3 (V1^2 + V2^2)."""
    pts = [(0, 0), (a, 0), (-a, 0), (0, a), (0, -a), (a, a), (-a, -a)]
    v1 = np.array([p[0] for p in pts], dtype=float)
    v2 = np.array([p[1] for p in pts], dtype=float)
    vout = offset + gain * v1 * v2 + f1 * v1 + f2 * v2 + 0.3 * (v1 ** 2 + v2 ** 2)
    return v1, v2, vout, np.full(v1.size, ftmax)


class Ft(Records):
    # f1 = 0.01 /1: ft1 = 1 mV; f2 = 0.03: ft2 = 3 mV (the square terms cancel
    # in the differences). FS = 40 + 1 + 3 + 6 (square terms) = 50 mV.
    # ft1 = 2 %, ft2 = 6 %.

    def test_worse_input_in_both_orders(self):
        r = sqmeas.ft_figures(*ft_points(0.01, 0.03))
        self.assertAlmostEqual(r["ft1_pct"], 2.0, places=9)
        self.assertAlmostEqual(r["ft2_pct"], 6.0, places=9)
        self.assertAlmostEqual(r["ft_pct"], 6.0, places=9)
        self.assertEqual(r["ft_ok"], 0)
        r = sqmeas.ft_figures(*ft_points(0.03, 0.01))
        self.assertAlmostEqual(r["ft1_pct"], 6.0, places=9)
        self.assertAlmostEqual(r["ft2_pct"], 2.0, places=9)
        self.assertAlmostEqual(r["ft_pct"], 6.0, places=9)
        self.assertEqual(r["ft_ok"], 0)

    def test_negative_feedthrough_and_pass(self):
        # f1 = -0.01, f2 = 0.02: FS = 40 - 1 + 2 + 6 = 47 mV; ft = 2/47 = 4.2553 %.
        r = sqmeas.ft_figures(*ft_points(-0.01, 0.02))
        self.assertAlmostEqual(r["ft1_pct"], 100 / 47, places=9)
        self.assertAlmostEqual(r["ft_pct"], 200 / 47, places=9)
        self.assertEqual(r["ft_ok"], 1)
        # The same against a 4 % limit fails.
        self.assertEqual(sqmeas.ft_figures(*ft_points(-0.01, 0.02, ftmax=4.0))["ft_ok"], 0)

    def test_missing_point_fails(self):
        v1, v2, vout, fm = ft_points(0.01, 0.03)
        keep = np.arange(v1.size) != 4  # drop (0, -a)
        with self.assertRaisesRegex(MeasError, "no point"):
            sqmeas.ft_figures(v1[keep], v2[keep], vout[keep], fm[keep])

    def test_zero_full_scale_fails(self):
        # gain 0 and no square terms: Vout(+a,+a) - Vout(0,0) = f1 a + f2 a = 0.
        v1, v2, vout, fm = ft_points(0.01, -0.01, gain=0.0)
        vout = vout - 0.3 * (v1 ** 2 + v2 ** 2)
        with self.assertRaisesRegex(MeasError, "zero"):
            sqmeas.ft_figures(v1, v2, vout, fm)

    def test_varying_limit_fails(self):
        v1, v2, vout, fm = ft_points(0.01, 0.03)
        fm[2] = 4.0
        with self.assertRaisesRegex(MeasError, "constant"):
            sqmeas.ft_figures(v1, v2, vout, fm)

    def test_cli(self):
        v1, v2, vout, fm = ft_points(0.03, 0.01, ftmax=7.0)
        path = self.file("ft.txt", [("v-sweep", v1), ("v1", v1), ("v2", v2),
                                    ("vout", vout), ("ftmax", fm)])
        rc, fig, _, err = self.cli("ft", path)
        self.assertEqual(rc, 0, err)
        self.assertEqual(fig, {"ft1_pct": 6.0, "ft2_pct": 2.0, "ft_pct": 6.0, "ft_ok": 1.0})

    def test_cli_fails(self):
        v1, v2, vout, fm = ft_points(0.03, 0.01)
        self.assertCliFails("ft", self.file("a.txt", [("v-sweep", v1), ("v1", v1), ("v2", v2),
                                                      ("vout", vout)]))
        self.assertCliFails("ft", self.text_file("b.txt", " v-sweep v1 v2 vout ftmax\n"))


# ----------------------------------------------------------------------------


def one_pole(fp, per_decade=20, start=1e3, stop=1e10):
    f = np.logspace(math.log10(start), math.log10(stop),
                    int(round(per_decade * math.log10(stop / start))) + 1)
    return f, 1.0 / (1.0 + 1j * f / fp)


class Ac(Records):
    # One pole: |H|^2 falls to half of |H(fref)|^2 at fp sqrt(1 + 2 (fref/fp)^2),
    # within 2e-5 of fp for fref = 100 kHz.

    def test_one_pole_30mhz(self):
        f, h = one_pole(30e6)
        self.assertAlmostEqual(sqmeas.ac_figures(f, h, 1e5)["bw_mhz"] / 30.0, 1.0, delta=0.01)
        # Off-grid reference, coarser grid, magnitude only.
        f, h = one_pole(30e6, per_decade=10)
        self.assertAlmostEqual(sqmeas.ac_figures(f, np.abs(h), 1.234e5)["bw_mhz"] / 30.0,
                               1.0, delta=0.01)

    def test_twice_the_pole(self):
        f, h = one_pole(60e6)
        self.assertAlmostEqual(sqmeas.ac_figures(f, h, 1e5)["bw_mhz"] / 60.0, 1.0, delta=0.01)

    def test_first_crossing(self):
        # 0 dB, dips to -4 dB at 20 MHz, recovers to 0 dB at 30 MHz, falls to
        # -10 dB at 100 MHz. The first crossing is between 10 MHz (-2 dB) and
        # 20 MHz (-4 dB): frac = 1.0103/2 in log f, f = 10 MHz * 2^0.50515.
        f = np.array([1e5, 1e6, 1e7, 2e7, 3e7, 5e7, 1e8])
        db = np.array([0.0, 0.0, -2.0, -4.0, 0.0, -1.0, -10.0])
        r = sqmeas.ac_figures(f, 10 ** (db / 20), 1e5)
        self.assertAlmostEqual(r["bw_mhz"], 10 * 2 ** 0.50515, places=6)

    def test_reference_level(self):
        # -10 dB at 10 kHz, flat 0 dB 100 kHz..10 MHz, -10 dB at 100 MHz.
        # ref 100 kHz: 0 dB, crossing -3.0103 dB at 10^(7 + 0.30103) = 20 MHz.
        # ref 10^4.5 Hz: -5 dB (interpolated), crossing -8.0103 dB at
        # 10^(7 + 0.80103) = 20 sqrt(10) = 63.2456 MHz.
        f = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
        mag = 10 ** (np.array([-10.0, 0.0, 0.0, 0.0, -10.0]) / 20)
        self.assertAlmostEqual(sqmeas.ac_figures(f, mag, 1e5)["bw_mhz"], 20.0, places=6)
        self.assertAlmostEqual(sqmeas.ac_figures(f, mag, 10 ** 4.5)["bw_mhz"],
                               20 * math.sqrt(10), places=6)

    def test_never_falls_fails(self):
        f = np.logspace(3, 9, 61)
        with self.assertRaisesRegex(MeasError, "never falls"):
            sqmeas.ac_figures(f, np.ones(f.size), 1e5)
        f, h = one_pole(30e6, stop=2e7)
        with self.assertRaisesRegex(MeasError, "never falls"):
            sqmeas.ac_figures(f, h, 1e5)

    def test_reference_outside_fails(self):
        f, h = one_pole(30e6, start=1e6)
        with self.assertRaisesRegex(MeasError, "outside"):
            sqmeas.ac_figures(f, h, 1e5)

    def test_negative_real_fails(self):
        # The real part of a two-pole response turns negative above the poles:
        # a real column that is not a magnitude.
        f, h = one_pole(30e6)
        with self.assertRaisesRegex(MeasError, "negative"):
            sqmeas.ac_figures(f, (h * h).real, 1e5)

    def test_cli(self):
        f, h = one_pole(30e6)
        path = self.file("ac.txt", [("frequency", f), ("vout", h)])
        rc, fig, _, err = self.cli("ac", path, "--ref-hz", "1e5")
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(fig["bw_mhz"] / 30.0, 1.0, delta=0.01)

    def test_cli_fails(self):
        f, h = one_pole(30e6)
        path = self.file("ac.txt", [("frequency", f), ("vout", h)])
        self.assertCliFails("ac", path, "--ref-hz", "1e2")
        self.assertCliFails("ac", self.file("b.txt", [("frequency", f), ("vx", h)]),
                            "--ref-hz", "1e5")
        self.assertCliFails("ac", self.file("c.txt", [("time", f), ("vout", h)]),
                            "--ref-hz", "1e5")


# ----------------------------------------------------------------------------


def loop(a0, poles, per_decade=40, start=1.0, stop=1e10):
    f = np.logspace(math.log10(start), math.log10(stop),
                    int(round(per_decade * math.log10(stop / start))) + 1)
    lg = np.full(f.size, a0, dtype=complex)
    for p in poles:
        lg /= 1.0 + 1j * f / p
    return f, lg


# Two poles at 1 kHz and 10 MHz; A0^2 = 2 (1 + 1e8) puts the unity crossing at
# 10 MHz: PM = 180 - atan(1e4) - 45 = 45.00573 deg.
LOOP_45 = (math.sqrt(2 * (1 + 1e8)), (1e3, 1e7))
# Same poles, crossing at 10 MHz/sqrt(3): x1 = 1e4/sqrt(3), A0^2 = (1 + x1^2) 4/3;
# PM = 180 - 30 - atan(x1) = 60.00992 deg.
LOOP_60 = (math.sqrt((1 + 1e8 / 3) * 4 / 3), (1e3, 1e7))
# Three poles at 1 MHz; A0 = 1/cos^3(70 deg) puts the crossing at
# tan(70 deg) MHz = 2.747477 MHz with phase -210 deg: PM = -30 deg.
LOOP_M30 = (1 / math.cos(math.radians(70)) ** 3, (1e6, 1e6, 1e6))


class Stb(Records):
    def test_two_pole_45(self):
        r = sqmeas.stb_figures(*loop(*LOOP_45))
        self.assertAlmostEqual(r["pm_deg"], 45.00573, delta=0.1)
        self.assertAlmostEqual(r["ugf_mhz"] / 10.0, 1.0, delta=0.005)
        self.assertAlmostEqual(r["dc_gain_db"], 20 * math.log10(LOOP_45[0]), delta=0.01)

    def test_two_pole_60(self):
        r = sqmeas.stb_figures(*loop(*LOOP_60))
        self.assertAlmostEqual(r["pm_deg"], 60.00992, delta=0.1)
        self.assertAlmostEqual(r["ugf_mhz"] / (10.0 / math.sqrt(3)), 1.0, delta=0.005)

    def test_unwrapped_past_180(self):
        # np.angle gives +150 deg at the crossing; unwrapped it is -210.
        r = sqmeas.stb_figures(*loop(*LOOP_M30))
        self.assertAlmostEqual(r["pm_deg"], -30.0, delta=0.1)
        self.assertAlmostEqual(r["ugf_mhz"] / math.tan(math.radians(70)), 1.0, delta=0.005)

    def test_swapped_sign_fails(self):
        f, lg = loop(*LOOP_60)
        with self.assertRaisesRegex(MeasError, "negative-feedback"):
            sqmeas.stb_figures(f, -lg)

    def test_low_gain_fails(self):
        f, lg = loop(0.9, (1e6,))
        with self.assertRaisesRegex(MeasError, "no unity-gain"):
            sqmeas.stb_figures(f, lg)

    def test_no_crossing_fails(self):
        f, lg = loop(*LOOP_60, stop=1e6)
        with self.assertRaisesRegex(MeasError, "never falls"):
            sqmeas.stb_figures(f, lg)

    def test_cli(self):
        f, lg = loop(*LOOP_45)
        rc, fig, _, err = self.cli("stb", self.file("stb.txt", [("frequency", f), ("lg", lg)]))
        self.assertEqual(rc, 0, err)
        self.assertEqual(list(fig), ["pm_deg", "ugf_mhz", "dc_gain_db"])
        self.assertAlmostEqual(fig["pm_deg"], 45.00573, delta=0.1)
        self.assertAlmostEqual(fig["ugf_mhz"], 10.0, delta=0.05)

    def test_cli_fails(self):
        f, lg = loop(*LOOP_45)
        self.assertCliFails("stb", self.file("a.txt", [("frequency", f), ("lg", np.abs(lg))]))
        self.assertCliFails("stb", self.file("b.txt", [("frequency", f), ("lg", -lg)]))


# ----------------------------------------------------------------------------


I0 = 10e-6   # A
TAU = 2e-6   # s


def startup_time(extra=()):
    """0..100 us, dense at the start (t = 100 us * u^2), plus the given knots."""
    t = 100e-6 * np.linspace(0.0, 1.0, 20001) ** 2
    return np.unique(np.concatenate((t, np.asarray(extra, dtype=float))))


def pulse(t, t0, rise, width, height):
    """Trapezoid: rises over `rise` from t0, holds `width`, falls over `rise`."""
    return height * np.interp(t, [t0, t0 + rise, t0 + rise + width, t0 + 2 * rise + width],
                              [0.0, 1.0, 1.0, 0.0])


class Startup(Records):
    def test_rising_exponential(self):
        # I0 (1 - exp(-t/tau)) leaves the 10 % band at tau ln 10 = 4.605170 us.
        t = startup_time()
        r = sqmeas.startup_figures(t, I0 * (1 - np.exp(-t / TAU)), 10.0)
        self.assertAlmostEqual(r["t_ready_us"], 4.605170, delta=1e-3)
        self.assertAlmostEqual(r["final_ua"], 10.0, places=6)

    def test_overshoot_and_sign(self):
        # -I0 (1 + 0.5 exp(-t/tau)): |iref| enters the band from above at tau ln 5.
        t = startup_time()
        r = sqmeas.startup_figures(t, -I0 * (1 + 0.5 * np.exp(-t / TAU)), 10.0)
        self.assertAlmostEqual(r["t_ready_us"], 3.218876, delta=1e-3)

    def test_late_glitch_moves_t_ready(self):
        # +30 % glitch, edges 15.0-15.1 and 15.5-15.6 us: back in the band (+10 %)
        # on the falling edge at 15.5 + 0.1 * (0.2/0.3) = 15.5667 us.
        knots = [15.0e-6, 15.1e-6, 15.5e-6, 15.6e-6]
        t = startup_time(knots)
        i = I0 * (1 - np.exp(-t / TAU)) + pulse(t, 15e-6, 0.1e-6, 0.4e-6, 0.3 * I0)
        self.assertAlmostEqual(sqmeas.startup_figures(t, i, 10.0)["t_ready_us"],
                               15.5667, delta=1e-3)
        # A -30 % dip in the same place gives the same time from below.
        i = I0 * (1 - np.exp(-t / TAU)) - pulse(t, 15e-6, 0.1e-6, 0.4e-6, 0.3 * I0)
        self.assertAlmostEqual(sqmeas.startup_figures(t, i, 10.0)["t_ready_us"],
                               15.5667, delta=1e-3)

    def test_last_of_two_glitches_in_both_orders(self):
        # Glitches at 15 us and 30 us, one +30 %, the other +50 %, either order:
        # the last excursion counts. 30 us + 0.5 + 0.1 * (h - 0.1)/h.
        knots = [15.0e-6, 15.1e-6, 15.5e-6, 15.6e-6, 30.0e-6, 30.1e-6, 30.5e-6, 30.6e-6]
        t = startup_time(knots)
        base = I0 * (1 - np.exp(-t / TAU))
        for h15, h30 in ((0.3, 0.5), (0.5, 0.3)):
            i = base + pulse(t, 15e-6, 0.1e-6, 0.4e-6, h15 * I0) \
                + pulse(t, 30e-6, 0.1e-6, 0.4e-6, h30 * I0)
            expect = 30.5 + 0.1 * (h30 - 0.1) / h30
            self.assertAlmostEqual(sqmeas.startup_figures(t, i, 10.0)["t_ready_us"],
                                   expect, delta=1e-3)

    def test_glitch_inside_band_does_not_count(self):
        knots = [15.0e-6, 15.1e-6, 15.5e-6, 15.6e-6]
        t = startup_time(knots)
        i = I0 * (1 - np.exp(-t / TAU)) + pulse(t, 15e-6, 0.1e-6, 0.4e-6, 0.05 * I0)
        self.assertAlmostEqual(sqmeas.startup_figures(t, i, 10.0)["t_ready_us"],
                               4.605170, delta=1e-3)

    def test_never_left_band(self):
        t = startup_time()
        self.assertEqual(sqmeas.startup_figures(t, np.full(t.size, I0), 10.0)["t_ready_us"], 0.0)

    def test_final_is_time_weighted(self):
        # In 90..100 us: I0 + 1 uA/us * (t - 95 us), sampled 10x denser before
        # 95 us than after. The time-weighted mean is I0 = 10 uA exactly; a plain
        # mean of the samples would give about 9.55 uA.
        t = np.concatenate((np.linspace(0, 90e-6, 91), np.linspace(90e-6, 95e-6, 501)[1:],
                            np.linspace(95e-6, 100e-6, 51)[1:]))
        i = np.where(t < 90e-6, I0, I0 + 1.0 * (t - 95e-6))
        r = sqmeas.startup_figures(t, i, 10.0)
        self.assertAlmostEqual(r["final_ua"], 10.0, places=9)

    def test_dead_reference_is_never_ready(self):
        # A dead reference is ready nowhere in the record: t_ready is the record's end.
        t = startup_time()
        r = sqmeas.startup_figures(t, np.full(t.size, 1e-9), 10.0)
        self.assertAlmostEqual(r["t_ready_us"], 100.0, places=6)
        self.assertEqual(r["started"], 0)
        # 2.9 uA against a typical 10 uA is below 0.3 x typical; 3.1 uA is not.
        self.assertEqual(sqmeas.startup_figures(t, np.full(t.size, 2.9e-6), 10.0)["started"], 0)
        r = sqmeas.startup_figures(t, np.full(t.size, 3.1e-6), 10.0)
        self.assertEqual((r["started"], r["t_ready_us"]), (1, 0.0))

    def test_short_record_fails(self):
        t = startup_time()
        t = t[t <= 80e-6]
        with self.assertRaisesRegex(MeasError, "before 100 us"):
            sqmeas.startup_figures(t, I0 * (1 - np.exp(-t / TAU)), 10.0)

    def test_cli(self):
        t = startup_time()
        path = self.file("su.txt", [("time", t), ("iref", I0 * (1 - np.exp(-t / TAU)))])
        rc, fig, _, err = self.cli("startup", path, "--typical-ua", "10")
        self.assertEqual(rc, 0, err)
        self.assertEqual(list(fig), ["t_ready_us", "final_ua", "started"])
        self.assertAlmostEqual(fig["t_ready_us"], 4.60517, delta=1e-3)
        self.assertAlmostEqual(fig["final_ua"], 10.0, places=4)
        self.assertEqual(fig["started"], 1)

    def test_cli_dead_reference(self):
        # A dead reference is measured, not an error: ready nowhere, t_ready = the record's end.
        t = startup_time()
        path = self.file("dead.txt", [("time", t), ("iref", np.full(t.size, 1e-9))])
        rc, fig, _, err = self.cli("startup", path, "--typical-ua", "10")
        self.assertEqual(rc, 0, err)
        self.assertEqual((fig["t_ready_us"], fig["started"]), (100.0, 0))
        self.assertIn("did not start", err)

    def test_cli_fails(self):
        t = startup_time()
        path = self.file("short.txt", [("time", t[:1000]), ("iref", np.full(1000, I0))])
        self.assertCliFails("startup", path, "--typical-ua", "10")
        self.assertCliFails("startup", self.text_file("g.txt", " time iref\n 0 1e-5\n 1e-4\n"),
                            "--typical-ua", "10")


# ----------------------------------------------------------------------------


FC = 10e6
T = 1 / FC


def demod_time(periods, max_step=T / 20, seed=3):
    """Non-uniform time points: random steps between max_step/5 and max_step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(max_step / 5, max_step, int(periods * T / (max_step / 5)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= periods * T]


def demod_vout(t, gain, quad=False, a1=0.1, a2=0.1, settle=5):
    """Multiplier output gain*v1*v2 with v1 = a1 cos, v2 = a2 cos (or sin), plus a
    50 mV fundamental feedthrough; 1 V of start-up junk before `settle` periods."""
    w = 2 * math.pi * FC
    v2 = a2 * (np.sin(w * t) if quad else np.cos(w * t))
    v = gain * a1 * np.cos(w * t) * v2 + 0.05 * np.cos(w * t + 0.3)
    return np.where(t < settle * T, 1.0, v)


class Demod(Records):
    # gain a1 a2 cos^2 = gain a1 a2 (1 + cos 2wt)/2: mean 20 mV for gain 4 and
    # 100 mV amplitudes, so 2 mean/(a1 a2) = 4.

    def test_known_gain_sign_and_scale(self):
        t = demod_time(27.3)
        for g in (4.0, 8.0, -4.0):
            r = sqmeas.demod_figures(t, demod_vout(t, g), FC, 0.1, 0.1, 6)
            self.assertAlmostEqual(r["gain"] / g, 1.0, delta=0.002)
            self.assertEqual(r["periods"], 21)   # floor(27.3 - 6)

    def test_unequal_amplitudes(self):
        # a1 = 50 mV, a2 = 200 mV: same product, the gain is still 4.
        t = demod_time(27.3)
        r = sqmeas.demod_figures(t, demod_vout(t, 4.0, a1=0.05, a2=0.2), FC, 0.05, 0.2, 6)
        self.assertAlmostEqual(r["gain"], 4.0, delta=0.008)

    def test_quadrature(self):
        # Quadrature record: gain a1 a2 cos sin averages to 0; add 0.4 mV of
        # DC (2 % of the 20 mV in-phase mean): quad_pct = 2. Steps up to T/100:
        # on random steps up to T/20 the trapezoid leaves 0.04..0.07 points of
        # residue from the 20 mV ripple (seeds 3..5 run), beyond this tolerance.
        t = demod_time(27.3, max_step=T / 100)
        vi = demod_vout(t, 4.0)
        for dc in (0.4e-3, -0.4e-3):
            vq = demod_vout(t, 4.0, quad=True) + dc
            r = sqmeas.quad_figures(t, vi, t, vq, FC, 0.1, 0.1, 6)
            self.assertAlmostEqual(r["gain"], 4.0, delta=0.008)
            self.assertAlmostEqual(r["quad_pct"], 2.0, delta=0.02)

    def test_too_few_periods_fails(self):
        t = demod_time(10.0)
        with self.assertRaisesRegex(MeasError, "at least 5"):
            sqmeas.demod_figures(t, demod_vout(t, 4.0), FC, 0.1, 0.1, 6)

    def test_coarse_record_fails(self):
        t = np.arange(0, 30 * T, T / 4)
        with self.assertRaisesRegex(MeasError, "time step"):
            sqmeas.demod_figures(t, demod_vout(t, 4.0), FC, 0.1, 0.1, 6)

    def test_cli(self):
        t = demod_time(27.3, max_step=T / 100)
        pi = self.file("i.txt", [("time", t), ("vout", demod_vout(t, 4.0))])
        pq = self.file("q.txt", [("time", t), ("vout", demod_vout(t, 4.0, quad=True) + 0.4e-3)])
        opts = ["--fc", "10e6", "--a1", "0.1", "--a2", "0.1", "--settle-periods", "6"]
        rc, fig, _, err = self.cli("demod", pi, *opts)
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(fig["gain"], 4.0, delta=0.008)
        self.assertEqual(fig["periods"], 21)
        rc, fig, _, err = self.cli("quad", pi, pq, *opts)
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(fig["gain"], 4.0, delta=0.008)
        self.assertAlmostEqual(fig["quad_pct"], 2.0, delta=0.02)

    def test_cli_fails(self):
        opts = ["--fc", "10e6", "--a1", "0.1", "--a2", "0.1", "--settle-periods", "6"]
        t = demod_time(10.0)
        short = self.file("s.txt", [("time", t), ("vout", demod_vout(t, 4.0))])
        self.assertCliFails("demod", short, *opts)
        t = demod_time(27.3)
        good = self.file("g.txt", [("time", t), ("vout", demod_vout(t, 4.0))])
        self.assertCliFails("quad", good, short, *opts)
        self.assertCliFails("quad", good, os.path.join(self.dir, "none.txt"), *opts)
        self.assertCliFails("demod", good, "--fc", "10e6", "--a1", "0.1", "--a2", "0.1")


# ----------------------------------------------------------------------------


class Idd(Records):
    # |idd| = 200 uA to 50 us, ramps to 400 uA by 51 us, then 400 uA; drawn as a
    # negative (sourced) current. Points 10x denser before 50 us.
    # Over 20.5..80.3 us: 200*29.5 + 300*1 + 400*29.3 = 17920 uA us over 59.8 us.
    def record(self):
        t = np.concatenate((np.linspace(0, 50e-6, 1001), [51e-6], np.linspace(55e-6, 100e-6, 10)))
        return t, -np.interp(t, [0, 50e-6, 51e-6, 100e-6], [200e-6, 200e-6, 400e-6, 400e-6])

    def test_time_weighted_mean(self):
        t, i = self.record()
        r = sqmeas.idd_figures(t, i, 20.5, 80.3)
        self.assertAlmostEqual(r["idd_ua"], 17920 / 59.8, places=6)
        self.assertAlmostEqual(sqmeas.idd_figures(t, i, 0, 100)["idd_ua"], 299.0, places=6)

    def test_window_outside_record_fails(self):
        t, i = self.record()
        with self.assertRaisesRegex(MeasError, "not covered"):
            sqmeas.idd_figures(t, i, 20, 120)
        with self.assertRaisesRegex(MeasError, "empty"):
            sqmeas.idd_figures(t, i, 80, 20)

    def test_cli(self):
        t, i = self.record()
        path = self.file("idd.txt", [("time", t), ("idd", i)])
        rc, fig, _, err = self.cli("idd", path, "--from-us", "20.5", "--to-us", "80.3")
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(fig["idd_ua"], 17920 / 59.8, places=3)

    def test_cli_fails(self):
        t, i = self.record()
        path = self.file("idd.txt", [("time", t), ("idd", i)])
        self.assertCliFails("idd", path, "--from-us", "20", "--to-us", "120")
        self.assertCliFails("idd", self.file("n.txt", [("time", t), ("i", i)]),
                            "--from-us", "20", "--to-us", "80")
        self.assertCliFails("idd", self.file("c.txt", [("time", t), ("idd", i + 0j + 1e-9j)]),
                            "--from-us", "20", "--to-us", "80")



class Wake(Records):
    # 10 MHz carrier, V1 = V2 = 0.1 V: Vout = G/2 * 0.01 * (1 - cos(2 w t)) * env(t), with
    # G = 3.5 /V, pd at 1.2 V falling at 1 us (midpoint 1.005 us); env = 0 before, then
    # 1 - exp(-(t - 1.005 us)/tau). The per-period means follow env; the last period outside
    # +-1 % ends at the first period end past 1.005 us + tau ln(100).
    FC = 10e6

    def record(self, tau=1e-6, gain=3.5, t_end=31e-6):
        t = np.arange(0, t_end + 1e-12, 1e-9)
        pd = np.interp(t, [0, 1e-6, 1.01e-6, t_end], [1.2, 1.2, 0, 0])
        t_pd = 1.005e-6
        env = np.where(t > t_pd, 1 - np.exp(-(t - t_pd) / tau), 0.0)
        vout = gain / 2 * 0.01 * (1 - np.cos(2 * 2 * np.pi * self.FC * t)) * env
        return t, vout, pd

    def expected(self, tau):
        # the per-period mean over [a, a + T] of 1 - exp(-(t - t_pd)/tau) is within 1 % of 1
        # once a >= t_pd + tau * ln(100 * tau * (1 - exp(-T/tau)) / T)
        T = 1 / self.FC
        a = tau * math.log(100 * tau * (1 - math.exp(-T / tau)) / T)
        k = math.ceil(a / T - 1e-9)
        return k * T * 1e6

    def test_known_time_constant(self):
        for tau in (1e-6, 2e-6):
            t, v, pd = self.record(tau=tau)
            r = sqmeas.wake_figures(t, v, pd, self.FC, 0.1, 0.1, 5, 1, 1)
            self.assertEqual(r["woke"], 1)
            self.assertAlmostEqual(r["t_wake_us"], self.expected(tau), places=6)
            self.assertAlmostEqual(r["gain_settled"], 3.5, places=4)

    def test_negative_output_is_not_a_wake(self):
        t, v, pd = self.record()
        r = sqmeas.wake_figures(t, -v, pd, self.FC, 0.1, 0.1, 5, 1, 1)
        self.assertEqual(r["woke"], 0)
        self.assertAlmostEqual(r["t_wake_us"], 31 - 1.005, places=6)

    def test_not_settled_in_record(self):
        t, v, pd = self.record(tau=8e-6)          # 1 % after ~37 us: not within 31 us
        r = sqmeas.wake_figures(t, v, pd, self.FC, 0.1, 0.1, 5, 1, 1)
        self.assertEqual(r["woke"], 0)
        self.assertGreater(r["t_wake_us"], 20)

    def test_pd_never_high_or_never_falls(self):
        t, v, pd = self.record()
        with self.assertRaisesRegex(MeasError, "not high"):
            sqmeas.wake_figures(t, v, 0 * pd, self.FC, 0.1, 0.1, 5, 1, 1)
        with self.assertRaisesRegex(MeasError, "never falls"):
            sqmeas.wake_figures(t, v, 0 * pd + 1.2, self.FC, 0.1, 0.1, 5, 1, 1)

    def test_cli(self):
        t, v, pd = self.record()
        path = self.file("wake.txt", [("time", t), ("vout", v), ("iref", 0 * t), ("vpd", pd)])
        args = ["--fc", "10e6", "--a1", "0.1", "--a2", "0.1", "--settle-us", "5",
                "--tol-pct", "1", "--min-gain", "1"]
        rc, fig, _, err = self.cli("wake", path, *args)
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(fig["t_wake_us"], self.expected(1e-6), places=4)
        self.assertCliFails("wake", self.file("n.txt", [("time", t), ("vout", v)]), *args)
        self.assertCliFails("wake", self.text_file("g.txt", "time vout vpd\n0 x 1\n"), *args)


class Toggle(Records):
    # pd at 1.2 V: high to 1 us, then low 5 us / high 2 us; the reference current is 5 uA
    # while pd is low (rising with tau = 0.2 us) and 0 while pd is high (falling as fast).
    def record(self, dead=(), stuck=()):
        t = np.arange(0, 34e-6 + 1e-12, 5e-9)
        falls = [1e-6, 8e-6, 15e-6, 22e-6, 29e-6]
        rises = [6e-6, 13e-6, 20e-6, 27e-6]
        pd = np.full(t.size, 1.2)
        i = np.zeros(t.size)
        for n, f in enumerate(falls):
            r = rises[n] if n < len(rises) else 1.0
            low = (t >= f) & (t < r)
            pd[low] = 0.0
            if n not in dead:
                i[low] = 5e-6 * (1 - np.exp(-(t[low] - f) / 0.2e-6))
            if n in stuck and n < len(rises):
                high = (t >= r) & (t < falls[n + 1])
                i[high] = 5e-6
        return t, i, pd

    def test_all_start(self):
        t, i, pd = self.record()
        r = sqmeas.toggle_figures(t, i, pd, 1, 10, 2)
        self.assertEqual((r["starts"], r["cycles"]), (5, 5))
        self.assertAlmostEqual(r["final_ua"], 5.0, places=6)

    def test_dead_wake_and_no_turn_off_are_counted_out(self):
        t, i, pd = self.record(dead=(2,))
        self.assertEqual(sqmeas.toggle_figures(t, i, pd, 1, 10, 2)["starts"], 4)
        t, i, pd = self.record(stuck=(0,))            # never turned off before the 2nd wake-up
        self.assertEqual(sqmeas.toggle_figures(t, i, pd, 1, 10, 2)["starts"], 4)
        t, i, pd = self.record(stuck=(1, 3))
        self.assertEqual(sqmeas.toggle_figures(t, i, pd, 1, 10, 2)["starts"], 3)

    def test_fails(self):
        t, i, pd = self.record()
        late = np.where(t > 33e-6, 1.2, pd)           # pd back high before the record's end
        with self.assertRaisesRegex(MeasError, "high at the record's end"):
            sqmeas.toggle_figures(t, i, late, 1, 10, 2)
        with self.assertRaisesRegex(MeasError, "not high at the start"):
            sqmeas.toggle_figures(t, i, 1.2 - pd, 1, 10, 2)
        with self.assertRaisesRegex(MeasError, "zero"):
            sqmeas.toggle_figures(t, 0 * i, pd, 1, 10, 2)
        self.assertCliFails("toggle", self.file("n.txt", [("time", t), ("iref", i)]),
                            "--final-us", "1", "--on-band-pct", "10", "--off-pct", "2")

    def test_cli(self):
        t, i, pd = self.record(dead=(0,))
        path = self.file("toggle.txt", [("time", t), ("iref", i), ("vpd", pd)])
        rc, fig, _, err = self.cli("toggle", path, "--final-us", "1", "--on-band-pct", "10",
                                   "--off-pct", "2")
        self.assertEqual(rc, 0, err)
        self.assertEqual(fig["starts"], 4)
        self.assertEqual(fig["cycles"], 5)

if __name__ == "__main__":
    unittest.main()
