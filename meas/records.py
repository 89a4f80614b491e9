#!/usr/bin/env python3
"""The long records of sqdemod outside CI, on the Verilog-A model, each with its transistor check.

Usage:
    python3 meas/records.py jobs RECORD [--runs DIR]
    python3 meas/records.py deck NAME --corner X --card DIR --out DIR [--param NAME=VALUE ...]
    python3 meas/records.py write RECORD RUNS OUT [--png PNG] [--made TEXT]

RECORD is one of:
    model  the model bench at each corner of signoff/corners.toml: the model's .model card, its
           OSDI file and the .spiceinit that loads it (no record of its own; the others read it)
    dc     DC transfer surface: the model's 41 x 41 grid at each corner (model/dc_surface.sp)
           against the transistors' dc bench (11 x 11) at the same corner
    demod  long demodulation: the model at tt over 10,000 carrier periods (model/demod_long.sp),
           its gain, output spectrum and ripple after a first-order low-pass; and a time-step check
    cm     input common mode: the transistors' dc bench at each corner swept in vcmi, the model's
           surface at tt at the same common modes
    pvt    supply and temperature: the model bench at tt over vdd x temp

`jobs` prints the runs of a record, one a line, `BASE COMMAND...`: `make records-*` runs each
command (8 at once, one ngspice thread each) with its output in BASE.log and its exit status in
BASE.rc, written after it ends. A signoff sim run's --out is BASE; a model deck's folder is BASE.
`deck` composes model/NAME.sp (title, the corner's .temp and vdd, the --param lines, then the
body, as meas/modelbench.py composes its decks) in an emptied folder beside the card's .model
(sqdemod_model.inc) and a .spiceinit that loads the card's OSDI file, and runs ngspice there.
`write` reads the runs of a record and writes OUT (markdown; demod also a PNG of its spectrum).

Reading is strict: a run with no exit status, a failing exit (signoff sim: exit 1 counts as a run
only with a `row ..., missed` line), an ngspice error, a missing or garbled figure or data file,
a transistor run whose output does not state an extracted core, or a run that is not at the point
it stands for, is marked failed in the record and never read as a figure; `write` then exits 1
after writing OUT (2 when OUT cannot be written).
"""
import argparse
import datetime
import math
import os
import re
import shutil
import sys
import time
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modelbench  # noqa: E402
import sqmeas  # noqa: E402
from extracted_table import ConfigError  # noqa: E402
from extracted_table import limits as spec_limits  # noqa: E402
from simrecord import (FIGURE_LINE, NGSPICE_ERROR, Figure, Run, read_exit, read_run,  # noqa: E402
                       sim_failure, sim_summary, view_failure)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = os.path.join(ROOT, "signoff", "corners.toml")
LIMITS = os.path.join(ROOT, "signoff", "sqdemod.limits.toml")
RUNS = "build/records"
CONFIG = "signoff/sqdemod.toml"
GENERATOR = "meas/records.py"

# The drive of every record: V1 = V2 = 100 mV, in phase, 10 MHz carrier.
FC = 10e6
AMPLITUDE = 0.1
SETTLE_PERIODS = 20
# Transistors' dc bench grid in the records: +-100 mV in 20 mV steps (bench/dc.sp's .param dcstep,
# set with --at; the sign-off runs it at its default 5 mV, whose 1681 points take ~2 min a run).
TR_STEP = 0.02
TR_VMAX = 0.1
TR_DCSTEP_AT = f"dcstep={TR_STEP:g}"
# Long demodulation: periods averaged, largest time step; the step check: shorter record, 3 steps.
LONG_PERIODS = 10000
LONG_TMAX = 0.25e-9
CHECK_PERIODS = 1000
CHECK_TMAX = (0.5e-9, 0.25e-9, 0.125e-9)
HARMONICS = (0, 1, 2, 3, 4, 5, 6)
LOWPASS_HZ = (100e3, 1e6)
# The filter has settled after this many time constants (e^-20 = 2e-9 of its start left).
SETTLE_TAUS = 20
# Input common mode: the sweep (V) and its corners; the interface's common mode.
CM_VALUES = tuple(round(0.60 + 0.02 * k, 2) for k in range(26))
CM_NOMINAL = 0.78
CM_MODEL_CORNER = "tt"
# Supply and temperature at the typical process.
PVT_CORNER = "tt"
PVT_VDD = (1.14, 1.2, 1.32)
PVT_TEMP = (0, 27, 70)
# A run of a point agrees with its point within this (V or C).
POINT_TOL = 1e-9

MODEL_FIGURES = (
    ("model_gain", "model 10 MHz gain", "1/V"), ("tr_gain", "transistors 10 MHz gain", "1/V"),
    ("gain_err_pct", "model against transistors, 10 MHz", "%"),
    ("model_dc_gain", "model DC gain (four-point)", "1/V"),
    ("core_dc_gain", "transistors' core bench DC gain", "1/V"),
    ("dc_err_pct", "model against core bench, DC", "%"),
    ("kp_ma", "kp", "mA/V^2"), ("vov0_v", "vov0", "V"), ("theta_pv", "theta", "1/V"),
    ("nsub", "nsub", ""), ("g_v", "g, gate per volt of V1", "V/V"), ("rin_kohm", "rin", "kOhm"),
    ("rout_kohm", "rout", "kOhm"), ("fgn_mhz", "fgn", "MHz"), ("qg", "qg", ""),
    ("fgz_mhz", "fgz", "MHz"), ("fgp_mhz", "fgp", "MHz"),
)
PVT_FIGURES = ("model_gain", "tr_gain", "gain_err_pct", "model_dc_gain", "core_dc_gain",
               "dc_err_pct")


class RecordError(Exception):
    """A run or a record that cannot give its figure."""


# ----------------------------------------------------------------------------
# The runs


def corner_table(path=CORNERS):
    """name -> (temp, vdd) of the [[corner]] entries of the corners file, in its order."""
    try:
        with open(path, "rb") as fh:
            entries = tomllib.load(fh).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise RecordError(f"{path}: {exc}") from None
    out = {}
    for c in entries:
        name, temp, vdd = c.get("name"), c.get("temp"), c.get("vdd")
        if not isinstance(name, str) or not all(isinstance(v, (int, float)) for v in (temp, vdd)):
            raise RecordError(f"{path}: a [[corner]] lacks a name, temp or vdd")
        if name in out:
            raise RecordError(f"{path}: corner {name} is repeated")
        out[name] = (float(temp), float(vdd))
    if not out:
        raise RecordError(f"{path}: no [[corner]] entries")
    return out


def model_base(runs, x):
    """The job base (signoff sim --out) of the model bench at corner x."""
    return os.path.join(runs, "model", x)


def card_folder(runs, x):
    """The model bench's run folder at corner x: its .model card, OSDI file and command.log."""
    return os.path.join(model_base(runs, x), "spec", "model", x)


def sim_line(bench, corner, base, at=()):
    """One job line: a signoff sim run, single-threaded, its --out the job's base."""
    extra = "".join(f" --at {a}" for a in at)
    return f"{base} signoff sim {CONFIG} {bench} --corner {corner}{extra} -j 1 --out {base}"


def deck_line(name, corner, card, base, params=()):
    """One job line: model/NAME.sp run by `records.py deck` with a model bench's card."""
    extra = "".join(f" --param {p}" for p in params)
    return (f"{base} python3 {GENERATOR} deck {name} --corner {corner} --card {card} "
            f"--out {base}{extra}")


def cm_tag(v):
    """A common-mode run's folder name."""
    return f"vcmi_{v:.2f}"


def pvt_tag(vdd, temp):
    """A supply-and-temperature run's folder name."""
    return f"vdd_{vdd:g}_temp_{temp:g}"


def step_tag(tmax):
    """A time-step check run's folder name."""
    return f"tmax_{round(tmax * 1e12)}ps"


def jobs(record, runs=RUNS, corners=None):
    """The job lines of a record (see the module's docstring)."""
    names = list(corners or corner_table())
    if record == "model":
        return [sim_line("model", x, model_base(runs, x)) for x in names]
    if record == "dc":
        return ([deck_line("dc_surface", x, card_folder(runs, x),
                           os.path.join(runs, "dc", "model", x), [f"vcmi={CM_NOMINAL:g}"])
                 for x in names]
                + [sim_line("dc", x, os.path.join(runs, "dc", "tr", x), [TR_DCSTEP_AT])
                   for x in names])
    if record == "demod":
        card = card_folder(runs, "tt")
        long = [deck_line("demod_long", "tt", card, os.path.join(runs, "demod", "long"),
                          [f"tstop={(SETTLE_PERIODS + LONG_PERIODS) / FC:.10g}",
                           f"tmax={LONG_TMAX:.10g}"])]
        return long + [deck_line("demod_long", "tt", card,
                                 os.path.join(runs, "demod", step_tag(h)),
                                 [f"tstop={(SETTLE_PERIODS + CHECK_PERIODS) / FC:.10g}",
                                  f"tmax={h:.10g}"]) for h in CHECK_TMAX]
    if record == "cm":
        card = card_folder(runs, CM_MODEL_CORNER)
        return ([sim_line("dc", x, os.path.join(runs, "cm", "tr", x, cm_tag(v)),
                          [f"vcmi={v:.2f}", TR_DCSTEP_AT])
                 for x in names for v in CM_VALUES]
                + [deck_line("dc_surface", CM_MODEL_CORNER, card,
                             os.path.join(runs, "cm", "model", cm_tag(v)), [f"vcmi={v:.2f}"])
                   for v in CM_VALUES])
    if record == "pvt":
        return [sim_line("model", PVT_CORNER, os.path.join(runs, "pvt", pvt_tag(v, t)),
                         [f"vdd={v:g}", f"temp={t:g}"]) for v in PVT_VDD for t in PVT_TEMP]
    raise RecordError(f"unknown record {record!r}")


def run_deck(name, corner, card, out, params=(), root=ROOT, corners_file=CORNERS):
    """Compose model/NAME.sp for corner in the emptied folder out, beside the card's .model and a
    .spiceinit loading the card's OSDI file, and run ngspice there; BenchError on a failure."""
    table = corner_table(corners_file)
    if corner not in table:
        raise RecordError(f"corner {corner} is not in {corners_file}")
    temp, vdd = table[corner]
    osdi = os.path.abspath(os.path.join(card, "sqdemod.osdi"))
    inc = os.path.join(card, "sqdemod_model.inc")
    for path in (osdi, inc):
        if not os.path.isfile(path):
            raise RecordError(f"no {os.path.basename(path)} in {card} (model bench not run?)")
    for p in params:
        if not re.fullmatch(r"[A-Za-z_]\w*=\S+", p):
            raise RecordError(f"--param {p!r} is not NAME=VALUE")
    if os.path.isdir(out):
        shutil.rmtree(out)
    os.makedirs(out)
    with open(os.path.join(out, ".spiceinit"), "w", encoding="utf-8") as fh:
        fh.write(modelbench.SPICEINIT.format(root=root, osdi=osdi))
    shutil.copyfile(inc, os.path.join(out, "sqdemod_model.inc"))
    head = [f".temp {temp:g}", f".param vdd={vdd:g}"] + [f".param {p}" for p in params]
    deck = modelbench.compose(os.path.join(root, "model", f"{name}.sp"),
                              os.path.join(out, f"{name}.sp"), head)
    start = time.monotonic()
    log = modelbench.ngspice(deck, out)
    print(f"ngspice {name}.sp at {corner}: {time.monotonic() - start:.1f} s")
    return log


def run_seconds(base):
    """The ngspice time that `deck` printed into BASE.log, as text ("not stated" if none)."""
    try:
        with open(base + ".log", encoding="utf-8", errors="replace") as fh:
            for line in fh:
                m = re.match(r"^ngspice \S+ at \S+: ([0-9.]+) s$", line.strip())
                if m:
                    return f"{float(m.group(1)):.0f} s"
    except OSError:
        pass
    return "not stated"


# ----------------------------------------------------------------------------
# Reading the runs


def deck_status(base):
    """Why a deck job failed (its exit status file), or None."""
    status, why = read_exit(base + ".rc")
    if why is not None:
        return why
    return None if status == 0 else f"exited {status} (see {base}.log)"


def read_deck(base, name, data):
    """The wrdata record `data` of deck job `name` at base: RecordError if the job failed, its
    ngspice log holds an error line, or the record is missing or garbled."""
    why = deck_status(base)
    if why is not None:
        raise RecordError(why)
    log = os.path.join(base, f"{name}.log")
    try:
        with open(log, encoding="utf-8", errors="replace") as fh:
            errors = [ln.strip() for ln in fh if NGSPICE_ERROR.match(ln)]
    except OSError:
        raise RecordError(f"no ngspice log {log}") from None
    if errors:
        raise RecordError(f"ngspice error: {errors[0]}")
    try:
        return sqmeas.read_wrdata(os.path.join(base, data))
    except sqmeas.MeasError as exc:
        raise RecordError(str(exc)) from None


def sim_folder(base, bench):
    """The one run folder of a signoff sim run (BASE/spec/BENCH/FOLDER)."""
    top = os.path.join(base, "spec", bench)
    found = sorted(d for d in os.listdir(top) if os.path.isdir(os.path.join(top, d))) \
        if os.path.isdir(top) else []
    if len(found) != 1:
        raise RecordError(f"{top}: {len(found)} run folders, not one")
    return os.path.join(top, found[0])


def sim_run_failure(base):
    """Why a signoff sim job failed or is not of the extracted core; None if it ran."""
    why = sim_failure(base + ".rc", base + ".log")
    if why is None:
        why = view_failure("ext", sim_summary(base + ".log"))
    return why


def read_command(folder, failure=None):
    """A model bench run's printed figures (command.log) as a simrecord.Run."""
    printed = {}
    path = os.path.join(folder, "command.log")
    if failure is None:
        try:
            with open(path, encoding="utf-8", errors="replace") as fh:
                for line in fh:
                    m = FIGURE_LINE.match(line)
                    if m:
                        printed.setdefault(m.group(1), []).append(m.group(2))
        except OSError:
            failure = f"no command.log in {folder}"
    return Run(folder, printed, failure)


def model_run(base, bench="model"):
    """The model bench run of one job: a Run (failed where the job failed)."""
    why = sim_run_failure(base)
    folder = None
    if why is None:
        try:
            folder = sim_folder(base, bench)
        except RecordError as exc:
            why = str(exc)
    return read_command(folder or base, why)


def deck_value(path, pattern):
    """The value of the last line of a deck that matches pattern (one group), as a float."""
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            found = [m.group(1) for m in (re.match(pattern, ln, re.IGNORECASE) for ln in fh) if m]
    except OSError:
        raise RecordError(f"no deck {path}") from None
    if not found:
        raise RecordError(f"{path} sets no {pattern}")
    try:
        return float(found[-1])
    except ValueError:
        raise RecordError(f"{path}: {found[-1]!r} is not a number") from None


def tr_dc_folder(base, x):
    """The run folder of the dc record's transistor run at corner x (signoff sim names it after
    the corner and the --at value: X_dcstep_0.02)."""
    return os.path.join(base, "spec", "dc", f"{x}_{TR_DCSTEP_AT.replace('=', '_')}")


def check_point(path, pattern, want, what):
    """RecordError unless the deck at path ran at `what` = want (its last line that sets it)."""
    got = deck_value(path, pattern)
    if abs(got - want) > POINT_TOL:
        raise RecordError(f"ran at {what} = {got:g}, not {want:g} ({path})")


# ----------------------------------------------------------------------------
# Measurements


def grid_subset(v1, v2, vout, step, vmax):
    """The points of a DC grid on the coarser grid -vmax..vmax in `step` (all must be there)."""
    levels = np.arange(-vmax, vmax + step / 2, step)
    keep = np.zeros(len(v1), dtype=bool)
    for a in levels:
        for b in levels:
            hit = np.nonzero((np.abs(v1 - a) <= sqmeas.GRID_TOL_V)
                             & (np.abs(v2 - b) <= sqmeas.GRID_TOL_V))[0]
            if hit.size != 1:
                raise RecordError(f"{hit.size} points at v1 = {a:g}, v2 = {b:g}, not one")
            keep[hit[0]] = True
    return v1[keep], v2[keep], vout[keep]


def largest_difference(model, transistors):
    """Largest |model - transistors| over the transistors' points, in % of the transistors' FS
    (|Vout(+Vmax, +Vmax)|), with its (v1, v2). Each argument is (v1, v2, vout); every
    transistor point must be on the model's grid."""
    mv1, mv2, mvo = (np.asarray(a, dtype=float) for a in model)
    tv1, tv2, tvo = (np.asarray(a, dtype=float) for a in transistors)
    fs = sqmeas.dc_figures(tv1, tv2, tvo)["fs_mv"] * 1e-3
    diff = np.empty(tv1.size)
    for k in range(tv1.size):
        hit = np.nonzero((np.abs(mv1 - tv1[k]) <= sqmeas.GRID_TOL_V)
                         & (np.abs(mv2 - tv2[k]) <= sqmeas.GRID_TOL_V))[0]
        if hit.size != 1:
            raise RecordError(f"the model's grid has {hit.size} points at v1 = {tv1[k]:g}, "
                              f"v2 = {tv2[k]:g}, not one")
        diff[k] = mvo[hit[0]] - tvo[k]
    k = int(np.argmax(np.abs(diff)))
    return {"diff_pct": float(100.0 * abs(diff[k]) / fs), "signed_mv": float(1e3 * diff[k]),
            "v1": float(tv1[k]), "v2": float(tv2[k]), "points": int(tv1.size)}


def resample(t, v, fc, t0, periods, points):
    """v on `points` uniform points a carrier period over `periods` whole periods from t0
    (linear between the record's points). The record must cover the window, and its steps there
    must be no longer than the new grid's (within 0.1 %), so that no detail is made up."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    period = 1.0 / fc
    t1 = t0 + periods * period
    if periods < 1 or points < 2:
        raise RecordError(f"{periods} periods of {points} points cannot be resampled")
    if t[0] > t0 + 1e-9 * period or t[-1] < t1 - 1e-9 * period:
        raise RecordError(f"record {t[0]:g} .. {t[-1]:g} s does not cover {t0:g} .. {t1:g} s")
    if np.any(np.diff(t) < 0):
        raise RecordError("time goes backwards in the record")
    inside = (t >= t0) & (t <= t1)
    if np.max(np.diff(t[inside])) > period / points * 1.001:
        raise RecordError(f"record steps up to {np.max(np.diff(t[inside])):g} s, longer than "
                          f"the grid's {period / points:g} s")
    tu = t0 + np.arange(periods * points) * (period / points)
    return tu, np.interp(tu, t, v)


def spectrum(t, v, fc, t0, periods, points):
    """(freq, amplitude) of v over `periods` whole carrier periods from t0, resampled on `points`
    a period. Rectangular window: the record holds a whole number of periods, so every harmonic
    of fc falls on one bin (bin periods * k) with no leakage, and needs no taper. Amplitude is
    the mean at DC (signed) and the peak amplitude 2|X|/n elsewhere."""
    _, vu = resample(t, v, fc, t0, periods, points)
    x = np.fft.rfft(vu) / vu.size
    amp = 2.0 * np.abs(x)
    amp[0] = x[0].real
    freq = np.arange(x.size) * fc / periods
    return freq, amp


def harmonics(t, v, fc, t0, periods, points, orders=HARMONICS):
    """order -> amplitude of the harmonic k fc (DC: the mean, signed), from spectrum()."""
    _, amp = spectrum(t, v, fc, t0, periods, points)
    if max(orders) * periods >= amp.size:
        raise RecordError(f"{points} points a period do not reach harmonic {max(orders)}")
    return {k: float(amp[k * periods]) for k in orders}


def lowpass(x, h, tau, y0):
    """First-order low-pass y' = (x - y)/tau of x sampled every h, from y(0) = y0: exact for x
    linear between samples."""
    a = math.exp(-h / tau)
    c = tau * (1.0 - a) / h
    b0, b1 = 1.0 - c, c - a
    y = np.empty(len(x))
    xs = np.asarray(x, dtype=float).tolist()
    prev_y, prev_x = float(y0), xs[0]
    y[0] = prev_y
    for n in range(1, len(xs)):
        prev_y = a * prev_y + b0 * xs[n] + b1 * prev_x
        prev_x = xs[n]
        y[n] = prev_y
    return y


def ripple(t, v, fc, t0, periods, points, f_lp, settle_taus=SETTLE_TAUS):
    """v through a first-order low-pass of corner f_lp, started at t0 at v's value there: the
    peak-to-peak of its output over the whole periods left after settle_taus time constants
    (rounded up to whole periods), its mean over them, and the ripple in % of the mean."""
    tu, vu = resample(t, v, fc, t0, periods, points)
    tau = 1.0 / (2.0 * math.pi * f_lp)
    y = lowpass(vu, tu[1] - tu[0], tau, vu[0])
    skip = int(math.ceil(settle_taus * tau * fc - 1e-9))
    if periods - skip < 1:
        raise RecordError(f"{periods} periods leave none after the filter settles ({skip})")
    tail = y[skip * points:]
    mean = float(np.mean(tail))
    if mean == 0:
        raise RecordError("filtered output's mean is zero")
    pp = float(np.max(tail) - np.min(tail))
    return {"pp_mv": 1e3 * pp, "mean_mv": 1e3 * mean, "pct": 100.0 * pp / abs(mean),
            "from_periods": skip, "periods": periods - skip}


# ----------------------------------------------------------------------------
# Record: DC transfer surface


def dc_record(runs, names):
    """One entry a corner: the model bench's figures, the model's surface and the transistors'
    dc bench, each a dict of values or a failure reason."""
    rows = []
    for x in names:
        card = model_run(model_base(runs, x))
        row = {"corner": x, "card": card, "model": None, "tr": None, "diff": None, "why": {}}
        try:
            if card.failure is not None:
                raise RecordError(f"model bench at {x}: {card.failure}")
            d = read_deck(os.path.join(runs, "dc", "model", x), "dc_surface", "dc_surface.txt")
            model = tuple(sqmeas._vector(d, n, "dc_surface.txt") for n in ("v1", "v2", "vout"))
            if model[0].size != 41 * 41:
                raise RecordError(f"the model's surface has {model[0].size} points, not 41 x 41")
            full = sqmeas.dc_figures(*model)
            coarse = sqmeas.dc_figures(*grid_subset(*model, TR_STEP, TR_VMAX))
            row["model"] = dict(full, nl11_pct=coarse["nl_pct"])
        except (RecordError, sqmeas.MeasError) as exc:
            row["why"]["model"] = str(exc)
        base = os.path.join(runs, "dc", "tr", x)
        why = sim_run_failure(base)
        folder = tr_dc_folder(base, x)
        run = read_run(folder, failure=why)
        row["summary"] = sim_summary(base + ".log")
        try:
            if run.failure is not None:
                raise RecordError(run.failure)
            figs = {n: run.figure(n) for n in ("gain", "nl_pct", "fs_mv")}
            bad = [f.why for f in figs.values() if not f.ok]
            if bad:
                raise RecordError(bad[0])
            d = sqmeas.read_wrdata(os.path.join(folder, "dc.txt"))
            tr = tuple(sqmeas._vector(d, n, "dc.txt") for n in ("v1", "v2", "vout"))
            if tr[0].size != 11 * 11:
                raise RecordError(f"the transistors' grid has {tr[0].size} points, not 11 x 11")
            row["tr"] = {n: f.value for n, f in figs.items()}
            if row["model"] is not None:
                row["diff"] = largest_difference(model, tr)
        except (RecordError, sqmeas.MeasError) as exc:
            row["why"]["transistors"] = str(exc)
        rows.append(row)
    return rows


def header(title, record, target, out, made, what):
    """The opening lines of a record: generated, by which target and generator, when, from
    which tree (made), and whose figures they are (what)."""
    return [
        f"<!-- Generated by {GENERATOR}; do not edit by hand. -->",
        f"# {title}",
        "",
        f"Generated by {GENERATOR} (`python3 {GENERATOR} write {record} {RUNS} {out}`) from the "
        f"runs of `make {target}`; run: {made}. {what}",
        "",
    ]


def fmt(v, digits=4):
    """Four significant figures, as the tables print them."""
    return f"{v:.{digits}g}"


def render_dc(rows, made, out):
    """The DC surface record's lines."""
    text = header(
        "DC transfer surface: model, with the transistors at their points", "dc", "records-dc",
        out, made,
        "**Model** figures are the Verilog-A model's (model/sqdemod.va, deck model/dc_surface.sp: "
        "V1, V2 in -100..+100 mV in 5 mV steps, 41 x 41 points, inputs' common mode 0.78 V, each "
        "line through 1 kOhm, 1 pF on each output), with the .model card that the model bench "
        f"extracted at the same corner (`signoff sim {CONFIG} model --corner X -j 1 --out "
        f"{RUNS}/model/X`). **Transistor** figures are the dc bench's (`signoff sim {CONFIG} dc "
        f"--corner X --at {TR_DCSTEP_AT} -j 1 --out {RUNS}/dc/tr/X`, bench/dc.sp at 11 x 11 points, "
        "20 mV steps; sign-off runs the same bench at 5 mV steps), the "
        "four blocks extracted (C only); netlists as the runs state them: "
        + "; ".join(sorted({r['summary'] for r in rows if r.get('summary')}) or
                    ["not stated by any run"]) + ".")
    text += [
        "Gain is four-point, [Vout(+,+) - Vout(+,-) - Vout(-,+) + Vout(-,-)]/(4 * 0.1 V * 0.1 V); "
        "nonlinearity the worst residual of the least-squares fit a + b V1 + c V2 + d V1 V2 in "
        "% of full scale |Vout(+100 mV, +100 mV)| (meas/sqmeas.py dc_figures, the dc bench's "
        "definition), "
        "on the model's 41 x 41 grid and on its 11 x 11 points that the transistors' grid shares. "
        "The difference is the largest |Vout model - Vout transistors| over the 121 shared points "
        "in % of the transistors' full scale, with the point where it is largest.",
        "",
        "| corner | model gain (1/V) | model nl, 41 x 41 (%) | model nl, 11 x 11 (%) | "
        "transistors gain (1/V) | transistors nl (%) | largest difference (% of FS) | "
        "at V1, V2 (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        m, t, d = r["model"], r["tr"], r["diff"]
        mc = [fmt(m["gain"]), fmt(m["nl_pct"]), fmt(m["nl11_pct"])] if m else ["**failed**"] * 3
        tc = [fmt(t["gain"]), fmt(t["nl_pct"])] if t else ["**failed**"] * 2
        dc = ([f"{d['diff_pct']:.3g}", f"{1e3 * d['v1']:+.0f}, {1e3 * d['v2']:+.0f}"] if d
              else ["**failed**"] * 2)
        text.append(f"| {r['corner']} | " + " | ".join(mc + tc + dc) + " |")
    good = [r for r in rows if r["diff"]]
    if good:
        w = max(good, key=lambda r: r["diff"]["diff_pct"])
        text += ["", f"Largest model-minus-transistors difference over the corners: "
                 f"{w['diff']['diff_pct']:.3g} % of FS ({w['diff']['signed_mv']:+.3g} mV) at "
                 f"{w['corner']}, V1 = {1e3 * w['diff']['v1']:+.0f} mV, "
                 f"V2 = {1e3 * w['diff']['v2']:+.0f} mV."]
    text += ["", "## Model parameters at each corner", "",
             "Printed by the model bench (meas/modelbench.py) at each corner: the model's and the "
             "transistors' 10 MHz demodulated gain (transistors: bench/demod.sp, the whole "
             "circuit), the model's four-point DC gain against the core's block bench "
             "(transistors), and the parameters of the .model card "
             "(build/records/model/X/spec/model/X/sqdemod_model.inc).",
             "",
             "| corner | " + " | ".join(f"{label}" + (f" ({unit})" if unit else "")
                              for _, label, unit in MODEL_FIGURES) + " |",
             "|---|" + "---|" * len(MODEL_FIGURES)]
    for r in rows:
        cells = []
        for name, _, _ in MODEL_FIGURES:
            f = r["card"].figure(name)
            cells.append(fmt(f.value) if f.ok else "**failed**")
        text.append(f"| {r['corner']} | " + " | ".join(cells) + " |")
    return text


def dc_failures(rows):
    """The failed parts of the DC surface record, one line each."""
    out = []
    for r in rows:
        for part, why in r["why"].items():
            out.append(f"{r['corner']}, {part}: {why}")
        if r["card"].failure is None:
            for name, _, _ in MODEL_FIGURES:
                f = r["card"].figure(name)
                if not f.ok:
                    out.append(f"{r['corner']}, model bench figure {name}: {f.why}")
    return out


# ----------------------------------------------------------------------------
# Record: long demodulation


def demod_figures(data, periods, tmax, path):
    """Gain over whole periods after settling, the harmonics, on a record of (time, vout)."""
    t = sqmeas._scale(data, "time", path)
    v = sqmeas._vector(data, "vout", path)
    g = sqmeas.demod_figures(t, v, FC, AMPLITUDE, AMPLITUDE, SETTLE_PERIODS)
    if g["periods"] != periods:
        raise RecordError(f"{path} holds {g['periods']} whole periods after settling, "
                          f"not {periods}")
    points = int(round(1.0 / (FC * tmax)))
    t0 = SETTLE_PERIODS / FC
    h = harmonics(t, v, FC, t0, periods, points)
    return t, v, g["gain"], h, points


def demod_record(runs):
    """The long record's gain, harmonics and ripple, the step check's figures, and the model
    bench's 200-period gain at tt, each a value or a failure reason."""
    out = {"why": {}}
    base = os.path.join(runs, "demod", "long")
    try:
        data = read_deck(base, "demod_long", "demod_long.txt")
        t, v, gain, h, points = demod_figures(data, LONG_PERIODS, LONG_TMAX, "demod_long.txt")
        t0 = SETTLE_PERIODS / FC
        out["long"] = {"gain": gain, "harmonics": h, "points": points,
                       "ripple": {f: ripple(t, v, FC, t0, LONG_PERIODS, points, f)
                                  for f in LOWPASS_HZ}}
        out["spectrum"] = spectrum(t, v, FC, t0, LONG_PERIODS, points)
        out["long"]["seconds"] = run_seconds(base)
    except (RecordError, sqmeas.MeasError) as exc:
        out["why"]["long record"] = str(exc)
    out["steps"] = {}
    for h in CHECK_TMAX:
        try:
            data = read_deck(os.path.join(runs, "demod", step_tag(h)), "demod_long",
                             "demod_long.txt")
            _, _, gain, harm, _ = demod_figures(data, CHECK_PERIODS, h, "demod_long.txt")
            out["steps"][h] = {"gain": gain, "harmonics": harm,
                               "seconds": run_seconds(os.path.join(runs, "demod", step_tag(h)))}
        except (RecordError, sqmeas.MeasError) as exc:
            out["why"][f"step check {h * 1e9:g} ns"] = str(exc)
    card = model_run(model_base(runs, "tt"))
    out["bench_gain"] = card.figure("model_gain")
    if card.failure is not None:
        out["why"]["model bench at tt (the card)"] = card.failure
    elif not out["bench_gain"].ok:
        out["why"]["model bench figure model_gain"] = out["bench_gain"].why
    return out


def amp_text(v):
    """An amplitude in mV, uV, or volts below 1 nV (the numerical floor)."""
    if abs(v) >= 1e-4:
        return f"{1e3 * v:.4g} mV"
    if abs(v) >= 1e-9:
        return f"{1e6 * v:.3g} uV"
    return f"{v:.2g} V"


def hz_text(f):
    """A filter corner in kHz or MHz."""
    return f"{f / 1e6:g} MHz" if f >= 1e6 else f"{f / 1e3:g} kHz"


def render_demod(rec, made, out, png):
    """The long demodulation record's lines."""
    text = header(
        "Long demodulation: model at tt, 10 MHz carrier", "demod", "records-demod", out, made,
        "All figures are the **model's** (Verilog-A, model/sqdemod.va, with the .model card that "
        f"the model bench extracted at tt: `signoff sim {CONFIG} model --corner tt -j 1 --out "
        f"{RUNS}/model/tt`; the transistors' part of that run is every block extracted, "
        "C only). Deck model/demod_long.sp: V1 = V2 = 100 mV at 10 MHz, in phase, each "
        "line through 1 kOhm, 1 pF on each output, 27 C, 1.2 V.")
    long = rec.get("long")
    text += [
        f"Record: {SETTLE_PERIODS} carrier periods to settle, then {LONG_PERIODS} periods "
        f"({LONG_PERIODS / FC * 1e3:g} ms), largest time step {LONG_TMAX * 1e9:g} ns (chosen from "
        "the step check below); ngspice time, one thread: "
        f"{long['seconds'] if long else 'failed'}. Every figure is taken over whole carrier "
        "periods after settling.",
        "",
        "## Demodulated gain", "",
    ]
    bench = rec["bench_gain"]
    if long:
        text.append(f"Model, 2 mean(Vout)/(A1 A2) over {LONG_PERIODS} periods: "
                    f"**{long['gain']:.5g} /V**" + (
                        f" (the model bench's figure, 200 periods at 0.5 ns steps: "
                        f"{bench.value:.5g} /V)." if bench.ok else
                        " (the model bench's figure: **failed**)."))
    else:
        text.append("Model: **failed** (see below).")
    return (text + demod_spectrum(long, out, png) + demod_ripple(long)
            + demod_steps(rec["steps"]))


def demod_spectrum(long, out, png):
    """The long record's output spectrum at the carrier's harmonics (long: None if it failed)."""
    text = ["", "## Output spectrum", "",
             f"Vout resampled on {long['points'] if long else '-'} uniform points a carrier period "
             f"(linear between the simulator's points, which are no farther apart), over the "
             f"{LONG_PERIODS} whole periods, rectangular window: the record holds a whole number "
             "of periods, so each harmonic of the carrier falls on one bin with no leakage. "
             "Amplitude: the mean at DC, the peak amplitude of the component elsewhere.", "",
             "| harmonic | frequency (MHz) | amplitude | dB against DC |", "|---|---|---|---|"]
    for k in HARMONICS:
        if long:
            a = long["harmonics"][k]
            dc = long["harmonics"][0]
            rel = f"{20 * math.log10(abs(a) / abs(dc)):.1f}" if a != 0 and dc != 0 else "-"
            text.append(f"| {'DC' if k == 0 else f'{k} fc'} | {k * FC / 1e6:g} | {amp_text(a)} | "
                        f"{rel} |")
        else:
            text.append(f"| {'DC' if k == 0 else f'{k} fc'} | {k * FC / 1e6:g} | **failed** | |")
    text += ["", "The odd harmonics (fc, 3 fc, 5 fc) come only from the model's feedthrough and "
             "offset terms (ft1, ft2, vos), which the model bench extracts from the core bench; at "
             "tt they are near zero, so these lines show the numerical floor of the record, not a "
             "circuit figure (the transistors' feedthrough is recorded by bench ft, "
             "doc/mismatch.md).", ""]
    if png:
        text += [f"![Output spectrum, model, tt]({os.path.relpath(png, os.path.dirname(out))})", ""]
    return text


def demod_ripple(long):
    """The long record's ripple after each first-order low-pass."""
    text = ["## Ripple after a first-order low-pass", "",
             f"Vout through y' = (Vout - y)/tau, tau = 1/(2 pi f_lp), started at Vout's value "
             f"after settling; the ripple is the peak-to-peak of y over the whole periods left "
             f"after {SETTLE_TAUS} tau (rounded up to whole periods), in mV and in % of y's mean "
             "over the same periods.", "",
             "| f_lp | settling skipped (periods) | periods measured | mean (mV) | ripple p-p (mV) "
             "| ripple (% of mean) |", "|---|---|---|---|---|---|"]
    for f in LOWPASS_HZ:
        if long:
            r = long["ripple"][f]
            text.append(f"| {hz_text(f)} | {r['from_periods']} | {r['periods']} | "
                        f"{r['mean_mv']:.4g} | {r['pp_mv']:.3g} | {r['pct']:.3g} |")
        else:
            text.append(f"| {hz_text(f)} | **failed** | | | | |")
    return text


def demod_steps(steps):
    """The time-step check: each largest step's figures against the finest step's."""
    text = ["", "## Time-step check", "",
             f"The same deck over {CHECK_PERIODS} periods after {SETTLE_PERIODS} at three largest "
             "steps; each figure's difference from the finest step's in %.", "",
             "| largest step (ns) | ngspice time | gain (1/V) | DC | 2 fc | 4 fc | 6 fc |",
             "|---|---|---|---|---|---|---|"]
    finest = steps.get(min(CHECK_TMAX))
    for h in CHECK_TMAX:
        s = steps.get(h)
        if not s:
            text.append(f"| {h * 1e9:g} | | **failed** | | | | |")
            continue
        cells = [f"{s['gain']:.5g}" + dev(s["gain"], finest and finest["gain"])]
        for k in (0, 2, 4, 6):
            cells.append(amp_text(s["harmonics"][k])
                         + dev(s["harmonics"][k], finest and finest["harmonics"][k]))
        text.append(f"| {h * 1e9:g} | {s['seconds']} | " + " | ".join(cells) + " |")
    return text


def dev(value, reference):
    """' (+x.xxx %)', value against reference; empty for the reference itself or none."""
    if reference is None or reference == 0 or value == reference:
        return ""
    return f" ({100.0 * (value - reference) / abs(reference):+.3f} %)"


def plot_spectrum(rec, png, made):
    """A small PNG of the long record's spectrum up to 65 MHz (matplotlib, Agg)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    freq, amp = rec["spectrum"]
    keep = freq <= 65e6
    f, a = freq[keep], np.maximum(np.abs(amp[keep]), 1e-15)
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.semilogy(f / 1e6, a, lw=0.5, color="tab:blue")
    for k in HARMONICS:
        v = abs(rec["long"]["harmonics"][k])
        ax.plot(k * FC / 1e6, max(v, 1e-15), "o", ms=3, color="tab:red")
        label = "DC" if k == 0 else f"{k}fc"
        ax.annotate(label, (k * FC / 1e6, max(v, 1e-15)), textcoords="offset points",
                    xytext=(3, 4), fontsize=7)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("|Vout| (V, peak; DC: mean)")
    ax.set_title(f"Model (Verilog-A), tt: output spectrum, 10 MHz carrier, V1 = V2 = 100 mV, "
                 f"{LONG_PERIODS} periods", fontsize=8)
    ax.grid(alpha=0.3, which="both", lw=0.3)
    fig.text(0.01, 0.01, f"{GENERATOR}: {made}; Verilog-A model with the model bench's tt card",
             fontsize=5.5)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(png, dpi=100)
    plt.close(fig)
    return os.path.getsize(png)


# ----------------------------------------------------------------------------
# Record: input common mode


def cm_record(runs, names, lims):
    """(corner, vcmi) -> dict(gain, nl_pct, status or why) for the transistors; vcmi -> model."""
    tr = {}
    for x in names:
        for v in CM_VALUES:
            base = os.path.join(runs, "cm", "tr", x, cm_tag(v))
            cell = {"summary": sim_summary(base + ".log")}
            try:
                why = sim_run_failure(base)
                if why is not None:
                    raise RecordError(why)
                folder = sim_folder(base, "dc")
                check_point(os.path.join(folder, "run.sp"), r"^\s*\.param\s+vcmi\s*=\s*(\S+)\s*$",
                            v, "vcmi")
                run = read_run(folder)
                for n in ("gain", "nl_pct"):
                    f = run.figure(n)
                    if not f.ok:
                        raise RecordError(f.why)
                    cell[n] = f.value
                cell["met"] = (lims["gain"][0] <= cell["gain"] <= lims["gain"][1]
                               and cell["nl_pct"] <= lims["nl"])
            except RecordError as exc:
                cell["why"] = str(exc)
            tr[(x, v)] = cell
    model = {}
    for v in CM_VALUES:
        try:
            card = model_run(model_base(runs, CM_MODEL_CORNER))
            if card.failure is not None:
                raise RecordError(f"model bench at {CM_MODEL_CORNER}: {card.failure}")
            base = os.path.join(runs, "cm", "model", cm_tag(v))
            check_point(os.path.join(base, "dc_surface.sp"),
                        r"^\s*\.param\s+vcmi\s*=\s*(\S+)\s*$", v, "vcmi")
            d = read_deck(base, "dc_surface", "dc_surface.txt")
            vec = tuple(sqmeas._vector(d, n, "dc_surface.txt") for n in ("v1", "v2", "vout"))
            full = sqmeas.dc_figures(*vec)
            coarse = sqmeas.dc_figures(*grid_subset(*vec, TR_STEP, TR_VMAX))
            model[v] = {"gain": full["gain"], "nl_pct": coarse["nl_pct"]}
        except (RecordError, sqmeas.MeasError) as exc:
            model[v] = {"why": str(exc)}
    return tr, model


def cm_range(cells):
    """The run of common modes around CM_NOMINAL where every point is met, from a list of
    (vcmi, cell) in rising vcmi: (low, high, low_end, high_end), where *_end says the sweep's
    end (or a failed run) bounds it rather than a miss; None if the nominal point is not met."""
    values = [v for v, _ in cells]
    if CM_NOMINAL not in values:
        raise RecordError(f"the sweep does not hold {CM_NOMINAL} V")
    k = values.index(CM_NOMINAL)
    if not cells[k][1].get("met"):
        return None
    lo = k
    while lo > 0 and cells[lo - 1][1].get("met"):
        lo -= 1
    hi = k
    while hi < len(cells) - 1 and cells[hi + 1][1].get("met"):
        hi += 1

    def bound(j):
        if j < 0 or j >= len(cells):
            return "sweep's end"
        return "failed run" if "why" in cells[j][1] else "miss"
    return values[lo], values[hi], bound(lo - 1), bound(hi + 1)


def range_text(r):
    """A common-mode range as text, with what bounds each end where it is not a miss."""
    if r is None:
        return "**none**: not met at 0.78 V"
    lo, hi, le, he = r
    left = f"{lo:.2f}" + (" (the sweep's end)" if le == "sweep's end" else
                          " (a failed run below)" if le == "failed run" else "")
    right = f"{hi:.2f}" + (" (the sweep's end)" if he == "sweep's end" else
                           " (a failed run above)" if he == "failed run" else "")
    return f"{left} .. {right} V"


def render_cm(tr, model, names, lims, made, out):
    """The common-mode record's lines."""
    summaries = sorted({c["summary"] for c in tr.values() if c.get("summary")})
    text = header(
        "Input common mode: transistors, with the model at tt", "cm", "records-cm", out, made,
        "**Transistor** figures are the dc bench's (`signoff sim "
        f"{CONFIG} dc --corner X --at vcmi=V --at {TR_DCSTEP_AT} -j 1 --out {RUNS}/cm/tr/X/vcmi_V`; "
        "bench/dc.sp at 11 x 11 points over +-100 mV, its `.param vcmi` the inputs' common mode; "
        "sign-off runs the same bench at 5 mV steps), the four blocks "
        "extracted (C only); netlists as the runs state them: "
        + ("; ".join(summaries) or "not stated by any run") + ". **Model** figures are the "
        "Verilog-A model's at tt (model/dc_surface.sp at the same common mode, with the .model "
        f"card that the model bench extracted at tt at 0.78 V: `signoff sim {CONFIG} model "
        f"--corner tt -j 1 --out {RUNS}/model/tt`).")
    text += [
        f"Limits (signoff/sqdemod.limits.toml): gain {lims['gain'][0]:g} .. {lims['gain'][1]:g} "
        f"/V, nonlinearity <= {lims['nl']:g} % of FS. A point that misses either is marked "
        "**miss**; the range is the run of met points around 0.78 V. Gain is four-point, "
        "nonlinearity the worst fit residual on the 11 x 11 grid (for the model, its 41 x 41 "
        "surface's points on that grid).", "",
        "## Range where the limits hold (transistors)", "",
        "| corner | common-mode range met |", "|---|---|"]
    ranges = {}
    for x in names:
        r = cm_range([(v, tr[(x, v)]) for v in CM_VALUES])
        ranges[x] = r
        text.append(f"| {x} | {range_text(r)} |")
    if all(ranges.values()):
        lo = max(ranges.values(), key=lambda r: r[0])
        hi = min(ranges.values(), key=lambda r: r[1])
        text += ["", f"Over all {len(names)} corners: **{range_text((lo[0], hi[1], lo[2], hi[3]))}"
                 f"** (swept {CM_VALUES[0]:.2f} .. {CM_VALUES[-1]:.2f} V in 20 mV steps)."]
    else:
        text += ["", "Over all corners: **none** (a corner is not met at 0.78 V)."]
    text += ["", "## Gain and nonlinearity against the common mode", "",
             "| vcmi (V) | " + " | ".join(f"{x} gain (1/V) | {x} nl (%)" for x in names)
             + " | model tt gain (1/V) | model tt nl (%) |",
             "|---|" + "---|---|" * len(names) + "---|---|"]
    for v in CM_VALUES:
        cells = []
        for x in names:
            c = tr[(x, v)]
            if "why" in c:
                cells += ["**failed**", "**failed**"]
                continue
            gm = lims["gain"][0] <= c["gain"] <= lims["gain"][1]
            nm = c["nl_pct"] <= lims["nl"]
            cells.append(fmt(c["gain"]) if gm else f"**{fmt(c['gain'])} miss**")
            cells.append(fmt(c["nl_pct"]) if nm else f"**{fmt(c['nl_pct'])} miss**")
        m = model[v]
        cells += ([fmt(m["gain"]), fmt(m["nl_pct"])] if "why" not in m else ["**failed**"] * 2)
        text.append(f"| {v:.2f} | " + " | ".join(cells) + " |")
    text += ["", "The model's follower moves all four quad gates alike with the input common "
             "mode (gf per volt) and its cmfb term moves the quad's source with them to restore "
             "the rest current, so the quad's overdrives, and the model's gain and nonlinearity, "
             "do not depend on the common mode. The model holds no headroom limit of the "
             "followers, their current sinks or the header: the loss of gain and linearity that "
             "the transistors show towards the ends of the sweep is outside the model (its causes "
             "are not analysed in this record)."]
    return text


def cm_failures(tr, model):
    """The failed cells of the common-mode record, one line each."""
    out = [f"transistors {x} vcmi {v:.2f}: {c['why']}" for (x, v), c in tr.items() if "why" in c]
    out += [f"model tt vcmi {v:.2f}: {m['why']}" for v, m in model.items() if "why" in m]
    return out


# ----------------------------------------------------------------------------
# Record: supply and temperature


def pvt_record(runs):
    """(vdd, temp) -> dict(run, why): the model bench at tt at that point."""
    out = {}
    for vdd in PVT_VDD:
        for temp in PVT_TEMP:
            base = os.path.join(runs, "pvt", pvt_tag(vdd, temp))
            run = model_run(base)
            cell = {"run": run, "summary": sim_summary(base + ".log")}
            try:
                if run.failure is not None:
                    raise RecordError(run.failure)
                deck = os.path.join(run.folder, "model_demod.sp")
                check_point(deck, r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", vdd, "vdd")
                check_point(deck, r"^\s*\.temp\s+(\S+)\s*$", temp, "temp")
                for n in PVT_FIGURES:
                    f = run.figure(n)
                    if not f.ok:
                        raise RecordError(f"{n}: {f.why}")
                    cell[n] = f.value
            except RecordError as exc:
                cell["why"] = str(exc)
            out[(vdd, temp)] = cell
    return out


def spread(cells, name):
    """(least, point, greatest, point) of a figure over the points that gave it; None if none.
    The first point in the table's order wins a tie."""
    got = [(c[name], p) for p, c in cells.items() if "why" not in c]
    if not got:
        return None
    lo = min(got, key=lambda vp: vp[0])
    hi = max(got, key=lambda vp: vp[0])
    return lo[0], lo[1], hi[0], hi[1]


def render_pvt(cells, made, out):
    """The supply-and-temperature record's lines."""
    summaries = sorted({c["summary"] for c in cells.values() if c.get("summary")})
    text = header(
        "Supply and temperature: model and transistors at the typical process", "pvt",
        "records-pvt", out, made,
        "Each point is one run of the model bench (meas/modelbench.py) at process tt, "
        f"`signoff sim {CONFIG} model --corner tt --at vdd=V --at temp=T -j 1 --out "
        f"{RUNS}/pvt/vdd_V_temp_T` (two --at options give their cross product; here one point a "
        "run, for the parallel runs). At each point the bench extracts the model's parameters "
        "from the block benches at that supply and temperature and runs both: **model** figures "
        "are the Verilog-A model's with that point's card; **transistor** figures are bench "
        "demod's (the whole circuit) and the core's block bench, the four blocks extracted (C "
        "only); netlists as the runs state them: "
        + ("; ".join(summaries) or "not stated by any run") + ".")
    text += ["| vdd (V) | temp (C) | model 10 MHz gain (1/V) | transistors 10 MHz gain (1/V) | "
             "model against transistors (%) | model DC gain (1/V) | transistors' core bench DC "
             "gain (1/V) | model against core bench, DC (%) |", "|---|---|---|---|---|---|---|---|"]
    for (vdd, temp), c in cells.items():
        if "why" in c:
            text.append(f"| {vdd:g} | {temp:g} | " + " | ".join(["**failed**"] * 6) + " |")
        else:
            text.append(f"| {vdd:g} | {temp:g} | " + " | ".join(fmt(c[n]) for n in PVT_FIGURES)
                        + " |")
    text += ["", "Spread over the points that gave a figure:", ""]
    for n, label in (("model_gain", "model 10 MHz gain"), ("tr_gain", "transistors 10 MHz gain"),
                     ("model_dc_gain", "model DC gain"), ("gain_err_pct", "model against "
                                                         "transistors, 10 MHz (%)")):
        s = spread(cells, n)
        if s is None:
            text.append(f"- {label}: **no point gave it**")
            continue
        text.append(f"- {label}: {fmt(s[0])} at {s[1][0]:g} V, {s[1][1]:g} C .. {fmt(s[2])} at "
                    f"{s[3][0]:g} V, {s[3][1]:g} C")
    return text


# ----------------------------------------------------------------------------
# Writing


def finish(text, failures):
    """A record's text with its list of failed runs at the end."""
    text += ["", "## Failed runs", ""]
    text += [f"- {f}" for f in failures] if failures else \
        ["None: every run finished with no ngspice error and gave its figures."]
    return "\n".join(text) + "\n"


def write_record(record, runs, out, made, png=None, corners_file=CORNERS, limits_file=LIMITS):
    """Write the record; returns the list of failures (empty when every run gave its figures)."""
    names = list(corner_table(corners_file))
    if record == "dc":
        rows = dc_record(runs, names)
        failures = dc_failures(rows)
        text = finish(render_dc(rows, made, out), failures)
    elif record == "demod":
        rec = demod_record(runs)
        failures = [f"{k}: {why}" for k, why in rec["why"].items()]
        if png and rec.get("long"):
            size = plot_spectrum(rec, png, made)
            print(f"wrote {png} ({size} bytes)")
        text = finish(render_demod(rec, made, out, png if rec.get("long") else None), failures)
    elif record == "cm":
        lim = spec_limits(limits_file, names)
        lims = {"gain": (lim["dc.gain"]["lo"], lim["dc.gain"]["hi"]), "nl": lim["dc.nl_pct"]["hi"]}
        tr, model = cm_record(runs, names, lims)
        failures = cm_failures(tr, model)
        text = finish(render_cm(tr, model, names, lims, made, out), failures)
    elif record == "pvt":
        cells = pvt_record(runs)
        failures = [f"vdd {p[0]:g} V, temp {p[1]:g} C: {c['why']}" for p, c in cells.items()
                    if "why" in c]
        text = finish(render_pvt(cells, made, out), failures)
    else:
        raise RecordError(f"unknown record {record!r}")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w", encoding="utf-8") as fh:
        fh.write(text)
    return failures


def main(argv=None):
    p = argparse.ArgumentParser(prog="records.py", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="command", required=True)
    s = sub.add_parser("jobs", help="the runs of a record, BASE COMMAND... a line")
    s.add_argument("record")
    s.add_argument("--runs", default=RUNS)
    s = sub.add_parser("deck", help="run a model deck at a corner with a model bench's card")
    s.add_argument("name")
    s.add_argument("--corner", required=True)
    s.add_argument("--card", required=True, help="the model bench's run folder")
    s.add_argument("--out", required=True)
    s.add_argument("--param", action="append", default=[], help="NAME=VALUE, a .param line")
    s = sub.add_parser("write", help="write a record from its runs")
    s.add_argument("record")
    s.add_argument("runs")
    s.add_argument("out")
    s.add_argument("--png", help="demod: the spectrum's PNG")
    s.add_argument("--made", default=None, help="what made the runs, when, from which tree")
    args = p.parse_args(argv)
    try:
        if args.command == "jobs":
            print("\n".join(jobs(args.record, args.runs)))
            return 0
        if args.command == "deck":
            run_deck(args.name, args.corner, args.card, args.out, args.param)
            return 0
        made = args.made or (f"runs in {args.runs} (what made them not given), written "
                             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC")
        failures = write_record(args.record, args.runs, args.out, made, args.png)
    except (RecordError, ConfigError, modelbench.BenchError) as exc:
        print(f"records.py {args.command}: error: {exc}", file=sys.stderr)
        return 1 if args.command != "write" else 2
    except OSError as exc:
        print(f"records.py {args.command}: error: {exc}", file=sys.stderr)
        return 2
    print(f"wrote {args.out}")
    for f in failures:
        print(f"records.py: failed: {f}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
