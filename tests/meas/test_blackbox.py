"""Tests of the top levels' SystemVerilog blackboxes (verilog/*.sv): each reads in Icarus Verilog
and lists its module's ports in the order of the top level's .subckt line."""

import os
import re
import shutil
import subprocess
import tempfile
import unittest

from tests.meas.test_sqmeas import ROOT

TOPS = {"sqdemod": ("verilog/sqdemod.sv", "spice/sqdemod.spice"),
        "sqdemod_iq": ("verilog/sqdemod_iq.sv", "spice/sqdemod_iq.spice")}
IVERILOG = shutil.which("iverilog")


def subckt_ports(path, name):
    """Ports of `.subckt name` in a SPICE file, continuation lines joined."""
    with open(path, encoding="utf-8") as fh:
        text = re.sub(r"\n\+", " ", fh.read())
    found = [ln.split()[2:] for ln in text.splitlines()
             if ln.lower().split()[:2] == [".subckt", name.lower()]]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} lines .subckt {name}, not one")
    ports = [p for p in found[0] if "=" not in p]
    if not ports:
        raise ValueError(f"{path}: .subckt {name} has no ports")
    return ports


def module_ports(path, name):
    """Ports of `module name (...)` in a SystemVerilog file, in their order (ANSI header)."""
    with open(path, encoding="utf-8") as fh:
        text = fh.read()
    text = re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", " ", text), flags=re.S)
    found = re.findall(rf"\bmodule\s+{re.escape(name)}\s*\((.*?)\)\s*;", text, flags=re.S)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} modules {name}, not one")
    ports = []
    for item in found[0].split(","):
        words = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", item)
        if not words:
            raise ValueError(f"{path}: module {name}: an empty port")
        ports.append(words[-1])
    return ports


def iverilog(path):
    """Exit status and messages of `iverilog -g2012 -o /dev/null path`."""
    if IVERILOG is None:
        raise RuntimeError("no iverilog on PATH")
    r = subprocess.run([IVERILOG, "-g2012", "-o", os.devnull, path],
                       capture_output=True, text=True, check=False)
    return r.returncode, r.stdout + r.stderr


class Blackbox(unittest.TestCase):
    def test_reads_in_iverilog(self):
        for name, (sv, _) in TOPS.items():
            rc, msg = iverilog(os.path.join(ROOT, sv))
            self.assertEqual(rc, 0, f"{sv}: {msg}")

    def test_ports_in_subckt_order(self):
        for name, (sv, sp) in TOPS.items():
            want = subckt_ports(os.path.join(ROOT, sp), name)
            self.assertEqual(module_ports(os.path.join(ROOT, sv), name), want, sv)
            self.assertIn("pd", want)

    def test_known_ports(self):
        self.assertEqual(module_ports(os.path.join(ROOT, "verilog/sqdemod.sv"), "sqdemod"),
                         ["vdd", "vss", "in1p", "in1n", "in2p", "in2n", "outp", "outn", "pd"])

    def test_pd_is_an_input(self):
        for name, (sv, _) in TOPS.items():
            with open(os.path.join(ROOT, sv), encoding="utf-8") as fh:
                self.assertRegex(fh.read(), r"\binput\s+wire\s+pd\b", sv)

    def test_swapped_ports_caught(self):
        with open(os.path.join(ROOT, "verilog/sqdemod.sv"), encoding="utf-8") as fh:
            text = fh.read()
        swapped = text.replace("inout wire in1n,", "inout wire TMP,").replace(
            "inout wire in2p,", "inout wire in1n,").replace("inout wire TMP,", "inout wire in2p,")
        self.assertNotEqual(swapped, text)
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "sqdemod.sv")
            with open(path, "w", encoding="utf-8") as fh:
                fh.write(swapped)
            self.assertEqual(iverilog(path)[0], 0)
            got = module_ports(path, "sqdemod")
        self.assertEqual(got[2:4], ["in1p", "in2p"])
        self.assertNotEqual(got, subckt_ports(os.path.join(ROOT, "spice/sqdemod.spice"), "sqdemod"))

    def test_garbled_inputs_fail(self):
        with tempfile.TemporaryDirectory() as d:
            bad = os.path.join(d, "bad.sv")
            with open(bad, "w", encoding="utf-8") as fh:
                fh.write("module sqdemod (inout wire vdd,, input wire pd);\nendmodul\n")
            self.assertNotEqual(iverilog(bad)[0], 0)
            with self.assertRaises(ValueError):
                module_ports(bad, "sqdemod")
            with self.assertRaises(ValueError):
                module_ports(os.path.join(ROOT, "verilog/sqdemod.sv"), "sqdemod_iq")
            sp = os.path.join(d, "x.spice")
            with open(sp, "w", encoding="utf-8") as fh:
                fh.write("* no subckt\n.end\n")
            with self.assertRaises(ValueError):
                subckt_ports(sp, "sqdemod")
        with self.assertRaises(FileNotFoundError):
            module_ports(os.path.join(ROOT, "verilog/nothing.sv"), "sqdemod")


if __name__ == "__main__":
    unittest.main()
