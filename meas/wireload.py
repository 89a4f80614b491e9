#!/usr/bin/env python3
"""Wire loads between the blocks of sqdemod: the top level's estimates against the drawn macro.

Usage: python3 meas/wireload.py [--top CELL] TOP MACRO LEAF [LEAF ...]
    CELL   the top level's subcircuit (default sqdemod; sqdemod_iq for the I/Q macro)
    TOP    the hand-written top level (spice/sqdemod.spice or spice/sqdemod_iq.spice): its
           subcircuit CELL, the block instances (x... NETS... CELL) and the estimated loads
           cw_NAME NET REF VALUE
    MACRO  the drawn macro's extracted netlist (`signoff extract signoff/macro.toml` or
           signoff/macro_iq.toml: build/extracted/CELL.spice), one flat subcircuit whose top-level
           nets carry the schematic's names
    LEAF   each block extracted alone (`signoff extract signoff/sqdemod.toml`:
           build/extracted/{summer,core,cmfb,bias}.spice), one subcircuit each

A net's total capacitance in a netlist is the sum of the capacitors (C lines) with one terminal on
it (to ground and to other nets alike). For each net that TOP gives an estimate, the extracted wire
load is the macro's total on that net less the totals of the block ports that TOP joins to it, each
from that block extracted alone: what the wiring between the blocks adds, including what it
changes inside a block it runs over. A pin of CELL (one of its ports) may join one block port: its
load is then its run from the edge to that block, with what the macro adds on it besides (the I/Q
macro's twin resistors' connections). Prints a Markdown table: net, estimate fF, extracted fF, and
the two totals it is the difference of. Exits 1 with one error line on stderr, printing no table,
on a missing or unreadable file, a capacitor or estimate value that is not a number, an instance
whose port count differs from its LEAF's, an estimated net between blocks that joins fewer than
two ports of the LEAFs given (a block left out), a pin that joins none, or an estimated net that
the macro lacks.
"""
import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                   re.IGNORECASE)


class WireLoadError(Exception):
    """An input that cannot give the table: missing, unreadable or garbled."""


def spice_value(text, where):
    """A SPICE number with an optional scale suffix (5f, 1.2e-15, 3meg), in SI units."""
    m = VALUE.match(text.strip())
    if not m:
        raise WireLoadError(f"{where}: '{text}' is not a number")
    scale = SUFFIX[m.group(2).lower()] if m.group(2) else 1.0
    return float(m.group(1)) * scale


def read_lines(path):
    """Logical lines of a SPICE file (continuations joined, comments dropped), with line numbers."""
    try:
        with open(path) as fh:
            raw = fh.read().splitlines()
    except OSError as exc:
        raise WireLoadError(f"{path}: {exc.strerror}") from None
    lines = []
    for k, text in enumerate(raw, 1):
        s = text.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:])
        else:
            lines.append((k, s))
    return lines


def subckts(path):
    """{name: (ports, [(line number, tokens)])} of every subcircuit in a file."""
    out, cur = {}, None
    for k, s in read_lines(path):
        tok = s.split()
        word = tok[0].lower()
        if word == ".subckt":
            if len(tok) < 2:
                raise WireLoadError(f"{path}:{k}: .subckt with no name")
            cur = tok[1]
            out[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif word == ".ends":
            cur = None
        elif cur is not None:
            out[cur][1].append((k, tok))
    if not out:
        raise WireLoadError(f"{path}: no subcircuit")
    return out


def net_totals(path, body):
    """Total capacitance (F) on each net of one subcircuit's body."""
    tot = {}
    for k, tok in body:
        if not tok[0].lower().startswith("c"):
            continue
        if len(tok) < 4:
            raise WireLoadError(f"{path}:{k}: capacitor line with fewer than 4 fields")
        a, b = tok[1], tok[2]
        c = spice_value(tok[3], f"{path}:{k}")
        if a == b:
            continue
        for n in (a, b):
            tot[n] = tot.get(n, 0.0) + c
    return tot


def only_subckt(path):
    sub = subckts(path)
    if len(sub) != 1:
        raise WireLoadError(f"{path}: {len(sub)} subcircuits, expected one")
    return next(iter(sub.items()))


def wire_loads(top_path, macro_path, leaf_paths, top_cell="sqdemod"):
    """[(net, estimate F, extracted F, macro total F, blocks' total F)] in TOP's order."""
    tops = subckts(top_path)
    if top_cell not in tops:
        raise WireLoadError(f"{top_path}: no subcircuit {top_cell}")
    pins, tbody = tops[top_cell]
    estimates, instances = [], []
    for k, tok in tbody:
        word = tok[0].lower()
        if word.startswith("cw_"):
            if len(tok) < 4:
                raise WireLoadError(f"{top_path}:{k}: estimate line with fewer than 4 fields")
            estimates.append((tok[1], spice_value(tok[3], f"{top_path}:{k}")))
        elif word.startswith("x"):
            nets = [t for t in tok[1:] if "=" not in t]
            instances.append((k, nets[:-1], nets[-1]))
    if not estimates:
        raise WireLoadError(f"{top_path}: no estimated load (cw_ lines) in {top_cell}")
    leaves = {}
    for path in leaf_paths:
        name, (ports, body) = only_subckt(path)
        leaves[name] = (path, ports, net_totals(path, body))
    _, (mports, mbody) = only_subckt(macro_path)
    mtot = net_totals(macro_path, mbody)
    # which block ports each top-level net joins
    joined = {}
    for k, nets, cell in instances:
        if cell not in leaves:
            continue
        path, ports, _ = leaves[cell]
        if len(ports) != len(nets):
            raise WireLoadError(f"{top_path}:{k}: {len(nets)} nets for {cell}, "
                                f"whose netlist {path} has {len(ports)} ports")
        for port, net in zip(ports, nets):
            joined.setdefault(net, []).append((cell, port))
    rows = []
    for net, est in estimates:
        if net not in mtot:
            raise WireLoadError(f"{macro_path}: no capacitance on net {net}")
        need = 1 if net in pins else 2
        if len(joined.get(net, [])) < need:
            raise WireLoadError(f"{top_path}: net {net} joins {len(joined.get(net, []))} port(s) of "
                                f"the LEAF netlists given; a net between blocks joins two or more, "
                                f"a pin one or more")
        blocks = sum(leaves[cell][2].get(port, 0.0) for cell, port in joined[net])
        rows.append((net, est, mtot[net] - blocks, mtot[net], blocks))
    return rows


def table(rows):
    out = ["| net | estimate fF | extracted fF | macro fF | blocks alone fF |",
           "|---|---|---|---|---|"]
    for net, est, wire, mac, blk in rows:
        out.append(f"| {net} | {est * 1e15:.1f} | {wire * 1e15:.1f} | {mac * 1e15:.1f} | "
                   f"{blk * 1e15:.1f} |")
    return "\n".join(out)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    top_cell = "sqdemod"
    if argv[:1] == ["--top"]:
        if len(argv) < 2:
            print(__doc__.split("\n\n")[1], file=sys.stderr)
            return 2
        top_cell, argv = argv[1], argv[2:]
    if len(argv) < 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        rows = wire_loads(argv[0], argv[1], argv[2:], top_cell=top_cell)
    except WireLoadError as exc:
        print(f"wireload.py: {exc}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
