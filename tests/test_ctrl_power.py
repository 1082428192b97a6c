"""scripts/ctrl_power.py: kf_ctrl's frozen supply power from the Liberty."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ctrl_power as cp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def load(lib_text=None):
    with open(os.path.join(CASES, "ctrl_power.v")) as f:
        insts = cp.read_netlist(f.read())
    if lib_text is None:
        with open(os.path.join(CASES, "ctrl_power.lib")) as f:
            lib_text = f.read()
    return insts, cp.read_liberty(lib_text, {c for c, _, _ in insts})


def test_known_answer():
    insts, lib = load()
    leak, e_clk, p = cp.ctrl_power(insts, lib, "clk", 4e3, 1.8)
    # leakage 1 + 2 + 2 + 0.5 nW; clock: the buffer's output 0.010 + 0.020 pJ, and two CLK
    # pins of 0.016 + 0.025 pJ with 1.8 fF * 1.8 V^2 each
    assert leak == pytest.approx(5.5e-9, rel=1e-9)
    assert e_clk == pytest.approx((0.030 + 2 * (0.041 + 0.0018 * 1.8 ** 2)) * 1e-12, rel=1e-9)
    assert p == pytest.approx(5.5e-9 + 4e3 * 0.123664e-12, rel=1e-6)


def test_largest_entry_either_order():
    a = 'rise_power ("t") { values("0.1, 0.3, 0.2"); }'
    b = 'rise_power ("t") { values("0.3, 0.1, 0.2"); }'
    c = 'rise_power ("t") { values("0.2, 0.1, 0.3"); }'
    assert cp._largest(a, "rise_power") == cp._largest(b, "rise_power") == 0.3
    assert cp._largest(c, "rise_power") == 0.3


def test_missing_cell_fails():
    with open(os.path.join(CASES, "ctrl_power.lib")) as f:
        text = f.read()
    text = text.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2")
    with pytest.raises(cp.PowerError, match="inv_1"):
        load(text)


def test_garbled_leakage_fails():
    with open(os.path.join(CASES, "ctrl_power.lib")) as f:
        text = f.read()
    with pytest.raises(cp.PowerError, match="cell_leakage_power"):
        load(text.replace("cell_leakage_power : 2.0;", "cell_leakage_power : two;"))


def test_no_clock_buffer_fails():
    insts, lib = load()
    with pytest.raises(cp.PowerError, match="input buffer"):
        cp.ctrl_power(insts, lib, "nosuchclock")


def test_command_writes_param_and_fails_on_missing_file(tmp_path):
    out = tmp_path / "p.inc"
    ok = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "ctrl_power.py"),
                         os.path.join(CASES, "ctrl_power.v"),
                         os.path.join(CASES, "ctrl_power.lib"), "-o", str(out)],
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert ".param p_ctrl_uw = 0.00599466" in out.read_text()
    bad = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "ctrl_power.py"),
                          os.path.join(CASES, "nofile.v"),
                          os.path.join(CASES, "ctrl_power.lib"), "-o", str(out)],
                         capture_output=True, text=True)
    assert bad.returncode == 1
