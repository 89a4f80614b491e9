"""Tests of the Verilog-A model's power-down pin pd (model/sqdemod.va, its last port).

The compiled model with the typical corner's card (tests/cases/model_tt/, as test_sqmodel.py) and
chosen power-down parameters that differ from the defaults (idd_pd 80 nA, tau_wake 3 us), so that
a parameter that is not read shows. V1 = V2 = 100 mV DC, each line through 1 kOhm, 1 pF on each
output, 1.2 V, 27 C. Known answers:
  pd high throughout: both outputs within 5 mV of vss, the supply current idd_pd within 1 %;
  pd falling at t0: Vout = Vout_awake (1 - exp(-(t - t0)/tau_wake)), so it crosses 63.2 % of its
  settled value at t0 + tau_wake (within 10 %: half or twice tau_wake fails), from zero before t0;
  pd low throughout: Vout constant at the settled value of the wake-up, positive (V1 V2 > 0), and
  the supply current idd; the four-point DC gain with pd tied to ground is test_sqmodel.py's.
A deck that leaves pd unconnected (the model's ports before the pin) must fail.
"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "meas"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modelbench  # noqa: E402
import sqmeas  # noqa: E402
import sqmodel  # noqa: E402
from sqmodel import ModelError  # noqa: E402
from test_sqmodel import case_records, case_rect  # noqa: E402

IDD_PD = 80e-9
TAU_WAKE = 3.0e-6
IDD = 233e-6        # the model's default supply current awake
T0 = 2.0e-6         # pd falls here in the wake-up run
TSTOP = T0 + 10 * TAU_WAKE
TMAX = TAU_WAKE / 200

# pd's source: {pd} is its line after `vpd pd 0`; {ports} the model's ports after outn.
DECK = """* model_pd: the Verilog-A model's power-down pin, V1 = V2 = 100 mV DC
.include bench/drive.inc
.include sqdemod_model.inc
.temp 27
.param vdd=1.2
vdd vdd 0 {{vdd}}
vpd pd 0 {pd}
vc c 0 0.78
vv1 a1 c dc 0.1
vv2 a2 c dc 0.1
xd1 c a1 in1p in1n bal1k
xd2 c a2 in2p in2n bal1k
ndut vdd 0 in1p in1n in2p in2n outp outn{ports} sqm
co1 outp 0 1p
co2 outn 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tmax} {tstop} 0 {tmax}
let vout = v(outp) - v(outn)
let idd = -i(vdd)
wrdata model_pd.txt vout v(outp) v(outn) idd
.endc
.end
"""


class PowerDown(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        summer, core, gate = case_records()
        params = sqmodel.model_parameters(summer, core, gate, 27.0, summer["g1_v"], case_rect())
        params.update(idd_pd=IDD_PD, tau_wake=TAU_WAKE)
        cls.tmp = tempfile.mkdtemp()
        osdi = os.path.join(cls.tmp, "sqdemod.osdi")
        subprocess.run(["openvaf", os.path.join(ROOT, "model", "sqdemod.va"), "-o", osdi],
                       check=True, capture_output=True)
        with open(os.path.join(cls.tmp, ".spiceinit"), "w", encoding="utf-8") as handle:
            handle.write(modelbench.SPICEINIT.format(root=ROOT, osdi=osdi))
        with open(os.path.join(cls.tmp, "sqdemod_model.inc"), "w", encoding="utf-8") as handle:
            handle.write(sqmodel.model_card(params))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp)

    def run_deck(self, name, pd, ports=" pd"):
        """Run the deck with pd's source line `pd`: (t, vout, voutp, voutn, idd) arrays."""
        path = os.path.join(self.tmp, "model_pd.txt")
        if os.path.exists(path):
            os.remove(path)
        deck = os.path.join(self.tmp, f"{name}.sp")
        with open(deck, "w", encoding="utf-8") as handle:
            handle.write(DECK.format(pd=pd, ports=ports, tmax=f"{TMAX:g}", tstop=f"{TSTOP:g}"))
        modelbench.ngspice(deck, self.tmp)
        data = sqmeas.read_wrdata(path)
        return (sqmeas._scale(data, "time", path),
                *(sqmeas._vector(data, n, path) for n in ("vout", "v(outp)", "v(outn)", "idd")))

    def awake(self):
        t, vout, _, _, idd = self.run_deck("awake", "dc 0")
        return t, vout, idd

    def test_pd_high_outputs_at_vss_and_leakage(self):
        t, vout, vp, vn, idd = self.run_deck("asleep", "dc {vdd}")
        self.assertGreater(t[-1], 0.99 * TSTOP)
        self.assertLess(np.max(np.abs(vp)), 5e-3)
        self.assertLess(np.max(np.abs(vn)), 5e-3)
        self.assertLess(np.max(np.abs(idd / IDD_PD - 1.0)), 0.01)

    def test_pd_low_as_without_the_pin(self):
        t, vout, idd = self.awake()
        # V1 V2 > 0 gives a positive output of about G * V1 V2 (G 2 .. 6 /V), constant
        self.assertGreater(vout[0], 2.0 * 0.1 * 0.1)
        self.assertLess(vout[0], 6.0 * 0.1 * 0.1)
        self.assertLess(np.max(np.abs(vout - vout[0])), 1e-6 * abs(vout[0]))
        self.assertLess(np.max(np.abs(idd / IDD - 1.0)), 1e-6)

    def test_wake_up_first_order_with_tau_wake(self):
        _, awake, _ = self.awake()
        settled = awake[0]
        t, vout, vp, vn, idd = self.run_deck(
            "wake", f"pulse({{vdd}} 0 {T0:g} 1n 1n {2 * TSTOP:g} {4 * TSTOP:g})")
        before = t < T0
        self.assertLess(np.max(np.abs(vp[before])), 5e-3)
        self.assertLess(np.max(np.abs(vn[before])), 5e-3)
        self.assertLess(np.max(np.abs(idd[before] / IDD_PD - 1.0)), 0.01)
        # after ten time constants the output is the awake one (e^-10 = 4.5e-5)
        self.assertAlmostEqual(vout[-1] / settled, 1.0, delta=1e-3)
        # first crossing of 63.2 % of the settled value, linearly interpolated
        level = (1.0 - np.exp(-1.0)) * settled
        k = int(np.nonzero(vout >= level)[0][0])
        self.assertGreater(k, 0)
        tc = t[k - 1] + (level - vout[k - 1]) * (t[k] - t[k - 1]) / (vout[k] - vout[k - 1])
        self.assertAlmostEqual((tc - T0) / TAU_WAKE, 1.0, delta=0.1)
        # first order: at t0 + 2 tau_wake it is 1 - e^-2 of the settled value (within 2 %)
        v2tau = np.interp(T0 + 2 * TAU_WAKE, t, vout)
        self.assertAlmostEqual(v2tau / ((1.0 - np.exp(-2.0)) * settled), 1.0, delta=0.02)

    def test_pd_unconnected_fails(self):
        # the model's eight ports of before the pin: pd is left floating and the deck cannot run
        with self.assertRaises((modelbench.BenchError, sqmeas.MeasError, ModelError)):
            self.run_deck("no_pd", "dc 0", ports="")


if __name__ == "__main__":
    unittest.main()
