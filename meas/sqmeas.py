#!/usr/bin/env python3
"""Figures of the sqdemod square-law four-quadrant multiplier from ngspice data files.

Every input file is written by ngspice `wrdata` with `set wr_singlescale` and
`set wr_vecnames`: one line of vector names, then rows of numbers; the first
column is the scale (frequency, time, v-sweep) and a complex vector takes two
columns of the same name (real, then imaginary).

Usage: python3 meas/sqmeas.py SUBCOMMAND FILE [options]
    dc FILE                      gain, nl_pct, fs_mv, offset_mv   (V1 x V2 grid)
    ft FILE                      ft1_pct, ft2_pct, ft_pct, ft_ok
    ac FILE --ref-hz F           bw_mhz
    stb FILE                     pm_deg, ugf_mhz, dc_gain_db
    startup FILE --typical-ua X  t_ready_us, final_ua
    demod FILE --fc F --a1 A --a2 A --settle-periods N     gain, periods
    quad FILE_I FILE_Q --fc F --a1 A --a2 A --settle-periods N   gain, quad_pct, periods
    idd FILE --from-us T0 --to-us T1                       idd_ua

A subcommand prints `name = value` lines and exits 0, or prints one error line
on stderr and exits non-zero with no figure printed. Definitions follow the
specification (signoff/sqdemod.limits.toml): V1 is the sensor input, V2 the
carrier, each the amplitude of its input's balanced halves; Vout = V(outp) - V(outn);
full scale (FS) is |Vout| at V1 = V2 = +100 mV.
"""

import argparse
import math
import re
import sys

import numpy as np

# Two grid values closer than this are the same source setting (V).
GRID_TOL_V = 1e-6
# A full scale below ngspice's default absolute voltage tolerance (vntol) is zero (V).
FS_ZERO_V = 1e-6
# Half power, 3.0103 dB.
HALF_POWER_DB = 10.0 * math.log10(2.0)
# Startup: final current is the mean over this window (s); band is 10 % of it.
STARTUP_FINAL_FROM_S = 90e-6
STARTUP_FINAL_TO_S = 100e-6
STARTUP_BAND = 0.1
STARTUP_DEAD_FRACTION = 0.3
# Demodulation: at least this many whole carrier periods are averaged, and the
# record must have at least this many points per carrier period in the window.
DEMOD_MIN_PERIODS = 5
DEMOD_MIN_POINTS_PER_PERIOD = 8

_NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
_NONFINITE = re.compile(r"^[+-]?(?:nan|inf|infinity)(?:\(.*\))?$", re.IGNORECASE)


class MeasError(Exception):
    """A record that cannot give the figure: missing, garbled, short or out of range."""


# ----------------------------------------------------------------------------
# Reader


def read_wrdata(path):
    """Read one wrdata file into an insertion-ordered dict name -> numpy array.

    The first column is the scale. A name written in two adjacent columns is a
    complex vector (real, imaginary) and comes back as a complex array; every
    other vector is a float array. Blank lines are skipped. Raises MeasError on a
    missing or unreadable file, an empty file, a header that is all numbers, a name
    repeated other than as one adjacent pair, no data rows, a row with the wrong
    number of fields, a non-numeric field, or a NaN or infinite value.
    """
    try:
        with open(path, "r", encoding="ascii") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise MeasError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasError(f"{path}: cannot read: {exc}") from None

    lines = [(n, ln) for n, ln in enumerate(text.splitlines(), 1) if ln.strip()]
    if not lines:
        raise MeasError(f"{path}: empty file")
    names = lines[0][1].split()
    if all(_NUMBER.match(tok) or _NONFINITE.match(tok) for tok in names):
        raise MeasError(f"{path}: line 1 holds numbers, not vector names (set wr_vecnames)")

    # Columns: the scale, then one (name, [col]) or (name, [col, col]) per vector.
    vectors = [(names[0], [0])]
    seen = {names[0]}
    col = 1
    while col < len(names):
        name = names[col]
        if name in seen:
            raise MeasError(f"{path}: vector name {name!r} repeated in the header")
        seen.add(name)
        if col + 1 < len(names) and names[col + 1] == name:
            vectors.append((name, [col, col + 1]))
            col += 2
        else:
            vectors.append((name, [col]))
            col += 1

    rows = []
    for lineno, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasError(
                f"{path}: line {lineno}: {len(fields)} fields, header names {len(names)}")
        row = []
        for tok in fields:
            if _NONFINITE.match(tok):
                raise MeasError(f"{path}: line {lineno}: value {tok!r} is not finite")
            if not _NUMBER.match(tok):
                raise MeasError(f"{path}: line {lineno}: field {tok!r} is not a number")
            row.append(float(tok))
        rows.append(row)
    if not rows:
        raise MeasError(f"{path}: no data rows")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise MeasError(f"{path}: a value overflows a float")

    data = {}
    for name, cols in vectors:
        if len(cols) == 1:
            data[name] = table[:, cols[0]].copy()
        else:
            data[name] = table[:, cols[0]] + 1j * table[:, cols[1]]
    return data


def _vector(data, name, path, kind="real"):
    """Vector `name` of a file read by read_wrdata; kind is 'real', 'complex' or 'any'."""
    if name not in data:
        raise MeasError(f"{path}: no vector {name!r} (has {', '.join(data)})")
    v = data[name]
    if kind == "real" and np.iscomplexobj(v):
        raise MeasError(f"{path}: vector {name!r} is complex, a real vector is needed")
    if kind == "complex" and not np.iscomplexobj(v):
        raise MeasError(f"{path}: vector {name!r} is real, a complex vector is needed")
    return v


def _scale(data, name, path):
    """The first column, checked to be named `name`."""
    first = next(iter(data))
    if first != name:
        raise MeasError(f"{path}: scale column is {first!r}, expected {name!r}")
    return data[first]


# ----------------------------------------------------------------------------
# Helpers


def _time_axis(t):
    t = np.asarray(t, dtype=float)
    if t.size < 2:
        raise MeasError(f"time record has {t.size} point(s)")
    if np.any(np.diff(t) < 0):
        raise MeasError("time goes backwards in the record")
    if not t[-1] > t[0]:
        raise MeasError("time record has zero length")
    return t


def _freq_axis(f):
    f = np.asarray(f, dtype=float)
    if f.size < 2:
        raise MeasError(f"frequency record has {f.size} point(s)")
    if f[0] <= 0:
        raise MeasError(f"frequency {f[0]:g} Hz is not positive")
    if np.any(np.diff(f) <= 0):
        raise MeasError("frequency is not strictly increasing")
    return f


def window_mean(t, y, t0, t1):
    """Time-weighted (trapezoidal) mean of y over [t0, t1] on a non-uniform grid.

    The values at t0 and t1 are interpolated linearly. The window must lie in
    the record; an end within 1e-9 of the window length outside it is clamped.
    """
    t = _time_axis(t)
    y = np.asarray(y, dtype=float)
    if not t1 > t0:
        raise MeasError(f"window {t0:g} .. {t1:g} s is empty")
    slack = 1e-9 * (t1 - t0)
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasError(
            f"window {t0:g} .. {t1:g} s is not covered by the record {t[0]:g} .. {t[-1]:g} s")
    t0 = max(t0, t[0])
    t1 = min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    area = np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2.0)
    return float(area / (t1 - t0))


def _grid_axis(x, name):
    """Cluster the values of one sweep axis; return (levels, index of each row)."""
    s = np.sort(x)
    breaks = np.nonzero(np.diff(s) > GRID_TOL_V)[0]
    starts = np.concatenate(([0], breaks + 1))
    ends = np.concatenate((breaks + 1, [s.size]))
    levels = np.array([s[a:b].mean() for a, b in zip(starts, ends)])
    upper = s[ends - 1]
    index = np.searchsorted(upper, x, side="left")
    if levels.size < 3:
        raise MeasError(f"{name} has {levels.size} value(s); at least 3 are needed")
    if not levels[-1] > 0 or abs(levels[-1] + levels[0]) > GRID_TOL_V:
        raise MeasError(
            f"{name} spans {levels[0]:g} .. {levels[-1]:g} V, not -Vmax .. +Vmax")
    return levels, index


# ----------------------------------------------------------------------------
# Measurements on arrays


def dc_figures(v1, v2, vout):
    """DC transfer on a full V1 x V2 grid.

    gain: four-point [Vout(+,+) - Vout(+,-) - Vout(-,+) + Vout(-,-)] / (4 V1max V2max), 1/V.
    nl_pct: worst |residual| of the least-squares fit a + b V1 + c V2 + d V1 V2
    over all grid points, in % of FS. fs_mv: FS = |Vout(+V1max, +V2max)|, mV.
    offset_mv: Vout(0, 0), signed, mV.
    Fails on an incomplete or repeated grid point, an axis with fewer than 3
    values or not spanning -Vmax..+Vmax within 1 uV, an axis with no value within
    1 uV of zero, or FS below 1 uV.
    """
    v1, v2, vout = (np.asarray(a, dtype=float) for a in (v1, v2, vout))
    l1, i1 = _grid_axis(v1, "v1")
    l2, i2 = _grid_axis(v2, "v2")
    count = np.zeros((l1.size, l2.size), dtype=int)
    np.add.at(count, (i1, i2), 1)
    if np.any(count == 0):
        a, b = np.argwhere(count == 0)[0]
        raise MeasError(f"grid incomplete: no point at v1 = {l1[a]:g}, v2 = {l2[b]:g}")
    if np.any(count > 1):
        a, b = np.argwhere(count > 1)[0]
        raise MeasError(f"grid point v1 = {l1[a]:g}, v2 = {l2[b]:g} appears more than once")
    grid = np.empty(count.shape)
    grid[i1, i2] = vout
    fs = abs(grid[-1, -1])
    if not fs > FS_ZERO_V:
        raise MeasError(f"full scale |Vout(+,+)| = {fs:.3g} V is zero (below vntol, 1 uV)")
    gain = (grid[-1, -1] - grid[-1, 0] - grid[0, -1] + grid[0, 0]) / (4.0 * l1[-1] * l2[-1])
    zero = []
    for name, levels in (("v1", l1), ("v2", l2)):
        k = int(np.argmin(np.abs(levels)))
        if abs(levels[k]) > GRID_TOL_V:
            raise MeasError(f"{name} has no value at 0 V (nearest {levels[k]:g} V)")
        zero.append(k)
    basis = np.column_stack((np.ones_like(v1), v1, v2, v1 * v2))
    coef, *_ = np.linalg.lstsq(basis, vout, rcond=None)
    resid = vout - basis @ coef
    return {
        "gain": float(gain),
        "nl_pct": float(100.0 * np.max(np.abs(resid)) / fs),
        "fs_mv": float(1e3 * fs),
        "offset_mv": float(1e3 * grid[zero[0], zero[1]]),
    }


def ft_figures(v1, v2, vout, ftmax):
    """Feedthrough of each input with the other at zero, offset removed, in % of FS.

    a = max |v1|. ft1 = |Vout(+a,0) - Vout(-a,0)|/2, ft2 likewise with (0,+-a);
    FS = |Vout(+a,+a) - Vout(0,0)|. ft_pct is the worse of the two, ft_ok = 1 if
    ft_pct <= ftmax (the deck's limit, %).
    """
    v1, v2, vout, ftmax = (np.asarray(a, dtype=float) for a in (v1, v2, vout, ftmax))
    a = float(np.max(np.abs(v1)))
    if not a > 0:
        raise MeasError("v1 is zero at every point")
    if np.any(ftmax != ftmax[0]):
        raise MeasError("ftmax is not constant over the record")
    limit = float(ftmax[0])
    if not limit > 0:
        raise MeasError(f"ftmax = {limit:g} is not a positive percentage")

    def at(x, y):
        hit = np.nonzero((np.abs(v1 - x) <= GRID_TOL_V) & (np.abs(v2 - y) <= GRID_TOL_V))[0]
        if hit.size != 1:
            what = "no point" if hit.size == 0 else f"{hit.size} points"
            raise MeasError(f"{what} at v1 = {x:g}, v2 = {y:g}; exactly one is needed")
        return float(vout[hit[0]])

    fs = abs(at(a, a) - at(0.0, 0.0))
    if not fs > FS_ZERO_V:
        raise MeasError(
            f"full scale |Vout(+a,+a) - Vout(0,0)| = {fs:.3g} V is zero (below vntol, 1 uV)")
    ft1 = abs(at(a, 0.0) - at(-a, 0.0)) / 2.0
    ft2 = abs(at(0.0, a) - at(0.0, -a)) / 2.0
    ft1_pct = 100.0 * ft1 / fs
    ft2_pct = 100.0 * ft2 / fs
    ft_pct = max(ft1_pct, ft2_pct)
    return {
        "ft1_pct": ft1_pct,
        "ft2_pct": ft2_pct,
        "ft_pct": ft_pct,
        "ft_ok": 1 if ft_pct <= limit else 0,
    }


def ac_figures(freq, vout, ref_hz):
    """-3.0103 dB bandwidth: first frequency above ref_hz where |vout| is half power
    below its level at ref_hz; linear in (log f, dB) between points, for the
    reference level too."""
    f = _freq_axis(freq)
    vout = np.asarray(vout)
    if not np.iscomplexobj(vout) and np.any(vout < 0):
        raise MeasError("real vout has negative values; a magnitude or a complex vector is needed")
    mag = np.abs(vout).astype(float)
    if np.any(mag == 0):
        raise MeasError("|vout| is zero at a point")
    if not (f[0] <= ref_hz <= f[-1]):
        raise MeasError(f"ref-hz {ref_hz:g} outside the record {f[0]:g} .. {f[-1]:g} Hz")
    lf = np.log10(f)
    db = 20.0 * np.log10(mag)
    lref = math.log10(ref_hz)
    ref_db = float(np.interp(lref, lf, db))
    target = ref_db - HALF_POWER_DB
    prev_lf, prev_db = lref, ref_db
    for j in np.nonzero(f > ref_hz)[0]:
        if db[j] <= target:
            frac = (prev_db - target) / (prev_db - db[j])
            return {"bw_mhz": float(10.0 ** (prev_lf + frac * (lf[j] - prev_lf)) / 1e6)}
        prev_lf, prev_db = lf[j], db[j]
    raise MeasError(f"|vout| never falls {HALF_POWER_DB:.4f} dB below its level at {ref_hz:g} Hz")


def stb_figures(freq, lg):
    """Phase margin of a loop gain lg (sign taken so that its low-frequency phase is 0).

    ugf: first frequency where |lg| falls through 1, linear in (log f, dB).
    pm_deg = 180 + phase(lg) there, phase unwrapped from the first point and
    interpolated in log f. dc_gain_db = |lg| at the first point. Fails if |lg| <= 1
    at the first point, if it never falls through 1, or if the phase at the first
    point is beyond +-90 deg (the sign is that of positive feedback).
    """
    f = _freq_axis(freq)
    lg = np.asarray(lg)
    if not np.iscomplexobj(lg):
        raise MeasError("loop gain lg is real; the phase margin needs a complex vector")
    mag = np.abs(lg)
    if np.any(mag == 0):
        raise MeasError("|lg| is zero at a point")
    if not mag[0] > 1:
        raise MeasError(f"|lg| = {mag[0]:g} at the first point: no unity-gain crossing possible")
    ph = np.degrees(np.unwrap(np.angle(lg)))
    if abs(ph[0]) > 90:
        raise MeasError(
            f"loop phase {ph[0]:.1f} deg at {f[0]:g} Hz: not a negative-feedback loop gain")
    below = np.nonzero(mag <= 1)[0]
    if below.size == 0:
        raise MeasError("|lg| never falls through 1 in the record")
    j = int(below[0])
    lf = np.log10(f)
    db = 20.0 * np.log10(mag)
    frac = db[j - 1] / (db[j - 1] - db[j])
    ugf = 10.0 ** (lf[j - 1] + frac * (lf[j] - lf[j - 1]))
    phase = ph[j - 1] + frac * (ph[j] - ph[j - 1])
    return {
        "pm_deg": float(180.0 + phase),
        "ugf_mhz": float(ugf / 1e6),
        "dc_gain_db": float(db[0]),
    }


def startup_figures(t, iref, typical_ua):
    """Reference start-up after the supply ramp, timed from t = 0.

    final = trapezoidal mean of |iref| over 90..100 us. t_ready = last time
    |iref| is more than 10 % of final away from final (linear between points),
    0 if it never was. If final < 0.3 * typical the reference never started:
    it was ready nowhere in the record, so t_ready is the record's end (a lower
    bound that fails any limit inside the record) and started = 0. Fails if
    the record ends before 100 us or starts after 0.
    """
    t = _time_axis(t)
    i = np.abs(np.asarray(iref, dtype=float))
    if not typical_ua > 0:
        raise MeasError(f"typical-ua {typical_ua:g} is not positive")
    if t[0] > 0:
        raise MeasError(f"record starts at {t[0]:g} s, after t = 0")
    if t[-1] < STARTUP_FINAL_TO_S * (1 - 1e-9):
        raise MeasError(f"record ends at {t[-1] * 1e6:g} us, before 100 us")
    final = window_mean(t, i, STARTUP_FINAL_FROM_S, STARTUP_FINAL_TO_S)
    if final < STARTUP_DEAD_FRACTION * typical_ua * 1e-6:
        print(f"sqmeas.py startup: final current {final * 1e6:.4g} uA is below "
              f"{STARTUP_DEAD_FRACTION:g} x typical {typical_ua:g} uA: the reference did not "
              f"start; t_ready_us is the record's end", file=sys.stderr)
        return {"t_ready_us": float(t[-1]) * 1e6, "final_ua": final * 1e6, "started": 0}
    band = STARTUP_BAND * final
    out = np.nonzero(np.abs(i - final) > band)[0]
    if out.size == 0:
        t_ready = 0.0
    else:
        k = int(out[-1])
        if k == t.size - 1:
            t_ready = float(t[-1])
        else:
            level = final + band if i[k] > final else final - band
            frac = (i[k] - level) / (i[k] - i[k + 1])
            t_ready = float(t[k] + frac * (t[k + 1] - t[k]))
    return {"t_ready_us": t_ready * 1e6, "final_ua": final * 1e6, "started": 1}


def demod_window(t, fc, settle_periods):
    """(t0, periods): averaging starts settle_periods carrier periods after t = 0 and
    spans the largest whole number of periods left in the record."""
    t = _time_axis(t)
    if not fc > 0:
        raise MeasError(f"fc {fc:g} is not positive")
    if settle_periods < 0:
        raise MeasError(f"settle-periods {settle_periods} is negative")
    period = 1.0 / fc
    t0 = settle_periods * period
    if t0 < t[0]:
        raise MeasError(f"record starts at {t[0]:g} s, after the settling time {t0:g} s")
    periods = int(math.floor((t[-1] - t0) / period + 1e-6))
    if periods < DEMOD_MIN_PERIODS:
        raise MeasError(
            f"{max(periods, 0)} whole carrier period(s) after settling; "
            f"at least {DEMOD_MIN_PERIODS} are needed")
    return t0, periods


def demod_mean(t, vout, fc, settle_periods, periods):
    """Trapezoidal mean of vout over `periods` carrier periods from the settling time."""
    t = _time_axis(t)
    period = 1.0 / fc
    t0 = settle_periods * period
    t1 = t0 + periods * period
    inside = (t >= t0) & (t <= min(t1, t[-1]))
    steps = np.diff(np.concatenate(([t0], t[inside], [min(t1, t[-1])])))
    if steps.max() > period / DEMOD_MIN_POINTS_PER_PERIOD:
        raise MeasError(
            f"time step {steps.max():g} s is longer than 1/{DEMOD_MIN_POINTS_PER_PERIOD} "
            f"of the carrier period {period:g} s")
    return window_mean(t, vout, t0, t1)


def _demod_args(a1, a2):
    if not (a1 > 0 and a2 > 0):
        raise MeasError(f"amplitudes a1 = {a1:g}, a2 = {a2:g} must be positive")


def demod_figures(t, vout, fc, a1, a2, settle_periods):
    """gain = 2 mean(Vout) / (a1 a2), 1/V, over whole carrier periods after settling."""
    _demod_args(a1, a2)
    _, periods = demod_window(t, fc, settle_periods)
    mean = demod_mean(t, vout, fc, settle_periods, periods)
    return {"gain": 2.0 * mean / (a1 * a2), "periods": periods}


def quad_figures(t_i, vout_i, t_q, vout_q, fc, a1, a2, settle_periods):
    """In-phase gain, and the quadrature mean as % of the in-phase mean, both over the
    same whole carrier periods (the fewer that both records hold)."""
    _demod_args(a1, a2)
    _, p_i = demod_window(t_i, fc, settle_periods)
    _, p_q = demod_window(t_q, fc, settle_periods)
    periods = min(p_i, p_q)
    mean_i = demod_mean(t_i, vout_i, fc, settle_periods, periods)
    mean_q = demod_mean(t_q, vout_q, fc, settle_periods, periods)
    if mean_i == 0:
        raise MeasError("in-phase mean output is zero")
    return {
        "gain": 2.0 * mean_i / (a1 * a2),
        "quad_pct": 100.0 * abs(mean_q) / abs(mean_i),
        "periods": periods,
    }


def period_means(t, y, t0, fc):
    """Trapezoidal mean of y over each whole carrier period from t0 to the record's end:
    (ends, means), ends[k] = t0 + (k + 1)/fc."""
    t = _time_axis(t)
    period = 1.0 / fc
    n = int(math.floor((t[-1] - t0) / period + 1e-6))
    if t0 < t[0] or n < 1:
        raise MeasError(f"no whole carrier period between {t0:g} s and the record's end {t[-1]:g} s")
    ends = t0 + period * np.arange(1, n + 1)
    means = np.array([window_mean(t, y, e - period, e) for e in ends])
    return ends, means


def wake_figures(t, vout, vpd, fc, a1, a2, settle_us, tol_pct, min_gain):
    """Wake-up from power-down with the carrier running.

    t_pd = the first time pd falls through half its starting level. Each whole carrier
    period's mean of vout from t_pd; settled = the mean over the record's last settle_us.
    t_wake_us = the end of the last period whose mean is more than tol_pct % of settled away
    from it, from t_pd; woke = 1. If the settled demodulated gain 2 settled/(a1 a2) is under
    min_gain (it never woke), or that period ends inside the settled window (not settled within
    the record), it woke nowhere in the record: t_wake_us is the record's end from t_pd (a lower
    bound that fails any limit inside the record) and woke = 0. No value (MeasError) if pd is
    not high at the start or never falls, or the settled window starts before pd falls."""
    _demod_args(a1, a2)
    t = _time_axis(t)
    pd = np.asarray(vpd, dtype=float)
    y = np.asarray(vout, dtype=float)
    half = 0.5 * pd[0]
    if not pd[0] > 0:
        raise MeasError("pd is not high at the start of the record")
    low = np.nonzero(pd < half)[0]
    if low.size == 0:
        raise MeasError("pd never falls")
    k = int(low[0])
    t_pd = float(t[k - 1] + (pd[k - 1] - half) / (pd[k - 1] - pd[k]) * (t[k] - t[k - 1]))
    t_settle = t[-1] - settle_us * 1e-6
    if t_settle <= t_pd:
        raise MeasError(f"the settled window ({settle_us:g} us) starts before pd falls")
    settled = window_mean(t, y, t_settle, t[-1])
    gain = 2.0 * settled / (a1 * a2)
    never = {"t_wake_us": (float(t[-1]) - t_pd) * 1e6, "gain_settled": gain, "woke": 0}
    if gain < min_gain:
        print(f"sqmeas.py wake: settled demodulated gain {gain:.4g} /V is under {min_gain:g} /V: "
              "the circuit did not wake; t_wake_us is the record's end", file=sys.stderr)
        return never
    ends, means = period_means(t, y, t_pd, fc)
    out = np.nonzero(np.abs(means - settled) > tol_pct / 100.0 * abs(settled))[0]
    t_end = t_pd if out.size == 0 else float(ends[out[-1]])
    if t_end > t_settle:
        print(f"sqmeas.py wake: a period ending at {t_end * 1e6:.4g} us is outside "
              f"+-{tol_pct:g} % inside the settled window: not settled within the record; "
              "t_wake_us is the record's end", file=sys.stderr)
        return never
    return {"t_wake_us": (t_end - t_pd) * 1e6, "gain_settled": gain, "woke": 1}


def toggle_figures(t, iref, vpd, final_us, on_band_pct, off_pct):
    """pd toggled: counts the wake-ups in which the reference started.

    final = mean of |iref| over the record's last final_us (pd low). For each low phase of pd
    (from a fall through half of pd's first level to the next rise or the record's end), a start
    is good when the reference was off at the end of the high phase before it (|iref| under
    off_pct % of final) and the mean of |iref| over the last final_us of the low phase is within
    on_band_pct % of final. starts = good starts; cycles = low phases."""
    t = _time_axis(t)
    i = np.abs(np.asarray(iref, dtype=float))
    pd = np.asarray(vpd, dtype=float)
    if not pd[0] > 0:
        raise MeasError("pd is not high at the start of the record")
    high = pd > 0.5 * pd[0]
    if high[-1]:
        raise MeasError("pd is high at the record's end: no final reference current")
    final = window_mean(t, i, t[-1] - final_us * 1e-6, t[-1])
    if not final > 0:
        raise MeasError("final reference current is zero")
    edges = np.nonzero(np.diff(high.astype(int)))[0]
    falls = [int(e) + 1 for e in edges if high[e]]
    rises = [int(e) + 1 for e in edges if not high[e]]
    starts = 0
    for f in falls:
        nxt = [r for r in rises if r > f]
        end = nxt[0] - 1 if nxt else t.size - 1
        if t[end] - t[f] < final_us * 1e-6:
            raise MeasError(f"low phase from {t[f] * 1e6:.4g} us is shorter than {final_us:g} us")
        was_off = i[f - 1] < off_pct / 100.0 * final
        on = window_mean(t, i, t[end] - final_us * 1e-6, t[end])
        if was_off and abs(on - final) <= on_band_pct / 100.0 * final:
            starts += 1
    return {"starts": starts, "cycles": len(falls), "final_ua": final * 1e6}


def idd_figures(t, idd, from_us, to_us):
    """Trapezoidal mean of |idd| over from_us .. to_us, in uA."""
    t = _time_axis(t)
    mean = window_mean(t, np.abs(np.asarray(idd, dtype=float)), from_us / 1e6, to_us / 1e6)
    return {"idd_ua": mean * 1e6}


# ----------------------------------------------------------------------------
# Command line


def measure(args):
    """Read the file(s) named in parsed arguments and return the figures."""
    cmd = args.command
    if cmd == "quad":
        di, dq = read_wrdata(args.file_inphase), read_wrdata(args.file_quad)
        return quad_figures(
            _scale(di, "time", args.file_inphase), _vector(di, "vout", args.file_inphase),
            _scale(dq, "time", args.file_quad), _vector(dq, "vout", args.file_quad),
            args.fc, args.a1, args.a2, args.settle_periods)
    path = args.file
    d = read_wrdata(path)
    if cmd == "dc":
        return dc_figures(*(_vector(d, n, path) for n in ("v1", "v2", "vout")))
    if cmd == "ft":
        return ft_figures(*(_vector(d, n, path) for n in ("v1", "v2", "vout", "ftmax")))
    if cmd == "ac":
        return ac_figures(_scale(d, "frequency", path), _vector(d, "vout", path, "any"),
                          args.ref_hz)
    if cmd == "stb":
        return stb_figures(_scale(d, "frequency", path), _vector(d, "lg", path, "complex"))
    if cmd == "startup":
        return startup_figures(_scale(d, "time", path), _vector(d, "iref", path),
                               args.typical_ua)
    if cmd == "demod":
        return demod_figures(_scale(d, "time", path), _vector(d, "vout", path),
                             args.fc, args.a1, args.a2, args.settle_periods)
    if cmd == "wake":
        return wake_figures(_scale(d, "time", path), _vector(d, "vout", path),
                            _vector(d, "vpd", path), args.fc, args.a1, args.a2,
                            args.settle_us, args.tol_pct, args.min_gain)
    if cmd == "toggle":
        return toggle_figures(_scale(d, "time", path), _vector(d, "iref", path),
                              _vector(d, "vpd", path), args.final_us, args.on_band_pct,
                              args.off_pct)
    if cmd == "idd":
        return idd_figures(_scale(d, "time", path), _vector(d, "idd", path),
                           args.from_us, args.to_us)
    raise MeasError(f"unknown subcommand {cmd!r}")


def _parser():
    p = argparse.ArgumentParser(
        prog="sqmeas.py", description="Figures of the sqdemod multiplier from ngspice wrdata files.")
    sub = p.add_subparsers(dest="command", required=True)
    sub.add_parser("dc", help="gain, nonlinearity, full scale").add_argument("file")
    sub.add_parser("ft", help="feedthrough of each input").add_argument("file")
    s = sub.add_parser("ac", help="-3 dB bandwidth")
    s.add_argument("file")
    s.add_argument("--ref-hz", type=float, required=True)
    sub.add_parser("stb", help="loop phase margin").add_argument("file")
    s = sub.add_parser("startup", help="reference start-up time")
    s.add_argument("file")
    s.add_argument("--typical-ua", type=float, required=True)
    for name in ("demod", "quad"):
        s = sub.add_parser(name, help="demodulated gain" if name == "demod"
                           else "demodulated gain and quadrature rejection")
        if name == "demod":
            s.add_argument("file")
        else:
            s.add_argument("file_inphase")
            s.add_argument("file_quad")
        s.add_argument("--fc", type=float, required=True, help="carrier frequency, Hz")
        s.add_argument("--a1", type=float, required=True, help="V1 amplitude, V")
        s.add_argument("--a2", type=float, required=True, help="V2 amplitude, V")
        s.add_argument("--settle-periods", type=int, required=True,
                       help="carrier periods skipped before averaging")
    s = sub.add_parser("wake", help="wake-up time from power-down, carrier running")
    s.add_argument("file")
    s.add_argument("--fc", type=float, required=True, help="carrier frequency, Hz")
    s.add_argument("--a1", type=float, required=True, help="V1 amplitude, V")
    s.add_argument("--a2", type=float, required=True, help="V2 amplitude, V")
    s.add_argument("--settle-us", type=float, required=True, help="settled window at the end, us")
    s.add_argument("--tol-pct", type=float, required=True, help="band around settled, %%")
    s.add_argument("--min-gain", type=float, required=True,
                   help="settled demodulated gain under which it never woke, 1/V")
    s = sub.add_parser("toggle", help="reference starts over pd toggles")
    s.add_argument("file")
    s.add_argument("--final-us", type=float, required=True)
    s.add_argument("--on-band-pct", type=float, required=True)
    s.add_argument("--off-pct", type=float, required=True)
    s = sub.add_parser("idd", help="mean supply current")
    s.add_argument("file")
    s.add_argument("--from-us", type=float, required=True)
    s.add_argument("--to-us", type=float, required=True)
    return p


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def run(prog, parser, measure_fn, argv=None):
    """Parse, measure, print `name = value` lines; 1 on an error or a figure not finite."""
    args = parser.parse_args(argv)
    try:
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            figures = measure_fn(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasError(f"figure {name} is not finite")
    except (MeasError, FloatingPointError) as exc:
        print(f"{prog} {args.command}: error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


def main(argv=None):
    return run("sqmeas.py", _parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
