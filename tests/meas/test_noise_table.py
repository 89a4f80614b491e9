"""Tests of meas/noise_table.py on a small fake pair of runs with a known answer.

The fake runs are laid out as `make noise` leaves them: RUNS/sum and RUNS/res (the --out of
signoff sim), RUNS/S.rc and RUNS/S.log; in RUNS/sum/spec/noise_sum/tt the summary
noise_sum.raw (ngspice's ASCII raw format), run.log (the deck's figures) and cells.spice (an
extracted-style core). Generators, output amplitudes in nV/rtHz (power in 1e-18 V^2/Hz):
load X4 3 (9: 2.4 thermal, 1.8 1/f), quad X1 2 (4), summing resistor R1 2 (4), follower MF1
1 (1: 0.6 thermal, 0.8 1/f), sink MK1 2 (4), bench resistor 1 (1), cmfb 1 (1), bias 1 (1): 25 in
all, onoise 5 nV/rtHz. inoise 10 nV/rtHz, so |dVout/dV1| = 0.5 and a group of output X is
2 X / 0.5 = 4 X at the input (vn = 2 inoise = 20).
"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

from tests.meas.test_sqmeas import ROOT

sys.path.insert(0, os.path.join(ROOT, "meas"))
import noise_table as nt  # noqa: E402

SCRIPT = os.path.join(ROOT, "meas", "noise_table.py")
N = 1e-9
MN = "msky130_fd_pr__nfet_01v8_lvt"
MP = "msky130_fd_pr__pfet_01v8_lvt"
MOS_PARTS = ["1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd",
             "rg", "rs"]


def mos(path, thermal, flicker=0.0):
    """A MOS generator and its parts: thermal on .id, flicker on .1overf, the rest 0."""
    name = f"onoise.m.{path}"
    out = [(name, math.hypot(thermal, flicker))]
    for p in MOS_PARTS:
        out.append((f"{name}.{p}", {"id": thermal, "1overf": flicker}.get(p, 0.0)))
    return out


def res(path, thermal):
    name = f"onoise_r.{path}"
    return [(name, thermal), (name + "_1overf", 0.0), (name + "_thermal", thermal)]


def generators():
    return (mos(f"xdut.xcore.x4.{MN}", 2.4 * N, 1.8 * N)
            + mos(f"xdut.xcore.x1.{MP}", 2 * N)
            + mos(f"xdut.xcore.x6.{MP}", 0.0)
            + res("xdut.xsum.xr1.rbody", 2 * N)
            + mos(f"xdut.xsum.xmf1.{MN}", 0.6 * N, 0.8 * N)
            + mos(f"xdut.xsum.xmk1.{MN}", 2 * N)
            + res("xd1.rp", 1 * N)
            + mos(f"xdut.xcmfb.xmh.{MP}", 1 * N)
            + mos(f"xdut.xbias.xmn1.{MN}", 1 * N))


def raw_text(entries, onoise=5 * N, inoise=10 * N, freq=1e5):
    variables = [("frequency", freq), ("inoise_spectrum", inoise), ("onoise_spectrum", onoise)]
    variables += entries
    lines = ["Title: * run at tt, 1.2 v, 27 c", "Date: today", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(variables)}", "No. Points: 1", "Variables:"]
    for i, (n, _) in enumerate(variables):
        lines.append(f"\t{i}\t{n}\t{'frequency' if i == 0 else 'voltage-density'}")
    lines.append("Values:")
    lines.append(f" 0\t{variables[0][1]:.15e}")
    lines += [f"\t{v:.15e}" for _, v in variables[1:]]
    return "\n".join(lines) + "\n"


CELLS = """* extracted-style core
.subckt core vs g1 g2 g3 g4 vbl outp outn vss
X1 vs g2 outp vs sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=12.5 l=2.5
X4 outp vbl vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4.5 l=2
X6 vs vs vs vs sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=12.5 l=2.5
X9 outn g4 vs vs sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1
+ as=1 ps=1 w=12.5 l=2.5
X7 vss vbl outn vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4.5 l=2
Cw0 g1 g2 1f
.ends
.subckt summer a b
.ends
"""

FIGS = dict(vn_nv=20.0, onoise_nv=5.0, vdd_v=1.2, idd_ua=200.0, iq_ua=70.0, voutp_mv=118.0,
            voutn_mv=118.0, v2_mv=100.0, temp_c=27.0, r_sum_ohm=20000.0, r_src_ohm=1000.0,
            gm_f_us=350.0, gds_f_us=2.0, id_f_ua=22.0, gm_k_us=500.0, gds_k_us=6.0,
            gain_v1=0.5, g_sum=0.46, a_f=0.98, r_side_ohm=4500.0, a_g1=0.5, a_g2=1.0, a_g3=1.0,
            a_g4=0.5, z_g1=2800.0, z_g2=2800.0, z_g3=2800.0, z_g4=2800.0)
THERMAL_20K = 1e9 * math.sqrt(4 * 1.380649e-23 * 300.15 * 20000.0)
RES_FIGS = dict(r_ohm=20000.0, temp_c=27.0, onoise_nv=THERMAL_20K, thermal_nv=THERMAL_20K,
                ratio=1.0, body_nv=18.0, body_thermal_nv=18.0, head_nv=1.4)
LIMITS = """[[spec]]
name = "gain"
figure = "dc.gain"
min = 2
max = 6
[[spec]]
name = "supply_current"
figure = "idd.idd_ua"
max = 370
[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 50
"""


class FakeRuns(unittest.TestCase):
    def setUp(self):
        self._tmp = tempfile.TemporaryDirectory()
        self.dir = self._tmp.name
        self.runs = os.path.join(self.dir, "runs")
        self.limits = os.path.join(self.dir, "limits.toml")
        with open(self.limits, "w") as fh:
            fh.write(LIMITS)
        self.write_sum()
        self.write_res()

    def tearDown(self):
        self._tmp.cleanup()

    def folder(self, key):
        bench = {"sum": "noise_sum", "res": "noise_res"}[key]
        return os.path.join(self.runs, key, "spec", bench, "tt")

    def write_common(self, key, figs, rc, summary):
        d = self.folder(key)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "run.log"), "w") as fh:
            fh.write("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
            fh.writelines(f"{k} = {v!r}\n" for k, v in figs.items())
        base = os.path.join(self.runs, key)
        with open(base + ".rc", "w") as fh:
            fh.write(f"{rc}\n")
        with open(base + ".log", "w") as fh:
            fh.write(f"Not a sign-off. {summary}; runs in {base}/spec\n")

    def write_sum(self, raw=None, figs=None, cells=CELLS, rc=0,
                  summary="Schematic of summer, cmfb, bias"):
        self.write_common("sum", FIGS if figs is None else figs, rc, summary)
        d = self.folder("sum")
        path = os.path.join(d, "noise_sum.raw")
        if raw is None:
            raw = raw_text(generators())
        if raw is False:
            if os.path.exists(path):
                os.remove(path)
        else:
            with open(path, "w") as fh:
                fh.write(raw)
        with open(os.path.join(d, "cells.spice"), "w") as fh:
            fh.write(cells)

    def write_res(self, figs=None, rc=0):
        self.write_common("res", RES_FIGS if figs is None else figs, rc, "Configured netlists")

    def cli(self):
        out = os.path.join(self.dir, "noise.md")
        if os.path.exists(out):
            os.remove(out)
        p = subprocess.run([sys.executable, SCRIPT, self.runs, out, "--made", "test",
                            "--limits", self.limits], capture_output=True, text=True, timeout=60)
        text = ""
        if os.path.exists(out):
            with open(out) as fh:
                text = fh.read()
        return p.returncode, text, p.stderr

    def row(self, text, label):
        """A row of the contributors table (the part before the hand equations)."""
        text = text.split("## Hand equations")[0]
        lines = [ln for ln in text.splitlines() if ln.startswith(f"| {label} |")]
        self.assertEqual(len(lines), 1, lines)
        return [c.strip() for c in lines[0].strip("|").split("|")]


class KnownAnswer(FakeRuns):
    def test_groups_shares_and_input(self):
        a = nt.analyse(self.runs)
        g = a["groups"]
        self.assertAlmostEqual(a["gain"], 0.5)
        # powers in 1e-18 V^2/Hz by block
        want = dict(loads=9, quad=4, resistors=4, followers=1, sinks=4, bench=1, cmfb=1, bias=1,
                    wells=0, other=0)
        for k, p in want.items():
            self.assertAlmostEqual(g[k]["p"] / N ** 2, p, places=9, msg=k)
        # mechanisms: loads 2.4^2 = 5.76 thermal, 1.8^2 = 3.24 flicker; follower 0.36, 0.64
        self.assertAlmostEqual(g["loads"]["mech"]["thermal"] / N ** 2, 5.76, places=9)
        self.assertAlmostEqual(g["loads"]["mech"]["flicker"] / N ** 2, 3.24, places=9)
        self.assertAlmostEqual(g["followers"]["mech"]["flicker"] / N ** 2, 0.64, places=9)
        self.assertAlmostEqual(a["mech"]["flicker"] / N ** 2, 3.24 + 0.64, places=9)
        self.assertEqual(g["other"]["n"], 1)     # the dummy X6

    def test_record(self):
        rc, text, err = self.cli()
        self.assertEqual(rc, 0, err)
        # loads: 3 nV out, 9/25 = 36 %, 2 x 3 / 0.5 = 12 nV in; 64 % thermal, 36 % 1/f
        self.assertEqual(self.row(text, "loads ML1, ML2 (core)")[1:],
                         ["1", "3.00", "36.0 %", "12.0", "64 %", "36 %", "0 %"])
        self.assertEqual(self.row(text, "quad M1..M4 (core)")[1:5], ["1", "2.00", "16.0 %", "8.0"])
        self.assertEqual(self.row(text, "bench source resistors (4 x 1 kOhm)")[1:5],
                         ["1", "1.00", "4.0 %", "4.0"])
        self.assertIn("vn = 2 onoise/|dVout/dV1| = **20.0 nV/rtHz**", text)
        self.assertIn("Generated by meas/noise_table.py", text)
        self.assertIn("the core **extracted** (C only); schematic: summer, cmfb, bias", text)

    def test_hand_figures(self):
        a = nt.analyse(self.runs)
        kT4 = 4 * 1.380649e-23 * 300.15
        h = a["hand"]
        # loads: 2 sides x 4kT R_side; quad: 4kT (2/3) (0.5 + 1 + 1 + 0.5) R_side
        self.assertAlmostEqual(h["loads"]["p"] / (2 * kT4 * 4500), 1, places=12)
        self.assertAlmostEqual(h["quad"]["p"] / (kT4 * 2 / 3 * 3.0 * 4500), 1, places=12)
        # resistors: 4kT (R/2) a_f^2 (0.25 + 1 + 1 + 0.25)
        self.assertAlmostEqual(h["resistors"]["p"] / (kT4 * 10000 * 0.98 ** 2 * 2.5), 1, places=12)
        # bench: two 1 kOhm at the differential input, x (0.5/2)^2
        self.assertAlmostEqual(h["bench"]["p"] / (2 * kT4 * 1000 * 0.0625), 1, places=12)
        # followers: 4kT (2/3) gm_f z^2 sum a^2
        self.assertAlmostEqual(h["followers"]["p"] / (kT4 * 2 / 3 * 350e-6 * 2800 ** 2 * 2.5), 1,
                               places=12)
        fl = nt.floor(a["q"], 9 * N ** 2, 6.0, 370e-6, 50e-9)
        # loads alone: sqrt(2 4kT 4500) / (0.5/2)
        self.assertAlmostEqual(fl["loads_now"] / (math.sqrt(2 * kT4 * 4500) / 0.25), 1, places=12)
        # gates: v = sqrt(9e-18 / 2.5) at each gate, factor sqrt(2.5)/0.25
        self.assertAlmostEqual(fl["gates_now"] / (math.sqrt(9e-18 / 2.5) * math.sqrt(2.5) / 0.25),
                               1, places=12)

    def test_schematic_core_names(self):
        cells = """.subckt core vs g1 g2 g3 g4 vbl outp outn vss
XM2 outp g2 vs vs sky130_fd_pr__pfet_01v8_lvt L=2.5 W=50 nf=1
XML1a outp vbl vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4.5 nf=1
.ends core
"""
        path = os.path.join(self.dir, "c.spice")
        with open(path, "w") as fh:
            fh.write(cells)
        m = nt.core_map(path)
        self.assertEqual(m["xm2"], ("quad", "quad M2"))
        self.assertEqual(m["xml1a"], ("loads", "load ML1 (outp)"))

    def test_quad_and_loads_not_swapped(self):
        # a pfet on g2 is the quad even with its drain on outp; an nfet on vbl a load, whichever
        # of its terminals is the output
        m = nt.core_map(os.path.join(self.folder("sum"), "cells.spice"))
        self.assertEqual(m["x1"][0], "quad")
        self.assertEqual(m["x9"], ("quad", "quad M4"))
        self.assertEqual(m["x4"], ("loads", "load ML1 (outp)"))
        self.assertEqual(m["x7"], ("loads", "load ML2 (outn)"))
        self.assertEqual(m["x6"][0], "other")


class MustFail(FakeRuns):
    def assertFails(self, what):
        with self.assertRaises(nt.NoiseError) as cm:
            nt.analyse(self.runs)
        rc, text, err = self.cli()
        self.assertEqual(rc, 1, err)
        self.assertEqual(text, "")
        self.assertIn(what, err)
        return cm.exception

    def test_sum_that_does_not_add_up(self):
        # onoise 5.1 against 5.0 from the generators: 4 % in power
        self.write_sum(raw=raw_text(generators(), onoise=5.1 * N, inoise=10.2 * N),
                       figs=dict(FIGS, vn_nv=20.4))
        self.assertFails("add up to")

    def test_sum_within_one_percent_passes(self):
        # onoise 5.02: 0.8 % in power, inside 1 %
        self.write_sum(raw=raw_text(generators(), onoise=5.02 * N, inoise=10.04 * N),
                       figs=dict(FIGS, vn_nv=20.08))
        self.assertAlmostEqual(nt.analyse(self.runs)["onoise"], 5.02 * N)

    def test_parts_that_do_not_add_up(self):
        entries = [(n, 3.1 * N if n == f"onoise.m.xdut.xcore.x4.{MN}" else v)
                   for n, v in generators()]
        self.write_sum(raw=raw_text(entries, onoise=math.sqrt(25 + 3.1 ** 2 - 9) * N))
        self.assertFails("its parts add up to")

    def test_missing_file(self):
        self.write_sum(raw=False)
        self.assertFails("no such file")

    def test_empty_file(self):
        self.write_sum(raw="")
        self.assertFails("empty file")

    def test_garbled_value(self):
        self.write_sum(raw=raw_text(generators()).replace("2.400000000000000e-09", "2.4e-0x", 1))
        self.assertFails("unparsed value")

    def test_truncated_values(self):
        text = raw_text(generators())
        self.write_sum(raw="\n".join(text.splitlines()[:-3]) + "\n")
        self.assertFails("value fields")

    def test_missing_onoise_total(self):
        text = raw_text(generators()).replace("onoise_spectrum", "onoise_spectrum_x")
        self.write_sum(raw=text)
        self.assertFails("onoise_spectrum")

    def test_unknown_part(self):
        entries = generators() + [(f"onoise.m.xdut.xcore.x4.{MN}.newpart", 0.0)]
        self.write_sum(raw=raw_text(entries))
        self.assertFails("unparsed vector")

    def test_stray_vector(self):
        self.write_sum(raw=raw_text(generators() + [("vn", 1.0)]))
        self.assertFails("unparsed vector")

    def test_failed_run(self):
        self.write_sum(rc=3)
        self.assertFails("exited 3")

    def test_failed_resistor_run(self):
        self.write_res(rc=2)
        self.assertFails("run res")

    def test_missing_figure(self):
        figs = dict(FIGS)
        del figs["r_side_ohm"]
        self.write_sum(figs=figs)
        self.assertFails("r_side_ohm")

    def test_gain_disagrees(self):
        self.write_sum(figs=dict(FIGS, gain_v1=0.51))
        self.assertFails("gain_v1")

    def test_no_core_in_netlist(self):
        self.write_sum(cells=".subckt summer a b\n.ends\n")
        self.assertFails("no .subckt core")

    def test_resistor_thermal_wrong(self):
        self.write_res(figs=dict(RES_FIGS, thermal_nv=2 * THERMAL_20K))
        self.assertFails("sqrt(4kTR)")


if __name__ == "__main__":
    unittest.main()
