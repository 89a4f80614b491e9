"""Figures printed by `signoff sim` runs, read back for the record tables (crossings, mismatch).

A run `signoff sim CONFIG BENCH --corner X --out OUT` leaves OUT/spec/BENCH/FOLDER/run.log (what
the deck printed) and, for a bench with a post script, post.log beside it; a command bench (such
as the model bench) leaves command.log instead of run.log. FOLDER is the corner's name, or
NAME_sample_N for mismatch sample N. A figure is a line `name = number` in any of these logs.
The record tables read figures only; what sign-off judges stays with signoff.

A figure that cannot be read is never a value: `Figure.value` is None and `Figure.why` says why
(the run failed, no log, never printed, printed as something that is not a finite number,
printed twice with different values).
"""
import math
import os
import re

# A printed figure: an identifier, '=', and the rest of the line (ngspice's meas pads with spaces).
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
# ngspice's error lines (a deck error voids a run in signoff sim).
NGSPICE_ERROR = re.compile(r"^\s*Error\b")
SEED_LINE = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)\s*$", re.IGNORECASE)
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<index>\d+)$")
LOGS = ("run.log", "post.log", "command.log")


class Figure:
    """One figure of one run: value (float) or None with the reason in why."""

    def __init__(self, value=None, why=None):
        if (value is None) == (why is None):
            raise ValueError("a figure has either a value or a reason, not both")
        self.value = value
        self.why = why

    @property
    def ok(self):
        return self.value is not None

    def __repr__(self):
        return f"Figure({self.value!r})" if self.ok else f"Figure(why={self.why!r})"


class Run:
    """The printed lines of one run folder: name -> list of raw value strings.

    failure: None, or why the whole run counts as failed (its figures then read as failed even
    where a line was printed before the failure)."""

    def __init__(self, folder, printed, failure=None, errors=(), seed=None):
        self.folder = folder
        self.printed = printed
        self.failure = failure
        self.errors = list(errors)
        self.seed = seed

    def figure(self, name):
        if self.failure is not None:
            return Figure(why=self.failure)
        raw = self.printed.get(name)
        if not raw:
            return Figure(why=f"no {name} printed")
        values = []
        for text in raw:
            if not NUMBER.match(text):
                return Figure(why=f"{name} printed as {text!r}, not a number")
            v = float(text)
            if not math.isfinite(v):
                return Figure(why=f"{name} = {text} is not finite")
            values.append(v)
        if any(v != values[0] for v in values):
            return Figure(why=f"{name} printed {len(values)} times with different values")
        return Figure(values[0])


def read_run(folder, failure=None):
    """Read run.log and post.log (or, for a command bench, command.log) of one run folder.

    A missing folder, or neither run.log nor command.log, makes the run failed; so does an
    ngspice error line in run.log (a command reports its failure by its exit status).
    failure, where given (the caller's reason, e.g. a non-zero exit of signoff sim), is kept."""
    printed = {}
    errors = []
    seed = None
    if not os.path.isdir(folder):
        return Run(folder, printed, failure or f"no run folder {folder}")
    if not (os.path.isfile(os.path.join(folder, "run.log"))
            or os.path.isfile(os.path.join(folder, "command.log"))):
        return Run(folder, printed, failure or f"no run.log or command.log in {folder}")
    for log in LOGS:
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, "r", encoding="utf-8", errors="replace") as fh:
            for line in fh:
                if log == "run.log" and NGSPICE_ERROR.match(line):
                    errors.append(line.strip())
                m = FIGURE_LINE.match(line)
                if m:
                    printed.setdefault(m.group(1), []).append(m.group(2))
    deck = os.path.join(folder, "run.sp")
    if os.path.isfile(deck):
        with open(deck, "r", encoding="utf-8", errors="replace") as fh:
            for line in fh:
                m = SEED_LINE.match(line)
                if m:
                    seed = int(m.group(1))
                    break
    if failure is None and errors:
        failure = f"ngspice error: {errors[0]}"
    return Run(folder, printed, failure, errors, seed)


def read_exit(path):
    """The exit status that a make recipe wrote for one run (a file holding one integer).

    Returns (status, None) or (None, reason): a missing or garbled status is a failed run."""
    try:
        with open(path, "r", encoding="ascii") as fh:
            text = fh.read().strip()
    except FileNotFoundError:
        return None, f"no exit status ({os.path.basename(path)} missing: the run did not finish)"
    except (OSError, UnicodeDecodeError) as exc:
        return None, f"exit status unreadable: {exc}"
    if not re.fullmatch(r"-?\d+", text):
        return None, f"exit status {text!r} is not a number"
    return int(text), None


# signoff sim exits 1 when a figure misses the row that the configuration holds it to, and says so
# in a line `row NAME, missed ...`; the run itself is whole then, and its figures are read.
ROW_MISSED = re.compile(r"^row \S+, missed\b")


def sim_failure(rc_path, log_path):
    """Why a signoff sim run counts as failed, from its exit status file and its output; None if
    it ran. Exit 0 ran; exit 1 ran only when its output names a missed row (the figure then shows
    as a miss in the record); anything else (no status, another exit, exit 1 with no missed row,
    e.g. an ngspice error) failed."""
    status, why = read_exit(rc_path)
    if why is not None:
        return why
    if status == 0:
        return None
    if status == 1:
        try:
            with open(log_path, "r", encoding="utf-8", errors="replace") as fh:
                if any(ROW_MISSED.match(line) for line in fh):
                    return None
        except OSError:
            pass
    return f"signoff sim exited {status} (see {log_path})"


def sim_summary(log_path):
    """The 'Not a sign-off. ...' line of a signoff sim stdout log (which netlists it ran), less
    its run folder; None if the log or the line is missing."""
    try:
        with open(log_path, "r", encoding="utf-8", errors="replace") as fh:
            for line in fh:
                if line.startswith("Not a sign-off."):
                    text = line[len("Not a sign-off."):].strip()
                    return text.split("; runs in")[0].strip()
    except OSError:
        return None
    return None


# The summary line of a signoff sim run names the blocks it ran as schematics.
SCHEMATIC_OF = re.compile(r"^Schematic of (?P<cells>[^;.]+)")
EXTRACTED_CELL = "core"


def view_failure(view, summary):
    """Why a signoff sim run that finished is not of its view (ext: the core extracted; sch: the
    core its schematic), from its summary line (sim_summary); None if it is."""
    if summary is None:
        return "its output does not state the netlists it ran"
    m = SCHEMATIC_OF.match(summary)
    schematic = {c.strip() for c in m.group("cells").split(",")} if m else set()
    if view == "ext" and EXTRACTED_CELL in schematic:
        return f"ran the {EXTRACTED_CELL} as its schematic ({summary}), not extracted"
    if view == "sch" and EXTRACTED_CELL not in schematic:
        return f"did not run the {EXTRACTED_CELL} as its schematic ({summary})"
    return None


def margin(value, lo=None, hi=None):
    """Distance of value inside its limits (negative outside); the nearer limit counts."""
    m = []
    if lo is not None:
        m.append(value - lo)
    if hi is not None:
        m.append(hi - value)
    if not m:
        raise ValueError("a margin needs a limit")
    return min(m)


def limit_text(lo=None, hi=None):
    if lo is not None and hi is not None:
        return f"{lo:g} .. {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    return "none"


def fmt(value):
    """Four significant figures, as the tables print them."""
    return f"{value:.4g}"
