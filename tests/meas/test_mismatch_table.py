"""Tests of meas/mismatch_table.py on small fake sets of sample folders with known statistics.

Each sample is laid out as `signoff sim ... --samples N --out RUNS/BENCH` leaves it
(spec/BENCH/CORNER..._sample_K/{run.sp, run.log, post.log}), with BENCH.rc as `make mismatch`
writes it.
"""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from tests.meas.test_sqmeas import ROOT

SCRIPT = os.path.join(ROOT, "meas", "mismatch_table.py")


class FakeSamples(unittest.TestCase):
    # ft_pct of samples 1..5: 4 of 5 within 5 % (5.0 is within); the worst is sample 2.
    # mean 3.4; deviations -2.4 2.6 -1.4 1.6 -0.4, squares sum 17.2, sigma = sqrt(17.2/4) = 2.0736.
    FT = [1.0, 6.0, 2.0, 5.0, 3.0]
    # dc: offsets 1, -3, 2 mV: mean 0, sigma sqrt(14/2) = 2.6458, largest magnitude sample 2;
    # gains 3, 4, 5: mean 4, sigma 1, sigma/mean 0.25.
    OFFSET = [1.0, -3.0, 2.0]
    GAIN = [3.0, 4.0, 5.0]

    def setUp(self):
        self._tmp = tempfile.TemporaryDirectory()
        self.runs = os.path.join(self._tmp.name, "runs")
        self.out = os.path.join(self._tmp.name, "mismatch.md")
        self.write_ft(self.FT)
        self.write_dc(self.OFFSET, self.GAIN)

    def tearDown(self):
        self._tmp.cleanup()

    def sample(self, bench, folder, seed, post, rc="0"):
        d = os.path.join(self.runs, bench, "spec", bench, folder)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "run.sp"), "w") as fh:
            fh.write(f"* run\n.param MC_MM_SWITCH=1\n.option seed={seed} \n.end\n")
        with open(os.path.join(d, "run.log"), "w") as fh:
            fh.write("Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n")
        with open(os.path.join(d, "post.log"), "w") as fh:
            fh.writelines(f"{k} = {v}\n" for k, v in post.items())
        with open(os.path.join(self.runs, bench + ".rc"), "w") as fh:
            fh.write(rc + "\n")
        with open(os.path.join(self.runs, bench + ".log"), "w") as fh:
            fh.write("Not a sign-off. Schematic of summer, core, cmfb, bias; runs in x\n")

    def write_ft(self, values, seeds=None):
        shutil.rmtree(os.path.join(self.runs, "ft"), ignore_errors=True)
        for k, v in enumerate(values, 1):
            self.sample("ft", f"ss_hot_ftmax_5_sample_{k}", (seeds or {}).get(k, 100 + k),
                        {"ft1_pct": v, "ft2_pct": v / 2, "ft_pct": v, "ft_ok": int(v <= 5)})

    def write_dc(self, offsets, gains):
        shutil.rmtree(os.path.join(self.runs, "dc"), ignore_errors=True)
        for k, (o, g) in enumerate(zip(offsets, gains), 1):
            self.sample("dc", f"tt_sample_{k}", k, {"gain": g, "nl_pct": 1.0, "fs_mv": 40.0,
                                                     "offset_mv": o})
        self.sample("dc", "tt", 1, {"gain": 3.7, "nl_pct": 1.2, "fs_mv": 37.0, "offset_mv": 0.0})

    def make_record(self, ft=5, dc=3):
        p = subprocess.run([sys.executable, SCRIPT, self.runs, self.out, "--ft-samples", str(ft),
                            "--dc-samples", str(dc), "--made", "test"],
                           capture_output=True, text=True, timeout=60)
        text = open(self.out).read() if os.path.exists(self.out) else ""
        return p.returncode, text, p.stdout, p.stderr

    def row(self, text, label):
        lines = [ln for ln in text.splitlines() if ln.startswith(f"| {label}")]
        self.assertEqual(len(lines), 1, label)
        return lines[0].split("|")[2].strip()


class Statistics(FakeSamples):
    def test_known_answers(self):
        rc, text, _, err = self.make_record()
        self.assertEqual(rc, 0, err)
        self.assertIn("4 of 5 = 0.8", self.row(text, "yield"))
        self.assertEqual(self.row(text, "worst sample"), "6 % (sample 2, seed 102)")
        self.assertEqual(self.row(text, "ft_pct mean"), "3.4 %")
        self.assertEqual(self.row(text, "ft_pct sigma"), f"{math.sqrt(17.2 / 4):.4g} %")
        self.assertEqual(self.row(text, "offset Vout(0,0), mean"), "0 mV")
        self.assertEqual(self.row(text, "offset sigma"), f"{math.sqrt(7):.4g} mV")
        self.assertEqual(self.row(text, "largest offset magnitude"), "-3 mV (sample 2, seed 2)")
        self.assertEqual(self.row(text, "gain, mean"), "4 1/V")
        self.assertEqual(self.row(text, "gain sigma/mean"), "0.25")
        self.assertEqual(self.row(text, "gain, least"), "3 1/V (sample 1, seed 1)")

    def test_worst_in_both_orders(self):
        for values, k in (([6.5, 2.0, 6.0], 1), ([6.0, 2.0, 6.5], 3)):
            self.write_ft(values)
            _, text, _, _ = self.make_record(ft=3)
            self.assertTrue(self.row(text, "worst sample").startswith(f"6.5 % (sample {k},"))
            self.assertIn("1 of 3", self.row(text, "yield"))
        for offsets, k in (([4.0, -5.0, 1.0], 2), ([-5.0, 4.0, 1.0], 1)):
            self.write_dc(offsets, self.GAIN)
            _, text, _, _ = self.make_record()
            self.assertTrue(self.row(text, "largest offset magnitude").startswith(
                f"-5 mV (sample {k},"))

    def test_header(self):
        _, text, _, _ = self.make_record()
        head = "\n".join(text.splitlines()[:4])
        self.assertIn("Generated by meas/mismatch_table.py", head)
        self.assertIn("make mismatch", head)
        self.assertIn("signoff sim signoff/sqdemod.toml ft --corner ss_hot --samples 5", head)


class Failures(FakeSamples):
    def test_missing_sample_counts_against_yield(self):
        shutil.rmtree(os.path.join(self.runs, "ft", "spec", "ft", "ss_hot_ftmax_5_sample_3"))
        rc, text, _, _ = self.make_record()
        self.assertEqual(rc, 1)
        self.assertIn("3 of 5 = 0.6", self.row(text, "yield"))
        self.assertIn("**Sample 3 failed**", text)

    def test_more_samples_asked_than_ran(self):
        rc, text, _, _ = self.make_record(ft=6)
        self.assertEqual(rc, 1)
        self.assertIn("4 of 6", self.row(text, "yield"))
        self.assertIn("**Sample 6 failed**", text)

    def test_garbled_sample(self):
        self.sample("ft", "ss_hot_ftmax_5_sample_1", 101, {"ft_pct": "nan"})
        rc, text, _, _ = self.make_record()
        self.assertEqual(rc, 1)
        self.assertIn("3 of 5", self.row(text, "yield"))
        self.assertIn("**Sample 1 failed**", text)

    def test_missing_dc_figure(self):
        self.sample("dc", "tt_sample_2", 2, {"gain": 4.0})
        rc, text, _, _ = self.make_record()
        self.assertEqual(rc, 1)
        self.assertIn("**Sample 2 failed**: no offset_mv printed", text)
        self.assertEqual(self.row(text, "offset Vout(0,0), mean"), "1.5 mV")

    def test_missed_row_exit_is_not_a_failed_run(self):
        with open(os.path.join(self.runs, "ft.rc"), "w") as fh:
            fh.write("1\n")
        with open(os.path.join(self.runs, "ft.log"), "w") as fh:
            fh.write("row feedthrough, missed on the schematic: 0.8 (at least 0.95)\n")
        rc, text, _, err = self.make_record()
        self.assertEqual(rc, 0, err)
        self.assertNotIn("Run failed", text)
        self.assertIn("4 of 5 = 0.8", self.row(text, "yield"))

    def test_failed_run_status(self):
        with open(os.path.join(self.runs, "dc.rc"), "w") as fh:
            fh.write("1\n")
        rc, text, _, _ = self.make_record()
        self.assertEqual(rc, 1)
        self.assertIn("**Run failed**: signoff sim exited 1", text)

    def test_nothing_ran(self):
        shutil.rmtree(self.runs)
        rc, text, _, _ = self.make_record()
        self.assertEqual(rc, 1)
        self.assertIn("0 of 5 = 0", self.row(text, "yield"))
        self.assertEqual(self.row(text, "worst sample"), "no sample gave it")


if __name__ == "__main__":
    unittest.main()


class IQ(unittest.TestCase):
    """--iq: iq_dc4 samples as `make mismatch-iq` leaves them (RUNS/mismatch/spec/iq_dc4/tt_sample_K,
    RUNS/mismatch.rc and .log)."""
    # ratios: 1.0 and 0.95 within +-10 %, 1.12 and 0.85 outside; mean 0.98,
    # sigma sqrt((0.02^2 + 0.14^2 + 0.03^2 + 0.13^2) / 3) = sqrt(0.0126)
    RATIO = [1.0, 1.12, 0.95, 0.85]
    # gain_i 3, 4, 5, 4: mean 4, sigma sqrt(2/3), sigma/mean 0.2041; gain_q 3.2 each
    GAIN_I = [3.0, 4.0, 5.0, 4.0]
    # offset_i 1, -3, 2, 0 mV: mean 0, sigma sqrt(14/3), largest magnitude sample 2
    OFF_I = [1.0, -3.0, 2.0, 0.0]

    def setUp(self):
        self._tmp = tempfile.TemporaryDirectory()
        self.runs = os.path.join(self._tmp.name, "iqrec")
        self.out = os.path.join(self._tmp.name, "mismatch_iq.md")
        self.write_all()
        self.log("Not a sign-off. Configured netlists; runs in x\n")

    def tearDown(self):
        self._tmp.cleanup()

    def log(self, text, rc="0"):
        with open(os.path.join(self.runs, "mismatch.log"), "w") as fh:
            fh.write(text)
        with open(os.path.join(self.runs, "mismatch.rc"), "w") as fh:
            fh.write(rc + "\n")

    def sample(self, k, ratio, gi, oi, ratio_ok=None, gq=3.2, oq=0.5):
        d = os.path.join(self.runs, "mismatch", "spec", "iq_dc4", f"tt_sample_{k}")
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "run.sp"), "w") as fh:
            fh.write(f"* run\n.option seed={k} \n.end\n")
        with open(os.path.join(d, "run.log"), "w") as fh:
            fh.write(f"offset_i_mv = {oi}\noffset_q_mv = {oq}\n")
        ok = int(abs(ratio - 1) <= 0.1) if ratio_ok is None else ratio_ok
        with open(os.path.join(d, "post.log"), "w") as fh:
            fh.write(f"gain_i = {gi}\ngain_q = {gq}\nratio = {ratio}\nratio_ok = {ok}\n")

    def write_all(self, ratios=None, offsets=None):
        shutil.rmtree(os.path.join(self.runs, "mismatch"), ignore_errors=True)
        for k, (r, g, o) in enumerate(zip(ratios or self.RATIO, self.GAIN_I, offsets or self.OFF_I), 1):
            self.sample(k, r, g, o)

    def record(self, *extra, n=4):
        args = [sys.executable, SCRIPT, "--iq", self.runs, self.out, "--made", "test"]
        args += list(extra) if extra else ["--samples", str(n)]
        if os.path.exists(self.out):
            os.remove(self.out)
        p = subprocess.run(args, capture_output=True, text=True, timeout=60)
        text = open(self.out).read() if os.path.exists(self.out) else ""
        return p.returncode, text, p.stderr

    def cell(self, text, label, col=2):
        lines = [ln for ln in text.splitlines() if ln.startswith(f"| {label} |")]
        self.assertEqual(len(lines), 1, label)
        return lines[0].split("|")[col].strip()

    def test_known_answers(self):
        rc, text, err = self.record()
        self.assertEqual(rc, 0, err)
        self.assertIn("# Mismatch record of the I/Q demodulator", text)
        self.assertIn("signoff sim signoff/sqdemod_iq.toml iq_dc4 --corner tt --samples 4", text)
        self.assertTrue(self.cell(text, "samples with G_Q/G_I within +-10 %").startswith("2 of 4 = 0.5"))
        self.assertEqual(self.cell(text, "ratio, mean"), "0.98")
        self.assertEqual(self.cell(text, "ratio, sigma"), f"{math.sqrt(0.0126):.4g}")
        self.assertEqual(self.cell(text, "ratio, least"), "0.85 (sample 4, seed 4)")
        self.assertEqual(self.cell(text, "ratio, greatest"), "1.12 (sample 2, seed 2)")
        self.assertEqual(self.cell(text, "gain, mean"), "4 1/V")
        self.assertEqual(self.cell(text, "gain, mean", 3), "3.2 1/V")
        self.assertEqual(self.cell(text, "gain, sigma/mean"), f"{math.sqrt(2 / 3) / 4:.4g}")
        self.assertEqual(self.cell(text, "gain, sigma/mean", 3), "0")
        self.assertEqual(self.cell(text, "output offset, mean"), "0 mV")
        self.assertEqual(self.cell(text, "output offset, sigma"), f"{math.sqrt(14 / 3):.4g} mV")
        self.assertEqual(self.cell(text, "output offset, largest magnitude"), "-3 mV (sample 2, seed 2)")

    def test_worst_in_both_orders(self):
        for offsets, k in (([4.0, -5.0, 1.0, 0.0], 2), ([-5.0, 4.0, 1.0, 0.0], 1)):
            for ratios, lo, hi in (([0.8, 1.0, 1.0, 1.3], 1, 4), ([1.3, 1.0, 1.0, 0.8], 4, 1)):
                self.write_all(ratios, offsets)
                rc, text, err = self.record()
                self.assertEqual(rc, 0, err)
                self.assertTrue(self.cell(text, "output offset, largest magnitude").startswith(
                    f"-5 mV (sample {k},"))
                self.assertTrue(self.cell(text, "ratio, least").startswith(f"0.8 (sample {lo},"))
                self.assertTrue(self.cell(text, "ratio, greatest").startswith(f"1.3 (sample {hi},"))

    def test_missing_sample_counts_outside_and_fails(self):
        shutil.rmtree(os.path.join(self.runs, "mismatch", "spec", "iq_dc4", "tt_sample_1"))
        rc, text, _ = self.record()
        self.assertEqual(rc, 1)
        self.assertTrue(self.cell(text, "samples with G_Q/G_I within +-10 %").startswith("1 of 4"))
        self.assertIn("**Sample 1 failed**", text)

    def test_garbled_ratio_fails(self):
        self.sample(3, "nan", 5.0, 2.0, ratio_ok=1)
        rc, text, _ = self.record()
        self.assertEqual(rc, 1)
        self.assertIn("**Sample 3 failed**", text)
        self.assertTrue(self.cell(text, "samples with G_Q/G_I within +-10 %").startswith("1 of 4"))

    def test_ratio_ok_against_its_ratio_fails(self):
        self.sample(2, 1.12, 4.0, -3.0, ratio_ok=1)
        rc, text, _ = self.record()
        self.assertEqual(rc, 1)
        self.assertIn("ratio_ok printed against its own ratio in samples 2", text)

    def test_schematic_or_failed_run_fails(self):
        self.log("Not a sign-off. Schematic of summer, core, cmfb, bias; runs in x\n")
        rc, text, _ = self.record()
        self.assertEqual(rc, 1)
        self.assertIn("not the record's netlists", text)
        self.log("Not a sign-off. Configured netlists; runs in x\n", rc="2")
        rc, text, _ = self.record()
        self.assertEqual(rc, 1)
        self.assertIn("**Run failed**", text)

    def test_arguments(self):
        self.assertEqual(self.record("--samples", "0")[0], 2)
        self.assertEqual(self.record("--ft-samples", "3")[0], 2)
        p = subprocess.run([sys.executable, SCRIPT, self.runs, self.out, "--samples", "4"],
                           capture_output=True, text=True, timeout=60)
        self.assertEqual(p.returncode, 2)
