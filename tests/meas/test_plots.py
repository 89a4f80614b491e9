"""Tests of the plot scripts meas/plot_datasheet.py and meas/plot_demod.py: each prints the
figure it plots, computed by sqmeas, and fails with no plot on a missing record."""

import os
import subprocess
import sys

import numpy as np

from tests.meas.test_sqmeas import ROOT, Records, write_wrdata

DATASHEET = os.path.join(ROOT, "meas", "plot_datasheet.py")
DEMOD = os.path.join(ROOT, "meas", "plot_demod.py")


def run(*args):
    p = subprocess.run([sys.executable, *args], capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def figures(stdout):
    return {k.strip(): float(v) for k, v in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


class Datasheet(Records):
    def spec_dir(self, gain, pole_hz):
        g = np.round(np.arange(-0.1, 0.1001, 0.02), 6)
        v1, v2 = (a.ravel() for a in np.meshgrid(g, g, indexing="ij"))
        os.makedirs(os.path.join(self.dir, "spec", "dc", "tt"))
        write_wrdata(os.path.join(self.dir, "spec", "dc", "tt", "dc.txt"),
                     [("v1", v1), ("v2", v2), ("vout", gain * v1 * v2)])
        f = np.logspace(4, 9, 201)
        os.makedirs(os.path.join(self.dir, "spec", "ac", "ss_hot"))
        write_wrdata(os.path.join(self.dir, "spec", "ac", "ss_hot", "ac.txt"),
                     [("frequency", f), ("vout", 0.01 / (1 + 1j * f / pole_hz))])
        return os.path.join(self.dir, "spec")

    def test_known_gain_and_pole(self):
        # Vout = 3.5 V1 V2 exactly: gain 3.5 /V, 0 % nonlinearity; one pole at 30 MHz is -3 dB there.
        rc, out, err = run(DATASHEET, self.spec_dir(3.5, 30e6), os.path.join(self.dir, "png"))
        self.assertEqual(rc, 0, err)
        fig = figures(out)
        self.assertAlmostEqual(fig["gain"], 3.5, places=4)
        self.assertAlmostEqual(fig["nl_pct"], 0.0, places=3)
        self.assertAlmostEqual(fig["bw_mhz_ss_hot"], 30.0, delta=0.3)
        for name in ("dc_transfer_tt.png", "ac_response.png"):
            self.assertTrue(os.path.getsize(os.path.join(self.dir, "png", name)) > 0)

    def test_missing_record_fails(self):
        spec = self.spec_dir(3.5, 30e6)
        os.remove(os.path.join(spec, "dc", "tt", "dc.txt"))
        rc, _, _ = run(DATASHEET, spec, os.path.join(self.dir, "png"))
        self.assertEqual(rc, 1)
        self.assertFalse(os.path.exists(os.path.join(self.dir, "png")))


class Demod(Records):
    def test_known_gain(self):
        # Vout = A1 A2 G/2 (1 - cos 2wt) for in-phase 100 mV inputs: mean G/2 * 0.01, gain G = 4.
        t = np.linspace(0, 4e-6, 8001)
        vout = 0.1 * 0.1 * 4.0 / 2 * (1 - np.cos(2 * np.pi * 2 * 10e6 * t))
        path = self.file("demod.txt", [("time", t), ("vout", vout)])
        rc, out, err = run(DEMOD, path, os.path.join(self.dir, "d.png"))
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(figures(out)["gain"], 4.0, places=3)

    def test_missing_record_fails(self):
        rc, _, _ = run(DEMOD, os.path.join(self.dir, "none.txt"), os.path.join(self.dir, "d.png"))
        self.assertEqual(rc, 1)
        self.assertFalse(os.path.exists(os.path.join(self.dir, "d.png")))
