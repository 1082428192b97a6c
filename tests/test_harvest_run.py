"""test_harvest_run

The harvest bench's driver (scripts/harvest_run.py): the frozen code it reads, the errors it
finds in a log, the decks it writes, and its failures."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import harvest_run  # noqa: E402


CAL = "cal_flips = 6.000000e+00"


def test_frozen_code_known_answer():
    log = ["time_points = 3.120000e+04", "code = 4.400000e+01", "t_ready_us = 6.1e+02", CAL]
    assert harvest_run.frozen_code(log) == 44
    # a factor of 2 or a sign would be read as such, not mended
    assert harvest_run.frozen_code(["code = 2.200000e+01", CAL]) == 22
    assert harvest_run.frozen_code(["code = 0.000000e+00", CAL]) == 0


def test_frozen_code_takes_the_last_line():
    assert harvest_run.frozen_code(["code = 3.2e+01", "code = 4.3e+01", CAL]) == 43
    assert harvest_run.frozen_code(["code = 4.3e+01", "code = 3.2e+01", CAL]) == 32


def test_other_names_are_not_the_code():
    with pytest.raises(ValueError):
        harvest_run.frozen_code(["best_code_p = 42", "code_a = 43", "  n_codes = 3", CAL])


def test_a_run_that_did_not_calibrate_has_no_frozen_code():
    # kf_ctrl's reset state is a code too: it must not be taken for a frozen one
    with pytest.raises(ValueError):
        harvest_run.frozen_code(["code = 3.200000e+01",
                                 "harvest: READY or CAL_DONE never rose"])


@pytest.mark.parametrize("bad", [
    "code = 4.4e+01x",      # garbled
    "code = nan",           # a failed measure
    "code = 44.5",          # not a whole number
    "code = -1",            # below the range
    "code = 6.4e+01",       # above the range
    "code =",               # empty
])
def test_garbled_code_fails(bad):
    with pytest.raises(ValueError):
        harvest_run.frozen_code(["p_flip_uw = 100", CAL, bad])


def test_missing_code_fails():
    with pytest.raises(ValueError):
        harvest_run.frozen_code([CAL, "p_flip_uw = 100"])


def test_error_lines_are_found():
    log = ["Circuit: * harvest", "Error: unknown subckt: xk.xbr",
           "  error on line 12", "Warning: redefinition of .subckt x, ignored",
           "no errors here: 0"]
    assert harvest_run.sim_errors(log) == ["Error: unknown subckt: xk.xbr", "  error on line 12"]
    assert harvest_run.sim_errors(["Warning: x", "code = 44"]) == []
    # the co-simulated logic's program not found: ngspice goes on without it
    assert harvest_run.sim_errors(["/p/k.vvp: Unable to open input file."]) != []


def test_deck_puts_params_after_the_decks_own():
    body = ("* codeloss\n.param tmax = 2u\n.csparam cfz = {cfz}\n"
            ".model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n.control\nrun\n.endc\n.end\n")
    d = harvest_run.deck(body, "/h/header.spice", "/h/cells.spice", "/proj",
                         [".param tmax = 0.2u", ".param cfz = 44"])
    assert d.splitlines() == [
        "* codeloss", ".include /h/header.spice", ".include /h/cells.spice",
        ".param tmax = 2u", ".csparam cfz = {cfz}",
        ".model m d_cosim sim_args=[\"/proj/x.vvp\"]",
        ".param tmax = 0.2u", ".param cfz = 44", ".control", "run", ".endc", ".end"]


def test_header_params_are_its_own_param_lines():
    header = ("* tt tmax=0.2u\n.param MC_MM_SWITCH=0\n.include /k/models.spice\n"
              ".option seed=1\n.param vdd=1.8\n.param tmax=0.2u\n")
    assert harvest_run.header_params(header) == [
        ".param MC_MM_SWITCH=0", ".param vdd=1.8", ".param tmax=0.2u"]


def test_deck_without_end_fails():
    with pytest.raises(ValueError):
        harvest_run.deck("* t\nR1 a 0 1k\n", "h", "n", "/proj")


def test_deck_writes_out_relative_includes(tmp_path):
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "outer.inc").write_text("R1 a 0 1k\n.include b/inner.inc\n")
    (tmp_path / "b" / "inner.inc").write_text(".model m d_cosim sim_args=[\"$ROOT/k.vvp\"]\n")
    body = "* t\n.include b/outer.inc\n.include /abs/kept.inc\n.end\n"
    d = harvest_run.deck(body, "/h/header.spice", "/h/cells.spice", str(tmp_path))
    assert d.splitlines() == [
        "* t", ".include /h/header.spice", ".include /h/cells.spice", "R1 a 0 1k",
        f".model m d_cosim sim_args=[\"{tmp_path}/k.vvp\"]", ".include /abs/kept.inc", ".end"]


def test_deck_with_a_missing_include_fails(tmp_path):
    with pytest.raises(OSError):
        harvest_run.deck("* t\n.include b/none.inc\n", "h", "n", str(tmp_path))


def test_deck_without_title_fails():
    with pytest.raises(ValueError):
        harvest_run.deck(".param a = 1\n", "h", "n", "/proj")


def test_missing_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, str(ROOT / "scripts/harvest_run.py")], cwd=tmp_path,
                       env=env, capture_output=True, text=True)
    assert r.returncode == 1 and "SIGNOFF_DIR" in r.stderr


def test_failed_simulation_fails(tmp_path, capsys):
    # a deck that ngspice cannot run: an unknown subcircuit
    deck = "* broken\nX1 a b nosuch\n.end\n"
    with pytest.raises(RuntimeError):
        harvest_run.run("broken", deck, str(tmp_path), str(tmp_path))
    assert (tmp_path / "broken.log").exists()
