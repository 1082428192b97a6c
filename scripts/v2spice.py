#!/usr/bin/env python3
"""Gate-level Verilog (as written by yosys) to a SPICE subcircuit of sky130_fd_sc_hd cells.

Each instance becomes ``X<name> <nodes...> sky130_fd_sc_hd__<cell>`` with its nodes in the
order of the kit's SPICE subcircuit header; VPWR and VPB go to VDD, VGND and VNB to VSS.
Subcircuit ports follow the module's port order, buses LSB first, named in upper case with
the bit index appended (delay[0] -> DELAY0), then VDD VSS.

Fill, tap and decap cells are dropped. Anything else that cannot be mapped stops the
conversion with an error: a cell the kit does not have, a pin the cell does not have, an
unconnected input pin, a constant or positional connection, a net with two drivers or
none, two ports on one net.

Usage:
  v2spice.py NETLIST.v -o OUT.spice [--top NAME] [--spice-lib FILE] [--liberty FILE]
"""

import argparse
import os
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
HD = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
DEFAULT_SPICE_LIB = os.path.join(HD, "spice", "sky130_fd_sc_hd.spice")
DEFAULT_LIBERTY = os.path.join(HD, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PHYSICAL_ONLY = re.compile(r"^sky130_(fd|ef)_sc_hd__(fill|decap|tap)")


class ConversionError(Exception):
    """Raised for anything in the netlist that has no faithful SPICE form."""


# ---------------------------------------------------------------- kit data

def read_spice_headers(path):
    """Pin order of every .subckt in a SPICE library: {cell: [pins]}."""
    cells = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            name, pins = words[0], [w for w in words[1:] if "=" not in w]
            cells[name] = pins
        i += 1
    if not cells:
        raise ConversionError(f"no .subckt found in {path}")
    return cells


def read_liberty_outputs(path):
    """Output pins of every cell in a Liberty file: {cell: set(pins)}."""
    outputs = {}
    cell = pin = None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    pin_re = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)')
    dir_re = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    pg_re = re.compile(r'^\s*pg_pin\s*\(')
    with open(path) as f:
        for line in f:
            m = cell_re.match(line)
            if m:
                cell, pin = m.group(1), None
                outputs.setdefault(cell, set())
                continue
            if pg_re.match(line):
                pin = None
                continue
            m = pin_re.match(line)
            if m:
                pin = m.group(1)
                continue
            m = dir_re.match(line)
            if m and cell and pin and m.group(1) in ("output", "inout"):
                outputs[cell].add(pin)
    if not outputs:
        raise ConversionError(f"no cell found in {path}")
    return outputs


# ---------------------------------------------------------------- Verilog

TOKEN = re.compile(r"""
    (?P<esc>\\\S+)                      # escaped identifier, ends at white space
  | (?P<num>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<sym>[()\[\]{}:;,.=#])
  | (?P<bad>\S)
""", re.X)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    toks = []
    for m in TOKEN.finditer(text):
        kind = m.lastgroup
        val = m.group(kind)
        if kind == "bad":
            raise ConversionError(f"unexpected character {val!r} in the netlist")
        if kind == "esc":
            kind, val = "id", val[1:]
        toks.append((kind, val))
    return toks


class Parser:
    def __init__(self, toks):
        self.toks, self.i = toks, 0

    def peek(self, k=0):
        j = self.i + k
        return self.toks[j] if j < len(self.toks) else (None, None)

    def take(self, val=None):
        tok = self.peek()
        if tok[0] is None:
            raise ConversionError("unexpected end of the netlist")
        if val is not None and tok[1] != val:
            raise ConversionError(f"expected {val!r}, found {tok[1]!r}")
        self.i += 1
        return tok[1]

    def ident(self):
        kind, val = self.peek()
        if kind != "id":
            raise ConversionError(f"expected a name, found {val!r}")
        self.i += 1
        return val

    def integer(self):
        kind, val = self.peek()
        if kind != "num" or not val.isdigit():
            raise ConversionError(f"expected an index, found {val!r}")
        self.i += 1
        return int(val)

    def skip_parens(self):
        depth = 0
        while True:
            v = self.take()
            depth += v == "("
            depth -= v == ")"
            if depth == 0:
                return


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []      # names, in header order
        self.dirs = {}       # port name -> input/output/inout
        self.ranges = {}     # net name -> (msb, lsb) or None
        self.assigns = []    # (lhs bits, rhs bits)
        self.instances = []  # (cell, inst, {pin: bits})


def parse_verilog(text):
    p = Parser(tokenize(text))
    modules = {}
    while p.peek()[0] is not None:
        if p.take() != "module":
            continue
        m = Module(p.ident())
        if p.peek()[1] == "#":
            p.take()
            p.skip_parens()
        if p.peek()[1] == "(":
            p.take("(")
            while p.peek()[1] != ")":
                if p.peek()[0] is None:
                    raise ConversionError(f"module {m.name}: the netlist ends in its port list")
                if p.peek()[1] in ("input", "output", "inout"):
                    raise ConversionError("ANSI port declarations are not supported")
                m.ports.append(p.ident())
                if p.peek()[1] == ",":
                    p.take()
            p.take(")")
        p.take(";")
        parse_body(p, m)
        modules[m.name] = m
    return modules


def parse_range(p):
    if p.peek()[1] != "[":
        return None
    p.take("[")
    msb = p.integer()
    p.take(":")
    lsb = p.integer()
    p.take("]")
    return (msb, lsb)


def parse_body(p, m):
    while True:
        if p.peek()[0] is None:
            raise ConversionError(f"module {m.name} has no endmodule")
        word = p.take()
        if word == "endmodule":
            return
        if word in ("input", "output", "inout", "wire"):
            rng = parse_range(p)
            while True:
                name = p.ident()
                if word != "wire":
                    m.dirs[name] = word
                if name in m.ranges and m.ranges[name] != rng:
                    raise ConversionError(f"net {name} declared with two widths")
                m.ranges[name] = rng
                if p.take() == ";":
                    break
        elif word == "assign":
            lhs = parse_expr(p, m)
            p.take("=")
            rhs = parse_expr(p, m)
            p.take(";")
            m.assigns.append((lhs, rhs))
        elif word in ("reg", "always", "initial", "function", "task", "generate"):
            raise ConversionError(f"'{word}' in a gate-level netlist: not a mapped netlist")
        else:
            cell = word
            if p.peek()[1] == "#":
                raise ConversionError(f"parameters on instance of {cell} are not supported")
            inst = p.ident()
            p.take("(")
            pins = {}
            while p.peek()[1] != ")":
                if p.peek()[0] is None:
                    raise ConversionError(f"instance {inst}: the netlist ends inside it")
                if p.peek()[1] != ".":
                    raise ConversionError(f"instance {inst}: positional connections are not supported")
                p.take(".")
                pin = p.ident()
                p.take("(")
                bits = [] if p.peek()[1] == ")" else parse_expr(p, m)
                p.take(")")
                if pin in pins:
                    raise ConversionError(f"instance {inst}: pin {pin} connected twice")
                pins[pin] = bits
                if p.peek()[1] == ",":
                    p.take()
            p.take(")")
            p.take(";")
            m.instances.append((cell, inst, pins))


def net_bits(m, name):
    if name not in m.ranges:
        raise ConversionError(f"net {name} is not declared")
    rng = m.ranges[name]
    if rng is None:
        return [(name, None)]
    msb, lsb = rng
    step = 1 if msb >= lsb else -1
    return [(name, i) for i in range(lsb, msb + step, step)]  # LSB first


def parse_expr(p, m):
    """Bits of an expression, LSB first."""
    kind, val = p.peek()
    if val == "{":
        p.take("{")
        parts = [parse_expr(p, m)]
        while p.peek()[1] == ",":
            p.take(",")
            parts.append(parse_expr(p, m))
        p.take("}")
        bits = []
        for part in reversed(parts):  # the last item is the least significant
            bits += part
        return bits
    if kind == "num":
        raise ConversionError(f"constant {val} in the netlist: map constants to tie cells (conb)")
    name = p.ident()
    if p.peek()[1] != "[":
        return net_bits(m, name)
    p.take("[")
    hi = p.integer()
    if p.peek()[1] == ":":
        p.take(":")
        lo = p.integer()
    else:
        lo = hi
    p.take("]")
    full = net_bits(m, name)
    idx = {b[1] for b in full}
    step = 1 if hi >= lo else -1
    sel = [(name, i) for i in range(lo, hi + step, step)]
    for b in sel:
        if b[1] not in idx:
            raise ConversionError(f"bit {name}[{b[1]}] is out of range")
    return sel


# ---------------------------------------------------------------- conversion

def bit_label(bit):
    name, idx = bit
    return name if idx is None else f"{name}[{idx}]"


def convert(text, spice_cells, outputs, top=None, source="netlist", wire_ff=None):
    modules = parse_verilog(text)
    if not modules:
        raise ConversionError("no module in the netlist")
    if top is None:
        if len(modules) != 1:
            raise ConversionError(f"several modules ({', '.join(modules)}): give --top")
        top = next(iter(modules))
    if top not in modules:
        raise ConversionError(f"module {top} not found")
    m = modules[top]
    for port in m.ports:
        if port not in m.dirs:
            raise ConversionError(f"port {port} has no direction")

    # union-find over bits, merged by assign statements
    parent = {}

    def find(b):
        parent.setdefault(b, b)
        while parent[b] != b:
            parent[b] = parent[parent[b]]
            b = parent[b]
        return b

    for lhs, rhs in m.assigns:
        if len(lhs) != len(rhs):
            raise ConversionError(f"assign of unequal widths at {bit_label(lhs[0])}")
        for a, b in zip(lhs, rhs):
            parent[find(a)] = find(b)

    # port bits name their nets
    port_nodes = []
    node_of_root = {}
    for port in m.ports:
        for bit in net_bits(m, port):
            node = port.upper() if bit[1] is None else f"{port.upper()}{bit[1]}"
            root = find(bit)
            if root in node_of_root:
                raise ConversionError(
                    f"ports {node_of_root[root]} and {node} are one net: buffer one of them in synthesis")
            node_of_root[root] = node
            port_nodes.append((node, m.dirs[port], root))

    def node(bit):
        root = find(bit)
        if root not in node_of_root:
            name, idx = root
            safe = re.sub(r"[^A-Za-z0-9_]", "_", name)
            node_of_root[root] = f"n_{safe}" + ("" if idx is None else f"_{idx}")
        return node_of_root[root]

    lines = []
    drivers = {}
    loads = {}
    removed = 0
    inst_names = set()
    for cell, inst, pins in m.instances:
        if PHYSICAL_ONLY.match(cell):
            removed += 1
            continue
        if cell not in spice_cells:
            raise ConversionError(f"instance {inst}: unknown cell {cell}")
        if cell not in outputs:
            raise ConversionError(f"instance {inst}: cell {cell} is not in the Liberty file")
        order = spice_cells[cell]
        for pin in pins:
            if pin not in order:
                raise ConversionError(f"instance {inst}: cell {cell} has no pin {pin}")
        xname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        if xname.lower() in inst_names:
            raise ConversionError(f"instance name {xname} is not unique")
        inst_names.add(xname.lower())
        nodes = []
        for pin in order:
            if pin in SUPPLY:
                bits = pins.get(pin)
                if bits:
                    same = [k for k, v in SUPPLY.items() if v == SUPPLY[pin]] + [SUPPLY[pin]]
                    if len(bits) != 1 or bits[0][1] is not None or bits[0][0].upper() not in same:
                        raise ConversionError(f"instance {inst}: supply pin {pin} tied to {bit_label(bits[0])}")
                nodes.append(SUPPLY[pin])
                continue
            is_out = pin in outputs[cell]
            bits = pins.get(pin, [])
            if len(bits) > 1:
                raise ConversionError(f"instance {inst}: pin {pin} connected to {len(bits)} bits")
            if not bits:
                if not is_out:
                    raise ConversionError(f"instance {inst}: input pin {pin} of {cell} is not connected")
                nodes.append(f"nc_{xname[1:]}_{pin}")  # unused output: its own node
                continue
            n = node(bits[0])
            if is_out:
                if n in drivers:
                    raise ConversionError(f"net {n} has two drivers: {drivers[n]} and {inst}.{pin}")
                drivers[n] = f"{inst}.{pin}"
            else:
                loads.setdefault(n, []).append(f"{inst}.{pin}")
            nodes.append(n)
        lines.append(f"{xname} {' '.join(nodes)} {cell}")

    for n, d, root in port_nodes:
        if d == "input":
            if n in drivers:
                raise ConversionError(f"input port {n} is driven by {drivers[n]}")
            drivers[n] = "port"
        elif d == "output" and n not in drivers:
            raise ConversionError(f"output port {n} has no driver")
    for n, who in loads.items():
        if n not in drivers:
            raise ConversionError(f"net {n} has no driver (read by {who[0]})")

    names = [n for n, _, _ in port_nodes] + ["VDD", "VSS"]
    all_nodes = set(names) | set(node_of_root.values())
    lowered = {}
    for n in all_nodes:
        if n.lower() in lowered and lowered[n.lower()] != n:
            raise ConversionError(f"nodes {n} and {lowered[n.lower()]} differ only in case")
        lowered[n.lower()] = n

    out = [f"* Generated by scripts/v2spice.py from {source}: do not edit, rebuilt on every build.",
           f"* {len(lines)} sky130_fd_sc_hd cells; VPWR/VPB on VDD, VGND/VNB on VSS"
           + (f"; {removed} fill/tap/decap cells dropped." if removed else "."),
           f".subckt {top} {' '.join(names)}"]
    out += lines
    if wire_ff is not None:
        # estimated wire load on every net a cell drives: wire_ff[0] fF plus wire_ff[1] fF a load
        base, per = wire_ff
        out.append(f"* estimated wire loads: {base:g} fF plus {per:g} fF a load on each driven net")
        for k, n in enumerate(sorted(d for d in drivers if drivers[d] != "port")):
            c = base + per * len(loads.get(n, []))
            out.append(f"CW{k} {n} VSS {c:g}f")
    out += [f".ends {top}", ""]
    return "\n".join(out), len(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("-o", "--output", required=True)
    ap.add_argument("--top")
    ap.add_argument("--spice-lib", default=DEFAULT_SPICE_LIB)
    ap.add_argument("--liberty", default=DEFAULT_LIBERTY)
    ap.add_argument("--wire-ff", nargs=2, type=float, metavar=("BASE", "PER_LOAD"),
                    help="add an estimated wire load of BASE + PER_LOAD * loads fF on each driven net")
    args = ap.parse_args(argv)
    try:
        with open(args.netlist) as f:
            text = f.read()
        spice_cells = read_spice_headers(args.spice_lib)
        outputs = read_liberty_outputs(args.liberty)
        deck, count = convert(text, spice_cells, outputs, args.top, source=args.netlist,
                              wire_ff=args.wire_ff)
    except (ConversionError, OSError) as e:
        print(f"v2spice: error: {e}", file=sys.stderr)
        return 1
    with open(args.output, "w") as f:
        f.write(deck)
    print(f"v2spice: {count} cells -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
