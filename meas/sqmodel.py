"""Parameters of the Verilog-A model (model/sqdemod.va) from the block benches at one corner.

The block benches print `name = value` lines (bench/blk_summer.sp, bench/blk_core.sp); this
module reads them back from the ngspice logs, fits the quad's device law and writes the model's
parameters as a .model card. Its equations are those of model/sqdemod.va:

  summer  rin = the input resistor (rin_kohm), gf = the follower gain, f01..f04 the gates' rest
          levels at the bench's input common mode (0.78 V); the gate response
          H(s) = (1 + s/wz) / ((1 + s/(w0 q) + s^2/w0^2) (1 + s/wp)) fitted (fgn = w0/2pi, qg,
          fgz = wz/2pi, fgp = wp/2pi) to v(g1)/V1 from 100 kHz to 150 MHz, relative to its 100 kHz
          magnitude (blk_summer_ac.txt); the real pole is the drawn summing resistors' (two segments
          with their capacitance to the substrate at the middle) and the drawn wiring's, and is
          kept at or below GATE_POLE_MAX_HZ (a record that needs no pole gets it there; the
          schematic summer shows one near 3.5 GHz at tt);
  core    I(x) = kp/2 * xe^2 * (1 + theta*xe), xe = 2 n Vt ln(1 + exp(x / (2 n Vt))),
          x = vov0 - u, fitted (kp, vov0, theta, n) to the current of one quad device against a
          common gate move u over -2d..2d (iq_ua_00..16, d = g*0.1), in relative error;
          K = [I(d) + I(-d) - 2 I(0)] / d^2 is the curvature that sets the gain (design review R6),
          kept as a figure to compare with the fitted law's;
          rout = the output resistance a side (rl_kohm), cint = 1/(2 pi fo rout) less the bench's
          1 pF (what stays is the core's and the cmfb's sense inputs' own);
          vocm, vos and the feedthrough per input (ft1_v, ft2_v over the bench's gate drive gg);
  rectification  kr = the gates' mean shift per mean square rate: a follower's Vgs is concave in
          its current, which carries the gate's charging current Cg dg/dt, so a gate that carries
          the signal sits higher on average by kr <(dg/dt)^2>, kr = (Vov_f/8) (Cg/Isink)^2 in
          strong inversion. Fitted to the summer bench's circuit run large-signal (V1 = V2 =
          100 mV in phase, g1 and g2 carry the signal, g3 and g4 rest) at the two carriers of
          RECT_MHZ: kr = the rise of the shift (g1 + g2)/2 - (g3 + g4)/2 from the low carrier to
          the high one over that of (2 pi f a)^2 / 2, a the fundamental of (g1 - g2)/2; the part
          that does not grow with frequency (the followers' static curvature, which a DC run has
          too) drops out of the difference.

A record that is missing, garbled, has an error line, a figure missing, twice with two values or
not a finite number raises ModelError: it never becomes a parameter.
"""
import math
import re

import numpy as np

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
ZERO_KELVIN_C = 273.15
# The model's input common mode: the benches drive every input at 0.78 V (interface requirement).
VCM_IN = 0.78
# The core bench's own load a side (1 pF; the real cmfb's sense inputs hang there too, and they are
# the IP's): the user's 1 pF stays outside the model, the cmfb's load goes into cint.
BENCH_LOAD_F = 1.0e-12
# The gate sweep of bench blk_core: 17 points, u = (k - 8) * d / 4.
SWEEP_POINTS = 17

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
ERROR_LINE = re.compile(r"^\s*Error\b", re.IGNORECASE)

SUMMER_FIGURES = ("f01_v", "f02_v", "f03_v", "f04_v", "f0_v", "ain", "rin_kohm", "g1_v", "g2_v",
                  "gf", "fg_mhz", "vcm_v")
# The rectification's large-signal runs (meas/modelbench.py): carriers (MHz), V1 = V2 at this
# amplitude (V), periods to settle and to average, time steps a period.
RECT_MHZ = (2, 20)
RECT_AMPLITUDE = 0.1
RECT_SETTLE_PERIODS = 10
RECT_PERIODS = 10
RECT_STEPS_PER_PERIOD = 200
RECT_FIGURES = tuple(f"{kind}_{f}mhz_v" for f in RECT_MHZ for kind in ("shift", "amp"))
CORE_FIGURES = ("vcm_v", "voc_v", "ud_v", "gain", "vos_mv", "ft1_v", "ft2_v", "k_ma", "iq_ua",
                "rl_kohm", "fo_mhz") + tuple(f"iq_ua_{k:02d}" for k in range(SWEEP_POINTS))


class ModelError(Exception):
    """A block-bench record that cannot give a parameter, or a fit that did not converge."""


def read_record(path, names):
    """The figures `names` from a log of `name = value` lines; ModelError on any fault."""
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise ModelError(f"{path}: cannot read the record ({err})") from err
    found = {}
    for line in lines:
        if ERROR_LINE.match(line):
            raise ModelError(f"{path}: the simulation printed an error: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        if not NUMBER.match(raw):
            raise ModelError(f"{path}: {name} is printed as {raw!r}, not a number")
        value = float(raw)
        if not math.isfinite(value):
            raise ModelError(f"{path}: {name} is not finite ({raw})")
        if name in found and found[name] != value:
            raise ModelError(f"{path}: {name} printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise ModelError(f"{path}: no figure {', '.join(missing)}")
    return found


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + ZERO_KELVIN_C)


def curvature(i_minus, i_zero, i_plus, d):
    """Second difference [I(-d) + I(+d) - 2 I(0)] / d^2: the curvature K of a device's current."""
    if not d > 0:
        raise ModelError(f"curvature step must be positive, not {d}")
    return (i_minus + i_plus - 2.0 * i_zero) / (d * d)


def law(x, kp, theta, nsub, vt):
    """Current of one quad device against its overdrive x (the model's iquad)."""
    nv2 = 2.0 * nsub * vt
    a = np.asarray(x, dtype=float) / nv2
    xe = np.where(a > 40.0, np.asarray(x, dtype=float), nv2 * np.log1p(np.exp(np.minimum(a, 40.0))))
    return 0.5 * kp * xe * xe * (1.0 + theta * xe)


def levenberg_marquardt(residual, start, allowed, what, iterations, rel_tol, abs_tol):
    """Least squares of residual(p) from start: Levenberg-Marquardt with a forward-difference
    Jacobian (steps 1e-6 of each parameter, at least 1e-9). A trial that allowed(trial) refuses
    counts as worse. Stops when a step gains less than rel_tol*cost + abs_tol, the damping runs
    away, or after `iterations`; ModelError (naming `what`) on a singular step."""
    p = np.array(start, dtype=float)
    cost = float(np.sum(residual(p) ** 2))
    lam = 1e-3
    for _ in range(iterations):
        r = residual(p)
        jac = np.empty((r.size, p.size))
        for j in range(p.size):
            dp = np.zeros_like(p)
            dp[j] = 1e-6 * max(abs(p[j]), 1e-3)
            jac[:, j] = (residual(p + dp) - r) / dp[j]
        a = jac.T @ jac
        try:
            delta = np.linalg.solve(a + lam * np.diag(np.diag(a)), -(jac.T @ r))
        except np.linalg.LinAlgError as err:
            raise ModelError(f"{what} is singular ({err})") from err
        trial = p + delta
        trial_cost = float(np.sum(residual(trial) ** 2)) if allowed(trial) else math.inf
        if trial_cost < cost:
            done = cost - trial_cost < rel_tol * max(cost, 1e-30) + abs_tol
            p, cost, lam = trial, trial_cost, lam * 0.3
            if done:
                break
        else:
            lam *= 10.0
            if lam > 1e12:
                break
    return p


def fit_law(u, current, vt, iterations=200):
    """Fit kp, vov0, theta, nsub of the law to I(u) (u the gate move, I falling as u rises).

    Levenberg-Marquardt on the relative error, from the square-law guess of the three middle
    points. Returns dict(kp, vov0, theta, nsub, worst_rel) or raises ModelError."""
    u = np.asarray(u, dtype=float)
    current = np.asarray(current, dtype=float)
    if u.shape != current.shape or u.size < 5 or np.any(current <= 0) or np.any(np.diff(u) <= 0):
        raise ModelError("the gate sweep needs at least 5 rising u points with positive currents")
    mid = int(np.argmin(np.abs(u)))
    if not 0 < mid < u.size - 1:
        raise ModelError("the gate sweep does not straddle u = 0")
    step = u[mid + 1] - u[mid]
    gm = (current[mid - 1] - current[mid + 1]) / (2.0 * step)
    if gm <= 0:
        raise ModelError("the device current does not fall as its gate rises")
    kc = curvature(current[mid - 1], current[mid], current[mid + 1], step)

    def residual(p):
        kp, vov0, theta, nsub = p
        return (law(vov0 - u, kp, theta, nsub, vt) - current) / current

    p = levenberg_marquardt(residual, [max(kc, 1e-9), 2.0 * current[mid] / gm, 0.0, 1.4],
                            lambda t: t[0] > 0 and t[3] > 0.5, "the law's fit", iterations,
                            rel_tol=1e-14, abs_tol=1e-24)
    worst = float(np.max(np.abs(residual(p))))
    if not all(math.isfinite(v) for v in p) or worst > 0.01:
        raise ModelError(f"the law does not fit the gate sweep (worst error {worst:.2%})")
    kp, vov0, theta, nsub = (float(v) for v in p)
    return {"kp": kp, "vov0": vov0, "theta": theta, "nsub": nsub, "worst_rel": worst}


# The band over which the gate response is fitted: the carrier, its harmonics that matter, and
# the response's peak and fall (it is -3 dB near 50 MHz at tt).
GATE_FIT_MAX_HZ = 150e6
# The highest real pole the fit gives: 100 times the band's top. A pole there moves the response
# by 1 % at 150 MHz, most of which the zero takes up (a response with no pole at all is then fitted
# within 0.6 %); a record that needs no pole, or one further out, gets fgp held here, and the
# other three fitted with it.
GATE_POLE_MAX_HZ = 100.0 * GATE_FIT_MAX_HZ
# The worst relative error of the gate response's fit that is accepted.
GATE_FIT_MAX_REL = 0.05


def gate_response(p, freq):
    """H(f) = (1 + s/fgz) / ((1 + s/(fgn qg) + (s/fgn)^2) (1 + s/fgp)), s = j f (Hz throughout).
    p = (fgn, qg, fgz, fgp); a 3-tuple (fgn, qg, fgz) is the response without the real pole."""
    fgn, qg, fgz = p[:3]
    s = 1j * np.asarray(freq, dtype=float)
    h = (1.0 + s / fgz) / (1.0 + s / (fgn * qg) + (s / fgn) ** 2)
    if len(p) > 3:
        h = h / (1.0 + s / p[3])
    return h


def fit_gate_response(freq, h, iterations=200):
    """Fit fgn, qg, fgz, fgp of gate_response to the complex response h(freq), taken relative to
    its first point's magnitude (the low-frequency gain; the point's phase, about -0.1 degree at
    100 kHz, is the response's own and is fitted), up to GATE_FIT_MAX_HZ; relative complex error.

    Two fits, the better one kept (least squares of the relative error): the three others with
    the pole held at GATE_POLE_MAX_HZ, then all four from that result with the pole started at
    1, 4 and 20 times the band's top, the pole kept at or below GATE_POLE_MAX_HZ.
    Returns dict(fgn, qg, fgz, fgp, pole_held, worst_rel), pole_held True when the held pole
    fitted better, or raises ModelError (a record with too few points, not starting well below
    the band, with a value that is not finite or zero, or a fit worse than GATE_FIT_MAX_REL)."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.shape != h.shape or freq.ndim != 1 or freq.size < 20:
        raise ModelError("the gate response needs at least 20 rising frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise ModelError("the gate response holds a value that is not a finite number")
    if np.any(np.diff(freq) <= 0):
        raise ModelError("the gate response needs at least 20 rising frequencies")
    if not (freq[0] <= 1e6 and freq[-1] >= GATE_FIT_MAX_HZ) or h[0] == 0:
        raise ModelError("the gate response must run from 1 MHz or less to 150 MHz or more")
    sel = freq <= GATE_FIT_MAX_HZ
    f, hn = freq[sel], h[sel] / abs(h[0])
    if f.size < 20:
        raise ModelError("the gate response needs at least 20 frequencies up to 150 MHz")
    if np.any(np.abs(hn) == 0):
        raise ModelError("the gate response has a zero magnitude in the band")

    def residual(p):
        r = (gate_response(p, f) - hn) / np.abs(hn)
        return np.concatenate([r.real, r.imag])

    def cost(p):
        return float(np.sum(residual(p) ** 2))

    # pole held: start at the natural frequency where the phase passes -90 degrees, no peaking,
    # a far zero
    phase = np.unwrap(np.angle(hn))
    below = np.nonzero(phase < -np.pi / 2)[0]
    start = f[below[0]] if below.size else f[-1]
    held = levenberg_marquardt(lambda p: residual([*p, GATE_POLE_MAX_HZ]),
                               [start, 0.7, 10.0 * start], lambda t: bool(np.all(t > 0)),
                               "the gate response's fit", iterations, rel_tol=1e-12, abs_tol=0.0)
    best = np.array([*held, GATE_POLE_MAX_HZ])
    best_cost = cost(best)
    pole_held = True
    for pole in (1.0, 4.0, 20.0):
        p = levenberg_marquardt(residual, [*held, pole * GATE_FIT_MAX_HZ],
                                lambda t: bool(np.all(t > 0)) and t[3] <= GATE_POLE_MAX_HZ,
                                "the gate response's fit", iterations, rel_tol=1e-12,
                                abs_tol=0.0)
        c = cost(p)
        if math.isfinite(c) and c < best_cost:
            best, best_cost, pole_held = p, c, False
    if not all(math.isfinite(v) for v in best):
        raise ModelError("the gate response's fit gave a value that is not finite")
    worst = float(np.max(np.abs(gate_response(best, f) - hn) / np.abs(hn)))
    if not worst <= GATE_FIT_MAX_REL:
        raise ModelError(f"the gate response does not fit (worst error {worst:.1%})")
    return {"fgn": float(best[0]), "qg": float(best[1]), "fgz": float(best[2]),
            "fgp": float(best[3]), "pole_held": pole_held, "worst_rel": worst}


def gate_shift(t, g1, g2, g3, g4, fc, settle_periods, periods):
    """(shift, amp) of a large-signal record of the four gates, V1 = V2 in phase at carrier fc,
    over `periods` whole periods after `settle_periods`: shift = the mean of (g1 + g2)/2 less that
    of (g3 + g4)/2 (the signal's gates against the resting ones), amp = the fundamental amplitude
    of (g1 - g2)/2. The record is resampled linearly at RECT_STEPS_PER_PERIOD points a period and
    must hold the window with steps of at most a fiftieth of a period; ModelError otherwise."""
    t = np.asarray(t, dtype=float)
    gates = [np.asarray(g, dtype=float) for g in (g1, g2, g3, g4)]
    if not (fc > 0 and settle_periods >= 0 and periods >= 1):
        raise ModelError(f"carrier {fc!r} Hz, {settle_periods!r} and {periods!r} periods")
    if t.ndim != 1 or t.size < 2 or any(g.shape != t.shape for g in gates):
        raise ModelError("a gate record needs a time axis and four gates of its length")
    if not (np.all(np.isfinite(t)) and all(np.all(np.isfinite(g)) for g in gates)):
        raise ModelError("a gate record holds a value that is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise ModelError("the gate record's time does not rise")
    period = 1.0 / fc
    t0, t1 = settle_periods * period, (settle_periods + periods) * period
    slack = 1e-6 * period
    if t[0] > t0 + slack or t[-1] < t1 - slack:
        raise ModelError(f"the gate record {t[0]:g} .. {t[-1]:g} s does not hold "
                         f"{t0:g} .. {t1:g} s")
    inside = (t >= t0 - slack) & (t <= t1 + slack)
    if np.max(np.diff(t[inside])) > period / 50.0:
        raise ModelError("the gate record's time step is longer than a fiftieth of a period")
    grid = t0 + np.arange(periods * RECT_STEPS_PER_PERIOD) * (period / RECT_STEPS_PER_PERIOD)
    g1, g2, g3, g4 = (np.interp(grid, t, g) for g in gates)
    shift = float(np.mean((g1 + g2) / 2.0 - (g3 + g4) / 2.0))
    amp = float(2.0 * abs(np.mean((g1 - g2) / 2.0 * np.exp(-2j * np.pi * fc * grid))))
    return shift, amp


def fit_rectification(rect):
    """kr (s^2/V) from the figures RECT_FIGURES of the two large-signal runs: the rise of the
    shift between the carriers of RECT_MHZ over that of the mean square rate (2 pi f amp)^2 / 2.
    ModelError unless every figure is there, both amplitudes are positive, the rate rises and kr
    comes out positive and finite (a follower's Vgs is concave in its current: the gates that
    move sit higher)."""
    missing = [n for n in RECT_FIGURES if n not in rect]
    if missing:
        raise ModelError(f"the rectification's figures lack {', '.join(missing)}")
    low, high = RECT_MHZ
    ms = {}
    for f in RECT_MHZ:
        amp = rect[f"amp_{f}mhz_v"]
        if not amp > 0:
            raise ModelError(f"the gates' amplitude at {f} MHz is {amp}, not positive")
        ms[f] = (2.0 * math.pi * f * 1e6 * amp) ** 2 / 2.0
    if not ms[high] > ms[low]:
        raise ModelError("the gates' rate does not rise from the low carrier to the high one")
    kr = (rect[f"shift_{high}mhz_v"] - rect[f"shift_{low}mhz_v"]) / (ms[high] - ms[low])
    if not (math.isfinite(kr) and kr > 0):
        raise ModelError(f"the rectification kr = {kr:g} s^2/V is not positive: the gates that "
                         f"carry the signal do not sit higher as the carrier rises")
    return kr


def core_sweep(core):
    """u (V) and the current of one device (A) of bench blk_core's gate sweep."""
    d = core["ud_v"]
    if not d > 0:
        raise ModelError(f"blk_core's gate step ud_v is {d}")
    u = (np.arange(SWEEP_POINTS) - (SWEEP_POINTS - 1) // 2) * d / 4.0
    current = np.array([core[f"iq_ua_{k:02d}"] for k in range(SWEEP_POINTS)]) * 1e-6
    return u, current


def model_parameters(summer, core, gate_ac, temp_c, gg, rect):
    """The model's parameters (dict, SI units) from the records at one corner.

    gate_ac: (freq, h) of blk_summer_ac.txt; gg: the gate drive the core bench was run with (the
    summer's g1_v at this corner); rect: the figures RECT_FIGURES of the summer's large-signal
    runs."""
    vt = thermal_voltage(temp_c)
    gate = fit_gate_response(*gate_ac)
    u, current = core_sweep(core)
    fitted = fit_law(u, current, vt)
    rout = core["rl_kohm"] * 1e3
    fo = core["fo_mhz"] * 1e6
    if not (rout > 0 and fo > 0 and summer["fg_mhz"] > 0 and summer["rin_kohm"] > 0 and gg > 0):
        raise ModelError("a resistance, pole or gain of the records is not positive")
    cint = 1.0 / (2.0 * math.pi * fo * rout) - BENCH_LOAD_F
    if cint < 0:
        raise ModelError(f"the output pole {fo:.4g} Hz is faster than the bench's load allows")
    return {
        "rin": summer["rin_kohm"] * 1e3,
        "gf": summer["gf"],
        "vcmi0": VCM_IN,
        "f01": summer["f01_v"], "f02": summer["f02_v"],
        "f03": summer["f03_v"], "f04": summer["f04_v"],
        "fgn": gate["fgn"], "qg": gate["qg"], "fgz": gate["fgz"], "fgp": gate["fgp"],
        "f0": core_f0(summer),
        "kp": fitted["kp"], "vov0": fitted["vov0"], "theta": fitted["theta"],
        "nsub": fitted["nsub"],
        "rout": rout, "cint": cint,
        "vocm": core["voc_v"],
        "vos": core["vos_mv"] * 1e-3,
        "ft1": core["ft1_v"] / gg, "ft2": core["ft2_v"] / gg,
        "kr": fit_rectification(rect),
    }


def core_f0(summer):
    """The gate level the core bench is run at: the summer's mean rest level."""
    return summer["f0_v"]


def model_card(params, name="sqm"):
    """A .model card for ngspice's OSDI device of model/sqdemod.va."""
    body = " ".join(f"{key}={params[key]:.10g}" for key in sorted(params))
    return f".model {name} sqdemod_va {body}\n"


def write_case(run_folder, out_folder, made):
    """Copy the block-bench records of one model-bench run into a test case folder.

    summer.txt, core.txt and rect.txt keep the figure lines of blk_summer.log, blk_core.log and
    blk_summer_rect.log (each read and checked first), gate_ac.txt is blk_summer_ac.txt
    unchanged; README.md says where they came from (`made`) and which netlists the run simulated
    (run_netlists)."""
    import os
    import shutil
    os.makedirs(out_folder, exist_ok=True)
    for log, out, names in (("blk_summer.log", "summer.txt", SUMMER_FIGURES),
                            ("blk_core.log", "core.txt", CORE_FIGURES),
                            ("blk_summer_rect.log", "rect.txt", RECT_FIGURES)):
        figures = read_record(os.path.join(run_folder, log), names)
        with open(os.path.join(out_folder, out), "w", encoding="utf-8") as handle:
            handle.write(f"* generated by `make model-case` (meas/sqmodel.py) from {log}: {made}\n")
            for name in names:
                handle.write(f"{name} = {figures[name]!r}\n")
    shutil.copyfile(os.path.join(run_folder, "blk_summer_ac.txt"),
                    os.path.join(out_folder, "gate_ac.txt"))
    with open(os.path.join(out_folder, "README.md"), "w", encoding="utf-8") as handle:
        handle.write(
            "# Block-bench records of the typical corner (test case of the model's tests)\n\n"
            "Generated by `make model-case` (meas/sqmodel.py): the figures that bench blk_summer and "
            "bench blk_core printed (summer.txt, core.txt), the summer's gate response "
            "(gate_ac.txt, ngspice wrdata) and the gates' shift and amplitude of the summer's "
            "large-signal runs (rect.txt, meas/modelbench.py), from the model bench run at tt "
            f"(transistors: {run_netlists(run_folder)}); {made}.\n")


def run_netlists(run_folder):
    """Which netlist of each block a model-bench run simulated, as its cells.spice states it
    (a block's heading line `* NAME, extracted by Magic` or `* NAME`, the schematic)."""
    import os
    try:
        with open(os.path.join(run_folder, "cells.spice"), encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError):
        return "netlists not stated by the run"
    views = []
    for line in lines:
        match = re.match(r"^\*\s+(summer|core|cmfb|bias)(,\s+extracted\b.*)?\s*$", line)
        if match:
            views.append(f"{match.group(1)} {'extracted' if match.group(2) else 'schematic'}")
    return ", ".join(views) if views else "netlists not stated by the run"


if __name__ == "__main__":
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="Write the model's test case from a model-bench run")
    parser.add_argument("--case", nargs=2, metavar=("RUN_FOLDER", "OUT_FOLDER"), required=True)
    parser.add_argument("--made", required=True, help="what run made it, for the README")
    args = parser.parse_args()
    try:
        write_case(args.case[0], args.case[1], args.made)
    except (ModelError, OSError) as err:
        print(f"sqmodel: {err}", file=sys.stderr)
        sys.exit(1)
