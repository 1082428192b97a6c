"""kf_ctrl power-up in Icarus: the synthesised gate-level netlist (build/rtl/kf_ctrl.v, `make
ctrl`) with the kit's cell models, RST_N and READY high from time 0 (VHIGH first, RST_N rising
with VDD: design review T4), so that only POR_N, low until kf_ref's delay has passed, can
reset the registers. tests/ctrl/tb_powerup.sv checks, four clock periods after POR_N rises,
that no output is unknown and that the logic is in its reset state.

The registers start unknown (as the cell models power up), or hold states deposited at
time 0: random ones, and each flip-flop at the opposite of its reset value (CAL_DONE high,
the reset synchroniser released: the case of T4). Both must end in the reset state. Without
the POR_N pulse the unknown start must stay unknown and the opposite start must stay out of
reset: those two runs must fail, which shows that the bench can fail.
"""
import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "ctrl" / "tb_powerup.sv"
GATE = ROOT / "build" / "rtl" / "kf_ctrl.v"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL_MODELS = [HD / "verilog" / "primitives.v", HD / "verilog" / "sky130_fd_sc_hd.v"]

# the kit's flip-flops in their functional models: the net that holds the UDP's reset or set
# off, its clock as the UDP sees it, and the value that reset gives
FLOPS = {
    "dfrtp": ("RESET", "CLK", 0),
    "dfstp": ("SET", "CLK", 1),
    "dfrtn": ("RESET", "intclk", 0),
}


def flops(netlist_text):
    """[(instance, cell kind)] of every flip-flop, in netlist order; an unknown flip-flop
    type or a netlist without any raises."""
    found = []
    for kind, inst in re.findall(r"^\s*sky130_fd_sc_hd__(d\w+?)_\d+\s+(\S+)\s*\(",
                                 netlist_text, re.M):
        if kind.startswith("df") or kind.startswith("dl") or kind.startswith("sdf"):
            if kind not in FLOPS:
                raise ValueError(f"flip-flop type {kind} ({inst}) has no deposit recipe")
            found.append((inst, kind))
    if not found:
        raise ValueError("no flip-flop found in the netlist")
    return found


def ref_name(inst):
    """A hierarchical name under dut for an instance (escaped names keep their space)."""
    return "dut." + (inst + " " if inst.startswith("\\") else inst)


def deposit_svh(ff):
    """An initial block that loads +deposit=FILE (one bit a line) into the flip-flops."""
    n = len(ff)
    lines = [f"// written by tests/test_powerup.py from build/rtl/kf_ctrl.v: {n} flip-flops",
             "initial begin : deposit",
             "  string f;",
             f"  logic dep [0:{n - 1}];",
             '  if ($value$plusargs("deposit=%s", f)) begin',
             "    $readmemb(f, dep);"]
    for k, (inst, kind) in enumerate(ff):
        hold, clk, _ = FLOPS[kind]
        r = ref_name(inst)
        lines.append(f"    force {r}.{hold} = 1'b0; force {r}.{clk} = 1'b0; "
                     f"if (dep[{k}]) force {r}.D = 1'b1; else force {r}.D = 1'b0;")
    lines.append("    #2;")
    for inst, kind in ff:
        lines.append(f"    force {ref_name(inst)}.{FLOPS[kind][1]} = 1'b1;")
    lines.append("    #2;")
    for inst, kind in ff:
        hold, clk, _ = FLOPS[kind]
        r = ref_name(inst)
        lines.append(f"    release {r}.{clk}; release {r}.D; release {r}.{hold};")
    lines += ["  end", "end"]
    return "\n".join(lines) + "\n"


def result(text):
    """errors from the bench's last line; a missing line raises."""
    m = re.search(r"^RESULT errors=(\d+)$", text, re.M)
    if not m:
        raise ValueError("the bench printed no RESULT line:\n" + text[-2000:])
    return int(m.group(1))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bench compiled once on the gate-level netlist (rebuilt by `make ctrl`)."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    r = subprocess.run(["make", "-C", str(ROOT), "ctrl"], capture_output=True, text=True,
                       timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    d = tmp_path_factory.mktemp("powerup")
    ff = flops(GATE.read_text())
    (d / "deposit.svh").write_text(deposit_svh(ff))
    vvp = d / "tb.vvp"
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", str(d),
           "-s", "tb_powerup", "-o", str(vvp)] + [str(c) for c in CELL_MODELS] + \
          [str(GATE), str(TB)]
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return d, vvp, ff


def run(bench, *plusargs):
    d, vvp, _ = bench
    r = subprocess.run(["vvp", "-n", str(vvp)] + list(plusargs), capture_output=True,
                       text=True, timeout=120, cwd=d)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout


def write_deposit(bench, name, bits):
    d, _, ff = bench
    assert len(bits) == len(ff)
    f = d / name
    f.write_text("".join(f"{b}\n" for b in bits))
    return f"+deposit={f}"


def opposite_of_reset(ff):
    return [1 - FLOPS[kind][2] for _, kind in ff]


def test_from_unknown(bench):
    out = run(bench)
    assert result(out) == 0, out


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_from_random_states(bench, seed):
    rng = random.Random(seed)
    bits = [rng.randint(0, 1) for _ in bench[2]]
    out = run(bench, write_deposit(bench, f"random{seed}.mem", bits))
    assert result(out) == 0, out


def test_from_opposite_of_reset(bench):
    out = run(bench, write_deposit(bench, "opposite.mem", opposite_of_reset(bench[2])))
    assert result(out) == 0, out


def test_fails_unknown_without_por_pulse(bench):
    out = run(bench, "+no_por")
    assert result(out) > 0
    assert "unknown output" in out


def test_fails_out_of_reset_without_por_pulse(bench):
    out = run(bench, "+no_por",
              write_deposit(bench, "opposite.mem", opposite_of_reset(bench[2])))
    assert result(out) > 0
    assert "not the reset state" in out


def test_deposit_is_loaded(bench):
    """The deposit reaches the flip-flops: with POR_N high throughout, the deposited
    CAL_DONE (high) is still there at the end of the run, and the code is not 32."""
    d, vvp, ff = bench
    out = run(bench, "+no_por",
              write_deposit(bench, "opposite.mem", opposite_of_reset(ff)))
    m = re.search(r"^state delay=([01]{6}) cal_done=([01])", out, re.M)
    assert m, out
    assert m.group(2) == "1" and m.group(1) != "100000"


def test_result_parser_rejects_a_missing_line():
    with pytest.raises(ValueError):
        result("state delay=100000 cal_done=0 armed=0 kill=0\n")


def test_flops_rejects_a_netlist_without_flip_flops():
    with pytest.raises(ValueError):
        flops("module kf_ctrl(a, y);\n  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y));\nendmodule\n")


def test_flops_rejects_an_unknown_flip_flop():
    with pytest.raises(ValueError):
        flops("  sky130_fd_sc_hd__dfxtp_1 _5_ (\n    .CLK(c), .D(d), .Q(q)\n  );\n")
