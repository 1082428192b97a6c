"""kf_ctrl unit test in Icarus (iverilog -g2012): the RTL and the synthesised gate level.

tests/ctrl/tb_kf_ctrl.sv is self-checking: reset with RST_N low and with READY low
(asynchronous, outputs at once), arming after two clock edges of forward current only,
calibrations against hidden best codes 45, 0, 63 and 20 starting in both directions,
DELAY never moving while FLIP is high or within a clock period of its end, CAL_DONE after
the sixth decision, KILL after the second clock edge of a stuck FLIP and no decision from
it, no flip back after a flip, and no unknown output after the reset. It ends with
"RESULT errors=N decisions=M"; 32 decisions are scripted.

Two runs show that the bench has teeth: a forced unknown output, and a copy of the RTL
with a deliberate test bug (the fwd history not flushed by FLIP) must both fail.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "kf_ctrl.sv"
TB = ROOT / "tests" / "ctrl" / "tb_kf_ctrl.sv"
GATE = ROOT / "build" / "rtl" / "kf_ctrl.v"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL_MODELS = [HD / "verilog" / "primitives.v", HD / "verilog" / "sky130_fd_sc_hd.v"]
DECISIONS = 32



def result(text):
    """(errors, decisions) from the bench's last line; a missing line raises."""
    m = re.search(r"^RESULT errors=(\d+) decisions=(\d+)$", text, re.M)
    if not m:
        raise ValueError("the bench printed no RESULT line:\n" + text[-2000:])
    return int(m.group(1)), int(m.group(2))


def simulate(tmp_path, sources, defines=()):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    vvp = tmp_path / "tb.vvp"
    cmd = ["iverilog", "-g2012", "-s", "tb_kf_ctrl", "-o", str(vvp)]
    cmd += [f"-D{d}" for d in defines] + [str(s) for s in sources] + [str(TB)]
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout


@pytest.fixture(scope="module")
def built():
    """The gate-level netlist and its co-simulation build, rebuilt by `make ctrl`."""
    r = subprocess.run(["make", "-C", str(ROOT), "ctrl"], capture_output=True, text=True,
                       timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    assert GATE.exists() and (ROOT / "build" / "rtl" / "kf_ctrl_cosim.vvp").exists()
    return GATE


def test_rtl(tmp_path):
    out = simulate(tmp_path, [RTL])
    assert "ERROR" not in out, out
    assert result(out) == (0, DECISIONS)
    assert len(re.findall(r"^calibration: best (\d+) -> frozen \1 ", out, re.M)) == 4


def test_gate_level(tmp_path, built):
    out = simulate(tmp_path, CELL_MODELS + [built], defines=("FUNCTIONAL", "UNIT_DELAY=#1"))
    assert "ERROR" not in out, out
    assert result(out) == (0, DECISIONS)
    assert len(re.findall(r"^calibration: best (\d+) -> frozen \1 ", out, re.M)) == 4


def test_bench_fails_on_an_unknown_output(tmp_path):
    out = simulate(tmp_path, [RTL], defines=("INJECT_X",))
    errors, _ = result(out)
    assert errors > 0
    assert "unknown output" in out


def test_bench_fails_on_stale_arming(tmp_path):
    """Deliberate test bug: the comparator synchronisers and the fwd history are not
    flushed by FLIP, so samples from before a flip re-arm it while both comparators are
    still high, and TRIG fires a flip back."""
    src = RTL.read_text()
    bug = src.replace(
        "  always_ff @(posedge clk or negedge fl_n)\n    if (!fl_n) begin\n      zp_s",
        "  always_ff @(posedge clk or negedge rst_q_n)\n    if (!rst_q_n) begin\n      zp_s")
    bug = bug.replace("      fwd_q <= 1'b0;\n      armed <= 1'b0;",
                      "      armed <= 1'b0;")
    bug = bug.replace("      fwd_q <= fwd;\n      armed <= armed | (fwd & fwd_q);\n    end",
                      "      armed <= armed | (fwd & fwd_q);\n    end\n"
                      "  always_ff @(posedge clk or negedge rst_q_n)\n"
                      "    if (!rst_q_n) fwd_q <= 1'b0; else fwd_q <= fwd;")
    assert bug.count("negedge rst_q_n") == src.count("negedge rst_q_n") + 2, \
        "the deliberate test bug no longer applies to rtl/kf_ctrl.sv"
    copy = tmp_path / "kf_ctrl_bug.sv"
    copy.write_text("// DELIBERATE TEST BUG: FLIP does not flush the fwd history.\n" + bug)
    out = simulate(tmp_path, [copy])
    errors, _ = result(out)
    assert errors > 0
    assert "flip back" in out


def test_result_parser_rejects_a_missing_line():
    with pytest.raises(ValueError):
        result("calibration: best 45 -> frozen 45\n")


def test_cosim_wrapper_matches_netlist(built):
    """The co-simulated form (benches/cosim/kf_ctrl_cosim.spice): the ports of the
    gate-level module in its order (buses LSB first, then VDD VSS), one transistor copy of
    the netlist's input buffer on each input, one output buffer on each output, and the
    d_cosim vectors in the module's port order with buses MSB first."""
    gate = GATE.read_text()
    m = re.search(r"module kf_ctrl\((.*?)\);", gate, re.S)
    ports = [p.strip() for p in m.group(1).split(",")]
    widths = {}
    for kind, msb, name in re.findall(r"^\s*(input|output)\s+(?:\[(\d+):0\]\s+)?(\w+);",
                                      gate, re.M):
        widths[name] = (kind, int(msb) + 1 if msb else 1)
    pins, vec_in, vec_out = [], [], []
    for p in ports:
        kind, w = widths[p]
        bits = [f"{p.upper()}{i}" for i in range(w)] if w > 1 else [p.upper()]
        pins += bits
        (vec_in if kind == "input" else vec_out).extend(reversed(bits))
    text = (ROOT / "benches" / "cosim" / "kf_ctrl_cosim.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    head = re.search(r"^\.subckt kf_ctrl (.*)$", joined, re.M).group(1).split()
    assert head == pins + ["VDD", "VSS"]
    # the wrapper loads each input with one transistor buf_1 (XIB, pin A first) and drives
    # each output from one (XOB, pin X sixth), as the netlist's own port buffers stand
    xlines = [l.split() for l in joined.splitlines() if l.startswith(("XIB", "XOB"))]
    for name in ports:
        kind, w = widths[name]
        bits = [f"{name.upper()}{i}" for i in range(w)] if w > 1 else [name.upper()]
        for b in bits:
            hits = [x for x in xlines if (x[0].startswith("XIB") and x[1] == b) or
                    (x[0].startswith("XOB") and x[6] == b)]
            assert len(hits) == 1 and hits[0][-1] == "sky130_fd_sc_hd__buf_1", (b, hits)
            assert hits[0][0].startswith("XIB" if kind == "input" else "XOB"), (b, hits)
        # in the netlist, an input port reaches only the A pin of buf_1 cells
        if kind == "input":
            users = re.findall(r"sky130_fd_sc_hd__(\w+) \S+ \((?:\s*\.\w+\([^()]*\),)*"
                               r"\s*\.(\w+)\(" + name + r"(?:\[\d\])?\)", gate)
            assert users and all(u == ("buf_1", "A") for u in users), (name, users)
    # the d_cosim instance: inputs, then outputs, each bus MSB first
    ain = re.search(r"^AIN \[(.*?)\] \[(.*?)\]", joined, re.M)
    alg = re.search(r"^ALG \[(.*?)\]\s+\[(.*?)\]", joined, re.M)
    aout = re.search(r"^AOUT \[(.*?)\] \[(.*?)\]", joined, re.M)
    assert ain.group(1).split() == vec_in
    assert ain.group(2).split() == alg.group(1).split()
    assert alg.group(2).split() == aout.group(1).split()
    outs = aout.group(2).split()
    assert len(outs) == len(vec_out)
    for o, p in zip(outs, vec_out):
        x = [l.split() for l in joined.splitlines() if l.startswith("XOB") and
             l.split()[1] == o]
        assert len(x) == 1 and x[0][6] == p, (o, p, x)
