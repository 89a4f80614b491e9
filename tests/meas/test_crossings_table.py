"""Tests of meas/simrecord.py and meas/crossings_table.py on small fake sets of run folders.

Each fake run is laid out as `signoff sim ... --out RUNS/X/BENCH` leaves it (spec/BENCH/X/run.log,
post.log) with the exit status in RUNS/X/BENCH.rc, as `make crossings` writes it.
"""

import os
import subprocess
import sys
import tempfile
import unittest

from tests.meas.test_sqmeas import ROOT

sys.path.insert(0, os.path.join(ROOT, "meas"))
import crossings_table as ct  # noqa: E402
import simrecord  # noqa: E402

SCRIPT = os.path.join(ROOT, "meas", "crossings_table.py")

# Figures of a run that meets everything, by bench (post: printed by the post script).
GOOD = {
    "dc": dict(post={"gain": 3.5, "nl_pct": 1.2, "fs_mv": 35.0, "offset_mv": 0.0}),
    "startup": dict(post={"t_ready_us": 8.5, "final_ua": 5.3, "started": 1}),
    "stb": dict(post={"pm_deg": 67.0, "ugf_mhz": 6.0, "dc_gain_db": 41.0}),
    "op": dict(run={"sink_margin_mv": 140.0, "sink_margin_fs_mv": 50.0, "hdr_mv": 260.0,
                    "hdr_fs_mv": 270.0, "cmfb_in_margin_mv": 120.0,
                    "cmfb_in_margin_fs_mv": 104.0, "vbl_mir_margin_mv": 140.0,
                    "vbl_mir_margin_fs_mv": 140.0, "su_mv": 7.9, "su_fs_mv": 7.9,
                    "ovq_min_mv": 95.0, "ovq_max_mv": 280.0}),
    # a command bench: its figures are in command.log (COMMAND_BENCHES), there is no run.log
    "model": dict(run={"gain_err_pct": 2.6, "tr_gain": 4.04, "dc_err_pct": 0.2, "g_v": 0.465,
                       "fg_mhz": 51.8, "rout_kohm": 4.5}),
    "blk_bias": dict(run={"ibias_ua": 40.0, "i_sink_ua": 22.6, "vbl_v": 0.77, "vcm_v": 0.116,
                          "su_margin_mv": 500.0}),
    "pd": dict(run={"idd_ua": 0.004, "out_mv": 0.007}),
    "wake": dict(post={"t_wake_us": 0.6, "gain_settled": 3.47, "woke": 1}),
}
COMMAND_BENCHES = {"model"}


class FakeRuns(unittest.TestCase):
    def setUp(self):
        self._tmp = tempfile.TemporaryDirectory()
        self.dir = self._tmp.name
        self.runs = os.path.join(self.dir, "runs")
        self.config = os.path.join(self.dir, "crossings.toml")
        self.names = ["xa", "xb", "xc"]
        with open(self.config, "w") as fh:
            fh.write('include = "signoff/sqdemod.toml"\n\n[[bench]]\nname = "op"\n'
                     'deck = "bench/op.sp"\n')
            for n in self.names:
                fh.write(f'\n[[corner]]\nname = "{n}"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
        for x in self.names:
            for b in ct.BENCHES:
                self.write_run(x, b)

    def tearDown(self):
        self._tmp.cleanup()

    def folder(self, x, b):
        return os.path.join(self.runs, x, b, "spec", b, x)

    def write_run(self, x, b, run_extra=None, post_extra=None, rc="0", run_text=None, log=""):
        d = self.folder(x, b)
        os.makedirs(d, exist_ok=True)
        run = dict(GOOD[b].get("run", {}), **(run_extra or {}))
        post = dict(GOOD[b].get("post", {}), **(post_extra or {}))
        log_name = "command.log" if b in COMMAND_BENCHES else "run.log"
        with open(os.path.join(d, log_name), "w") as fh:
            if run_text is not None:
                fh.write(run_text)
            else:
                fh.write("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
                fh.write("v(outp) = 1.8e-01\n")
                fh.writelines(f"{k} = {v}\n" for k, v in run.items())
        if post:
            with open(os.path.join(d, "post.log"), "w") as fh:
                fh.writelines(f"{k} = {v}\n" for k, v in post.items())
        rc_path = os.path.join(self.runs, x, b + ".rc")
        if rc is None:
            if os.path.exists(rc_path):
                os.remove(rc_path)
        else:
            with open(rc_path, "w") as fh:
                fh.write(f"{rc}\n")
        with open(os.path.join(self.runs, x, b + ".log"), "w") as fh:
            fh.write(f"{b} {x}: ...\n{log}Not a sign-off. Schematic of summer, core, cmfb, bias; "
                     f"runs in {self.runs}/{x}/{b}/spec\n")

    def table(self):
        names = ct.crossings(self.config)
        runs = ct.load_runs(self.runs, names)
        return {(r["bench"], r["name"]): r for r in ct.summarise(names, runs)}, runs

    def cli(self):
        out = os.path.join(self.dir, "crossings.md")
        p = subprocess.run([sys.executable, SCRIPT, self.config, self.runs, out, "--made", "test"],
                           capture_output=True, text=True, timeout=60)
        text = open(out).read() if os.path.exists(out) else ""
        return p.returncode, text, p.stdout, p.stderr


class Reader(FakeRuns):
    def test_meas_padding_and_other_equals_lines(self):
        self.write_run("xa", "op", run_text="Doing analysis at TEMP = 27.000000 and TNOM = 27.0\n"
                       "ugf                 =  6.697374e+06\nsu_mv = 7.5\n")
        r = simrecord.read_run(self.folder("xa", "op"))
        self.assertEqual(r.figure("ugf").value, 6.697374e6)
        self.assertEqual(r.figure("su_mv").value, 7.5)
        self.assertNotIn("Doing", " ".join(r.printed))

    def test_garbled_and_repeated(self):
        self.write_run("xa", "op", run_text="a = nan\nb = \nc = 1.0x\nd = 2\nd = 3\ne = 4\ne = 4\n")
        r = simrecord.read_run(self.folder("xa", "op"))
        for name in "abc":
            self.assertFalse(r.figure(name).ok, name)
        self.assertIn("different", r.figure("d").why)
        self.assertEqual(r.figure("e").value, 4.0)
        self.assertIn("no z printed", r.figure("z").why)

    def test_ngspice_error_fails_the_run(self):
        self.write_run("xa", "op", run_text="su_mv = 7.5\nError: &x: no such variable.\n")
        r = simrecord.read_run(self.folder("xa", "op"))
        self.assertFalse(r.figure("su_mv").ok)
        self.assertIn("ngspice error", r.figure("su_mv").why)

    def test_exit_status(self):
        p = os.path.join(self.dir, "s.rc")
        self.assertIsNotNone(simrecord.read_exit(p)[1])          # missing
        for text, want in (("0\n", (0, None)), ("1", (1, None))):
            with open(p, "w") as fh:
                fh.write(text)
            self.assertEqual(simrecord.read_exit(p), want)
        with open(p, "w") as fh:
            fh.write("ok\n")
        self.assertIsNotNone(simrecord.read_exit(p)[1])

    def test_margin(self):
        self.assertAlmostEqual(simrecord.margin(5.8, 2, 6), 0.2)
        self.assertAlmostEqual(simrecord.margin(2.3, 2, 6), 0.3)
        self.assertAlmostEqual(simrecord.margin(25, hi=20), -5)
        self.assertAlmostEqual(simrecord.margin(50, lo=55), -5)


class Worst(FakeRuns):
    def test_all_met(self):
        t, _ = self.table()
        self.assertEqual(t[("stb", "pm_deg")]["status"], "met")
        self.assertEqual(t[("dc", "offset_mv")]["status"], "recorded")
        self.assertIsNone(t[("dc", "offset_mv")]["worst"])
        rc, text, _, err = self.cli()
        self.assertEqual(rc, 0, err)
        self.assertNotIn("| **failed** |", text)

    def test_lower_limit_in_both_orders(self):
        for low, high in (("xa", "xc"), ("xc", "xa")):
            self.write_run(low, "stb", post_extra={"pm_deg": 58.0})
            self.write_run(high, "stb", post_extra={"pm_deg": 72.0})
            t, _ = self.table()
            self.assertEqual(t[("stb", "pm_deg")]["worst"], (low, 58.0))
            self.assertEqual(t[("stb", "pm_deg")]["greatest"], (high, 72.0))

    def test_upper_limit_in_both_orders(self):
        for a, b in (("xa", "xb"), ("xb", "xa")):
            self.write_run(a, "startup", post_extra={"t_ready_us": 12.0})
            self.write_run(b, "startup", post_extra={"t_ready_us": 9.0})
            t, _ = self.table()
            self.assertEqual(t[("startup", "t_ready_us")]["worst"], (a, 12.0))

    def test_two_sided_limit_nearer_end_counts(self):
        # gain 2.3 is 0.3 inside 2; 5.8 is 0.2 inside 6: the worst is 5.8, in both orders.
        for a, b in (("xa", "xc"), ("xc", "xa")):
            self.write_run(a, "dc", post_extra={"gain": 2.3})
            self.write_run(b, "dc", post_extra={"gain": 5.8})
            t, _ = self.table()
            self.assertEqual(t[("dc", "gain")]["worst"], (b, 5.8))
            self.assertEqual(t[("dc", "gain")]["least"], (a, 2.3))

    def test_missed_row_exit_is_read_not_failed(self):
        # signoff sim exits 1 when a figure misses its sign-off row: the run is whole, its figure
        # is the worst and shows as a miss; it is neither failed nor hidden.
        self.write_run("xc", "stb", post_extra={"pm_deg": 51.6}, rc="1",
                       log="row cmfb_phase_margin, missed on the schematic: 51.6076 deg "
                           "(at least 55) at xc\n")
        t, runs = self.table()
        self.assertIsNone(runs[("xc", "stb")].failure)
        r = t[("stb", "pm_deg")]
        self.assertEqual(r["worst"], ("xc", 51.6))
        self.assertEqual(r["misses"], ["xc"])
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)
        self.assertIn("**51.6 miss**", text)
        self.assertIn("- xc stb", text.split("missed sign-off row")[1])

    def test_miss_is_marked(self):
        self.write_run("xb", "op", run_extra={"hdr_fs_mv": 45.0})
        t, _ = self.table()
        r = t[("op", "hdr_fs_mv")]
        self.assertEqual(r["worst"], ("xb", 45.0))
        self.assertEqual(r["misses"], ["xb"])
        self.assertTrue(r["status"].startswith("missed at 1"))
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 0)          # a miss is a finding, not a failed run
        self.assertIn("**45 miss**", text)

    def test_aim_least_overdrive(self):
        # the aim is a lower bound: the least value is the worst, in either order of the crossings
        for low, high in (("xa", "xc"), ("xc", "xa")):
            self.write_run(low, "op", run_extra={"ovq_min_mv": 19.4})
            self.write_run(high, "op", run_extra={"ovq_min_mv": 150.0})
            t, _ = self.table()
            r = t[("op", "ovq_min_mv")]
            self.assertEqual(r["source"], ct.AIM)
            self.assertEqual(r["worst"], (low, 19.4))
            self.assertEqual(r["misses"], [low])
            self.write_run(low, "op")
            self.write_run(high, "op")
        t, _ = self.table()
        self.assertEqual(t[("op", "ovq_min_mv")]["status"], "met")      # 95 mV >= 80 mV everywhere


class Failed(FakeRuns):
    def assert_failed(self, x, bench, name):
        t, runs = self.table()
        r = t[(bench, name)]
        self.assertTrue(r["status"].startswith("FAILED"), r["status"])
        self.assertIn(x, [c for c, _ in r["failed"]])
        self.assertNotEqual(r["worst"][0] if r["worst"] else None, x)
        rc, text, _, err = self.cli()
        self.assertEqual(rc, 1)
        section = text.split(f"## Bench {bench}\n")[1].split("\n## ")[0]
        row = [ln for ln in section.splitlines() if ln.startswith(f"| {x} |")]
        self.assertEqual(len(row), 1)
        self.assertIn("**failed**", row[0])
        return text

    def test_missing_exit_status(self):
        self.write_run("xb", "stb", rc=None)
        text = self.assert_failed("xb", "stb", "pm_deg")
        self.assertIn("did not finish", text)

    def test_non_zero_exit_with_figures(self):
        # The run printed a passing figure, then signoff sim failed: not a pass.
        self.write_run("xa", "dc", rc="1")
        self.assert_failed("xa", "dc", "gain")

    def test_other_exit_with_a_missed_row(self):
        self.write_run("xb", "stb", rc="2", log="row cmfb_phase_margin, missed on the schematic\n")
        self.assert_failed("xb", "stb", "pm_deg")

    def test_garbled_figure(self):
        self.write_run("xc", "stb", post_extra={"pm_deg": "nan"})
        self.assert_failed("xc", "stb", "pm_deg")

    def test_figure_not_printed(self):
        d = self.folder("xa", "op")
        self.write_run("xa", "op", run_text="su_mv = 7.9\n")
        self.assertTrue(os.path.isfile(os.path.join(d, "run.log")))
        self.assert_failed("xa", "op", "vbl_mir_margin_fs_mv")

    def test_missing_run_folder(self):
        import shutil
        shutil.rmtree(os.path.join(self.runs, "xc", "startup"))
        self.assert_failed("xc", "startup", "t_ready_us")

    def test_failed_run_is_not_the_worst_or_a_pass(self):
        # xb's run failed after printing the lowest margin; the worst is xa's among the rest.
        self.write_run("xa", "stb", post_extra={"pm_deg": 60.0})
        self.write_run("xb", "stb", post_extra={"pm_deg": 40.0}, rc="1")
        t, _ = self.table()
        r = t[("stb", "pm_deg")]
        self.assertEqual(r["worst"], ("xa", 60.0))
        self.assertNotIn("met", r["status"].split(":")[0])

    def test_bad_config(self):
        with open(self.config, "w") as fh:
            fh.write("[[corner]\n")
        rc, _, _, err = self.cli()
        self.assertEqual(rc, 2)
        self.assertIn("error", err)


class Document(FakeRuns):
    def test_header_names_generator_and_command(self):
        rc, text, _, _ = self.cli()
        head = "\n".join(text.splitlines()[:5])
        self.assertIn("Generated by meas/crossings_table.py", head)
        self.assertIn("make crossings", head)
        self.assertIn("signoff sim bench/crossings.toml", head)
        self.assertIn(f"Schematic of summer, core, cmfb, bias ({3 * len(ct.BENCHES)} runs)", text)
        # every crossing a row in every bench table, in the configuration's order
        rows = [ln.split("|")[1].strip() for ln in text.splitlines() if ln.startswith("| x")]
        self.assertEqual(rows, self.names * len(ct.BENCHES))


if __name__ == "__main__":
    unittest.main()


class CommandBench(FakeRuns):
    """The model bench is a command: its figures are in command.log, and there is no run.log."""

    def test_model_figures_read_from_command_log(self):
        run = simrecord.read_run(self.folder("xa", "model"))
        self.assertIsNone(run.failure)
        self.assertEqual(run.figure("gain_err_pct").value, 2.6)
        self.assertFalse(os.path.exists(os.path.join(self.folder("xa", "model"), "run.log")))

    def test_folder_with_no_log_fails(self):
        os.remove(os.path.join(self.folder("xa", "model"), "command.log"))
        run = simrecord.read_run(self.folder("xa", "model"))
        self.assertIsNotNone(run.failure)
        self.assertFalse(run.figure("gain_err_pct").ok)

    def test_model_row_miss_shows(self):
        # 12 % against the row's 10 %, and 2.6 % elsewhere: the worst is xb's, in either order
        self.write_run("xb", "model", run_extra={"gain_err_pct": 12.0}, rc="1",
                       log="row model_gain, missed: 12 % (at most 10) at xb\n")
        rows = ct.summarise(self.names, ct.load_runs(self.runs, self.names))
        r = next(r for r in rows if r["bench"] == "model" and r["name"] == "gain_err_pct")
        self.assertEqual(r["worst"][0], "xb")
        self.assertNotEqual(r["status"], "met")



# Figures of the drawn blocks' own benches (--blocks), all met.
BLOCK_GOOD = {
    "summer_ac": {"bw_mhz": 45.0},
    "core_dc": {"gain": 3.4, "nl_pct": 1.2, "fs_mv": 34.0, "offset_mv": 0.0},
    "cmfb_stb": {"pm_deg": 70.0, "ugf_mhz": 3.0, "dc_gain_db": 38.0},
    "bias_startup": {"t_ready_us": 8.0, "final_ua": 5.3, "started": 1},
}


class Blocks(unittest.TestCase):
    """--blocks: the drawn blocks' benches at the crossings, with their own rows."""

    def setUp(self):
        self._tmp = tempfile.TemporaryDirectory()
        self.dir = self._tmp.name
        self.runs = os.path.join(self.dir, "runs")
        self.config = os.path.join(self.dir, "crossings.toml")
        self.names = ["xa", "xb"]
        with open(self.config, "w") as fh:
            for n in self.names:
                fh.write(f'[[corner]]\nname = "{n}"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n')
        for x in self.names:
            for b, figs in BLOCK_GOOD.items():
                self.write(x, b, figs)

    def tearDown(self):
        self._tmp.cleanup()

    def write(self, x, b, figs, rc="0"):
        d = os.path.join(self.runs, x, b, "spec", b, x)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "run.log"), "w") as fh:
            fh.write("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
        with open(os.path.join(d, "post.log"), "w") as fh:
            fh.writelines(f"{k} = {v}\n" for k, v in figs.items())
        with open(os.path.join(self.runs, x, b + ".rc"), "w") as fh:
            fh.write(f"{rc}\n")
        with open(os.path.join(self.runs, x, b + ".log"), "w") as fh:
            fh.write(f"{b} {x}: ...\nNot a sign-off. Configured netlists; runs in {self.runs}/{x}/{b}/spec\n")

    def cli(self):
        out = os.path.join(self.dir, "blocks.md")
        p = subprocess.run([sys.executable, SCRIPT, self.config, self.runs, out, "--made", "test",
                            "--blocks"], capture_output=True, text=True, timeout=60)
        return p.returncode, (open(out).read() if os.path.exists(out) else ""), p.stdout

    def test_all_met_and_named(self):
        rc, text, out = self.cli()
        self.assertEqual(rc, 0, out)
        self.assertIn("# Crossings record of the drawn blocks", text)
        self.assertIn("summer_ac.bw_mhz: met worst 45 at", out)
        self.assertIn("Configured netlists (8 runs)", text)

    def test_worst_in_both_orders(self):
        for first, second, worst in ((21.0, 44.0, "xa"), (44.0, 21.0, "xb")):
            self.write("xa", "summer_ac", {"bw_mhz": first})
            self.write("xb", "summer_ac", {"bw_mhz": second})
            rc, _, out = self.cli()
            self.assertEqual(rc, 0, out)
            self.assertIn(f"summer_ac.bw_mhz: met worst 21 at {worst}", out)

    def test_miss_against_the_block_row(self):
        self.write("xb", "bias_startup", {"t_ready_us": 25.0, "final_ua": 5.3, "started": 1})
        self.write("xa", "cmfb_stb", {"pm_deg": 70.0, "ugf_mhz": 3.0, "dc_gain_db": 29.5})
        rc, text, out = self.cli()
        self.assertIn("bias_startup.t_ready_us: missed", out)
        self.assertIn("cmfb_stb.dc_gain_db: missed", out)

    def test_missing_run_fails(self):
        import shutil
        shutil.rmtree(os.path.join(self.runs, "xa", "core_dc"))
        rc, text, out = self.cli()
        self.assertEqual(rc, 1)
        self.assertIn("failed", text)


# Figures of the I/Q demodulator's benches (--iq), all met (post: meas/iqmeas.py; iq_pd: the deck).
IQ_GOOD = {
    "iq_dc": dict(post={"gain_i": 3.2, "nl_i_pct": 1.5, "fs_i_mv": 33.0, "offset_i_mv": 0.0,
                        "gain_q": 3.2, "nl_q_pct": 1.5, "fs_q_mv": 33.0, "offset_q_mv": 0.0}),
    "iq_stb": dict(post={"pm_i_deg": 70.0, "ugf_i_mhz": 3.0, "dc_gain_i_db": 38.0, "pm_q_deg": 70.0,
                         "ugf_q_mhz": 3.0, "dc_gain_q_db": 38.0, "pm_deg": 70.0}),
    "iq_pd": dict(run={"idd_ua": 0.1, "ipd_na": 0.0, "out_mv": 0.04}),
    "iq_wake": dict(post={"t_wake_i_us": 1.0, "woke_i": 1, "t_wake_q_us": 1.0, "woke_q": 1,
                          "t_wake_us": 1.0}),
    "iq_quad": dict(post={"q_in_i_pct": 0.6, "i_in_q_pct": 0.6, "quad_pct": 0.6, "gain_i": 3.3,
                          "gain_q": 3.3, "periods": 40}),
}
EXTRACTED_LOG = "Not a sign-off. Configured netlists; runs in x\n"


class IQ(unittest.TestCase):
    """--iq: the I/Q demodulator's benches at a few named crossings, every block extracted."""

    def setUp(self):
        self._tmp = tempfile.TemporaryDirectory()
        self.dir = self._tmp.name
        self.runs = os.path.join(self.dir, "runs")
        self.config = os.path.join(self.dir, "crossings_iq.toml")
        # three crossings in the configuration; the record takes two, in its own order
        with open(self.config, "w") as fh:
            for n in ("tt_v114_t0_rlow", "sf_v114_t0_rhigh", "fs_v132_t70_rlow"):
                fh.write(f'[[corner]]\nname = "{n}"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n')
        self.names = ["fs_v132_t70_rlow", "sf_v114_t0_rhigh"]
        for x in self.names:
            for b in IQ_GOOD:
                self.write(x, b)

    def tearDown(self):
        self._tmp.cleanup()

    def write(self, x, b, extra=None, rc="0", log=EXTRACTED_LOG):
        d = os.path.join(self.runs, x, b, "spec", b, x)
        os.makedirs(d, exist_ok=True)
        # extra replaces figures where the bench prints them: its post script, or else its deck
        where = "post" if "post" in IQ_GOOD[b] else "run"
        run = dict(IQ_GOOD[b].get("run", {}), **(extra or {} if where == "run" else {}))
        post = dict(IQ_GOOD[b].get("post", {}), **(extra or {} if where == "post" else {}))
        with open(os.path.join(d, "run.log"), "w") as fh:
            fh.write("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
            fh.writelines(f"{k} = {v}\n" for k, v in run.items())
        if post:
            with open(os.path.join(d, "post.log"), "w") as fh:
                fh.writelines(f"{k} = {v}\n" for k, v in post.items())
        rc_path = os.path.join(self.runs, x, b + ".rc")
        if rc is None:
            os.remove(rc_path)                           # the run never finished
        else:
            with open(rc_path, "w") as fh:
                fh.write(f"{rc}\n")
        with open(os.path.join(self.runs, x, b + ".log"), "w") as fh:
            fh.write(f"{b} {x}: ...\n{log}")

    def cli(self, crossings=None):
        out = os.path.join(self.dir, "crossings_iq.md")
        if os.path.exists(out):
            os.remove(out)
        p = subprocess.run([sys.executable, SCRIPT, self.config, self.runs, out, "--made", "test",
                            "--iq", "--crossings", crossings or " ".join(self.names)],
                           capture_output=True, text=True, timeout=60)
        return p.returncode, (open(out).read() if os.path.exists(out) else ""), p.stdout, p.stderr

    def row(self, text, bench, x):
        section = text.split(f"## Bench {bench}\n")[1].split("\n## ")[0]
        rows = [ln for ln in section.splitlines() if ln.startswith(f"| {x} |")]
        self.assertEqual(len(rows), 1)
        return rows[0]

    def test_known_answer(self):
        rc, text, out, err = self.cli()
        self.assertEqual(rc, 0, err)
        self.assertIn("# Crossings record of the I/Q demodulator", text)
        self.assertIn('--iq --crossings "fs_v132_t70_rlow sf_v114_t0_rhigh"', text)
        self.assertIn("signoff sim bench/crossings_iq.toml BENCH --corner X -j 1", text)
        self.assertIn("| fs_v132_t70_rlow | fs | 1.32 V | 70 C | low | gain, low end |", text)
        self.assertIn("iq_dc.gain_i: met worst 3.2 at fs_v132_t70_rlow", out)
        self.assertIn("iq_pd.out_mv: recorded", out)
        self.assertIn("Configured netlists (10 runs)", text)
        self.assertNotIn("tt_v114_t0_rlow", text)        # not asked for
        self.assertEqual(self.row(text, "iq_quad", "sf_v114_t0_rhigh"), "| sf_v114_t0_rhigh | 0.6 | 0.6 | 0.6 |")

    def test_worst_in_both_orders(self):
        a, b = self.names
        for low, high in ((a, b), (b, a)):
            self.write(low, "iq_stb", {"pm_q_deg": 56.0})
            self.write(high, "iq_stb", {"pm_q_deg": 80.0})
            self.write(low, "iq_quad", {"quad_pct": 0.2})
            self.write(high, "iq_quad", {"quad_pct": 1.1})
            rc, _, out, err = self.cli()
            self.assertEqual(rc, 0, err)
            self.assertIn(f"iq_stb.pm_q_deg: met worst 56 at {low}", out)
            self.assertIn(f"iq_quad.quad_pct: met worst 1.1 at {high}", out)

    def test_miss_is_listed_with_its_figure(self):
        self.write("sf_v114_t0_rhigh", "iq_dc", {"nl_q_pct": 4.3}, rc="1",
                   log="row nonlinearity_q, missed: 4.3 % (at most 4) at sf_v114_t0_rhigh\n"
                       + EXTRACTED_LOG)
        rc, text, out, _ = self.cli()
        self.assertEqual(rc, 0)                          # a miss is a finding, not a failed run
        self.assertIn("iq_dc.nl_q_pct: missed at 1 of 2", out)
        self.assertIn("| sf_v114_t0_rhigh | iq_dc.nl_q_pct | 4.3 % of FS | <= 4 | specification |",
                      text)
        self.assertIn("**4.3 miss**", self.row(text, "iq_dc", "sf_v114_t0_rhigh"))

    def test_schematic_run_is_failed(self):
        self.write("fs_v132_t70_rlow", "iq_pd",
                   log="Not a sign-off. Schematic of summer, core, cmfb, bias; runs in x\n")
        rc, text, _, _ = self.cli()
        self.assertEqual(rc, 1)
        self.assertIn("**failed**", self.row(text, "iq_pd", "fs_v132_t70_rlow"))
        self.assertIn("not every block extracted", text)

    def test_missing_and_garbled_fail(self):
        self.write("fs_v132_t70_rlow", "iq_wake", rc=None)
        self.write("sf_v114_t0_rhigh", "iq_quad", {"quad_pct": "nan"})
        rc, text, out, _ = self.cli()
        self.assertEqual(rc, 1)
        self.assertIn("**failed**", self.row(text, "iq_wake", "fs_v132_t70_rlow"))
        self.assertIn("iq_quad.quad_pct: FAILED", out)
        self.assertNotIn("iq_wake.t_wake_i_us: met", out)

    def test_crossing_not_run_is_failed(self):
        rc, text, _, _ = self.cli("fs_v132_t70_rlow tt_v114_t0_rlow")
        self.assertEqual(rc, 1)
        self.assertIn("| tt_v114_t0_rlow | tt | 1.14 V | 0 C | low | not stated |", text)
        self.assertIn("**failed**", self.row(text, "iq_dc", "tt_v114_t0_rlow"))

    def test_unknown_crossing_is_an_error(self):
        rc, text, _, err = self.cli("fs_v132_t70_rlow nokit_v120_t27_rtyp")
        self.assertEqual(rc, 2)
        self.assertIn("nokit_v120_t27_rtyp", err)
        self.assertEqual(text, "")
