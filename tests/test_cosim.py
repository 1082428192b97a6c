"""The co-simulated kf_ctrl: the d_cosim vectors map onto the right SPICE pins.

Runs tests/cases/cosim_ctrl.sp (a fast clock, seven flips with a known answer and a KILL)
with ngspice from the project's root; needs build/rtl/kf_ctrl_cosim.vvp (`make ctrl`).
"""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VVP = os.path.join(ROOT, "build", "rtl", "kf_ctrl_cosim.vvp")


def run_deck():
    assert os.path.isfile(VVP), "build/rtl/kf_ctrl_cosim.vvp is missing: run `make ctrl`"
    # the deck names the kit under /opt/pdk; run it from the project's root with PDK_ROOT
    with open(os.path.join(ROOT, "tests", "cases", "cosim_ctrl.sp")) as f:
        deck = f.read().replace("/opt/pdk/", os.environ.get("PDK_ROOT", "/opt/pdk") + "/")
    tmp = os.path.join(ROOT, "build", "cosim_ctrl.sp")
    with open(tmp, "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", tmp], cwd=ROOT, capture_output=True, text=True,
                       timeout=600)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-3000:]
    m = re.search(r"cosim: code (\S+) cal_done (\S+) armed15 (\S+) cal60 (\S+) kill88 (\S+)",
                  out)
    assert m, "no result line:\n" + out[-3000:]
    return out, [float(x) for x in m.groups()]


def test_cosim_known_answer():
    out, (code, cal_done, armed15, cal60, kill88) = run_deck()
    # the search's six decisions, MSB first: early, early, late, early, late, late -> 52
    assert code == 52, f"frozen code {code}, expected 52 (11 would be a swapped bus)"
    assert cal_done == 1
    assert armed15 > 1.5, "ARMED did not rise after forward current at two clock edges"
    assert cal60 < 0.3, "CAL_DONE high before the sixth decision"
    assert kill88 > 1.5, "KILL did not rise on a FLIP held over two clock edges"
    # the logic's own lines: the codes it took, in order
    codes = [int(c) for c in re.findall(r"ctrl: code (\d+) at", out)]
    assert codes == [32, 48, 56, 52, 54, 53, 52], codes
