#!/usr/bin/env python3
"""Figures of the I/Q demodulator sqdemod_iq, each channel through meas/sqmeas.py.

Usage: python3 meas/iqmeas.py SUBCOMMAND FILE... [options]
    dc FILE                    gain_i, nl_i_pct, gain_q, nl_q_pct (and fs, offset)
    dc4 FILE --tol-pct T       gain_i, gain_q, ratio, ratio_ok
    ac FILE --ref-hz F         bw_i_mhz, bw_q_mhz, bw_mhz
    stb FILE_I FILE_Q          pm_i_deg, pm_q_deg, pm_deg (and loop gain, unity gain)
    quad A B C D --fc F --a1 A --a2 A --settle-periods N   q_in_i_pct, i_in_q_pct, quad_pct
    wake FILE --fc ... (as sqmeas.py wake)                   t_wake_i_us, t_wake_q_us, t_wake_us
Vectors: v1, v2, v3 (DC), vouti = V(outip) - V(outin), voutq = V(outqp) - V(outqn), vpd.
Prints `name = value` lines, or one error line on stderr and exits non-zero with no figure.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sqmeas  # noqa: E402
from sqmeas import MeasError  # noqa: E402

CHANNELS = (("i", "vouti"), ("q", "voutq"))


UNITS = ("pct", "mv", "deg", "mhz", "db", "us")


def suffixed(figures, channel, names):
    """{name with the channel before its unit: value}: gain -> gain_i, nl_pct -> nl_i_pct."""
    out = {}
    for name in names:
        head, _, unit = name.rpartition("_")
        key = f"{head}_{channel}_{unit}" if head and unit in UNITS else f"{name}_{channel}"
        out[key] = figures[name]
    return out


def dc_figures(v1, v2, v3, vouti, voutq):
    """Each channel's DC grid figures: I against V1 x V2, Q against V1 x V3."""
    out = {}
    for ch, carrier, vout in (("i", v2, vouti), ("q", v3, voutq)):
        out.update(suffixed(sqmeas.dc_figures(v1, carrier, vout), ch,
                            ("gain", "nl_pct", "fs_mv", "offset_mv")))
    return out


def four_point_gain(v1, v2, vout):
    """mean(V1 V2 Vout) / (mean(V1^2) mean(V2^2)) on exactly the four points +-a1 x +-a2."""
    v1, v2, vout = (np.asarray(a, dtype=float) for a in (v1, v2, vout))
    if v1.size != 4:
        raise MeasError(f"four-point record holds {v1.size} points, not 4")
    for name, v in (("v1", v1), ("v2", v2)):
        if np.any(v == 0) or abs(v.sum()) > 4 * sqmeas.GRID_TOL_V \
                or np.ptp(np.abs(v)) > sqmeas.GRID_TOL_V:
            raise MeasError(f"{name} is not +-a on the four points: {v.tolist()}")
    if len({(np.sign(a), np.sign(b)) for a, b in zip(v1, v2)}) != 4:
        raise MeasError("the four points are not the four sign combinations")
    return float(np.mean(v1 * v2 * vout) / (np.mean(v1 * v1) * np.mean(v2 * v2)))


def dc4_figures(v1, v2, v3, vouti, voutq, tol_pct):
    """Four-point gains and the I/Q gain ratio G_Q/G_I; ratio_ok = 1 within +-tol_pct %."""
    if not tol_pct > 0:
        raise MeasError(f"tol-pct {tol_pct:g} is not positive")
    gi = four_point_gain(v1, v2, vouti)
    gq = four_point_gain(v1, v3, voutq)
    if gi == 0:
        raise MeasError("in-phase gain is zero")
    ratio = gq / gi
    return {"gain_i": gi, "gain_q": gq, "ratio": ratio,
            "ratio_ok": 1 if abs(ratio - 1.0) <= tol_pct / 100.0 else 0}


def ac_figures(freq, vouti, voutq, ref_hz):
    bw = {ch: sqmeas.ac_figures(freq, v, ref_hz)["bw_mhz"]
          for ch, v in (("i", vouti), ("q", voutq))}
    return {"bw_i_mhz": bw["i"], "bw_q_mhz": bw["q"], "bw_mhz": min(bw.values())}


def stb_figures(freq_i, lg_i, freq_q, lg_q):
    out = {}
    for ch, f, lg in (("i", freq_i, lg_i), ("q", freq_q, lg_q)):
        out.update(suffixed(sqmeas.stb_figures(f, lg), ch, ("pm_deg", "ugf_mhz", "dc_gain_db")))
    out["pm_deg"] = min(out["pm_i_deg"], out["pm_q_deg"])
    return out


def quad_figures(runs, fc, a1, a2, settle_periods):
    """Offset-free quadrature figures from four runs (t, vouti, voutq), in this order:
    A: V2 in phase with V1, V3 at +90 deg;  B: V2 in phase, V3 at -90 deg;
    C: V3 in phase with V1, V2 at +90 deg;  D: V3 in phase, V2 at -90 deg.
    q_in_i_pct = |Q_A - Q_B| / |I_A + I_B| (Q's systematic part against I's mean), in %;
    i_in_q_pct likewise from C and D; quad_pct the worse. Every mean over the same whole
    carrier periods after settling (the fewest that the four records hold)."""
    if len(runs) != 4:
        raise MeasError(f"{len(runs)} runs, not 4 (A B C D)")
    sqmeas._demod_args(a1, a2)
    periods = min(sqmeas.demod_window(t, fc, settle_periods)[1] for t, _, _ in runs)
    means = [tuple(sqmeas.demod_mean(t, v, fc, settle_periods, periods) for v in (vi, vq))
             for t, vi, vq in runs]
    (ia, qa), (ib, qb), (ic, qc), (idd, qd) = means
    if ia + ib == 0 or qc + qd == 0:
        raise MeasError("a demodulated mean in phase is zero")
    q_in_i = 100.0 * abs(qa - qb) / abs(ia + ib)
    i_in_q = 100.0 * abs(ic - idd) / abs(qc + qd)
    return {
        "q_in_i_pct": q_in_i,
        "i_in_q_pct": i_in_q,
        "quad_pct": max(q_in_i, i_in_q),
        "gain_i": (ia + ib) / (a1 * a2),
        "gain_q": (qc + qd) / (a1 * a2),
        "periods": periods,
    }


def wake_figures(t, vouti, voutq, vpd, **kw):
    out = {}
    for ch, v in (("i", vouti), ("q", voutq)):
        out.update(suffixed(sqmeas.wake_figures(t, v, vpd, **kw), ch,
                            ("t_wake_us", "woke")))
    out["t_wake_us"] = max(out["t_wake_i_us"], out["t_wake_q_us"])
    return out


def _vectors(path, names, kind="real"):
    d = sqmeas.read_wrdata(path)
    return d, [sqmeas._vector(d, n, path, kind) for n in names]


def measure(args):
    cmd = args.command
    if cmd in ("dc", "dc4"):
        _, vec = _vectors(args.file, ("v1", "v2", "v3", "vouti", "voutq"))
        return dc_figures(*vec) if cmd == "dc" else dc4_figures(*vec, args.tol_pct)
    if cmd == "ac":
        d, vec = _vectors(args.file, ("vouti", "voutq"), "any")
        return ac_figures(sqmeas._scale(d, "frequency", args.file), *vec, args.ref_hz)
    if cmd == "stb":
        parts = []
        for path in (args.file_i, args.file_q):
            d, (lg,) = _vectors(path, ("lg",), "complex")
            parts += [sqmeas._scale(d, "frequency", path), lg]
        return stb_figures(*parts)
    if cmd == "quad":
        runs = []
        for path in args.files:
            d, vec = _vectors(path, ("vouti", "voutq"))
            runs.append((sqmeas._scale(d, "time", path), *vec))
        return quad_figures(runs, args.fc, args.a1, args.a2, args.settle_periods)
    if cmd == "wake":
        d, vec = _vectors(args.file, ("vouti", "voutq", "vpd"))
        return wake_figures(sqmeas._scale(d, "time", args.file), *vec, fc=args.fc, a1=args.a1,
                            a2=args.a2, settle_us=args.settle_us, tol_pct=args.tol_pct,
                            min_gain=args.min_gain)
    raise MeasError(f"unknown subcommand {cmd!r}")


def _carrier_args(s):
    s.add_argument("--fc", type=float, required=True, help="carrier frequency, Hz")
    s.add_argument("--a1", type=float, required=True, help="V1 amplitude, V")
    s.add_argument("--a2", type=float, required=True, help="carrier amplitude, V")


def _parser():
    p = argparse.ArgumentParser(prog="iqmeas.py", description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="command", required=True)
    sub.add_parser("dc").add_argument("file")
    s = sub.add_parser("dc4")
    s.add_argument("file")
    s.add_argument("--tol-pct", type=float, required=True)
    s = sub.add_parser("ac")
    s.add_argument("file")
    s.add_argument("--ref-hz", type=float, required=True)
    s = sub.add_parser("stb")
    s.add_argument("file_i")
    s.add_argument("file_q")
    s = sub.add_parser("quad")
    s.add_argument("files", nargs=4)
    _carrier_args(s)
    s.add_argument("--settle-periods", type=int, required=True)
    s = sub.add_parser("wake")
    s.add_argument("file")
    _carrier_args(s)
    s.add_argument("--settle-us", type=float, required=True)
    s.add_argument("--tol-pct", type=float, required=True)
    s.add_argument("--min-gain", type=float, required=True)
    return p


def main(argv=None):
    return sqmeas.run("iqmeas.py", _parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
