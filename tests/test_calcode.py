"""The command benches' deck runner and the calibration's per-code figures, with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import ngrun  # noqa: E402
from calcode import per_code  # noqa: E402


def codes(x1=2.78, x16=44.6, x1_0=0.3, x16_0=1.0):
    return {c: {"x1_mv": x1_0 + x1 * c, "x16_mv": x16_0 + x16 * c} for c in (0, 14, 43, 63)}


def test_per_code_figures_take_the_pedestal_off():
    found = per_code(codes())
    for c in (14, 43, 63):
        assert found[f"x1_mv_per_code_{c}"] == pytest.approx(2.78)
    for c in (14, 43):
        assert found[f"x16_mv_per_code_{c}"] == pytest.approx(44.6)
    assert found["ratio_cal"] == pytest.approx(44.6 / 2.78)
    assert found["x16_mv_code0"] == pytest.approx(1.0)
    # twice the x16 step, twice the ratio
    assert per_code(codes(x16=89.2))["ratio_cal"] == pytest.approx(2 * 44.6 / 2.78)


def test_a_bent_code_shows_in_its_own_figure():
    found = codes()
    found[43]["x1_mv"] += 10.0
    result = per_code(found)
    assert result["x1_mv_per_code_43"] == pytest.approx(2.78 + 10 / 43)
    assert result["x1_mv_per_code_14"] == pytest.approx(2.78)


def test_a_missing_code_or_a_falling_step_fails():
    found = codes()
    del found[43]
    with pytest.raises(ngrun.RunError, match="code 43"):
        per_code(found)
    found = codes()
    found[14]["x1_mv"], found[43]["x1_mv"] = found[43]["x1_mv"], found[14]["x1_mv"]
    with pytest.raises(ngrun.RunError, match="no ratio"):
        per_code(found)


def test_a_deck_is_put_on_the_netlist_with_its_own_includes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dr_cell a b\nr1 a b 1k\n.ends dr_cell\n")
    (tmp_path / "cell_schematic.spice").write_text(".subckt dr_cell a b\nr1 a b 2k\n.ends dr_cell\n")
    (tmp_path / "board.spice").write_text("* board\nrload b 0 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include cell_schematic.spice\n.include board.spice\nv1 a 0 $ROOT\n.end\n")
    text = ngrun.assemble(deck, "/models.spice", netlist, {"code": 14})
    lines = text.splitlines()
    assert lines[:4] == ["title line", ".include /models.spice", f".include {netlist}", ".param code=14"]
    assert "r1 a b 2k" not in text            # the listed cell's schematic is left out
    assert "rload b 0 1k" in text             # the board is taken in
    assert f"v1 a 0 {ngrun.ROOT}" in text
    with pytest.raises(ngrun.RunError, match="no such deck"):
        ngrun.assemble(tmp_path / "none.sp", "/models.spice", netlist)


DIVIDER = """divider
v1 a 0 2
r1 a b 1k
r2 b 0 1k
{extra}
.control
op
let half = v(b)
print half
.endc
.end
"""


def test_a_run_gives_its_figures_and_a_broken_one_fails(tmp_path):
    found = ngrun.run({"good": DIVIDER.format(extra="")}, tmp_path, ("half",))
    assert found["good"]["half"] == pytest.approx(1.0)
    with pytest.raises(ngrun.RunError, match="printed no"):
        ngrun.run({"short": DIVIDER.format(extra="")}, tmp_path, ("half", "whole"))
    with pytest.raises(ngrun.RunError, match="ngspice failed"):
        ngrun.run({"bad": DIVIDER.format(extra="x9 a b nosuch")}, tmp_path, ("half",))
