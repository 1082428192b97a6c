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
SPICE = ROOT / "build" / "rtl" / "kf_ctrl.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL_MODELS = [HD / "verilog" / "primitives.v", HD / "verilog" / "sky130_fd_sc_hd.v"]
DECISIONS = 32

HEADER = (".subckt kf_ctrl CLK RST_N READY ZC_P ZC_N FLIP RES DELAY0 DELAY1 DELAY2 DELAY3 "
          "DELAY4 DELAY5 CAL_DONE ARMED KILL VDD VSS")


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
    """The gate-level netlist and its SPICE subcircuit, rebuilt by `make ctrl`."""
    r = subprocess.run(["make", "-C", str(ROOT), "ctrl"], capture_output=True, text=True,
                       timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    assert GATE.exists() and SPICE.exists()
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


def test_spice_subcircuit(built):
    """The SPICE netlist: generated header, the subcircuit's port order, kit cells only,
    each with the kit header's pin count."""
    from_kit = {}
    lines = (HD / "spice" / "sky130_fd_sc_hd.spice").read_text().splitlines()
    for i, line in enumerate(lines):
        if line.startswith(".subckt"):
            words = line.split()
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                words += lines[j][1:].split()
                j += 1
            from_kit[words[1]] = len(words) - 2
    text = SPICE.read_text().splitlines()
    assert text[0].startswith("* Generated by scripts/v2spice.py")
    assert HEADER in text
    insts = [l.split() for l in text if l.startswith("X")]
    assert 40 <= len(insts) <= 100
    for words in insts:
        assert words[-1] in from_kit, words
        assert len(words) - 2 == from_kit[words[-1]], words
    # besides the cells only estimated wire loads: one capacitor from a net to VSS, a few fF
    caps = [l.split() for l in text if l.startswith("CW")]
    for name, net, gnd, val in caps:
        assert gnd == "VSS" and net != "VSS", (name, net, gnd)
        assert val.endswith("f") and 0 < float(val[:-1]) <= 60, (name, val)
    assert len(caps) >= len(insts) // 2
    body = [l for l in text if l and not l.startswith(("*", "X", "CW", ".subckt", ".ends"))]
    assert body == [], body  # no source, switch or other element
