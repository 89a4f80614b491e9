"""The model bench: the Verilog-A model against the transistors at one corner.

Run by `signoff` as the command of bench `model` (signoff/sqdemod.toml), once a corner, from the
project's root with SIGNOFF_HEADER (the corner's models), SIGNOFF_NETLIST (the leaf cells, the
core extracted), SIGNOFF_DIR (the run folder), SIGNOFF_TEMP and SIGNOFF_VDD set. In that folder:
  1. compiles model/sqdemod.va with OpenVAF;
  2. runs the summer's block bench (bench/blk_summer.sp), then the core's (bench/blk_core.sp) at
     the summer's gate level and gain, then the summer's circuit large-signal at 2 and 20 MHz
     (the followers' rectification), each with the corner's models and cells;
  3. extracts the model's parameters from the two records (meas/sqmodel.py);
  4. runs the model demodulating a 10 MHz carrier over 200 periods (model/demod.sp) and its
     four-point DC gain (model/dc4.sp);
  5. runs the transistors' demod bench (bench/demod.sp: the whole circuit, spice/sqdemod.spice);
and prints, as `name = value` lines: gain_err_pct = 100 |G_model - G_transistors| / |G_transistors|
(the model_gain row), both gains, the DC four-point check against the core bench (dc_err_pct)
and the extracted parameters, with the worst errors of the law's fit (fit_err_pct) and of the
gate response's (gate_fit_err_pct) and the followers' rectification (kr_ns2pv, ns^2/V). With --ac (bench model_ac, no row) it makes its own extraction in
its own folder and prints instead both -3 dB bandwidths, V1 swept with V2 at 100 mV (model/ac.sp
against bench/ac.sp), and bw_err_pct. With --fcurve (bench fcurve, no row) it makes its own
extraction and prints the demodulated gain against carrier frequency (fcurve_bench). Nothing is shared with another bench or cached: every
record is made in this run. Exits non-zero when a step fails (a tool missing, a simulation error, a record missing
or garbled); it then prints no figure.
"""
import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sqmeas  # noqa: E402
import sqmodel  # noqa: E402

FC = 10e6
AMPLITUDE = 0.1
SETTLE_PERIODS = 20
MODEL_PERIODS = 200
PARAM_LINE = re.compile(r"^\.param f0=\S+ gg=\S+\s*$", re.MULTILINE)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
osdi '{osdi}'
"""


class BenchError(Exception):
    """A step of the model bench that failed."""


def compose(template, out_path, head):
    """Write the deck `template` to out_path with the lines `head` after its title line."""
    try:
        with open(template, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as err:
        raise BenchError(f"cannot read deck {template}: {err}") from err
    return write_deck(text, out_path, head)


def write_deck(text, out_path, head):
    title, sep, body = text.partition("\n")
    if not sep:
        raise BenchError(f"deck for {out_path} has no body")
    with open(out_path, "w", encoding="utf-8") as handle:
        handle.write(title + "\n" + "".join(line + "\n" for line in head) + body)
    return out_path


def set_core_drive(text, f0, gg):
    """The core bench's text with its `.param f0=.. gg=..` line set to the summer's figures."""
    if len(PARAM_LINE.findall(text)) != 1:
        raise BenchError("bench/blk_core.sp must hold exactly one line '.param f0=... gg=...'")
    return PARAM_LINE.sub(f".param f0={f0:.10g} gg={gg:.10g}", text)


def run(command, cwd, log):
    """Run a command in cwd, its output to log; BenchError on a missing tool or a non-zero exit."""
    try:
        with open(log, "w", encoding="utf-8") as out:
            status = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, check=False).returncode
    except OSError as err:
        raise BenchError(f"cannot run {command[0]}: {err}") from err
    if status != 0:
        raise BenchError(f"{' '.join(command)} exited {status} (log {log})")


def ngspice(deck, cwd):
    log = os.path.splitext(deck)[0] + ".log"
    run(["ngspice", "-b", os.path.basename(deck)], cwd, log)
    return log


def demod_gain(path, vector="vout"):
    try:
        data = sqmeas.read_wrdata(path)
        t = sqmeas._scale(data, "time", path)
        vout = sqmeas._vector(data, vector, path)
        return sqmeas.demod_figures(t, vout, FC, AMPLITUDE, AMPLITUDE, SETTLE_PERIODS)
    except sqmeas.MeasError as err:
        raise BenchError(str(err)) from err


def ac_bandwidth(path):
    """-3 dB bandwidth (MHz) of an ac record of vout, from its 100 kHz level."""
    try:
        data = sqmeas.read_wrdata(path)
        freq = sqmeas._scale(data, "frequency", path)
        vout = sqmeas._vector(data, "vout", path, kind="complex")
        return sqmeas.ac_figures(freq, vout, 1e5)["bw_mhz"]
    except sqmeas.MeasError as err:
        raise BenchError(str(err)) from err


def gate_record(path):
    """(freq, complex v(g1)) of the summer bench's AC record."""
    try:
        data = sqmeas.read_wrdata(path)
        return sqmeas._scale(data, "frequency", path), sqmeas._vector(data, "v(g1)", path,
                                                                      kind="complex")
    except sqmeas.MeasError as err:
        raise BenchError(str(err)) from err


def relative_pct(value, reference):
    if reference == 0 or not math.isfinite(reference):
        raise BenchError(f"reference gain {reference} cannot be compared against")
    return 100.0 * abs(value - reference) / abs(reference)


def extract(root, folder, header, netlist, temp_c):
    """Compile the model and extract its parameters at one corner: (summer, core, params).

    Runs the summer's block bench, then the core's at the summer's gate level and gain, then the
    summer's circuit large-signal at the carriers of sqmodel.RECT_MHZ (rect_record), each with
    the corner's models and cells, and writes the .model card (sqdemod_model.inc)."""
    osdi = os.path.join(folder, "sqdemod.osdi")
    run(["openvaf", os.path.join(root, "model", "sqdemod.va"), "-o", osdi], folder,
        os.path.join(folder, "openvaf.log"))
    if not os.path.isfile(osdi):
        raise BenchError("openvaf wrote no sqdemod.osdi")
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(SPICEINIT.format(root=root, osdi=osdi))
    cells = cell_lines(header, netlist)

    # summer, loaded by the real core
    deck = compose(os.path.join(root, "bench", "blk_summer.sp"),
                   os.path.join(folder, "blk_summer.sp"), cells)
    summer = sqmodel.read_record(ngspice(deck, folder), sqmodel.SUMMER_FIGURES)
    gate_ac = gate_record(os.path.join(folder, "blk_summer_ac.txt"))

    # core, its gates at the summer's rest level and gain
    f0, gg = sqmodel.core_f0(summer), summer["g1_v"]
    with open(os.path.join(root, "bench", "blk_core.sp"), encoding="utf-8") as handle:
        core_text = set_core_drive(handle.read(), f0, gg)
    deck = write_deck(core_text, os.path.join(folder, "blk_core.sp"), cells)
    core = sqmodel.read_record(ngspice(deck, folder), sqmodel.CORE_FIGURES)

    # the followers' rectification: the summer's circuit run large-signal at two carriers
    rect = rect_record(root, folder, cells)

    params = sqmodel.model_parameters(summer, core, gate_ac, temp_c, gg, rect)
    with open(os.path.join(folder, "sqdemod_model.inc"), "w", encoding="utf-8") as handle:
        handle.write("* Parameters of model/sqdemod.va at this corner, written by "
                     "meas/modelbench.py from blk_summer.log and blk_core.log\n")
        handle.write(sqmodel.model_card(params))
    return summer, core, params


# The followers' rectification (sqmodel.fit_rectification): bench blk_summer's circuit with its
# control block replaced, V1 = V2 at sqmodel.RECT_AMPLITUDE in phase at each carrier of
# sqmodel.RECT_MHZ. The bench's servo on the quad's source has no pole and oscillates in a
# transient, so after the operating point it is held there (gain 0, vvsb at the servo's vs).
SUMMER_SOURCE = re.compile(r"^(vv[12] a[12] c dc 0)(?: ac 1)?$", re.MULTILINE)
SUMMER_SERVO = re.compile(r"^evs vs vsb vcm ocm \S+$", re.MULTILINE)
SUMMER_SERVO_REF = re.compile(r"^vvsb vsb 0 \S+$", re.MULTILINE)
CONTROL_LINE = re.compile(r"^\.control$", re.MULTILINE)
RECT_CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vs_op = v(vs)
alter @evs[gain] = 0
alter vvsb = $&vs_op
tran {step:.10g} {tstop:.10g} 0 {step:.10g}
wrdata {record} v(g1) v(g2) v(g3) v(g4) v(vs)
.endc
.end
"""


def summer_rect_deck(text, fc, record):
    """Bench blk_summer's text as a large-signal run at carrier fc that writes `record`."""
    if len(SUMMER_SOURCE.findall(text)) != 2 or len(SUMMER_SERVO.findall(text)) != 1 \
            or len(SUMMER_SERVO_REF.findall(text)) != 1 or len(CONTROL_LINE.findall(text)) != 1:
        raise BenchError("bench/blk_summer.sp must hold the lines 'vv1 a1 c dc 0 ac 1', "
                         "'vv2 a2 c dc 0', 'evs vs vsb vcm ocm G', 'vvsb vsb 0 V' and one '.control'")
    if not fc > 0:
        raise BenchError(f"carrier {fc:g} Hz is not positive")
    body = text[:CONTROL_LINE.search(text).start()]
    body = SUMMER_SOURCE.sub(
        lambda m: f"{m.group(1)} sin(0 {sqmodel.RECT_AMPLITUDE:g} {fc:.10g} 0 0 0)", body)
    step = 1.0 / (fc * sqmodel.RECT_STEPS_PER_PERIOD)
    tstop = (sqmodel.RECT_SETTLE_PERIODS + sqmodel.RECT_PERIODS) / fc
    return body + RECT_CONTROL.format(step=step, tstop=tstop, record=record)


def rect_record(root, folder, cells):
    """The figures sqmodel.RECT_FIGURES of the summer's large-signal runs at this corner, also
    written as blk_summer_rect.log (`name = value` lines, as a block bench prints them)."""
    try:
        with open(os.path.join(root, "bench", "blk_summer.sp"), encoding="utf-8") as handle:
            text = handle.read()
    except OSError as err:
        raise BenchError(f"cannot read deck bench/blk_summer.sp: {err}") from err
    lines = []
    for f_mhz in sqmodel.RECT_MHZ:
        fc, name = f_mhz * 1e6, f"blk_summer_rect_{fcurve_tag(f_mhz)}"
        deck = write_deck(summer_rect_deck(text, fc, name + ".txt"),
                          os.path.join(folder, name + ".sp"), cells)
        ngspice(deck, folder)
        path = os.path.join(folder, name + ".txt")
        try:
            data = sqmeas.read_wrdata(path)
            t = sqmeas._scale(data, "time", path)
            gates = [sqmeas._vector(data, f"v(g{k})", path) for k in range(1, 5)]
        except sqmeas.MeasError as err:
            raise BenchError(str(err)) from err
        shift, amp = sqmodel.gate_shift(t, *gates, fc, sqmodel.RECT_SETTLE_PERIODS,
                                        sqmodel.RECT_PERIODS)
        lines += [f"shift_{f_mhz}mhz_v = {shift!r}", f"amp_{f_mhz}mhz_v = {amp!r}"]
    log = os.path.join(folder, "blk_summer_rect.log")
    with open(log, "w", encoding="utf-8") as handle:
        handle.write("* the gates' shift and amplitude of the summer's large-signal runs "
                     "(meas/modelbench.py)\n" + "".join(line + "\n" for line in lines))
    return sqmodel.read_record(log, sqmodel.RECT_FIGURES)


def cell_lines(header, netlist):
    return [f".include {header}", f".include {netlist}"]


def corner_lines(temp_c, vdd):
    return [f".temp {temp_c:g}", f".param vdd={vdd:g}"]


def model_bench(root, folder, header, netlist, temp_c, vdd):
    """The model row at one corner: the figures (dict) or BenchError/ModelError."""
    summer, core, params = extract(root, folder, header, netlist, temp_c)
    corner = corner_lines(temp_c, vdd)
    deck = compose(os.path.join(root, "model", "dc4.sp"), os.path.join(folder, "model_dc4.sp"),
                   corner)
    model_dc = sqmodel.read_record(ngspice(deck, folder), ("model_dc_gain",))["model_dc_gain"]
    deck = compose(os.path.join(root, "model", "demod.sp"),
                   os.path.join(folder, "model_demod.sp"), corner)
    ngspice(deck, folder)
    model = demod_gain(os.path.join(folder, "model_demod.txt"))
    if model["periods"] < MODEL_PERIODS:
        raise BenchError(f"the model's record holds {model['periods']} periods, "
                         f"not {MODEL_PERIODS}")

    # the transistors: the whole circuit's demod bench
    deck = compose(os.path.join(root, "bench", "demod.sp"), os.path.join(folder, "demod.sp"),
                   cell_lines(header, netlist))
    ngspice(deck, folder)
    transistors = demod_gain(os.path.join(folder, "demod.txt"))

    u, current = sqmodel.core_sweep(core)
    fitted = sqmodel.fit_law(u, current, sqmodel.thermal_voltage(temp_c))
    gate = sqmodel.fit_gate_response(*gate_record(os.path.join(folder, "blk_summer_ac.txt")))
    return {
        "gain_err_pct": relative_pct(model["gain"], transistors["gain"]),
        "model_gain": model["gain"],
        "tr_gain": transistors["gain"],
        "model_periods": model["periods"],
        "dc_err_pct": relative_pct(model_dc, core["gain"]),
        "model_dc_gain": model_dc,
        "core_dc_gain": core["gain"],
        "k_ma": core["k_ma"],
        "kp_ma": params["kp"] * 1e3,
        "vov0_v": params["vov0"],
        "theta_pv": params["theta"],
        "nsub": params["nsub"],
        "fit_err_pct": 100.0 * fitted["worst_rel"],
        "g_v": summer["g1_v"],
        "fg_mhz": summer["fg_mhz"],
        "fgn_mhz": params["fgn"] / 1e6,
        "qg": params["qg"],
        "fgz_mhz": params["fgz"] / 1e6,
        "fgp_mhz": params["fgp"] / 1e6,
        "gate_fit_err_pct": 100.0 * gate["worst_rel"],
        "kr_ns2pv": params["kr"] * 1e18,
        "rout_kohm": core["rl_kohm"],
        "fo_mhz": core["fo_mhz"],
        "rin_kohm": summer["rin_kohm"],
    }


def model_ac_bench(root, folder, header, netlist, temp_c, vdd):
    """The model's small-signal bandwidth against the transistors' at one corner (V1 swept,
    V2 at 100 mV, as bench ac), with its own extraction: figures (dict) or an error."""
    extract(root, folder, header, netlist, temp_c)
    deck = compose(os.path.join(root, "model", "ac.sp"), os.path.join(folder, "model_ac.sp"),
                   corner_lines(temp_c, vdd))
    ngspice(deck, folder)
    model_bw = ac_bandwidth(os.path.join(folder, "model_ac.txt"))
    deck = compose(os.path.join(root, "bench", "ac.sp"), os.path.join(folder, "ac.sp"),
                   cell_lines(header, netlist))
    ngspice(deck, folder)
    transistors_bw = ac_bandwidth(os.path.join(folder, "ac.txt"))
    return {
        "bw_err_pct": relative_pct(model_bw, transistors_bw),
        "model_bw_mhz": model_bw,
        "tr_bw_mhz": transistors_bw,
    }


def model_iq_bench(root, folder, header, netlist, temp_c, vdd):
    """The I/Q model rows at one corner: two model instances on shared sensor pins against the
    I/Q top level's transistors, each channel's 10 MHz demodulated gain (V1, V2, V3 in phase)."""
    _, _, params = extract(root, folder, header, netlist, temp_c)
    deck = compose(os.path.join(root, "model", "demod_iq.sp"),
                   os.path.join(folder, "model_demod_iq.sp"), corner_lines(temp_c, vdd))
    ngspice(deck, folder)
    deck = compose(os.path.join(root, "bench", "iq_demod.sp"), os.path.join(folder, "iq_demod.sp"),
                   cell_lines(header, netlist))
    ngspice(deck, folder)
    figures = {}
    for ch in ("i", "q"):
        model = demod_gain(os.path.join(folder, "model_demod_iq.txt"), "vout" + ch)
        if model["periods"] < MODEL_PERIODS:
            raise BenchError(f"the model's record holds {model['periods']} periods, "
                             f"not {MODEL_PERIODS}")
        transistors = demod_gain(os.path.join(folder, "iq_demod.txt"), "vout" + ch)
        figures[f"gain_err_{ch}_pct"] = relative_pct(model["gain"], transistors["gain"])
        figures[f"model_gain_{ch}"] = model["gain"]
        figures[f"tr_gain_{ch}"] = transistors["gain"]
    figures["gain_err_pct"] = max(figures["gain_err_i_pct"], figures["gain_err_q_pct"])
    figures["rin_kohm"] = params["rin"] / 1e3
    return figures


# Demodulated gain against carrier frequency (--fcurve). At each carrier the decks of bench demod
# and of the model bench are retimed: settle FCURVE_SETTLE_S or SETTLE_PERIODS periods, whichever
# is longer, then whole periods (TR_PERIODS for the transistors, MODEL_PERIODS for the model), at
# STEPS_PER_PERIOD time steps a period. At 10 MHz both decks are then as the model bench runs them.
FCURVE_MHZ = (1, 2, 5, 10, 15, 20)
FCURVE_SETTLE_S = 2e-6
TR_PERIODS = 20
STEPS_PER_PERIOD = 200
SIN_10MHZ = re.compile(r"sin\(0 0\.1 10meg 0 0 0\)")
TRAN_LINE = re.compile(r"^tran 0\.5n \S+ 0 0\.5n$", re.MULTILINE)
WRDATA_LINE = re.compile(r"^wrdata (\S+)\.txt vout$", re.MULTILINE)


def fcurve_tag(f_mhz):
    """'1mhz', '15mhz': the suffix of a carrier's figures and records."""
    return f"{f_mhz:g}mhz"


def fcurve_settle_periods(fc):
    """Whole carrier periods that cover FCURVE_SETTLE_S, at least SETTLE_PERIODS."""
    if not fc > 0:
        raise BenchError(f"carrier {fc:g} Hz is not positive")
    return max(SETTLE_PERIODS, math.ceil(FCURVE_SETTLE_S * fc - 1e-9))


def retime(text, fc, periods, tag):
    """A 10 MHz demod deck's text with its carrier at fc, its record fcurve_settle_periods +
    periods long at STEPS_PER_PERIOD steps a period, written as STEM_tag.txt: (text, record)."""
    if len(SIN_10MHZ.findall(text)) != 2 or len(TRAN_LINE.findall(text)) != 1 \
            or len(WRDATA_LINE.findall(text)) != 1:
        raise BenchError("a demod deck must hold two 'sin(0 0.1 10meg 0 0 0)' sources, one line "
                         "'tran 0.5n T 0 0.5n' and one line 'wrdata NAME.txt vout'")
    if periods < 1:
        raise BenchError(f"{periods} periods to average")
    step = 1.0 / (fc * STEPS_PER_PERIOD)
    tstop = (fcurve_settle_periods(fc) + periods) / fc
    record = f"{WRDATA_LINE.search(text).group(1)}_{tag}.txt"
    text = SIN_10MHZ.sub(f"sin(0 0.1 {fc:.10g} 0 0 0)", text)
    text = TRAN_LINE.sub(f"tran {step:.15g} {tstop:.15g} 0 {step:.15g}", text)
    return WRDATA_LINE.sub(f"wrdata {record} vout", text), record


def demod_gain_at(path, fc, settle_periods):
    """demod_gain at carrier fc with settle_periods periods of settling."""
    try:
        data = sqmeas.read_wrdata(path)
        t = sqmeas._scale(data, "time", path)
        vout = sqmeas._vector(data, "vout", path)
        return sqmeas.demod_figures(t, vout, fc, AMPLITUDE, AMPLITUDE, settle_periods)
    except sqmeas.MeasError as err:
        raise BenchError(str(err)) from err


def gate_h2(freq, h, fc):
    """|H(fc)|^2 of a gate response record, relative to its first point (the low-frequency
    level), interpolated linearly in log frequency; fc must lie in the record, at least ten times
    above its first point."""
    freq = [float(x) for x in freq]
    mag2 = [abs(complex(x)) ** 2 for x in h]
    if len(freq) < 2 or len(freq) != len(mag2):
        raise BenchError("the gate response needs at least two points, as many as frequencies")
    if not all(math.isfinite(x) and x > 0 for x in freq + mag2):
        raise BenchError("the gate response holds a frequency or magnitude that is not positive")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise BenchError("the gate response's frequencies do not rise")
    if not (10 * freq[0] <= fc <= freq[-1]):
        raise BenchError(f"{fc:g} Hz is not in the gate response from ten times {freq[0]:g} Hz "
                         f"to {freq[-1]:g} Hz")
    k = next(i for i in range(1, len(freq)) if freq[i] >= fc)
    w = math.log(fc / freq[k - 1]) / math.log(freq[k] / freq[k - 1])
    return ((1 - w) * mag2[k - 1] + w * mag2[k]) / mag2[0]


def fcurve_bench(root, folder, header, netlist, temp_c, vdd):
    """Demodulated gain against carrier frequency at one corner (V1 and V2 at 100 mV in phase),
    with its own extraction: at each carrier of FCURVE_MHZ the transistors (bench/demod.sp), the
    model (model/demod.sp) and |H|^2 of the summer bench's gate response times the transistors'
    four-point DC gain (bench/dc4.sp); figures (dict) or an error."""
    extract(root, folder, header, netlist, temp_c)
    corner, cells = corner_lines(temp_c, vdd), cell_lines(header, netlist)
    deck = compose(os.path.join(root, "model", "dc4.sp"), os.path.join(folder, "model_dc4.sp"),
                   corner)
    model_dc = sqmodel.read_record(ngspice(deck, folder), ("model_dc_gain",))["model_dc_gain"]
    deck = compose(os.path.join(root, "bench", "dc4.sp"), os.path.join(folder, "dc4.sp"), cells)
    tr_dc = sqmodel.read_record(ngspice(deck, folder), ("dc_gain",))["dc_gain"]
    freq, h = gate_record(os.path.join(folder, "blk_summer_ac.txt"))
    figures = {"gain_dc_tr": tr_dc, "gain_dc_model": model_dc}
    decks = (("model", os.path.join(root, "model", "demod.sp"), corner, MODEL_PERIODS),
             ("tr", os.path.join(root, "bench", "demod.sp"), cells, TR_PERIODS))
    for f_mhz in FCURVE_MHZ:
        fc, tag = f_mhz * 1e6, fcurve_tag(f_mhz)
        for key, template, head, periods in decks:
            try:
                with open(template, encoding="utf-8") as handle:
                    text, record = retime(handle.read(), fc, periods, tag)
            except OSError as err:
                raise BenchError(f"cannot read deck {template}: {err}") from err
            name = os.path.splitext(os.path.basename(record))[0]
            ngspice(write_deck(text, os.path.join(folder, name + ".sp"), head), folder)
            got = demod_gain_at(os.path.join(folder, record), fc, fcurve_settle_periods(fc))
            if got["periods"] != periods:
                raise BenchError(f"{record} holds {got['periods']} periods, not {periods}")
            figures[f"gain_{key}_{tag}"] = got["gain"]
        figures[f"h2_{tag}"] = gate_h2(freq, h, fc)
        figures[f"h2g_{tag}"] = figures[f"h2_{tag}"] * tr_dc
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--root", default=os.getcwd())
    parser.add_argument("--ac", action="store_true",
                        help="bench model_ac: the bandwidth of model and transistors, not the row")
    parser.add_argument("--iq", action="store_true",
                        help="bench iq_model: two model instances against the I/Q top level")
    parser.add_argument("--fcurve", action="store_true",
                        help="bench fcurve: demodulated gain against carrier frequency, not the row")
    args = parser.parse_args(argv)
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        print(f"modelbench: {', '.join(missing)} not set (run by signoff)", file=sys.stderr)
        return 2
    env = os.environ
    try:
        bench = model_ac_bench if args.ac else model_iq_bench if args.iq else model_bench
        bench = fcurve_bench if args.fcurve else bench
        figures = bench(os.path.abspath(args.root), os.path.abspath(env["SIGNOFF_DIR"]),
                              env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                              float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]))
    except (BenchError, sqmodel.ModelError, OSError, ValueError) as err:
        print(f"modelbench: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
