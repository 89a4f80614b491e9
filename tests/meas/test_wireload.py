"""Tests of meas/wireload.py on small hand-made netlists with known answers.

The top level joins two blocks, A (ports p q vss) and B (ports r s vss), with nets n1 (A's p to B's
r) and n2 (A's q to B's s), and gives an estimate on each; the figures below are worked out by
hand beside the netlists.
"""

import os
import subprocess
import sys
import tempfile
import unittest

from tests.meas.test_sqmeas import ROOT

sys.path.insert(0, os.path.join(ROOT, "meas"))
import wireload  # noqa: E402
from wireload import WireLoadError  # noqa: E402

SCRIPT = os.path.join(ROOT, "meas", "wireload.py")

TOP = """* top level with two blocks
.include other.spice
.subckt top vdd vss in out
xa n1 n2 vss blka
xb n1 n2 vss blkb
xw vdd n1 wells
* estimates
cw_n1 n1 vss 5f
cw_n2 n2 vss 6.5f
.ends top
"""
# A alone: p has 2 fF to vss and 1 fF to q (3 fF in all); q has 1 fF to p and 0.5 fF to an
# internal net i (1.5 fF).
LEAF_A = """* blka, extracted
.subckt blka p q vss
X0 p q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 p vss 2e-15
C1 p q 1.0e-15
C2 q i 0.5f
C3 i vss 4e-15
.ends
"""
# B alone: r has 1 fF to vss; s has 2 fF to vss and 0.25 fF to r: r 1.25 fF, s 2.25 fF.
LEAF_B = """* blkb, extracted
.subckt blkb r s vss
C0 r vss 1e-15
C1 s vss 2e-15
C2 s r 0.25e-15
.ends
"""
# The macro: on n1 A's 3 + B's 1.25 + 4 fF of wiring (3 to vss, 1 to n2) = 8.25 fF;
# on n2 A's 1.5 + B's 2.25 + the 1 fF coupling to n1 + 0.5 fF to vdd = 5.25 fF.
# So the wiring adds 4 fF on n1 and 1.5 fF on n2.
MACRO = """* top, extracted
.subckt top vdd vss in out
C0 n1 vss 2e-15
C1 n1 n2 1.0e-15
C2 n2 xa_i 0.5e-15
C3 xa_i vss 4e-15
C4 n1 vss 1e-15
C5 n2 vss 2e-15
C6 n2 n1 0.25e-15
C7 n1 vss 3e-15
C8 n1 n2
+ 1e-15
C9 n2 vdd 0.5e-15
.ends
"""


class WireLoadTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.paths = {}
        for name, text in (("top", TOP), ("a", LEAF_A), ("b", LEAF_B), ("macro", MACRO)):
            self.write(name, text)

    def tearDown(self):
        self.tmp.cleanup()

    def write(self, name, text):
        path = os.path.join(self.tmp.name, name + ".spice")
        with open(path, "w") as fh:
            fh.write(text)
        self.paths[name] = path
        return path

    def loads(self, leaves=("a", "b")):
        return wireload.wire_loads(self.paths["top"], self.paths["macro"],
                                   [self.paths[k] for k in leaves], top_cell="top")

    def test_known_answer(self):
        rows = self.loads()
        self.assertEqual([r[0] for r in rows], ["n1", "n2"])
        (_, e1, w1, m1, b1), (_, e2, w2, m2, b2) = rows
        self.assertAlmostEqual(e1 * 1e15, 5.0)
        self.assertAlmostEqual(e2 * 1e15, 6.5)
        self.assertAlmostEqual(m1 * 1e15, 8.25)
        self.assertAlmostEqual(b1 * 1e15, 4.25)
        self.assertAlmostEqual(w1 * 1e15, 4.0)
        self.assertAlmostEqual(m2 * 1e15, 5.25)
        self.assertAlmostEqual(b2 * 1e15, 3.75)
        self.assertAlmostEqual(w2 * 1e15, 1.5)

    def test_command_prints_table(self):
        out = subprocess.run([sys.executable, SCRIPT, self.paths["top"], self.paths["macro"],
                              self.paths["a"], self.paths["b"]], capture_output=True, text=True)
        # the script's top cell is sqdemod: this top level has none
        self.assertEqual(out.returncode, 1)
        self.assertIn("no subcircuit sqdemod", out.stderr)
        self.assertEqual(out.stdout, "")
        self.write("top", TOP.replace("top", "sqdemod"))
        out = subprocess.run([sys.executable, SCRIPT, self.paths["top"], self.paths["macro"],
                              self.paths["a"], self.paths["b"]], capture_output=True, text=True)
        self.assertEqual(out.returncode, 0, out.stderr)
        lines = out.stdout.splitlines()
        self.assertEqual(lines[0], "| net | estimate fF | extracted fF | macro fF | blocks alone fF |")
        rows = [[c.strip() for c in line.strip("|").split("|")] for line in lines[2:]]
        self.assertEqual([r[0] for r in rows], ["n1", "n2"])
        for got, want in zip(rows, ([5.0, 4.0, 8.25, 4.25], [6.5, 1.5, 5.25, 3.75])):
            for cell, value in zip(got[1:], want):
                self.assertAlmostEqual(float(cell), value, delta=0.051)

    def test_missing_file_fails(self):
        os.remove(self.paths["b"])
        with self.assertRaisesRegex(WireLoadError, "b.spice"):
            self.loads()

    def test_garbled_capacitor_fails(self):
        self.write("macro", MACRO.replace("3e-15", "3e-1x5"))
        with self.assertRaisesRegex(WireLoadError, "not a number"):
            self.loads()

    def test_short_capacitor_line_fails(self):
        self.write("a", LEAF_A.replace("C3 i vss 4e-15", "C3 i vss"))
        with self.assertRaisesRegex(WireLoadError, "fewer than 4 fields"):
            self.loads()

    def test_garbled_estimate_fails(self):
        self.write("top", TOP.replace("6.5f", "six"))
        with self.assertRaisesRegex(WireLoadError, "not a number"):
            self.loads()

    def test_block_left_out_fails(self):
        with self.assertRaisesRegex(WireLoadError, "net n1 joins 1 port"):
            self.loads(leaves=("a",))

    def test_port_count_mismatch_fails(self):
        self.write("b", LEAF_B.replace(".subckt blkb r s vss", ".subckt blkb r s"))
        with self.assertRaisesRegex(WireLoadError, "3 nets for blkb"):
            self.loads()

    def test_net_missing_in_macro_fails(self):
        self.write("macro", "\n".join(l for l in MACRO.splitlines() if "n2" not in l) + "\n")
        with self.assertRaisesRegex(WireLoadError, "no capacitance on net n2"):
            self.loads()

    def test_no_subcircuit_fails(self):
        self.write("macro", "* nothing here\nC0 a b 1f\n")
        with self.assertRaisesRegex(WireLoadError, "no subcircuit"):
            self.loads()


# A top level whose pin `in` joins one block port (A's q, renamed here): the I/Q top level's input
# pins, each on one summer. n1 joins A's p and B's r as above; the pin is estimated too.
TOP_PIN = """* top level with a pin on one block
.subckt toppin vdd vss in out
xa n1 in vss blka
xb n1 out vss blkb
xr in in vss sky130_fd_pr__res_high_po W=2.85 L=171
cw_n1 n1 vss 5f
cw_in in vss 2f
.ends toppin
"""
# The macro: n1 as above less B's s coupling (A's p 3 + B's r 1.25 + 2 fF of wiring) = 6.25 fF;
# in: A's q 1.5 fF (1 to p, 0.5 to the internal i) + 3 fF of run to vss + 0.5 fF to vdd = 5 fF,
# so the run adds 3.5 fF on the pin; the blocks' totals 4.25 (n1) and 1.5 (in).
MACRO_PIN = """* toppin, extracted
.subckt toppin vdd vss in out
C0 n1 vss 2e-15
C1 n1 in 1.0e-15
C2 in xa_i 0.5e-15
C3 xa_i vss 4e-15
C4 n1 vss 1.25e-15
C5 n1 vss 2e-15
C6 in vss 3f
C7 in vdd 0.5f
C8 out vss 2.25f
.ends
"""


class WireLoadPinTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.paths = {}
        for name, text in (("top", TOP_PIN), ("a", LEAF_A), ("b", LEAF_B), ("macro", MACRO_PIN)):
            path = os.path.join(self.tmp.name, name + ".spice")
            with open(path, "w") as fh:
                fh.write(text)
            self.paths[name] = path

    def tearDown(self):
        self.tmp.cleanup()

    def test_pin_on_one_block_known_answer(self):
        rows = wireload.wire_loads(self.paths["top"], self.paths["macro"],
                                   [self.paths["a"], self.paths["b"]], top_cell="toppin")
        self.assertEqual([r[0] for r in rows], ["n1", "in"])
        (_, _, w1, m1, b1), (_, e2, w2, m2, b2) = rows
        self.assertAlmostEqual(m1 * 1e15, 6.25)
        self.assertAlmostEqual(b1 * 1e15, 4.25)
        self.assertAlmostEqual(w1 * 1e15, 2.0)
        self.assertAlmostEqual(e2 * 1e15, 2.0)
        self.assertAlmostEqual(m2 * 1e15, 5.0)
        self.assertAlmostEqual(b2 * 1e15, 1.5)
        self.assertAlmostEqual(w2 * 1e15, 3.5)

    def test_top_option_prints_table(self):
        out = subprocess.run([sys.executable, SCRIPT, "--top", "toppin", self.paths["top"],
                              self.paths["macro"], self.paths["a"], self.paths["b"]],
                             capture_output=True, text=True)
        self.assertEqual(out.returncode, 0, out.stderr)
        rows = [[c.strip() for c in line.strip("|").split("|")] for line in out.stdout.splitlines()[2:]]
        self.assertEqual([r[0] for r in rows], ["n1", "in"])
        self.assertAlmostEqual(float(rows[1][2]), 3.5, delta=0.051)

    def test_top_option_without_cell_fails(self):
        out = subprocess.run([sys.executable, SCRIPT, "--top"], capture_output=True, text=True)
        self.assertEqual(out.returncode, 2)
        self.assertEqual(out.stdout, "")

    def test_pin_on_no_block_fails(self):
        with open(self.paths["top"], "w") as fh:
            fh.write(TOP_PIN.replace("xa n1 in vss blka", "xa n1 q vss blka"))
        with self.assertRaisesRegex(WireLoadError, "net in joins 0 port"):
            wireload.wire_loads(self.paths["top"], self.paths["macro"],
                                [self.paths["a"], self.paths["b"]], top_cell="toppin")

    def test_inner_net_on_one_block_still_fails(self):
        with self.assertRaisesRegex(WireLoadError, "net n1 joins 1 port"):
            wireload.wire_loads(self.paths["top"], self.paths["macro"], [self.paths["a"]],
                                top_cell="toppin")

    def test_garbled_pin_capacitor_fails(self):
        with open(self.paths["macro"], "w") as fh:
            fh.write(MACRO_PIN.replace("C6 in vss 3f", "C6 in vss 3ff!"))
        with self.assertRaisesRegex(WireLoadError, "not a number"):
            wireload.wire_loads(self.paths["top"], self.paths["macro"],
                                [self.paths["a"], self.paths["b"]], top_cell="toppin")


if __name__ == "__main__":
    unittest.main()
