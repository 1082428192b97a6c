"""kf_rxhigh restores res_xhigh_po's temperature coefficient (plain ngspice, kit tt).

The kit states tc1 = -1.47e-3/K - 5e-7/K*rs (rs = 2000 ohm/sq at nom, so -2.47e-3/K) and
tc2 = 2.7e-6/K^2 about 25 C. R(0)/R(25) = 1.0634 and R(70)/R(25) = 0.8943. The tolerance
(0.004) catches a factor of 2 in tc1 (1.127, 0.783) or a swapped sign (0.940, 1.117).
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "rxhigh_tc.sp"
CELL = ROOT / "cells" / "kf_rxhigh.spice"
RS = 2000.0
TC1 = -1.47e-3 - 5e-7 * RS
TC2 = 2.7e-6
TOL = 0.004


def kit_ratio(t):
    """The kit's stated resistance at t over that at 25 C."""
    return 1 + TC1 * (t - 25) + TC2 * (t - 25) ** 2


def parse(text, names):
    """Values printed as 'name = number'; a missing or garbled one raises."""
    out = {}
    for name in names:
        m = re.search(r"^\s*%s\s*=\s*(\S+)\s*$" % re.escape(name), text, re.M)
        if not m:
            raise ValueError("no value for %s in the ngspice output" % name)
        out[name] = float(m.group(1))  # raises on a garbled number
    return out


@pytest.fixture(scope="module")
def values(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed: this check cannot run"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    assert Path(pdk, "sky130A").is_dir(), "sky130A kit not found under PDK_ROOT"
    work = tmp_path_factory.mktemp("rxhigh_tc")
    deck = CASE.read_text().replace("{PDK_ROOT}", pdk).replace("{CELL}", str(CELL))
    (work / "deck.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=work, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    names = ["r%s_%d" % (k, t) for k in "wk" for t in (0, 25, 70)]
    return parse(run.stdout, names)


@pytest.mark.parametrize("t", [0, 70])
def test_restored_coefficient(values, t):
    got = values["rw_%d" % t] / values["rw_25"]
    assert got == pytest.approx(kit_ratio(t), abs=TOL)


def test_value_at_25_is_the_kits(values):
    # the correction is zero at 25 C: the wrapper reads the kit device's own value
    assert values["rw_25"] == pytest.approx(values["rk_25"], rel=1e-6)
    assert 45e3 < values["rw_25"] < 75e3  # about 2 kohm/sq * 20/0.69 sq = 58 kohm


def test_plain_kit_device_is_flat(values):
    # the reason for the wrapper; if the kit ever applies its own coefficient, the
    # wrapper would apply it twice and this fails
    for t in (0, 70):
        assert values["rk_%d" % t] / values["rk_25"] == pytest.approx(1.0, abs=1e-3)


def test_parse_rejects_missing_and_garbled():
    with pytest.raises(ValueError):
        parse("rw_0 = 1.0\n", ["rw_70"])
    with pytest.raises(ValueError):
        parse("rw_0 = 1.0e+x\n", ["rw_0"])


def test_kit_ratio_known_answer():
    # unequal both ways of 25 C, and the sign: colder is higher for this material
    assert kit_ratio(0) == pytest.approx(1.0634, abs=1e-4)
    assert kit_ratio(70) == pytest.approx(0.8943, abs=1e-4)
