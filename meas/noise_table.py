#!/usr/bin/env python3
"""Writes the noise record (doc/noise.md) from the runs of `make noise`.

Usage: python3 meas/noise_table.py RUNS OUT [--made TEXT] [--limits FILE]

RUNS holds two runs of `signoff sim bench/crossings.toml B --corner tt --schematic -j 1 --out RUNS/S`:
S = sum, bench noise_sum (the whole circuit, .noise at 100 kHz with one point a summary), and
S = res, bench noise_res (one summing resistor alone), each with RUNS/S.rc (signoff sim's exit
status, written after the run) and RUNS/S.log (its output). From the sum run it reads
noise_sum.raw (every generator's output-noise amplitude, V/rtHz, ngspice's ASCII raw format),
run.log (the operating-point and small-signal figures that bench/noise_sum.sp prints) and
cells.spice (the core's netlist as the run simulated it, extracted or schematic, to tell the
quad from the loads); from the res run its printed figures.

Each generator's power (the square of its total amplitude) is grouped by block (GROUPS) and by
mechanism (thermal: channel .id and the parasitic resistors .rd .rs .rg .rb*, a resistor's
_thermal; flicker: .1overf, _1overf; gate: .igs .igd .igb), and referred to the differential V1
input as bench noise refers it: vn = 2 * onoise / |dVout/dV1|, |dVout/dV1| = onoise/inoise of
the same file. Nothing is written, and the exit is 1, when a check fails: a run that failed, a
missing or empty file, a line or a name it cannot parse, a missing onoise or inoise total, a
generator whose parts do not add up to its total (power, to 1e-4), generators whose powers do
not add up to onoise squared (to 1 %), a gain from the noise file that disagrees with the AC gain
the deck printed (to 0.5 %), or a figure the hand equations need that was not printed. Exit 2:
OUT or the limits cannot be read or written.
"""
import argparse
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from simrecord import read_run, sim_failure, sim_summary  # noqa: E402

BOLTZMANN = 1.380649e-23
SUM_TOL = 0.01      # generators' powers against onoise^2, relative
PART_TOL = 1e-4     # a generator's parts against its total, relative (power)
GAIN_TOL = 0.005    # |dVout/dV1| from the noise file against the deck's AC figure, relative

RUNS = {"sum": ("noise_sum", "tt"), "res": ("noise_res", "tt")}
RAW = "noise_sum.raw"
CELLS = "cells.spice"
LIMITS = "signoff/sqdemod.limits.toml"
COMMAND = {
    "sum": "signoff sim bench/crossings.toml noise_sum --corner tt --schematic -j 1 --out build/noise/sum",
    "res": "signoff sim bench/crossings.toml noise_res --corner tt --schematic -j 1 --out build/noise/res",
}

# Parts of a generator, by the suffix ngspice gives them, and their mechanism.
MECHANISM = {
    "id": "thermal", "rd": "thermal", "rs": "thermal", "rg": "thermal",
    "rbps": "thermal", "rbpd": "thermal", "rbpb": "thermal", "rbsb": "thermal", "rbdb": "thermal",
    "thermal": "thermal",
    "1overf": "flicker",
    "igs": "gate", "igd": "gate", "igb": "gate",
}
MECHANISMS = [("thermal", "thermal (channel, parasitic and body resistors)"),
              ("flicker", "1/f"), ("gate", "gate current")]

# Blocks, in the record's order: key, label.
GROUPS = [
    ("resistors", "summing resistors R1..R8 (summer)"),
    ("followers", "followers MF1..MF4 (summer)"),
    ("sinks", "sinks MK1..MK4 (summer)"),
    ("wells", "well junctions (summer)"),
    ("quad", "quad M1..M4 (core)"),
    ("loads", "loads ML1, ML2 (core)"),
    ("cmfb", "cmfb (with the header)"),
    ("bias", "bias"),
    ("bench", "bench source resistors (4 x 1 kOhm)"),
    ("other", "other (core dummies, unmapped devices)"),
]

# Figures the deck prints that the hand equations read.
SUM_FIGURES = ["vn_nv", "onoise_nv", "vdd_v", "idd_ua", "iq_ua", "voutp_mv", "voutn_mv",
               "v2_mv", "temp_c", "r_sum_ohm", "r_src_ohm", "gm_f_us", "id_f_ua", "gm_k_us",
               "gain_v1", "g_sum", "a_f", "r_side_ohm", "a_g1", "a_g2", "a_g3", "a_g4", "z_g1",
               "z_g2", "z_g3", "z_g4"]
RES_FIGURES = ["r_ohm", "temp_c", "onoise_nv", "thermal_nv", "ratio", "body_nv",
               "body_thermal_nv", "head_nv"]


class NoiseError(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# The summary file

def read_raw(path):
    """(frequency, {name: value}) of an ngspice ASCII raw file of one real point."""
    try:
        with open(path, "r", encoding="utf-8") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise NoiseError(f"{path}: {exc}") from None
    if not any(ln.strip() for ln in lines):
        raise NoiseError(f"{path}: empty file")
    head = {}
    i = 0
    while i < len(lines) and lines[i].strip() != "Variables:":
        key, sep, val = lines[i].partition(":")
        if not sep:
            raise NoiseError(f"{path}:{i + 1}: unparsed header line {lines[i]!r}")
        head[key.strip()] = val.strip()
        i += 1
    if i == len(lines):
        raise NoiseError(f"{path}: no Variables: line")
    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in head:
            raise NoiseError(f"{path}: no {key}: line")
    if "real" not in head["Flags"].split():
        raise NoiseError(f"{path}: Flags {head['Flags']!r}, not real")
    try:
        nvar, npts = int(head["No. Variables"]), int(head["No. Points"])
    except ValueError:
        raise NoiseError(f"{path}: garbled variable or point count") from None
    if npts != 1:
        raise NoiseError(f"{path}: {npts} points; a summary at one frequency is needed")
    names = []
    for k in range(nvar):
        j = i + 1 + k
        parts = lines[j].split() if j < len(lines) else []
        if len(parts) != 3 or parts[0] != str(k):
            raise NoiseError(f"{path}:{j + 1}: unparsed variable line "
                             f"{lines[j] if j < len(lines) else '(end of file)'!r}")
        names.append(parts[1])
    j = i + 1 + nvar
    if j >= len(lines) or lines[j].strip() != "Values:":
        raise NoiseError(f"{path}: no Values: line after {nvar} variables")
    tokens = []
    for n, ln in enumerate(lines[j + 1:], start=j + 2):
        if ln.strip():
            tokens.append((n, ln.split()))
    flat = [(n, t) for n, ts in tokens for t in ts]
    if len(flat) != nvar + 1 or flat[0][1] != "0":
        raise NoiseError(f"{path}: {len(flat)} value fields, {nvar + 1} expected (point index "
                         "and one value a variable)")
    values = {}
    for name, (n, text) in zip(names, flat[1:]):
        try:
            v = float(text)
        except ValueError:
            raise NoiseError(f"{path}:{n}: unparsed value {text!r} of {name}") from None
        if not math.isfinite(v) or v < 0:
            raise NoiseError(f"{path}:{n}: {name} = {text} is not a finite amplitude")
        if name in values:
            raise NoiseError(f"{path}: {name} is listed twice")
        values[name] = v
    if "frequency" not in values:
        raise NoiseError(f"{path}: no frequency")
    return values.pop("frequency"), values


def split_generators(values):
    """(onoise, inoise, {generator: dict(kind, path, total, parts={part: value})}).

    A generator is a vector onoise.<kind>.<path> (or onoise_<kind>.<path>) whose parts are the
    vectors <name>.<part> or <name>_<part> with a part of MECHANISM; a vector that is neither a
    known part of a listed generator nor a generator with parts is unparsed."""
    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in values:
            raise NoiseError(f"no {key} (the {key[0]}noise total) in the summary")
    onoise, inoise = values["onoise_spectrum"], values["inoise_spectrum"]
    if onoise <= 0 or inoise <= 0:
        raise NoiseError(f"onoise {onoise:g} and inoise {inoise:g} must be positive")
    rest = {n: v for n, v in values.items() if n not in ("onoise_spectrum", "inoise_spectrum")}
    for n in rest:
        if not re.match(r"^onoise[._][a-z]\.", n):
            raise NoiseError(f"unparsed vector {n!r}: not onoise.<device>")
    parts_of, totals = {}, {}
    for n, v in rest.items():
        for sep in "._":
            base, s, part = n.rpartition(sep)
            if s and base in rest and part in MECHANISM:
                parts_of.setdefault(base, {})[part] = v
                break
        else:
            totals[n] = v
    gens = {}
    for n, v in totals.items():
        if n not in parts_of:
            raise NoiseError(f"unparsed vector {n!r}: neither a known part of a generator nor a "
                             "generator with parts")
        body = n[len("onoise") + 1:]
        kind, _, path = body.partition(".")
        gens[n] = dict(kind=kind, path=path.lower(), total=v, parts=parts_of[n])
    if not gens:
        raise NoiseError("no generator in the summary")
    return onoise, inoise, gens


def check_sums(onoise, gens):
    """Each generator's parts add up to its total; the totals add up to onoise (powers)."""
    for n, g in gens.items():
        p_parts = sum(x * x for x in g["parts"].values())
        p_tot = g["total"] ** 2
        if abs(p_parts - p_tot) > PART_TOL * max(p_tot, p_parts) and abs(p_parts - p_tot) > 1e-40:
            raise NoiseError(f"{n}: its parts add up to {math.sqrt(p_parts):.4e} V/rtHz, its total "
                             f"is {g['total']:.4e}")
    p_sum = sum(g["total"] ** 2 for g in gens.values())
    if abs(p_sum - onoise ** 2) > SUM_TOL * onoise ** 2:
        raise NoiseError(f"the generators add up to {math.sqrt(p_sum) * 1e9:.4f} nV/rtHz, onoise "
                         f"is {onoise * 1e9:.4f} ({100 * (p_sum / onoise ** 2 - 1):+.2f} % in "
                         "power): their shares are not to be trusted")
    return p_sum


# ---------------------------------------------------------------------------------------------
# The core's devices: which is quad, load or dummy

def core_map(path, cell="core"):
    """{instance (lower case): (group, label)} of the subcircuit `cell` in a netlist: a pfet whose
    gate is gK is quad device MK, an nfet whose gate is vbl is load ML1 (on outp) or ML2 (on outn),
    a device with drain, gate and source on one net is a dummy."""
    try:
        with open(path, "r", encoding="utf-8", errors="replace") as fh:
            raw = fh.read().splitlines()
    except OSError as exc:
        raise NoiseError(f"{path}: {exc}") from None
    lines = []
    for ln in raw:
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    out, inside, found = {}, False, False
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = len(t) > 1 and t[1].lower() == cell
            found = found or inside
            continue
        if t[0].lower() == ".ends":
            inside = False
            continue
        if not inside or t[0][0].lower() not in "xm":
            continue
        model = next((w for w in t[1:] if "sky130_fd_pr__" in w.lower()), None)
        if model is None or t.index(model) < 5:
            continue
        d, g, s = (w.lower() for w in t[1:4])
        m = model.lower()
        inst = t[0].lower()
        if d == g == s:
            out[inst] = ("other", "core dummy")
        elif "pfet" in m and re.fullmatch(r"g[1-4]", g):
            out[inst] = ("quad", f"quad M{g[1]}")
        elif "nfet" in m and g == "vbl" and "outp" in (d, s):
            out[inst] = ("loads", "load ML1 (outp)")
        elif "nfet" in m and g == "vbl" and "outn" in (d, s):
            out[inst] = ("loads", "load ML2 (outn)")
        else:
            out[inst] = ("other", "core device, unmapped")
    if not found:
        raise NoiseError(f"{path}: no .subckt {cell}")
    if not out:
        raise NoiseError(f"{path}: .subckt {cell} has no kit device")
    return out


def group_of(kind, path, cmap):
    """(group key, label) of one generator from its instance path."""
    c = path.split(".")
    if kind == "r" and c[0] in ("xd1", "xd2"):
        which = "V1" if c[0] == "xd1" else "V2"
        return "bench", f"bench source resistor ({which})"
    if c[0] != "xdut" or len(c) < 3:
        return "other", "outside the circuit"
    blk, inst = c[1], c[2]
    if blk == "xsum":
        if kind == "r" and re.fullmatch(r"xr\d+", inst):
            return "resistors", f"summing resistor {inst[1:].upper()}"
        if kind == "m" and re.fullmatch(r"xmf\d+", inst):
            return "followers", f"follower {inst[1:].upper()}"
        if kind == "m" and re.fullmatch(r"xmk\d+", inst):
            return "sinks", f"sink {inst[1:].upper()}"
        if kind == "d" or re.fullmatch(r"x?d\w*", inst):
            return "wells", "well junction"
        return "other", "summer device, unmapped"
    if blk == "xcore":
        return cmap.get(inst, ("other", "core device, not in the core's netlist"))
    if blk == "xcmfb":
        return "cmfb", "cmfb" + (" header" if inst == "xmh" else "")
    if blk == "xbias":
        return "bias", "bias"
    return "other", f"block {blk}, unmapped"


def device_name(path):
    """The instance path less the kit's inner device: xdut.xcore.x19.msky130_... -> xdut.xcore.x19."""
    c = path.split(".")
    if len(c) > 1 and c[-1].startswith("msky130_fd_pr__"):
        c = c[:-1]
    return ".".join(c)


def summarise(gens, cmap):
    """Groups and mechanisms, each with power (V^2/Hz) and counts; the devices with labels."""
    groups = {k: dict(label=lab, n=0, p=0.0, mech={m: 0.0 for m, _ in MECHANISMS})
              for k, lab in GROUPS}
    devices = []
    for n, g in gens.items():
        key, label = group_of(g["kind"], g["path"], cmap)
        grp = groups[key]
        grp["n"] += 1
        grp["p"] += g["total"] ** 2
        for part, v in g["parts"].items():
            grp["mech"][MECHANISM[part]] += v * v
        devices.append(dict(name=device_name(g["path"]), group=key, label=label,
                            p=g["total"] ** 2, total=g["total"]))
    devices.sort(key=lambda d: (-d["p"], d["name"]))
    mech = {m: sum(grp["mech"][m] for grp in groups.values()) for m, _ in MECHANISMS}
    return groups, mech, devices


# ---------------------------------------------------------------------------------------------
# Hand equations

def figures(run, names, what):
    out = {}
    for n in names:
        f = run.figure(n)
        if not f.ok:
            raise NoiseError(f"{what}: {f.why}")
        out[n] = f.value
    return out


def hand(f):
    """Hand figures (output noise power, V^2/Hz, thermal only) of each group from the deck's
    operating-point and small-signal figures; and the quantities they use."""
    T = f["temp_c"] + 273.15
    kT4 = 4 * BOLTZMANN * T
    R = f["r_side_ohm"]
    a = [f[f"a_g{k}"] for k in range(1, 5)]
    z = [f[f"z_g{k}"] for k in range(1, 5)]
    A1 = sum(a)
    A2 = sum(x * x for x in a)
    AZ2 = sum((x * y) ** 2 for x, y in zip(a, z))
    gm_f, gm_k = f["gm_f_us"] * 1e-6, f["gm_k_us"] * 1e-6
    gain = f["gain_v1"]
    v2 = f["v2_mv"] * 1e-3
    G = gain / v2
    g = f["g_sum"]
    # Triode loads: I = beta (Vov Vds - Vds^2/2), gds = beta (Vov - Vds); Vov from I and gds.
    i_side = f["iq_ua"] * 1e-6 / 2
    vds = (f["voutp_mv"] + f["voutn_mv"]) / 2 * 1e-3
    gds_l = 1 / R
    den = i_side - gds_l * vds
    vov_l = vds * (i_side - gds_l * vds / 2) / den if den > 0 else float("nan")
    eta = 1 - vds / vov_l if vov_l == vov_l and vov_l > 0 else float("nan")
    gamma_tri = (2 / 3) * (1 + eta + eta * eta) / (eta * (1 + eta)) if eta == eta and eta > 0 \
        else float("nan")
    # Square law of the quad: gm_k = K (Vov0 -+ g V2); K from G = 4 RL K g^2.
    K = G / (4 * R * g * g)
    vov_q = A1 / (4 * K * R)
    rs = f["r_src_ohm"]
    h = {
        "loads": dict(eq="2 sides x 4kT·γ·gds_L·R_side², gds_L = 1/R_side, "
                         "γ = 1 (triode, Vds → 0)", p=2 * kT4 * R),
        "quad": dict(eq="4kT·(2/3)·Σ gm_k·R_side², gm_k = a_gk/R_side",
                     p=kT4 * (2 / 3) * A1 * R),
        "resistors": dict(eq="4 nodes: 2 x 4kT·R·(1/2)² at each sum node, × a_f² × a_gk²",
                          p=kT4 * f["r_sum_ohm"] / 2 * f["a_f"] ** 2 * A2),
        "followers": dict(eq="4kT·(2/3)·gm_f into z_gk at each gate, × a_gk²",
                          p=kT4 * (2 / 3) * gm_f * AZ2),
        "sinks": dict(eq="4kT·(2/3)·gm_sink into z_gk at each gate, × a_gk²",
                      p=kT4 * (2 / 3) * gm_k * AZ2),
        "bench": dict(eq="2 x 4kT·Rs at the differential input (V1 source), × (|dVout/dV1|/2)²; "
                         "V2's source sees no gain at V1 = 0",
                      p=2 * kT4 * rs * (gain / 2) ** 2),
        "cmfb": dict(eq="0: common mode only (the CM loop and the header move both outputs)", p=0.0),
        "bias": dict(eq="0: common mode only (vbl, vbn move both sides alike)", p=0.0),
    }
    q = dict(T=T, kT4=kT4, R=R, a=a, z=z, A1=A1, A2=A2, gain=gain, v2=v2, G=G, g=g, K=K,
             vov_q=vov_q, i_side=i_side, vds=vds, vov_l=vov_l, eta=eta, gamma_tri=gamma_tri,
             gm_f=gm_f, gm_k=gm_k, rs=rs, idd=f["idd_ua"] * 1e-6, iq=f["iq_ua"] * 1e-6,
             a_f=f["a_f"], r_sum=f["r_sum_ohm"], id_f=f["id_f_ua"] * 1e-6)
    return h, q


def floor(q, p_gates_out, g_max, i_max, vn_max):
    """The floor this architecture allows, as hand estimates from this run's figures."""
    half = q["gain"] / 2                       # |dVout/d(2 V1)|
    loads_now = math.sqrt(2 * q["kT4"] * q["R"]) / half
    iq_max = i_max - (q["idd"] - q["iq"])      # the quad's share of the supply limit
    r_min = q["R"] * q["iq"] / iq_max          # triode loads at the same Vds and overdrive
    loads_lim = math.sqrt(2 * q["kT4"] * r_min) / (g_max * q["v2"] / 2)
    # Gates: a density v at each gate reaches the input as v * sqrt(sum a_k^2) / half, which the
    # square law writes sqrt(Vov0^2 + g^2 V2^2) / (g^2 V2): at a fixed loads' drop (Iq * RL),
    # Vov0^2 scales as 1/G, whatever RL and K are.
    f_now = math.sqrt(q["A2"]) / half
    gv2 = q["g"] * q["v2"]
    f_sq = math.sqrt(q["vov_q"] ** 2 + gv2 ** 2) / (q["g"] * gv2)
    vov_lim = q["vov_q"] * math.sqrt(q["G"] / g_max)
    f_lim = math.sqrt(vov_lim ** 2 + gv2 ** 2) / (q["g"] * gv2)
    v_gate = math.sqrt(p_gates_out / q["A2"])  # the gates' noise density at each gate, simulated
    r_cut = v_gate / (vn_max / f_lim)
    g_cut = q["a_f"] / 2 * (q["r_sum"] / r_cut ** 2) / (q["r_sum"] / r_cut ** 2 + q["rs"])
    return dict(r_cut=r_cut, g_cut=g_cut, i_summer_cut=4 * q["id_f"] * r_cut ** 2,
                loads_now=loads_now, iq_max=iq_max, r_min=r_min, loads_lim=loads_lim,
                K_lim=g_max / (4 * r_min * q["g"] ** 2), f_now=f_now, f_sq=f_sq,
                vov_lim=vov_lim, f_lim=f_lim, v_gate=v_gate, gates_now=v_gate * f_now,
                gates_lim=v_gate * f_lim, v_gate_needed=vn_max / f_lim)


def read_limits(path):
    """(gain max, supply current max in A, noise max in V/rtHz) from the specification's rows."""
    try:
        with open(path, "rb") as fh:
            specs = tomllib.load(fh).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise OSError(f"{path}: {exc}") from None
    by = {s.get("figure"): s for s in specs}
    try:
        return (float(by["dc.gain"]["max"]), float(by["idd.idd_ua"]["max"]) * 1e-6,
                float(by["noise.vn_nv"]["max"]) * 1e-9)
    except (KeyError, TypeError, ValueError):
        raise OSError(f"{path}: no max of dc.gain, idd.idd_ua or noise.vn_nv") from None


# ---------------------------------------------------------------------------------------------
# Loading the runs and writing the record

def run_folder(runs, key):
    bench, corner = RUNS[key]
    base = os.path.join(runs, key)
    why = sim_failure(base + ".rc", base + ".log")
    if why is not None:
        raise NoiseError(f"run {key} ({bench}): {why}")
    folder = os.path.join(base, "spec", bench, corner)
    run = read_run(folder)
    if run.failure is not None:
        raise NoiseError(f"run {key} ({bench}): {run.failure}")
    return folder, run, sim_summary(base + ".log")


def analyse(runs):
    """Everything the record shows, from the two runs; raises NoiseError on a failed check."""
    folder, run, summary = run_folder(runs, "sum")
    if summary is None:
        raise NoiseError(f"run sum: {os.path.join(runs, 'sum.log')} does not state the netlists it ran")
    freq, values = read_raw(os.path.join(folder, RAW))
    onoise, inoise, gens = split_generators(values)
    p_sum = check_sums(onoise, gens)
    cmap = core_map(os.path.join(folder, CELLS))
    groups, mech, devices = summarise(gens, cmap)
    f = figures(run, SUM_FIGURES, "run sum")
    gain = onoise / inoise
    if abs(gain - f["gain_v1"]) > GAIN_TOL * f["gain_v1"]:
        raise NoiseError(f"|dVout/dV1| from the noise file {gain:.5g} against the AC figure "
                         f"gain_v1 = {f['gain_v1']:.5g}")
    if abs(2e9 * inoise - f["vn_nv"]) > 1e-3 * f["vn_nv"]:
        raise NoiseError(f"vn from the noise file {2e9 * inoise:.5g} nV/rtHz against the printed "
                         f"vn_nv = {f['vn_nv']:.5g}")
    h, q = hand(f)
    _, rrun, rsummary = run_folder(runs, "res")
    r = figures(rrun, RES_FIGURES, "run res")
    r_check = 1e9 * math.sqrt(4 * BOLTZMANN * (r["temp_c"] + 273.15) * r["r_ohm"])
    if abs(r_check - r["thermal_nv"]) > 1e-3 * r_check:
        raise NoiseError(f"run res: thermal_nv = {r['thermal_nv']:g} against sqrt(4kTR) = "
                         f"{r_check:.5g} nV/rtHz from its r_ohm and temp_c")
    return dict(freq=freq, onoise=onoise, inoise=inoise, gain=gain, gens=gens, p_sum=p_sum,
                groups=groups, mech=mech, devices=devices, f=f, hand=h, q=q, res=r,
                summary=summary, res_summary=rsummary, cmap=cmap)


SCHEMATIC_OF = re.compile(r"^Schematic of (?P<cells>[^;.]+)")


def netlists(summary):
    """What the run simulated, from signoff sim's summary line."""
    m = SCHEMATIC_OF.match(summary)
    sch = [c.strip() for c in m.group("cells").split(",")] if m else []
    core = "the core its schematic" if "core" in sch else "the core **extracted** (C only)"
    rest = [c for c in sch if c != "core"]
    return f"{core}; schematic: {', '.join(rest) if rest else 'none'} (signoff sim: \"{summary}\")"


def h_ratio(a, h, key):
    """Simulated thermal power of a group against its hand figure."""
    return a["groups"][key]["mech"]["thermal"] / h[key]["p"]


def gam(a, h, key):
    """The channel-noise factor that the simulation gives a saturated group (hand: 2/3)."""
    return h_ratio(a, h, key) * 2 / 3


def nv(p):
    """An output power (V^2/Hz) as nV/rtHz."""
    return 1e9 * math.sqrt(p)


def input_nv(a, p):
    """An output power (V^2/Hz) referred to the differential V1 input, nV/rtHz."""
    return 1e9 * math.sqrt(p) / (a["gain"] / 2)


def share(a, p):
    """An output power in % of onoise²."""
    return 100 * p / a["onoise"] ** 2


GATES = ("resistors", "followers", "sinks")


def render(a, made, limits):
    """The record's text: header and totals, contributors, hand equations, floor, one resistor."""
    p_gates = sum(a["groups"][k]["p"] for k in GATES)
    fl = floor(a["q"], p_gates, *limits)
    out = (render_totals(a, made, limits[2]) + render_contributors(a) + render_hand(a)
           + render_floor(a, limits, fl, p_gates) + render_resistor(a))
    return "\n".join(out)


def render_totals(a, made, vn_max):
    """Header, run and totals."""
    on2 = a["onoise"] ** 2
    q, f = a["q"], a["f"]
    return [
        "<!-- Generated by meas/noise_table.py; do not edit by hand. -->",
        "# Noise record: contributors at 100 kHz",
        "",
        "Generated by meas/noise_table.py (`python3 meas/noise_table.py build/noise doc/noise.md`) "
        "from the runs of `make noise`: the whole circuit as "
        f"`{COMMAND['sum']}` (bench noise_sum) and one summing resistor alone as "
        f"`{COMMAND['res']}` (bench noise_res).",
        "",
        f"Run: {made}. Corner tt ({f['vdd_v']:g} V, {f['temp_c']:g} C, the kit's tt models, "
        "typical R and C). "
        f"Netlists, as the run states them: {netlists(a['summary'])}. A "
        ".noise estimate: ngspice has no periodic noise analysis, so the carrier is held as DC, "
        f"V2 = {f['v2_mv']:g} mV, and V1 is the input, with the bench's 1 kOhm source resistors "
        "and 1 pF on each output (the drive of bench noise and of the specification's noise row).",
        "",
        f"Totals at {a['freq'] / 1e3:g} kHz: output noise onoise = **{nv(on2):.2f} nV/rtHz** "
        f"(Vout = V(outp) - V(outn)); |dVout/dV1| = onoise/inoise = {a['gain']:.4f} "
        f"(G = {q['G']:.3f} /V at V2 = {f['v2_mv']:g} mV); referred to the differential V1 input, "
        f"vn = 2 onoise/|dVout/dV1| = **{2e9 * a['inoise']:.1f} nV/rtHz** against the "
        f"specification's stretch limit of {vn_max * 1e9:g} nV/rtHz. The {len(a['gens'])} "
        f"generators' powers add up to {nv(a['p_sum']):.3f} nV/rtHz "
        f"({round(100 * (a['p_sum'] / on2 - 1), 3) + 0.0:+.3f} % of onoise² in power; the record is refused "
        f"beyond ±{100 * SUM_TOL:g} %), and every generator's parts add up to its total.",
    ]


def render_contributors(a):
    """Contributors by block, by mechanism, the largest generators, the core's devices."""
    out = [
        "",
        "## Contributors by block",
        "",
        "Output: the group's output noise, the square root of its generators' summed powers. "
        "Share: of onoise² (powers add; amplitudes do not). Input: referred to the differential "
        "V1 input, 2 x output/|dVout/dV1|. Thermal, 1/f, gate: the group's power by mechanism, "
        "in % of the group.",
        "",
        "| block | generators | output (nV/rtHz) | share of output power | input (nV/rtHz) | "
        "thermal | 1/f | gate |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for key, _ in GROUPS:
        grp = a["groups"][key]
        if grp["n"] == 0:
            why = ("none: the summer's wells are capacitors, which .noise leaves silent"
                   if key == "wells" else "none in the netlist")
            out.append(f"| {grp['label']} | 0 | {why} | | | | | |")
            continue
        m = grp["mech"]
        tot = grp["p"] if grp["p"] > 0 else 1.0
        out.append(f"| {grp['label']} | {grp['n']} | {nv(grp['p']):.2f} | {share(a, grp['p']):.1f} % "
                   f"| {input_nv(a, grp['p']):.1f} | {100 * m['thermal'] / tot:.0f} % | "
                   f"{100 * m['flicker'] / tot:.0f} % | {100 * m['gate'] / tot:.0f} % |")
    out.append(f"| **total** | {len(a['gens'])} | {nv(a['p_sum']):.2f} | "
               f"{share(a, a['p_sum']):.1f} % | {input_nv(a, a['p_sum']):.1f} | | | |")
    out += ["", "By mechanism, over the whole circuit:", "",
            "| mechanism | output (nV/rtHz) | share of output power | input (nV/rtHz) |",
            "|---|---|---|---|"]
    for m, lab in MECHANISMS:
        p = a["mech"][m]
        out.append(f"| {lab} | {nv(p):.2f} | {share(a, p):.1f} % | {input_nv(a, p):.1f} |")
    out += ["", "The largest single generators (a quad device or a load drawn as fingers is "
            "one generator a finger):", "",
            "| generator | what | output (nV/rtHz) | share of output power |", "|---|---|---|---|"]
    for d in a["devices"][:12]:
        out.append(f"| {d['name']} | {d['label']} | {nv(d['p']):.3f} | {share(a, d['p']):.2f} % |")
    n_core = {}
    for inst, (grp, lab) in sorted(a["cmap"].items()):
        n_core.setdefault(lab, []).append(inst)
    out += ["", "The core's devices, as the run's core netlist names them (mapped by their nets: "
            "a pfet on gate gK is quad MK, an nfet on vbl is load ML1 on outp or ML2 on outn, "
            "one with drain, gate and source on one net a dummy): "
            + "; ".join(f"{lab}: {', '.join(v)}" for lab, v in sorted(n_core.items())) + "."]
    return out


def render_hand(a):
    """Each group's thermal noise by hand beside the simulation's, and where they part."""
    q, f, h = a["q"], a["f"], a["hand"]
    kT4 = q["kT4"]
    out = [
        "",
        "## Hand equations",
        "",
        "Each group's thermal noise at the output by hand, with this run's operating point and "
        "small-signal figures (printed by the deck): T = "
        f"{q['T']:.2f} K (4kT = {kT4:.4e} J); R_side = {q['R']:.0f} Ohm, the resistance of one "
        "output node for a differential current (AC, 100 kHz: loads, quad and all); a_gk = "
        "|Vout/V(gk)| = gm_k·R_side, the gain from quad gate gK to the output ("
        + ", ".join(f"{x:.4f}" for x in q["a"]) + "); z_gk = the gate node's impedance ("
        + ", ".join(f"{x:.0f}" for x in q["z"]) + " Ohm); a_f = "
        f"{f['a_f']:.4f} the followers' gain; R = {f['r_sum_ohm']:.0f} Ohm one summing resistor; "
        f"gm_f = {f['gm_f_us']:.1f} uS, gm_sink = {f['gm_k_us']:.1f} uS (mean of four); "
        f"Rs = {q['rs']:.0f} Ohm the bench's source resistors. Noise at a gate reaches the output "
        "as a_gk times itself: the summer's gain g and the quad's gm_k are in a_gk. The 1/f "
        "figures are the simulator's: the kit's MOS models use BSIM4's unified flicker model "
        "(fnoimod = 1, with the SPICE Kf at 0; nfet_01v8_lvt noia = 9e41, noib = 1e27, noic = "
        "8e11, ef = 1.2; pfet_01v8_lvt noia = 3e41, noib = noic = 0, ef = 0.88), which depends on "
        "the inversion charge along the channel and which no one-line hand formula follows; the "
        "kit's poly resistors carry no 1/f term. Their thermal noise is BSIM4's holistic model "
        "(tnoimod = 1). The simulated thermal column is the group's .id, .rd, .rs, .rg, .rb* and "
        "resistor _thermal parts.",
        "",
        "| block | hand equation (output power) | hand (nV/rtHz) | simulated thermal (nV/rtHz) | "
        "simulated / hand (power) | simulated total (nV/rtHz) |",
        "|---|---|---|---|---|---|",
    ]
    for key in ("loads", "quad", "resistors", "followers", "sinks", "bench", "cmfb", "bias"):
        grp = a["groups"][key]
        th = grp["mech"]["thermal"]
        hp = h[key]["p"]
        ratio = f"{th / hp:.2f}" if hp > 0 else "n/a"
        out.append(f"| {grp['label']} | {h[key]['eq']} | {nv(hp):.2f} | {nv(th):.2f} | {ratio} | "
                   f"{nv(grp['p']):.2f} |")
    out += [
        "",
        "Where the hand and the simulation part: the summing resistors and the bench's source "
        "resistors, pure 4kTR through the same transfers (a_f, a_gk, z_gk), agree to "
        f"{h_ratio(a, h, 'resistors'):.2f} and {h_ratio(a, h, 'bench'):.2f} in power, so the "
        "transfers hold, and what the MOS rows differ by is the channel-noise factor of the kit's "
        "thermal model (tnoimod = 1) against the long-channel 2/3: in saturation it gives the "
        f"quad {gam(a, h, 'quad'):.2f}, the followers {gam(a, h, 'followers'):.2f} and the sinks "
        f"{gam(a, h, 'sinks'):.2f} in place of 2/3 (followers and sinks at gm/Id = "
        f"{f['gm_f_us'] / f['id_f_ua']:.1f} and {f['gm_k_us'] / f['id_f_ua']:.1f} /V, moderate "
        "inversion). The loads are in triode at Vds = "
        f"{q['vds'] * 1e3:.1f} mV (the output common mode), {q['i_side'] * 1e6:.1f} uA a side; "
        "their overdrive from that current and 1/R_side (I = β(Vov·Vds - Vds²/2), gds = "
        f"β(Vov - Vds)) is {q['vov_l'] * 1e3:.0f} mV, η = 1 - Vds/Vov = {q['eta']:.3f}, and the "
        "long-channel triode channel noise 4kT·(2/3)·gd0·(1 + η + η²)/(1 + η) (gd0 = gds/η) is "
        f"{q['gamma_tri']:.2f} x 4kT·gds (hand {nv(h['loads']['p'] * q['gamma_tri']):.2f} "
        "nV/rtHz for both sides); the kit's model puts "
        f"{h_ratio(a, h, 'loads'):.2f} x 4kT·gds on them. Their 1/f adds "
        f"{nv(a['groups']['loads']['mech']['flicker']):.2f} nV/rtHz at 100 kHz "
        f"({100 * a['groups']['loads']['mech']['flicker'] / a['groups']['loads']['p']:.0f} % "
        "of their power): at 100 kHz the loads' noise is as much thermal as 1/f.",
    ]
    return out


def render_floor(a, limits, fl, p_gates):
    """The floor this architecture allows, at the specification's limits."""
    g_max, i_max, vn_max = limits
    q, f, h = a["q"], a["f"], a["hand"]
    return [
        "",
        "## The floor this architecture allows",
        "",
        "Hand estimates from this run's figures, at the specification's limits: gain G <= "
        f"{g_max:g} /V at every corner, supply current <= {i_max * 1e6:g} uA at tt, every input "
        f"through 1 kOhm, V2 = {q['v2'] * 1e3:g} mV.",
        "",
        f"- Loads alone, referred to the differential input: sqrt(2·4kT·RL)/(G·V2/2) with γ = 1. "
        f"At this run (RL = R_side = {q['R']:.0f} Ohm, G = {q['G']:.3f} /V): "
        f"**{fl['loads_now'] * 1e9:.1f} nV/rtHz**, over the {vn_max * 1e9:g} nV/rtHz limit on its "
        f"own; with the kit's triode factor ({a['groups']['loads']['mech']['thermal'] / h['loads']['p']:.2f}) "
        f"{fl['loads_now'] * 1e9 * math.sqrt(a['groups']['loads']['mech']['thermal'] / h['loads']['p']):.1f}, "
        f"and with their 1/f (simulated) {input_nv(a, a['groups']['loads']['p']):.1f} nV/rtHz. "
        f"At the limits: the quad may draw {fl['iq_max'] * 1e6:.0f} uA (the "
        f"{i_max * 1e6:g} uA limit less the {(q['idd'] - q['iq']) * 1e6:.0f} uA that the rest "
        f"of the circuit draws in this run; the quad draws {q['iq'] * 1e6:.1f} uA), and triode "
        "loads at the same Vds and overdrive carry it with RL = R_side·Iq/Iq,max = "
        f"{fl['r_min']:.0f} Ohm; at G = {g_max:g} /V (the limit itself, an optimistic bound for "
        f"tt, which the corners spread around) they give **{fl['loads_lim'] * 1e9:.1f} nV/rtHz** "
        f"(γ = 1), with a quad of K = G/(4·RL·g²) = {fl['K_lim'] * 1e3:.2f} mA/V² in place of "
        f"{q['K'] * 1e3:.2f}. At a fixed G the loads' noise falls only as sqrt(RL), and RL falls "
        "only as the current rises.",
        f"- The gates (summing resistors, followers, sinks: {share(a, p_gates):.1f} % of the output "
        f"power, {input_nv(a, p_gates):.1f} nV/rtHz at the input): a noise density v at each gate reaches "
        f"the input as v·sqrt(Σ a_gk²)/(|dVout/dV1|/2) = {fl['f_now']:.2f}·v; the square law "
        "writes that factor sqrt(Vov0² + g²V2²)/(g²·V2) "
        f"(with g = {q['g']:.4f}, Vov0 = Σ a_gk/(4·K·R_side) = {q['vov_q'] * 1e3:.0f} mV the "
        "quad's rest overdrive as its gm shows it, "
        f"K = G/(4·R_side·g²) = {q['K'] * 1e3:.3f} mA/V²: {fl['f_sq']:.2f}). It holds neither RL "
        "nor K: with the loads' drop Iq·RL held by the output common mode, Vov0² falls only as "
        f"1/G, to {fl['vov_lim'] * 1e3:.0f} mV at G = {g_max:g} /V, and the factor to "
        f"{fl['f_lim']:.2f}. The gates' simulated density, "
        f"{fl['v_gate'] * 1e9:.1f} nV/rtHz at each gate, then gives "
        f"**{fl['gates_lim'] * 1e9:.0f} nV/rtHz** at the input ({fl['gates_now'] * 1e9:.0f} "
        f"in this run); {vn_max * 1e9:g} nV/rtHz from the gates alone needs "
        f"{fl['v_gate_needed'] * 1e9:.1f} nV/rtHz or less at each gate, "
        f"{fl['v_gate'] / fl['v_gate_needed']:.1f} x less than now, with the summer's gain g "
        f"no higher than 1/2 (it is {q['g']:.3f}).",
        f"- Cutting the gates' density r = {fl['r_cut']:.2f} times, by hand: the summing "
        f"resistors put {nv(a['groups']['resistors']['p'] / q['A2']):.2f} nV/rtHz at each gate "
        f"(hand sqrt(4kT·R/2)·a_f = {nv(q['kT4'] * f['r_sum_ohm'] / 2) * f['a_f']:.2f}), which "
        f"R/r² = {f['r_sum_ohm'] / fl['r_cut'] ** 2:.0f} Ohm cuts r times, but the 1 kOhm "
        f"sources then lower g = (a_f/2)·R/(R + Rs) from {q['g']:.3f} to {fl['g_cut']:.3f}, and "
        f"the factor above rises as 1/g ({q['g'] / fl['g_cut']:.2f} x). The followers' and the "
        "sinks' densities, sqrt(4kT·γ/gm_f) and sqrt(4kT·γ·gm_sink)/gm_f, both fall as "
        "1/sqrt(I) at a fixed gm/Id: cutting them r times takes r² times the summer's "
        f"4 x {f['id_f_ua']:.1f} uA, {fl['i_summer_cut'] * 1e6:.0f} uA, against the "
        f"{i_max * 1e6:g} uA limit for the whole circuit.",
    ]


def render_resistor(a):
    """One summing resistor alone: the kit's res_high_po in .noise."""
    return [
        "",
        "## One summing resistor alone (bench noise_res)",
        "",
        "Does the kit's res_high_po make thermal noise in ngspice's .noise? One "
        "sky130_fd_pr__res_high_po of the summer's size (W = 2.85 um, L = 171 um, body on "
        "ground) fed by an ideal current source: its resistance from the operating point, "
        f"R = {a['res']['r_ohm']:.1f} Ohm at {a['res']['temp_c']:g} C; its .noise at "
        f"{a['freq'] / 1e3:g} kHz {a['res']['onoise_nv']:.3f} nV/rtHz against sqrt(4kTR) = "
        f"{a['res']['thermal_nv']:.3f} nV/rtHz: ratio **{a['res']['ratio']:.4f}** (body "
        f"{a['res']['body_nv']:.3f}, all of it thermal, {a['res']['body_thermal_nv']:.3f}; head "
        f"{a['res']['head_nv']:.3f} nV/rtHz). "
        + ("The kit's resistor is a thermal-noise resistor in .noise, and no 1/f: the summing "
           "resistors' share above is real thermal noise."
           if abs(a["res"]["ratio"] - 1) < 0.01 else
           "The kit's resistor does **not** make the thermal noise of its R in .noise: the "
           "summing resistors' share above is not to be read as their physical noise."),
        "",
    ]


def main(argv=None):
    p = argparse.ArgumentParser(prog="noise_table.py", description=__doc__.splitlines()[0])
    p.add_argument("runs")
    p.add_argument("out")
    p.add_argument("--made", default="the last `make noise` (date not given)",
                   help="which run made the folders (date, tree), for the record's header")
    p.add_argument("--limits", default=LIMITS, help="the specification's limits file")
    args = p.parse_args(argv)
    try:
        limits = read_limits(args.limits)
    except OSError as exc:
        print(f"noise_table.py: error: {exc}", file=sys.stderr)
        return 2
    try:
        a = analyse(args.runs)
    except NoiseError as exc:
        print(f"noise_table.py: error: {exc}", file=sys.stderr)
        return 1
    text = render(a, args.made, limits)
    try:
        with open(args.out, "w", encoding="utf-8") as fh:
            fh.write(text)
    except OSError as exc:
        print(f"noise_table.py: error: {exc}", file=sys.stderr)
        return 2
    on2 = a["onoise"] ** 2
    print(f"onoise = {nv(on2):.3f} nV/rtHz, vn = {2e9 * a['inoise']:.2f} nV/rtHz")
    for key, _ in GROUPS:
        grp = a["groups"][key]
        print(f"{key}: {nv(grp['p']):.3f} nV/rtHz out, {100 * grp['p'] / on2:.2f} %, "
              f"{1e9 * math.sqrt(grp['p']) / (a['gain'] / 2):.1f} nV/rtHz in")
    print(f"one resistor: ratio {a['res']['ratio']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
