#!/usr/bin/env python3
"""harvest_run

The harvest bench: the whole macro's run, its device ratings, and its frozen code in the
flip path.

Runs, in the bench's folder ($SIGNOFF_DIR), with the corner's header and netlist
($SIGNOFF_HEADER, $SIGNOFF_NETLIST):

  1. benches/harvest.sp, the whole macro with kf_ctrl co-simulated (log harvest.log);
  2. scripts/ratings.py on that log (v_gate_max, v_drain_max);
  3. benches/codeloss.sp with .param cfz set to the code that the whole macro's search froze
     (read from the harvest's "code = N" line): the flip path's best code in each flip
     direction, climbed to from that code, and code_loss, the larger over the two directions
     of the best flip ratio less that of the frozen code (log codeloss.log).

Each log is copied to standard output, where the sign-off tool reads the figures. Exits 1 when
a simulation fails (ngspice's exit status, or an "Error" line in its log), when the harvest
prints no frozen code or one that is not a whole number from 0 to 63, or when the ratings
fail, or when the harvest did not calibrate. A deck's relative includes (from the project's
root) are written into it, and $ROOT is the project's root, as the sign-off tool does for
plain decks; the header's parameters (the corner's, and those of `--at`) win over a deck's
own defaults.

Usage: harvest_run.py   (from the project's root, as the sign-off tool starts a command)
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ratings  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODE_LINE = re.compile(r"^\s*code\s*=\s*(\S+)\s*$")
CAL_LINE = re.compile(r"^\s*cal_flips\s*=\s*(\S+)\s*$")
# ngspice's errors, and a co-simulation whose program did not load (ngspice goes on without it)
ERROR_LINE = re.compile(r"^\s*error\b|unable to open", re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def frozen_code(lines):
    """The last "code = N" line's N as an int from 0 to 63, from a run that calibrated (it
    printed cal_flips, which the harvest deck prints only once CAL_DONE has risen);
    ValueError otherwise."""
    if not any(CAL_LINE.match(line) for line in lines):
        raise ValueError("the harvest did not calibrate (no 'cal_flips' line): no frozen code")
    found = None
    for n, line in enumerate(lines, 1):
        m = CODE_LINE.match(line)
        if m:
            found = (n, m.group(1))
    if found is None:
        raise ValueError("the harvest printed no frozen code (no 'code = N' line)")
    n, tok = found
    if not re.fullmatch(NUMBER, tok):
        raise ValueError(f"line {n}: the frozen code is not a number: {tok!r}")
    val = float(tok)
    code = round(val)
    if abs(val - code) > 1e-6 or not 0 <= code <= 63:
        raise ValueError(f"line {n}: the frozen code is not a whole number from 0 to 63: {tok}")
    return code


def sim_errors(lines):
    """The lines of an ngspice log that report an error."""
    return [line.rstrip() for line in lines if ERROR_LINE.search(line)]


def inline(lines, root, depth=0):
    """The lines with each .include of a relative path (from the project's root) replaced by
    that file's lines, recursively, and $ROOT by the project's root."""
    if depth > 20:
        raise ValueError("includes nested more than 20 deep")
    out = []
    for line in lines:
        m = INCLUDE_LINE.match(line)
        if m and not os.path.isabs(m.group(1)):
            with open(os.path.join(root, m.group(1))) as f:
                out += inline(f.read().splitlines(), root, depth + 1)
        else:
            out.append(line.replace("$ROOT", root))
    return out


def header_params(header_text):
    """The header's own .param lines (the corner's supplies, the parameters of the run)."""
    return [line.strip() for line in header_text.splitlines()
            if line.strip().lower().startswith(".param ")]


def deck(body, header, netlist, root, params=()):
    """A runnable deck: the body's title line, the header and netlist included, the body's
    includes written out, $ROOT replaced by the project's root, and the given .param lines
    after the body's own (in front of its .control section), so that they win over its
    defaults: ngspice takes a parameter's last definition."""
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("a deck opens with its title line")
    rest = inline(lines[1:], root)
    at = next((i for i, line in enumerate(rest)
               if line.strip().lower().startswith((".control", ".end"))), None)
    if at is None:
        raise ValueError("a deck ends with .end")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    return "\n".join(head + rest[:at] + list(params) + rest[at:]) + "\n"


def run(name, text, folder, root):
    """Writes the deck NAME.sp into folder, runs ngspice on it from root, copies its log to
    standard output and returns the log's lines; RuntimeError when the run fails."""
    sp = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(sp, "w") as f:
        f.write(text)
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", sp], cwd=root, stdout=out,
                             stderr=subprocess.STDOUT)
    with open(log) as f:
        lines = f.readlines()
    sys.stdout.write("".join(lines))
    sys.stdout.flush()
    errs = sim_errors(lines)
    if rc != 0 or errs:
        raise RuntimeError(f"{name}: ngspice exit status {rc}"
                           + (f", {errs[0]}" if errs else ""))
    return lines


def main():
    env = os.environ
    missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not env.get(k)]
    if missing:
        print("harvest_run: not set: " + ", ".join(missing), file=sys.stderr)
        return 1
    folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    root = os.getcwd()
    try:
        with open(header) as f:
            params = header_params(f.read())
        with open(os.path.join(root, "benches/harvest.sp")) as f:
            lines = run("harvest", deck(f.read(), header, netlist, root, params), folder, root)
        rc = ratings.main(["ratings", os.path.join(folder, "harvest.log")])
        if rc != 0:
            return rc
        code = frozen_code(lines)
        with open(os.path.join(root, "benches/codeloss.sp")) as f:
            run("codeloss", deck(f.read(), header, netlist, root,
                                 params + [f".param cfz = {code}"]), folder, root)
    except (OSError, ValueError, RuntimeError) as e:
        print(f"harvest_run: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
