import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from plots import at, netlist, spec_folder, window  # noqa: E402
from waves import BadData  # noqa: E402

CASES = Path(__file__).parent / "cases"
EXTRACTED = "* The cells of bench psrr\n* dr_intcore, extracted by the project\n* dr_intcore\n"
SCHEMATIC = "* The cells of bench psrr\n* dr_bias\n.subckt dr_bias_inv a y VDD VSS\n"


def plots(*args):
    """Run doc/plots.py as a user does; returns (exit code, output)."""
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def ramp(end=93.5e-6, step=10e-9):
    """A line of 1 V per us from 0, so that each value names its own time."""
    time = np.arange(0, end + step / 2, step)
    return {"time": time, "v(x1)": time * 1e6, "v(x16)": -time * 1e6}


def test_window_is_taken_around_its_start():
    time, values = window(ramp(), 32e-6, 0.2e-6, 1.5e-6)
    assert time[0] == pytest.approx(-0.2e-6, abs=1e-12) and time[-1] == pytest.approx(1.5e-6, abs=1e-12)
    assert values["v(x1)"] == pytest.approx(32 + time * 1e6)
    assert values["v(x16)"] == pytest.approx(-(32 + time * 1e6))


def test_window_past_the_end_of_the_data_fails():
    with pytest.raises(BadData, match="not over"):
        window(ramp(end=92.4e-6), 92e-6, 0.2e-6, 1.5e-6)


def test_window_before_the_start_of_the_data_fails():
    with pytest.raises(BadData, match="not over"):
        window(ramp(), 0.1e-6, 0.2e-6, 1.5e-6)


def test_curve_is_read_in_log_frequency():
    frequency = np.logspace(3, 8, 6)
    level = 20 * np.log10(frequency)
    assert at(frequency, level, 1e6) == pytest.approx(120)
    # between two points a decade apart: a reading linear in frequency gives 104.4 dB
    assert at(frequency, level, 3e5) == pytest.approx(20 * np.log10(3e5), abs=1e-9)


def test_curve_read_outside_its_band_fails():
    frequency = np.logspace(3, 8, 101)
    with pytest.raises(BadData, match="outside"):
        at(frequency, np.zeros(101), 1e9)


def test_run_folder_of_signoff_sim_and_of_signoff_run(tmp_path):
    (tmp_path / "sim" / "spec").mkdir(parents=True)
    assert spec_folder(tmp_path / "sim") == tmp_path / "sim" / "spec"
    assert spec_folder(tmp_path / "sim" / "spec") == tmp_path / "sim" / "spec"
    with pytest.raises(BadData, match="no such run folder"):
        spec_folder(tmp_path / "none")


def test_netlist_is_named_from_the_run(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert netlist(tmp_path) == "extracted core"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert netlist(tmp_path) == "schematic core"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(BadData, match="no such file"):
        netlist(tmp_path)


def psrr_run(folder, wrdata, corners=("tt", "ss_hot")):
    frequency = np.logspace(3, 8, 101)
    for offset, corner in enumerate(corners):
        place = folder / "spec" / "psrr" / corner
        place.mkdir(parents=True)
        (place / "cells.spice").write_text(EXTRACTED)
        wrdata(place / "psrr.txt", ["frequency", "psrr_x1", "psrr_x16"],
               [frequency, 40 - 5 * np.log10(frequency / 1e3) - offset, 15 - 5 * np.log10(frequency / 1e3) - offset])
    return folder


def test_psrr_curve_is_drawn(wrdata, tmp_path):
    code, output = plots(psrr_run(tmp_path / "run", wrdata), "psrr", "--out", tmp_path)
    assert code == 0, output
    assert 5e3 < (tmp_path / "psrr.png").stat().st_size < 100e3


def test_missing_psrr_file_fails(wrdata, tmp_path):
    folder = psrr_run(tmp_path / "run", wrdata, corners=("tt",))
    code, output = plots(folder, "psrr", "--out", tmp_path)
    assert code != 0 and "error:" in output and "ss_hot" in output and "no such file" in output
    assert not (tmp_path / "psrr.png").exists()


def test_garbled_psrr_file_fails(wrdata, tmp_path):
    folder = psrr_run(tmp_path / "run", wrdata)
    (folder / "spec" / "psrr" / "ss_hot" / "psrr.txt").write_bytes((CASES / "garbled_wrdata.txt").read_bytes())
    code, output = plots(folder, "psrr", "--out", tmp_path)
    assert code != 0 and "error:" in output and "psrr.txt" in output


def test_fullscale_run_that_stops_after_the_last_sample_fails(wrdata, tmp_path):
    for corner in ("tt", "ss_hot"):
        place = tmp_path / "spec" / "fullscale" / corner
        place.mkdir(parents=True)
        (place / "cells.spice").write_text(EXTRACTED)
        columns = ramp(end=92.4e-6, step=50e-9)
        wrdata(place / "fullscale.txt", ["time", "v(x1)", "v(x16)", "v(qint)"],
               [columns["time"], columns["v(x1)"], columns["v(x16)"], columns["time"]])
    code, output = plots(tmp_path, "outputs", "--out", tmp_path)
    assert code != 0 and "error:" in output and "not over" in output


def test_unknown_curve_is_refused(tmp_path):
    code, output = plots(tmp_path, "psr", "--out", tmp_path)
    assert code != 0 and "no curve psr" in output


def test_outputs_curve_is_drawn(wrdata, tmp_path):
    for corner in ("tt", "ss_hot"):
        place = tmp_path / "spec" / "fullscale" / corner
        place.mkdir(parents=True)
        (place / "cells.spice").write_text(EXTRACTED)
        columns = ramp(step=20e-9)
        wrdata(place / "fullscale.txt", ["time", "v(x1)", "v(x16)", "v(qint)"],
               [columns["time"], columns["v(x1)"], columns["v(x16)"], columns["time"]])
    code, output = plots(tmp_path, "outputs", "--out", tmp_path)
    assert code == 0, output
    assert (tmp_path / "outputs.png").stat().st_size < 100e3


def noise_run(folder, wrdata, share=1.0):
    """A first-order spectrum at X16 whose sources are the core's pair (0.8 of the power) and a
    resistor of the x16 stage (0.2); share scales the sources against the total."""
    frequency = np.logspace(1, 10, 500)
    density = 1e-6 / np.sqrt(1 + (frequency / 1e6) ** 2)
    place = folder / "spec" / "noise" / "ss_hot"
    place.mkdir(parents=True)
    (place / "cells.spice").write_text(EXTRACTED)
    wrdata(place / "noise.txt", ["frequency", "onoise_spectrum"], [frequency, density])
    pair, resistor = np.sqrt(0.8 * share) * density, np.sqrt(0.2 * share) * density
    wrdata(place / "noisesrc.txt", ["frequency", "onoise_spectrum", "onoise.m.xtop.xchan.xcore.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5",
                                    "onoise_r.xtop.xchan.xx16.xrg1.rbody"], [frequency, density, pair, resistor])
    return folder


def test_noise_curve_is_drawn(wrdata, tmp_path):
    code, output = plots(noise_run(tmp_path / "run", wrdata), "noise", "--out", tmp_path)
    assert code == 0, output
    assert (tmp_path / "noise.png").stat().st_size < 100e3


def test_noise_sources_that_do_not_add_up_fail(wrdata, tmp_path):
    code, output = plots(noise_run(tmp_path / "run", wrdata, share=0.5), "noise", "--out", tmp_path)
    assert code != 0 and "error:" in output and "add up" in output
    assert not (tmp_path / "noise.png").exists()
