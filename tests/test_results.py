import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

HEADER = "row,where,value,unit,netlist\n"
MIN_ONLY = {"name": "zin_min", "min": 42.0, "unit": "ohm"}
MAX_ONLY = {"name": "crosstalk", "max": 2.0, "unit": "mV"}
TWO_SIDED = {"name": "gain", "min": 3.4, "max": 4.6, "unit": "mV/pC"}


def entries(*points):
    return [{"where": where, "value": value} for where, value in points]


@pytest.mark.parametrize("row, points, worst_at", [
    (MIN_ONLY, [("tt", 53.7), ("ss_cold", 44.9)], "ss_cold"),
    (MAX_ONLY, [("tt", 0.4), ("ss_cold", 1.9)], "ss_cold"),
    (TWO_SIDED, [("ss_hot", 3.5), ("ff_cold", 4.4)], "ss_hot"),  # 0.1 above min against 0.2 below max
    (TWO_SIDED, [("ss_hot", 3.7), ("ff_cold", 4.55)], "ff_cold"),  # 0.3 against 0.05
    (MIN_ONLY, [("tt", 43.0), ("ss_cold", 41.0)], "ss_cold"),  # outside
])
def test_the_worst_least_and_greatest_in_either_order(row, points, worst_at):
    low, high = min(points, key=lambda p: p[1]), max(points, key=lambda p: p[1])
    for order in (points, points[::-1]):
        found = entries(*order)
        assert results.worst(found, row)["where"] == worst_at
        assert (results.least(found)["where"], results.least(found)["value"]) == low
        assert (results.greatest(found)["where"], results.greatest(found)["value"]) == high


def test_margin_is_signed_and_zero_on_the_edge():
    assert results.margin(45.0, MIN_ONLY) == pytest.approx(3.0)
    assert results.margin(40.0, MIN_ONLY) == pytest.approx(-2.0)
    assert results.margin(2.5, MAX_ONLY) == pytest.approx(-0.5)
    assert results.margin(3.5, TWO_SIDED) == pytest.approx(0.1)
    assert results.margin(4.5, TWO_SIDED) == pytest.approx(0.1)
    assert results.status(MAX_ONLY, entries(("tt", 2.0)), set()) == "met"
    assert results.status(MAX_ONLY, entries(("tt", 2.0001)), set()).startswith("missed")


def test_typical_is_the_plain_tt_figure():
    found = entries(("ss_hot", 3.5), ("tt", 3.9), ("ff_cold", 4.3))
    assert results.typical(found, TWO_SIDED)["value"] == 3.9
    assert results.typical(found[::-1], TWO_SIDED)["value"] == 3.9
    assert results.typical(entries(("tt sample 1", 3.9), ("tt vtoff=0.001", 3.8)), TWO_SIDED) is None


def test_status_open_where_pending_missed_otherwise():
    row = {"name": "function_mismatch", "max": 2.0, "unit": "%"}
    found = entries(("ss_cold sample 2", 1.558), ("ss_cold sample 3", 2.094), ("ss_cold sample 1", 1.9))
    pending = results.pending("dualrange:spec:function_mismatch   2.09 % at ss_cold sample 3\n")
    assert results.status(row, found, pending) == "open at ss_cold sample 3: 2.094 %"
    assert results.status(row, found, set()) == "missed at ss_cold sample 3: 2.094 %"
    assert results.status(row, found[:1], pending) == "met"
    assert results.status(row, [], pending) == "open: not measured"
    assert results.status(row, [], set()) == "missed: not measured"
    stretch = dict(row, stretch=True)
    assert results.status(stretch, found, set()) == "missed at ss_cold sample 3: 2.094 % (stretch)"
    assert results.status(stretch, found[:1], set()) == "met (stretch)"


def test_pending_keys():
    text = """# comment
dualrange:spec:eight_*      wildcard
dualrange:spec:x1_gain/schematic  the schematic item, not the row
other:spec:pileup           another configuration
model        the project's own key
"""
    found = results.pending(text)
    assert results.held_open("eight_crosstalk", found)
    assert not results.held_open("x1_gain", found)
    assert not results.held_open("pileup", found)
    assert results.held_open("pileup", results.pending("dualrange:spec   every row\n"))


def test_characteristics_cells():
    rows = [dict(TWO_SIDED, about="x1 charge gain", figure="gain.x1_gain"),
            {"name": "offset", "figure": "fullscale.compression_pct", "max": 2.0, "unit": "%", "about": "full scale",
             "at": {"vtoff": [-0.001, 0.001]}},
            {"name": "inl", "figure": "model.inl_pct", "max": 0.8, "unit": "%", "about": "INL", "samples": 10},
            {"name": "noise", "figure": "noise.x16_noise_mv", "max": 2.5, "unit": "mV", "about": "noise", "corners": ["ss_hot"]}]
    found = {"gain": entries(("tt", 3.896), ("ss_hot", 3.53), ("ff_cold", 4.331)),
             "offset": entries(("tt vtoff=-0.001", 0.3), ("tt vtoff=0.001", 0.2), ("ss_cold vtoff=-0.001", 2.5)),
             "noise": entries(("ss_hot", 1.944))}
    lines = results.characteristics(rows, found, {"offset"}, "extracted", ["tt", "ss_hot", "ss_cold", "ff_cold"])
    assert lines[0] == ["x1 charge gain", "tt, ss_hot, ff_cold", "3.53 (ss_hot)", "3.896", "4.331 (ff_cold)", "mV/pC",
                        "3.4 to 4.6", "gain", "extracted", "met"]
    assert lines[1] == ["full scale", "tt, ss_cold; vtoff = -0.001 and 0.001", "0.2 (tt vtoff=0.001)", "",
                        "2.5 (ss_cold vtoff=-0.001)", "%", "at most 2", "fullscale", "extracted",
                        "open at ss_cold vtoff=-0.001: 2.5 %"]
    assert lines[2] == ["INL", "tt, ss_hot, ss_cold, ff_cold; 10 mismatch samples at each", "", "", "", "%", "at most 0.8",
                        "model", "model", "missed: not measured"]
    assert lines[3] == ["noise", "ss_hot", "1.944", "", "1.944", "mV", "at most 2.5", "noise", "extracted", "met"]


def test_mismatch_samples_are_counted():
    assert results.condition_of({}, entries(*((f"ss_cold sample {n}", 1.0) for n in range(1, 11))), []) == "ss_cold; 10 mismatch samples"


@pytest.mark.parametrize("text, message", [
    ("row,where,unit,netlist\nx1_gain,tt,mV/pC,schematic\n", "no column value"),
    ("x1_gain,tt,3.9,mV/pC,schematic\n", "no column row, where, value, unit, netlist"),
    (HEADER + "x1_gain,tt,3.9,mV/pC,schematic\nx1_gain,ss_hot,3.5e,mV/pC,schematic\n", "line 3: the value of x1_gain at ss_hot is '3.5e', not a number"),
    (HEADER + "x1_gain,tt,,mV/pC,schematic\n", "not a number"),
    (HEADER + "x1_gain,tt,nan,mV/pC,schematic\n", "not a number"),
    (HEADER + "x1_gain,tt,inf,mV/pC,schematic\n", "not a number"),
    (HEADER + "x1_gain,tt,3.9\n", "5 fields expected"),
    (HEADER + "x1_gain,tt,3.9,V,schematic\n", "x1_gain is in 'V', the row in 'mV/pC'"),
    (HEADER + "x2_gain,tt,3.9,mV/pC,schematic\n", "row 'x2_gain' is no"),
    (HEADER + "x1_gain,,3.9,mV/pC,schematic\n", "is not a point"),
])
def test_a_garbled_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(results.ResultsError, match=re.escape(message)):
        results.read(path, {"x1_gain": {"name": "x1_gain", "unit": "mV/pC"}}, "the run")


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="is missing"):
        results.read(tmp_path / "values.csv", {}, "the run")


def test_the_netlist_comes_from_the_run_not_the_column(tmp_path):
    (tmp_path / "netlists").mkdir()
    with pytest.raises(results.ResultsError, match="neither"):
        results.netlist(tmp_path, ["dr_intcore"])
    (tmp_path / "netlists" / "dr_intcore.schematic.spice").write_text("")
    assert results.netlist(tmp_path, ["dr_intcore"]) == "schematic"
    (tmp_path / "netlists" / "dr_intcore.spice").write_text("")
    with pytest.raises(results.ResultsError, match="both"):
        results.netlist(tmp_path, ["dr_intcore"])
    (tmp_path / "netlists" / "dr_intcore.schematic.spice").unlink()
    assert results.netlist(tmp_path, ["dr_intcore"]) == "extracted"


def run_script(run, values):
    (run / "spec").mkdir(parents=True)
    (run / "netlists").mkdir()
    (run / "netlists" / "dr_intcore.spice").write_text("")
    (run / "spec" / "values.csv").write_text(values)
    return subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), "--run", str(run), "--out", str(run / "out.rst")],
                          cwd=ROOT, capture_output=True, text=True)


def test_script_writes_the_table_of_a_run(tmp_path):
    done = run_script(tmp_path, HEADER + "x1_gain,ss_hot,3.52966,mV/pC,schematic\nx1_gain,tt,3.89605,mV/pC,schematic\n")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "out.rst").read_text()
    assert "with dr_intcore from its extracted netlist" in text
    assert "     - tt, ss_hot\n     - 3.53 (ss_hot)\n     - 3.896\n     - 3.896 (tt)\n     - mV/pC\n     - 3.4 to 4.6\n" \
           "     - gain\n     - extracted\n     - met\n" in text
    assert text.count("   * - ") == 1 + len(results.rows())


def test_script_stops_on_a_garbled_run(tmp_path):
    done = run_script(tmp_path, HEADER + "x1_gain,tt,3.9,mV/pC,schematic\nx1_gain,ss_hot,error,mV/pC,schematic\n")
    assert done.returncode != 0
    assert "error:" in done.stderr and "'error', not a number" in done.stderr
    assert "Traceback" not in done.stderr
    assert not (tmp_path / "out.rst").exists()


@pytest.mark.parametrize("about, shown", [
    ("x16 output noise after correlated sampling, T = 300 ns, extracted core (estimate from .noise)",
     "x16 output noise after correlated sampling, T = 300 ns (estimate from .noise)"),
    ("x1 charge gain, 100 pC, before trim (transistors)", "x1 charge gain, 100 pC, before trim"),
    ("INL of the x1 range (model)", "INL of the x1 range"),
    ("VINT's rest on the schematic core", "VINT's rest"),
    ("the drawn core's rest level", "the drawn core's rest level"),
])
def test_a_rows_text_drops_the_netlist_it_names(about, shown):
    assert results.parameter({"name": "row", "about": about}) == shown


def test_the_netlist_column_comes_from_the_run_beside_a_row_that_names_another():
    row = {"name": "noise", "figure": "noise.x16_noise_mv", "max": 2.5, "unit": "mV", "corners": ["ss_hot"],
           "about": "x16 noise, extracted core (estimate from .noise)"}
    (line,) = results.characteristics([row], {"noise": entries(("ss_hot", 1.99))}, set(), "schematic", ["tt", "ss_hot"])
    assert "extracted" not in line[0]
    assert line[results.HEADER.index("Netlist")] == "schematic"
