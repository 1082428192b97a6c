#!/usr/bin/env python3
"""kf_ctrl's own supply power once frozen, from the kit's Liberty: a SPICE .param line.

In the whole-macro benches kf_ctrl is co-simulated: its 16 port buffers are transistors on
the macro's VDD (their current is in the bench's), the logic between them runs in Icarus
and draws none. Frozen, that logic only leaks and takes the 4 kHz clock, so its power is

    p_ctrl = sum(cell_leakage_power) + f_clk * e_clk
    e_clk  = sum over the pins on the clock net behind the clock's input buffer of
             (largest rise_power + largest fall_power of the pin's internal_power tables
              + capacitance * VDD^2)
             + the clock input buffer's own largest rise + fall output power

from the Liberty that synthesis maps to (largest table entries: an upper bound). The
port buffers are counted here too, a few pW on the safe side. A transistor run of the
frozen netlist was tried instead: it cost minutes a corner and its own flip-flops took
step-dependent states (doc/notes/ctrl-supply-count.rst).

Writes `.param p_ctrl_uw = X` with a comment line naming the Liberty; prints the figures.
Fails (exit 1) on a netlist cell or pin that the Liberty lacks, a cell with no
cell_leakage_power, no clock input buffer, or a missing file.

Usage: ctrl_power.py NETLIST.v LIBERTY -o OUT.inc [--clock clk] [--f-clk 4e3] [--vdd 1.8]
"""
import argparse
import re
import sys

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PowerError(Exception):
    """Anything that keeps the count from being made from the kit's data."""


def _block_end(text, start):
    """Index just past the brace that closes the group whose '{' is at start."""
    depth = 0
    for i in range(start, len(text)):
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
    raise PowerError("unbalanced braces in the Liberty")


def _groups(text, kind):
    """[(name, body)] of the groups `kind ("name") { ... }` at any depth of text."""
    out = []
    for m in re.finditer(kind + r'\s*\(\s*"?([^")]*)"?\s*\)\s*\{', text):
        end = _block_end(text, m.end() - 1)
        out.append((m.group(1), text[m.end():end - 1]))
    return out


def _largest(body, table):
    """Largest value of every `table (...) { values(...) }` in body, 0 if there is none."""
    best = None
    for _, tb in _groups(body, table):
        vm = re.search(r"values\s*\((.*?)\)\s*;", tb, re.S)
        if not vm:
            raise PowerError(f"a {table} table without values")
        vals = [float(v) for v in re.findall(NUM, vm.group(1))]
        if not vals:
            raise PowerError(f"a {table} table with no number")
        best = max(vals) if best is None else max(best, max(vals))
    return 0.0 if best is None else best


def read_liberty(text, cells):
    """{cell: (leakage nW, {pin: (capacitance pF, rise+fall internal energy pJ)})}."""
    if not re.search(r'leakage_power_unit\s*:\s*"1nW"', text):
        raise PowerError("the Liberty's leakage unit is not 1nW")
    lib = {}
    for m in re.finditer(r'\bcell\s*\(\s*"?([^")]+)"?\s*\)\s*\{', text):
        name = m.group(1)
        if name not in cells:
            continue
        body = text[m.end():_block_end(text, m.end() - 1) - 1]
        lm = re.search(r"cell_leakage_power\s*:\s*(" + NUM + r")\s*;", body)
        if not lm:
            raise PowerError(f"{name}: no cell_leakage_power")
        pins = {}
        for pname, pbody in _groups(body, "pin"):
            cm = re.search(r"(?<![a-z_])capacitance\s*:\s*(" + NUM + r")\s*;", pbody)
            energy = sum(_largest(ib, "rise_power") + _largest(ib, "fall_power")
                         for _, ib in _groups(pbody, "internal_power"))
            pins[pname] = (float(cm.group(1)) if cm else 0.0, energy)
        lib[name] = (float(lm.group(1)), pins)
    missing = sorted(set(cells) - set(lib))
    if missing:
        raise PowerError("cells not in the Liberty: " + ", ".join(missing))
    return lib


def read_netlist(text):
    """[(cell, instance, {pin: net})] of a yosys gate-level netlist (named connections)."""
    insts = []
    for m in re.finditer(r"^\s*(sky130_\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        conns = dict(re.findall(r"\.(\w+)\(([^()]*)\)", m.group(3)))
        insts.append((m.group(1), m.group(2), {p: n.strip() for p, n in conns.items()}))
    if not insts:
        raise PowerError("no kit cell instance in the netlist")
    return insts


def ctrl_power(insts, lib, clock="clk", f_clk=4e3, vdd=1.8):
    """(leakage W, clock energy J a cycle, power W) of the frozen logic."""
    leak_nw = sum(lib[c][0] for c, _, _ in insts)
    bufs = [(c, n, p) for c, n, p in insts if p.get("A") == clock and "X" in p]
    if len(bufs) != 1:
        raise PowerError(f"expected one input buffer on {clock!r}, found {len(bufs)}")
    cbuf, _, cpins = bufs[0]
    cnet = cpins["X"]
    e_pj = lib[cbuf][1]["X"][1] if "X" in lib[cbuf][1] else 0.0
    for cell, name, pins in insts:
        for pin, net in pins.items():
            if net != cnet:
                continue
            if pin not in lib[cell][1]:
                raise PowerError(f"{name}: pin {pin} of {cell} is not in the Liberty")
            if cell == cbuf and pin == "X":
                continue
            cap_pf, energy_pj = lib[cell][1][pin]
            e_pj += energy_pj + cap_pf * vdd * vdd
    leak = leak_nw * 1e-9
    e_clk = e_pj * 1e-12
    return leak, e_clk, leak + f_clk * e_clk


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("liberty")
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("--clock", default="clk")
    ap.add_argument("--f-clk", type=float, default=4e3)
    ap.add_argument("--vdd", type=float, default=1.8)
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            insts = read_netlist(f.read())
        with open(a.liberty) as f:
            lib = read_liberty(f.read(), {c for c, _, _ in insts})
        leak, e_clk, p = ctrl_power(insts, lib, a.clock, a.f_clk, a.vdd)
    except (PowerError, OSError, ValueError) as e:
        print(f"ctrl_power: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(f"* generated by scripts/ctrl_power.py from {a.netlist} and the Liberty\n"
                f"* {a.liberty.split('/')[-1]}: kf_ctrl's own power once frozen (leakage "
                f"{leak * 1e9:.3f} nW, {e_clk * 1e15:.1f} fJ a clock cycle at "
                f"{a.f_clk:g} Hz): do not edit\n"
                f".param p_ctrl_uw = {p * 1e6:.6g}\n")
    print(f"ctrl_power: {len(insts)} cells, leakage {leak * 1e9:.3f} nW, "
          f"{e_clk * 1e15:.1f} fJ a clock cycle: {p * 1e9:.3f} nW at {a.f_clk:g} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
