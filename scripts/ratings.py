#!/usr/bin/env python3
"""Device ratings of a bench run: v_gate_max and v_drain_max.

Reads the "rating: PATH VGS VGD VGB VDS" lines that the lines written by
scripts/ratings_ctl.py print into a run's log (one line a device and transient; the
values are the largest magnitudes of that run) and prints:

  v_gate_max = largest |Vgs|, |Vgd| or |Vgb| of any g5v0d10v5 device, in V
  v_drain_max = largest |Vds| of any g5v0d10v5 device, in V

and, as plain words, the device that set each. Fails (exit 1) on a missing log, a log with
no rating line, or a rating line that does not read as a name and four non-negative numbers.

Usage: ratings.py [LOG]   (default: $SIGNOFF_DIR/run.log)
"""
import math
import os
import sys


def read_ratings(lines):
    """[(path, vgs, vgd, vgb, vds)] from the rating lines; ValueError on a garbled one."""
    out = []
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s.startswith("rating:"):
            continue
        toks = s[len("rating:"):].split()
        if len(toks) != 5:
            raise ValueError(f"line {n}: expected a name and four numbers: {s!r}")
        try:
            vals = [float(t) for t in toks[1:]]
        except ValueError:
            raise ValueError(f"line {n}: not a number: {s!r}") from None
        if any(math.isnan(v) or math.isinf(v) or v < 0 for v in vals):
            raise ValueError(f"line {n}: a magnitude must be finite and >= 0: {s!r}")
        out.append((toks[0], *vals))
    if not out:
        raise ValueError("no rating line: the bench did not measure its devices")
    return out


def worst(ratings):
    """((v_gate_max, device), (v_drain_max, device)) over all devices and runs."""
    gate = max(((max(r[1], r[2], r[3]), r[0]) for r in ratings), key=lambda x: x[0])
    drain = max(((r[4], r[0]) for r in ratings), key=lambda x: x[0])
    return gate, drain


def main(argv):
    if len(argv) > 1:
        log = argv[1]
    else:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            print("ratings: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        log = os.path.join(d, "run.log")
    try:
        with open(log) as f:
            ratings = read_ratings(f)
    except (OSError, ValueError) as e:
        print(f"ratings: {log}: {e}", file=sys.stderr)
        return 1
    (g, gdev), (d, ddev) = worst(ratings)
    print(f"v_gate_max = {g:.4f}")
    print(f"v_drain_max = {d:.4f}")
    print(f"ratings: {len(ratings)} device runs; gate worst at {gdev}, drain worst at {ddev}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
