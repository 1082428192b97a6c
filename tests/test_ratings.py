"""Tests of the device-rating measurement (scripts/ratings_ctl.py, scripts/ratings.py)."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ratings  # noqa: E402
import ratings_ctl  # noqa: E402

CASE = ROOT / "tests" / "cases" / "ratings_known.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def lines(*rows):
    return [f"rating: {r}" for r in rows]


def test_worst_is_found_in_either_order():
    a = "xa 1.0 2.0 5.0 3.0"
    b = "xb 4.0 1.0 1.0 7.0"
    for rows in ((a, b), (b, a)):
        (g, gdev), (d, ddev) = ratings.worst(ratings.read_ratings(lines(*rows)))
        assert (g, gdev) == (5.0, "xa")
        assert (d, ddev) == (7.0, "xb")


def test_gate_takes_vgs_vgd_and_vgb():
    for vals, want in (("6 1 1 0", 6.0), ("1 6 1 0", 6.0), ("1 1 6 0", 6.0)):
        (g, _), (d, _) = ratings.worst(ratings.read_ratings(lines("x " + vals)))
        assert g == want and d == 0.0


@pytest.mark.parametrize("bad", [
    "rating: xa 1 2 3",            # a value missing
    "rating: xa 1 2 3 4 5",        # one too many
    "rating: xa 1 2 x 4",          # not a number
    "rating: xa 1 2 nan 4",        # ngspice's failed measure
    "rating: xa 1 -2 3 4",         # a magnitude cannot be negative
])
def test_garbled_line_fails(bad):
    with pytest.raises(ValueError):
        ratings.read_ratings(["other text", bad])


def test_no_rating_line_fails():
    with pytest.raises(ValueError):
        ratings.read_ratings(["p_flip_uw = 80", "nothing else"])


def test_missing_log_fails(tmp_path, capsys):
    assert ratings.main(["ratings.py", str(tmp_path / "none.log")]) == 1


def test_generator_flattens_the_hierarchy(tmp_path):
    pre = str(tmp_path / "k")
    ratings_ctl.main(["ratings_ctl.py", str(CASE), pre, str(CASE)])
    meas = Path(pre + "_meas.inc").read_text()
    save = Path(pre + "_save.inc").read_text()
    assert "rating: xn " in meas and "rating: xw.xp " in meas
    # XP's body and drain are the wrapper's internal nets, its source the port TOP -> topn
    assert "v(xw.nw)" in save and "v(xw.mid)" in save and "v(topn)" in save
    assert "abs(v(g)-v(xw.nw))" in meas


def test_generator_fails_on_no_device(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* nothing\nR1 a 0 1k\n")
    with pytest.raises(SystemExit):
        ratings_ctl.main(["ratings_ctl.py", str(deck), str(tmp_path / "k"), str(deck)])


def test_known_answer_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is required"
    assert KIT.exists(), f"kit models missing: {KIT}"
    pre = str(tmp_path / "k")
    ratings_ctl.main(["ratings_ctl.py", str(CASE), pre, str(CASE)])
    deck = tmp_path / "run.sp"
    deck.write_text(
        f"* known answer\n.lib {KIT} tt\n.include {CASE}\n.control\n"
        f".include {pre}_save.inc\ntran 10u 2m\n.include {pre}_meas.inc\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    log = tmp_path / "run.log"
    log.write_text(out.stdout)
    (g, gdev), (d, ddev) = ratings.worst(ratings.read_ratings(out.stdout.splitlines()))
    assert gdev == "xn" and abs(g - 4.5) < 0.02
    assert ddev == "xw.xp" and abs(d - 3.5) < 0.02
    assert ratings.main(["ratings.py", str(log)]) == 0


def test_generator_follows_the_decks_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    pre = str(tmp_path / "k")
    ratings_ctl.main(["ratings_ctl.py", "tests/cases/ratings_include.sp", pre, str(CASE)])
    meas = Path(pre + "_meas.inc").read_text()
    assert "rating: xn " in meas and "rating: xw.xp " in meas


def test_generator_fails_on_a_missing_include(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.include nothere.spice\n")
    with pytest.raises(ValueError):
        ratings_ctl.main(["ratings_ctl.py", str(deck), str(tmp_path / "k"), str(CASE)])
