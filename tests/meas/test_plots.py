"""Tests of the datasheet's plot generators (meas/plot_datasheet.py, plot_demod.py,
plot_model.py, plot_ft_hist.py) on small synthetic runs laid out as `make datasheet` and
`make mismatch` leave them: each prints the figures it plots, with known answers here; a run
that did not run, or a record that is missing, garbled or not its run's, fails with no plot."""

import os
import subprocess
import sys
import unittest

import numpy as np

from tests.meas.test_sqmeas import ROOT, Records, write_wrdata

sys.path.insert(0, os.path.join(ROOT, "meas"))
import sqmeas  # noqa: E402

DATASHEET = os.path.join(ROOT, "meas", "plot_datasheet.py")
DEMOD = os.path.join(ROOT, "meas", "plot_demod.py")
WAKE = os.path.join(ROOT, "meas", "plot_wake.py")
MODEL = os.path.join(ROOT, "meas", "plot_model.py")
FT_HIST = os.path.join(ROOT, "meas", "plot_ft_hist.py")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_cold_rhigh"]   # signoff/corners.toml
EXTRACTED = "Not a sign-off. Schematic of summer, cmfb, bias; runs in x/spec"
SCHEMATIC = "Not a sign-off. Schematic of summer, core, cmfb, bias; runs in x/spec"
PNG_LIMIT = 100_000   # bytes: a datasheet plot stays small


def run(*args):
    p = subprocess.run([sys.executable, *args], capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def figures(stdout):
    return {k.strip(): float(v) for k, v in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def printed(figs):
    return "".join(f"{k} = {v:.6g}\n" for k, v in figs.items())


class RunFolders(Records):
    """Run folders as `make datasheet` leaves them: RUNS/X/B (the --out), RUNS/X/B.rc, B.log."""

    def make_run(self, corner, bench, records=(), post=None, command=None, rc="0",
                 summary=EXTRACTED, runs="runs"):
        base = os.path.join(self.dir, runs, corner, bench)
        folder = os.path.join(base, "spec", bench, corner)
        os.makedirs(folder)
        for name, columns in records:
            write_wrdata(os.path.join(folder, name), columns)
        if command is not None:
            with open(os.path.join(folder, "command.log"), "w") as fh:
                fh.write(command)
        else:
            with open(os.path.join(folder, "run.log"), "w") as fh:
                fh.write("Circuit: * synthetic\n")
            if post is not None:
                with open(os.path.join(folder, "post.log"), "w") as fh:
                    fh.write(post)
        if rc is not None:
            with open(base + ".rc", "w") as fh:
                fh.write(rc + "\n")
        with open(base + ".log", "w") as fh:
            fh.write(f"{bench} {corner}: synthetic\n{summary}\n")
        return folder

    def runs(self, name="runs"):
        return os.path.join(self.dir, name)

    def out(self, name="png"):
        return os.path.join(self.dir, name)

    def assertNoPlot(self, rc, out):
        """A failing run: exit 1, and no PNG (out is a plot, or a folder of plots)."""
        self.assertEqual(rc, 1)
        if os.path.isdir(out):
            self.assertEqual(os.listdir(out), [], "a plot was written by a failing run")
        else:
            self.assertFalse(os.path.exists(out), "a plot was written by a failing run")

    def assertSmallPng(self, path):
        self.assertTrue(0 < os.path.getsize(path) < PNG_LIMIT, path)
        with open(path, "rb") as fh:
            self.assertEqual(fh.read(8), b"\x89PNG\r\n\x1a\n")


# ----------------------------------------------------------------------------


class Datasheet(RunFolders):
    POLES_MHZ = {"tt": 30.0, "ss_hot": 25.0, "ss_cold": 27.0, "ff_cold": 40.0,
                 "ff_cold_rhigh": 33.0}

    def dc_run(self, gain=3.5, post=None, **kw):
        g = np.round(np.arange(-0.1, 0.1001, 0.02), 6)
        v1, v2 = (a.ravel() for a in np.meshgrid(g, g, indexing="ij"))
        vout = gain * v1 * v2
        figs = sqmeas.dc_figures(v1, v2, vout)
        return self.make_run("tt", "dc", [("dc.txt", [("v1", v1), ("v2", v2), ("vout", vout)])],
                             post=printed(figs) if post is None else post, **kw)

    def ac_run(self, corner, pole_mhz, post=None, **kw):
        f = np.logspace(4, 9, 201)
        vout = 0.01 / (1 + 1j * f / (pole_mhz * 1e6))
        bw = sqmeas.ac_figures(f, vout, 1e5)["bw_mhz"]
        return self.make_run(corner, "ac", [("ac.txt", [("frequency", f), ("vout", vout)])],
                             post=printed({"bw_mhz": bw}) if post is None else post, **kw)

    def all_runs(self, skip=None, **kw):
        self.dc_run(**kw)
        for c, pole in self.POLES_MHZ.items():
            if c != skip:
                self.ac_run(c, pole, **kw)
        return self.runs()

    def test_known_gain_and_poles(self):
        # Vout = 3.5 V1 V2 exactly: gain 3.5 /V, 0 % nonlinearity; one pole at each corner's
        # frequency is -3 dB there (the 100 kHz reference sits 0.00005 dB below DC at worst).
        rc, out, err = run(DATASHEET, self.all_runs(), self.out(), "--made", "test run")
        self.assertEqual(rc, 0, err)
        fig = figures(out)
        self.assertAlmostEqual(fig["gain"], 3.5, places=4)
        self.assertAlmostEqual(fig["nl_pct"], 0.0, places=3)
        for c, pole in self.POLES_MHZ.items():
            self.assertAlmostEqual(fig[f"bw_mhz_{c}"], pole, delta=0.01 * pole)
        self.assertIn("extracted core; summer, cmfb, bias schematics", out)
        for name in ("dc_transfer_tt.png", "ac_response.png"):
            self.assertSmallPng(os.path.join(self.out(), name))

    def test_missed_row_is_plotted(self):
        # exit 1 with a missed row ran: its figure is plotted (15 MHz, under the 20 MHz row).
        self.dc_run()
        for c, pole in self.POLES_MHZ.items():
            if c == "ss_hot":
                base = os.path.join(self.runs(), c, "ac")
                self.ac_run(c, 15.0, rc="1")
                with open(base + ".log", "a") as fh:
                    fh.write("row bandwidth, missed: 15 MHz (at least 20) at ss_hot\n")
            else:
                self.ac_run(c, pole)
        rc, out, err = run(DATASHEET, self.runs(), self.out())
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(figures(out)["bw_mhz_ss_hot"], 15.0, delta=0.15)

    def test_schematic_runs_are_named_schematic(self):
        rc, out, err = run(DATASHEET, self.all_runs(summary=SCHEMATIC), self.out())
        self.assertEqual(rc, 0, err)
        self.assertIn("bytes, schematic)", out)
        self.assertNotIn("extracted", out)

    def test_missing_dc_record_fails(self):
        runs = self.all_runs()
        os.remove(os.path.join(runs, "tt", "dc", "spec", "dc", "tt", "dc.txt"))
        rc, _, _ = run(DATASHEET, runs, self.out())
        self.assertNoPlot(rc, self.out())

    def test_missing_corner_fails(self):
        rc, _, err = run(DATASHEET, self.all_runs(skip="ff_cold_rhigh"), self.out())
        self.assertNoPlot(rc, self.out())
        self.assertIn("ff_cold_rhigh", err)

    def test_unfinished_run_fails(self):
        self.dc_run()
        for c, pole in self.POLES_MHZ.items():
            self.ac_run(c, pole, rc=None if c == "ss_cold" else "0")
        rc, _, err = run(DATASHEET, self.runs(), self.out())
        self.assertNoPlot(rc, self.out())
        self.assertIn("did not finish", err)

    def test_garbled_record_fails(self):
        runs = self.all_runs()
        path = os.path.join(runs, "ff_cold", "ac", "spec", "ac", "ff_cold", "ac.txt")
        with open(path, "a") as fh:
            fh.write(" 2.0e9 abc 0.0\n")
        rc, _, _ = run(DATASHEET, runs, self.out())
        self.assertNoPlot(rc, self.out())

    def test_record_not_the_runs_fails(self):
        # the run printed 50 MHz but its record has its pole at 30 MHz
        self.dc_run()
        for c, pole in self.POLES_MHZ.items():
            self.ac_run(c, pole, post="bw_mhz = 50\n" if c == "tt" else None)
        rc, _, err = run(DATASHEET, self.runs(), self.out())
        self.assertNoPlot(rc, self.out())
        self.assertIn("not this run's record", err)

    def test_mixed_views_fail(self):
        self.dc_run()
        for c, pole in self.POLES_MHZ.items():
            self.ac_run(c, pole, summary=SCHEMATIC if c == "tt" else EXTRACTED)
        rc, _, err = run(DATASHEET, self.runs(), self.out())
        self.assertNoPlot(rc, self.out())
        self.assertIn("different netlists", err)


# ----------------------------------------------------------------------------


def demod_wave(gain, t_end=4e-6, points=8001):
    # Vout = A1 A2 G/2 (1 - cos 2wt) for in-phase 100 mV inputs: mean G/2 * 0.01, gain G.
    t = np.linspace(0, t_end, points)
    return t, 0.1 * 0.1 * gain / 2 * (1 - np.cos(2 * np.pi * 2 * 10e6 * t))


class Demod(RunFolders):
    def test_known_gain(self):
        t, vout = demod_wave(4.0)
        path = self.file("demod.txt", [("time", t), ("vout", vout)])
        rc, out, err = run(DEMOD, path, os.path.join(self.dir, "d.png"))
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(figures(out)["gain"], 4.0, places=3)
        self.assertSmallPng(os.path.join(self.dir, "d.png"))

    def test_missing_record_fails(self):
        rc, _, _ = run(DEMOD, os.path.join(self.dir, "none.txt"), os.path.join(self.dir, "d.png"))
        self.assertEqual(rc, 1)
        self.assertFalse(os.path.exists(os.path.join(self.dir, "d.png")))

    def demod_run(self, gain=4.0, printed_gain=None, **kw):
        t, vout = demod_wave(gain)
        folder = self.make_run("tt", "demod", [("demod.txt", [("time", t), ("vout", vout)])],
                               post=printed({"gain": printed_gain or gain, "periods": 20}), **kw)
        return os.path.join(folder, "demod.txt"), os.path.join(self.runs(), "tt", "demod")

    def test_run_names_its_netlists(self):
        record, base = self.demod_run()
        png = os.path.join(self.dir, "d.png")
        rc, out, err = run(DEMOD, record, png, "--run", base, "--made", "test run")
        self.assertEqual(rc, 0, err)
        self.assertAlmostEqual(figures(out)["gain"], 4.0, places=3)
        self.assertIn("extracted core; summer, cmfb, bias schematics", out)

    def test_run_that_failed_fails(self):
        record, base = self.demod_run(rc="2")
        png = os.path.join(self.dir, "d.png")
        rc, _, _ = run(DEMOD, record, png, "--run", base)
        self.assertNoPlot(rc, png)

    def test_record_not_the_runs_fails(self):
        record, base = self.demod_run(gain=4.0, printed_gain=3.0)
        png = os.path.join(self.dir, "d.png")
        rc, _, err = run(DEMOD, record, png, "--run", base)
        self.assertNoPlot(rc, png)
        self.assertIn("not this run's record", err)


def wake_wave(tau):
    """Bench wake's record: pd 1.2 V falling at 1 us, Vout = 35 mV/2 (1 - cos 2wt) settling with
    tau after pd falls, the reference current settling alike to 5.6 uA."""
    t = np.arange(0, 31e-6 + 1e-12, 1e-9)
    pd = np.interp(t, [0, 1e-6, 1.01e-6, 31e-6], [1.2, 1.2, 0, 0])
    env = np.where(t > 1.005e-6, 1 - np.exp(-(t - 1.005e-6) / tau), 0.0)
    vout = 0.0175 * (1 - np.cos(4 * np.pi * 10e6 * t)) * env
    return [("time", t), ("vout", vout), ("iref", 5.6e-6 * env), ("vpd", pd)]


class Wake(RunFolders):
    def test_known_wake_time(self):
        path = self.file("wake.txt", wake_wave(0.2e-6))
        png = os.path.join(self.dir, "w.png")
        rc, out, err = run(WAKE, path, png)
        self.assertEqual(rc, 0, err)
        # a period from t_pd + a has mean 1 - 0.787 exp(-a/tau) (tau 0.2 us, T 0.1 us): within
        # 1 % from a = 0.873 us, so the last period outside ends at t_pd + 0.9 us
        self.assertAlmostEqual(figures(out)["t_wake_us"], 0.9, places=6)
        self.assertSmallPng(png)

    def test_no_wake_fails(self):
        cols = wake_wave(0.2e-6)
        cols[1] = ("vout", 0 * cols[1][1])
        path = self.file("wake.txt", cols)
        png = os.path.join(self.dir, "w.png")
        rc, _, err = run(WAKE, path, png)
        self.assertNoPlot(rc, png)
        self.assertIn("no wake-up", err)

    def test_missing_record_fails(self):
        png = os.path.join(self.dir, "w.png")
        rc, _, _ = run(WAKE, os.path.join(self.dir, "none.txt"), png)
        self.assertNoPlot(rc, png)

    def test_record_not_the_runs_fails(self):
        folder = self.make_run("tt", "wake", [("wake.txt", wake_wave(0.2e-6))],
                               post=printed({"t_wake_us": 1.6, "gain_settled": 3.5, "woke": 1}))
        png = os.path.join(self.dir, "w.png")
        rc, _, err = run(WAKE, os.path.join(folder, "wake.txt"), png, "--run",
                         os.path.join(self.runs(), "tt", "wake"))
        self.assertNoPlot(rc, png)
        self.assertIn("not this run's record", err)


# ----------------------------------------------------------------------------


class Model(RunFolders):
    # (model gain, transistors' gain) a corner; ss_cold's model is 12 % high: outside the band.
    GAINS = {"tt": (4.2, 4.0), "ss_hot": (4.3, 4.2), "ss_cold": (5.6, 5.0),
             "ff_cold": (3.6, 3.7), "ff_cold_rhigh": (4.6, 4.6)}

    def command_log(self, model, tr, err=None):
        if err is None:
            err = 100 * abs(model - tr) / tr
        return printed({"gain_err_pct": err, "model_gain": model, "tr_gain": tr,
                        "model_periods": 200, "model_dc_gain": model * 0.95,
                        "core_dc_gain": tr * 0.95, "k_ma": 1.0})

    def model_runs(self, command=None, wave_gains=None, skip_wave=None, **kw):
        for c, (m, t) in self.GAINS.items():
            records = []
            if c == "tt":
                wm, wt = wave_gains or (m, t)
                records = [(n, [("time", x), ("vout", v)]) for n, (x, v) in
                           (("model_demod.txt", demod_wave(wm)), ("demod.txt", demod_wave(wt)))
                           if n != skip_wave]
            text = (command or {}).get(c) or self.command_log(m, t)
            self.make_run(c, "model", records, command=text, **kw)
        return self.runs()

    def test_known_gains_and_band(self):
        png = os.path.join(self.dir, "m.png")
        rc, out, err = run(MODEL, self.model_runs(), png, "--made", "test run")
        self.assertEqual(rc, 0, err)
        fig = figures(out)
        for c, (m, t) in self.GAINS.items():
            self.assertAlmostEqual(fig[f"model_gain_{c}"], m, places=5)
            self.assertAlmostEqual(fig[f"tr_gain_{c}"], t, places=5)
        self.assertAlmostEqual(fig["worst_gain_err_pct"], 12.0, places=3)
        self.assertEqual(fig["outside_band"], 1)
        self.assertIn("worst at ss_cold", out)
        self.assertSmallPng(png)

    def test_garbled_figure_fails(self):
        png = os.path.join(self.dir, "m.png")
        bad = self.command_log(3.6, 3.7).replace("model_gain = 3.6", "model_gain = nan")
        rc, _, err = run(MODEL, self.model_runs(command={"ff_cold": bad}), png)
        self.assertNoPlot(rc, png)
        self.assertIn("model_gain", err)

    def test_inconsistent_error_fails(self):
        png = os.path.join(self.dir, "m.png")
        rc, _, _ = run(MODEL, self.model_runs(
            command={"ss_hot": self.command_log(4.3, 4.2, err=0.5)}), png)
        self.assertNoPlot(rc, png)

    def test_missing_waveform_fails(self):
        png = os.path.join(self.dir, "m.png")
        rc, _, _ = run(MODEL, self.model_runs(skip_wave="model_demod.txt"), png)
        self.assertNoPlot(rc, png)

    def test_waveform_not_the_runs_fails(self):
        # the transistors' record gives 3.0 /V, the run printed 4.0 /V
        png = os.path.join(self.dir, "m.png")
        rc, _, err = run(MODEL, self.model_runs(wave_gains=(4.2, 3.0)), png)
        self.assertNoPlot(rc, png)
        self.assertIn("not this run's record", err)

    def test_run_that_failed_fails(self):
        png = os.path.join(self.dir, "m.png")
        runs = self.model_runs()
        with open(os.path.join(runs, "ss_cold", "model.rc"), "w") as fh:
            fh.write("1\n")   # exit 1 with no missed row: the command failed
        rc, _, _ = run(MODEL, runs, png)
        self.assertNoPlot(rc, png)


# ----------------------------------------------------------------------------


class FtHistogram(RunFolders):
    # 10 samples; two are over 5 % (5.1 and 6.0); 5.0 sits at the limit and meets it.
    VALUES = [0.5, 1.0, 1.5, 2.0, 4.9, 5.0, 5.1, 6.0, 1.0, 2.0]

    def mismatch_runs(self, values=None, rc="0", post=None, skip=None):
        runs = os.path.join(self.dir, "mismatch")
        spec = os.path.join(runs, "ft", "spec", "ft")
        for k, v in enumerate(values or self.VALUES, 1):
            if k == skip:
                continue
            folder = os.path.join(spec, f"ss_hot_ftmax_5_sample_{k}")
            os.makedirs(folder)
            with open(os.path.join(folder, "run.sp"), "w") as fh:
                fh.write(f"* ft\n.option seed={k}\n.end\n")
            with open(os.path.join(folder, "run.log"), "w") as fh:
                fh.write("Circuit: * synthetic\n")
            with open(os.path.join(folder, "post.log"), "w") as fh:
                fh.write((post or {}).get(k) or printed(
                    {"ft1_pct": v / 2, "ft2_pct": v, "ft_pct": v, "ft_ok": int(v <= 5)}))
        with open(os.path.join(runs, "ft.rc"), "w") as fh:
            fh.write(rc + "\n")
        with open(os.path.join(runs, "ft.log"), "w") as fh:
            fh.write(f"ft ss_hot ftmax=5 mismatch: synthetic\n{EXTRACTED}\n")
        return runs

    def test_count_over_limit(self):
        png = os.path.join(self.dir, "h.png")
        rc, out, err = run(FT_HIST, self.mismatch_runs(), png, "--samples", "10")
        self.assertEqual(rc, 0, err)
        fig = figures(out)
        self.assertEqual(fig["samples"], 10)
        self.assertEqual(fig["over_limit"], 2)
        self.assertAlmostEqual(fig["worst_ft_pct"], 6.0)
        self.assertEqual(fig["worst_sample"], 8)
        self.assertAlmostEqual(fig["mean_ft_pct"], np.mean(self.VALUES), places=5)
        self.assertAlmostEqual(fig["sigma_ft_pct"], np.std(self.VALUES, ddof=1), places=5)
        self.assertIn("extracted core", out)
        self.assertSmallPng(png)

    def test_missing_sample_fails(self):
        png = os.path.join(self.dir, "h.png")
        rc, _, err = run(FT_HIST, self.mismatch_runs(skip=4), png, "--samples", "10")
        self.assertNoPlot(rc, png)
        self.assertIn("sample 4", err)

    def test_garbled_sample_fails(self):
        png = os.path.join(self.dir, "h.png")
        rc, _, _ = run(FT_HIST, self.mismatch_runs(post={3: "ft_pct = 1.5x\nft_ok = 1\n"}),
                       png, "--samples", "10")
        self.assertNoPlot(rc, png)

    def test_fewer_samples_than_asked_fails(self):
        png = os.path.join(self.dir, "h.png")
        rc, _, _ = run(FT_HIST, self.mismatch_runs(), png, "--samples", "12")
        self.assertNoPlot(rc, png)

    def test_other_limit_fails(self):
        # ft_ok = 1 at 6 %: the run's ftmax was not the row's 5 %
        png = os.path.join(self.dir, "h.png")
        rc, _, err = run(FT_HIST, self.mismatch_runs(post={8: "ft_pct = 6\nft_ok = 1\n"}),
                         png, "--samples", "10")
        self.assertNoPlot(rc, png)
        self.assertIn("not the row's", err)

    def test_failed_run_fails(self):
        png = os.path.join(self.dir, "h.png")
        rc, _, _ = run(FT_HIST, self.mismatch_runs(rc="2"), png, "--samples", "10")
        self.assertNoPlot(rc, png)


class ViewOf(unittest.TestCase):
    """The words a plot gives for the netlists that its run states."""

    def setUp(self):
        import plot_records
        self.pr = plot_records

    def test_every_block_extracted(self):
        self.assertEqual(self.pr.view_of("Configured netlists; runs in x/spec"), "every block extracted")

    def test_core_alone_extracted(self):
        self.assertEqual(self.pr.view_of("Schematic of summer, cmfb, bias; runs in x/spec"),
                         "extracted core; summer, cmfb, bias schematics")

    def test_one_block_schematic(self):
        self.assertEqual(self.pr.view_of("Schematic of summer; runs in x/spec"),
                         "extracted core, cmfb, bias; summer schematics")

    def test_every_block_schematic(self):
        self.assertEqual(self.pr.view_of("Schematic of summer, core, cmfb, bias; runs in x/spec"),
                         "schematic")

    def test_unknown_block_fails(self):
        with self.assertRaises(self.pr.PlotError):
            self.pr.view_of("Schematic of mixer; runs in x/spec")

    def test_no_statement_fails(self):
        with self.assertRaises(self.pr.PlotError):
            self.pr.view_of(None)
