#!/usr/bin/env python3
"""Write the ngspice control lines that measure every g5v0d10v5 device's voltages.

The device ratings of the kimflip specification, section 6 (gate 5.5 V, drain 10.5 V), are
checked on every sky130_fd_pr__{n,p}fet_g5v0d10v5 in a bench. This generator flattens the
bench deck's hierarchy (the deck's top-level X lines, the project's cells and top level),
finds every such device with its drain, gate, source and body nets as ngspice names them,
and writes two files for the deck's .control block:

  PREFIX_save.inc  `save` lines for every net that touches such a device (before `tran`)
  PREFIX_meas.inc  for each device, the largest |Vgs|, |Vgd|, |Vgb| and |Vds| of the run,
                   printed as "rating: PATH VGS VGD VGB VDS" (after each `tran`)

scripts/ratings.py reads those lines and prints v_gate_max and v_drain_max.

Usage: ratings_ctl.py DECK PREFIX NETLIST [NETLIST ...]
"""
import os
import sys

RATED = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")


def logical_lines(path):
    """SPICE lines with continuations joined, comments dropped, lower case."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            if ";" in s:
                s = s.split(";", 1)[0].strip()
            if s.startswith("+"):
                if not out:
                    raise ValueError(f"{path}: continuation before any line")
                out[-1] += " " + s[1:].strip()
            else:
                out.append(s)
    return [l.lower() for l in out]


def instance(line):
    """(name, nodes, subckt) of an X line; parameters (k=v) are dropped."""
    toks = [t for t in line.split() if "=" not in t]
    if len(toks) < 2:
        raise ValueError(f"malformed instance: {line}")
    return toks[0], toks[1:-1], toks[-1]


def parse(paths):
    """Subcircuit definitions {name: (ports, [instances])} of all the files."""
    subckts = {}
    for path in paths:
        cur = None
        for line in logical_lines(path):
            toks = line.split()
            if toks[0] == ".subckt":
                ports = [t for t in toks[2:] if "=" not in t]
                cur = (toks[1], ports, [])
            elif toks[0] == ".ends":
                if cur is None:
                    raise ValueError(f"{path}: .ends without .subckt")
                subckts[cur[0]] = (cur[1], cur[2])
                cur = None
            elif cur is not None and toks[0].startswith("x"):
                cur[2].append(instance(line))
        if cur is not None:
            raise ValueError(f"{path}: .subckt {cur[0]} has no .ends")
    return subckts


def top_instances(deck, seen=None):
    """X lines of the deck outside subcircuits and the .control block, following the
    deck's own .include lines (paths from the project's root, as signoff reads them)."""
    seen = set() if seen is None else seen
    seen.add(os.path.abspath(deck))
    insts, depth, control = [], 0, False
    for line in logical_lines(deck):
        toks = line.split()
        if toks[0] == ".include" and not control and depth == 0:
            inc = toks[1].strip("'\"")
            if not os.path.exists(inc):
                raise ValueError(f"{deck}: included file {inc} is missing")
            if os.path.abspath(inc) not in seen:
                insts += top_instances(inc, seen)
        elif toks[0] == ".control":
            control = True
        elif toks[0] == ".endc":
            control = False
        elif toks[0] == ".subckt":
            depth += 1
        elif toks[0] == ".ends":
            depth -= 1
        elif not control and depth == 0 and toks[0].startswith("x"):
            insts.append(instance(line))
    return insts


def flatten(insts, subckts, prefix, netmap, found):
    for name, nodes, sub in insts:
        path = f"{prefix}{name}"
        full = [netmap.get(n, n) for n in nodes]
        if sub in RATED:
            if len(full) != 4:
                raise ValueError(f"{path}: a MOS needs d g s b, got {nodes}")
            found.append((path, full))
        elif sub in subckts:
            ports, inner = subckts[sub]
            if len(ports) != len(full):
                raise ValueError(f"{path}: {sub} has {len(ports)} ports, {len(full)} given")
            m = dict(zip(ports, full))
            local = {}
            for _, n_inner, _ in inner:
                for n in n_inner:
                    if n not in m and n != "0":
                        local[n] = f"{path}.{n}"
            flatten(inner, subckts, f"{path}.", {**local, **m, "0": "0"}, found)
        # anything else (kit standard cells, kit devices) holds no rated device


def vexpr(a, b):
    if a == "0" and b == "0":
        return "0"
    if b == "0":
        return f"v({a})"
    if a == "0":
        return f"-v({b})"
    return f"v({a})-v({b})"


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    deck, prefix, netlists = argv[1], argv[2], argv[3:]
    subckts = parse(netlists)
    found = []
    flatten(top_instances(deck), subckts, "", {"0": "0"}, found)
    if not found:
        sys.exit(f"ratings_ctl: no g5v0d10v5 device under {deck}")
    nets = sorted({n for _, nodes in found for n in nodes if n != "0"})
    with open(prefix + "_save.inc", "w") as f:
        f.write(f"* generated by scripts/ratings_ctl.py from {deck}: do not edit\n")
        for i in range(0, len(nets), 8):
            f.write("save " + " ".join(f"v({n})" for n in nets[i:i + 8]) + "\n")
    with open(prefix + "_meas.inc", "w") as f:
        f.write(f"* generated by scripts/ratings_ctl.py from {deck}: do not edit\n")
        for path, (d, g, s, b) in found:
            f.write(f"let r_gs = vecmax(abs({vexpr(g, s)}))\n")
            f.write(f"let r_gd = vecmax(abs({vexpr(g, d)}))\n")
            f.write(f"let r_gb = vecmax(abs({vexpr(g, b)}))\n")
            f.write(f"let r_ds = vecmax(abs({vexpr(d, s)}))\n")
            f.write(f'echo "rating: {path} $&r_gs $&r_gd $&r_gb $&r_ds"\n')
    print(f"ratings_ctl: {len(found)} devices, {len(nets)} nets from {deck}")


if __name__ == "__main__":
    main(sys.argv)
