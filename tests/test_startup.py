"""The start-up command bench: its three supply cases, the waveforms it hands to its readers, and
a failed run or reader failing the bench."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import ngrun  # noqa: E402
import startup  # noqa: E402


def test_the_cases_are_the_three_supply_waveforms():
    assert set(startup.CASES) == {"ramp10u", "ramp1m", "dip"}
    assert startup.CASES["ramp1m"]["ramp"] == "1m"
    # only the dip case leaves the supply: the ramps hold vdd through their flat 'dip'
    assert startup.CASES["dip"]["vdip"] == "2.4" and startup.CASES["dip"]["tdip"] == "300u"
    assert all(startup.CASES[name]["vdip"] == "{vdd}" for name in ("ramp10u", "ramp1m"))
    # the flat point lies past the slow ramp's end (1 ms), its 22 us inside the slow ramp's run;
    # the faster cases stop at 0.6 ms, past the dip's 322 us
    assert startup.FLAT == "1.1m"
    assert startup.CASES["ramp1m"]["stop"] == "1.25m"
    assert startup.CASES["dip"]["stop"] == startup.CASES["ramp10u"]["stop"] == "0.6m"
    assert ".tran 10n {stop}" in (ROOT / "bench" / "startup.sp").read_text()


def fake_run(written):
    """A stand-in for one ngspice run that writes the named files into its folder."""
    def run_one(text, folder, name, names, minutes):
        for made in written:
            (Path(folder) / made).write_text(f"{name} {made}\n")
        return {}
    return run_one


def test_each_case_is_handed_up_under_its_own_name(tmp_path, monkeypatch):
    monkeypatch.setattr(startup, "assemble", lambda deck, header, netlist, values: str(values))
    monkeypatch.setattr(startup, "run_one", fake_run(("supply.txt", "rest.txt")))
    startup.simulate(tmp_path, "header.spice", "cells.spice")
    for name in startup.CASES:
        assert (tmp_path / f"{name}.txt").read_text() == f"{name} supply.txt\n"
        assert (tmp_path / f"{name}_rest.txt").read_text() == f"{name} rest.txt\n"


def test_a_run_without_its_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(startup, "assemble", lambda deck, header, netlist, values: "")
    monkeypatch.setattr(startup, "run_one", fake_run(("supply.txt",)))
    with pytest.raises(ngrun.RunError, match="no rest.txt"):
        startup.simulate(tmp_path, "header.spice", "cells.spice")


def test_a_failing_reader_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(startup, "READERS", (["-c", "print('a = 1')"], ["-c", "import sys; sys.exit(2)"]))
    assert startup.read(tmp_path) == 2
    assert "a = 1" in capsys.readouterr().out
    monkeypatch.setattr(startup, "READERS", (["-c", "print('a = 1')"],))
    assert startup.read(tmp_path) == 0
