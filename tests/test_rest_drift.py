import numpy as np
import pytest

TIME = np.linspace(0, 1.1e-3, 11001)
NAMES = ["time", "supply", "rel", "vint", "x16in_vb16f", "vb16f", "vgfb", "ish", "x16"]
GAIN = 19.35


def case(release=0.9e-3, slope=-5e-3, after=-0.03e-3 / 1e-6, level=3.3, ramp=1e-3):
    """A 1 ms ramp; VINT moves `slope` V/V with the supply and `after` V/s once the ramp ends;
    X16IN holds VINT's motion from REL's rise and X16 shows it GAIN times."""
    supply = np.clip(TIME / ramp, 0, 1) * level
    rel = np.where(TIME >= release, supply, 0.0)
    vint = 1.2 + slope * supply + after * np.clip(TIME - ramp, 0, None)
    held = np.interp(release, TIME, vint)
    passed = np.where(TIME >= release, vint - held, 0.0)
    vb16f = np.full_like(TIME, 1.1)
    x16 = 0.39 + GAIN * passed
    return [TIME, supply, rel, vint, passed, vb16f, vb16f * 0.8, vb16f * 0.4, x16]


def test_known_drift_and_fall(run_post, wrdata, tmp_path):
    # REL at 0.9 ms, 2.97 V: VINT drifts -5 mV/V x 0.33 V, then -0.3 mV in the 10 us after
    wrdata(tmp_path / "r.txt", NAMES, case())
    code, figures, output = run_post("rest_drift.py", tmp_path, "r.txt")
    assert code == 0, output
    assert figures["rel_rise_v"] == pytest.approx(2.97, abs=2e-3)
    assert figures["vint_drift_after_rel_mv"] == pytest.approx(-1.65, abs=0.02)
    assert figures["vint_move_10us_mv"] == pytest.approx(-0.3, abs=0.01)
    assert figures["x16_fall_after_rel_mv"] == pytest.approx(GAIN * 1.65, rel=0.02)
    assert figures["x16_fall_10us_mv"] == pytest.approx(GAIN * 0.3, rel=0.02)
    assert figures["x16in_drift_after_rel_mv"] == pytest.approx(-1.65, abs=0.02)
    assert figures["vb16f_drift_after_rel_mv"] == pytest.approx(0.0, abs=1e-6)


def test_a_rising_rest_gives_the_other_sign(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "r.txt", NAMES, case(slope=+2e-3, after=+0.01e-3 / 1e-6))
    code, figures, _ = run_post("rest_drift.py", tmp_path, "r.txt")
    assert code == 0
    assert figures["vint_drift_after_rel_mv"] == pytest.approx(0.66, abs=0.02)
    assert figures["vint_move_10us_mv"] == pytest.approx(0.1, abs=0.01)
    assert figures["x16_fall_after_rel_mv"] == pytest.approx(-GAIN * 0.66, rel=0.02)


def test_a_later_release_holds_less(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "early.txt", NAMES, case(release=0.88e-3))
    wrdata(tmp_path / "late.txt", NAMES, case(release=0.95e-3))
    _, early, _ = run_post("rest_drift.py", tmp_path, "early.txt")
    _, late, _ = run_post("rest_drift.py", tmp_path, "late.txt")
    assert early["vint_drift_after_rel_mv"] == pytest.approx(-5 * 3.3 * 0.12, abs=0.02)
    assert late["vint_drift_after_rel_mv"] == pytest.approx(-5 * 3.3 * 0.05, abs=0.02)
    assert early["vint_move_10us_mv"] == late["vint_move_10us_mv"]


def test_the_last_release_counts_after_a_dip(run_post, wrdata, tmp_path):
    columns = case(release=0.85e-3)
    columns[2] = np.where((TIME > 0.9e-3) & (TIME < 0.95e-3), 0.0, columns[2])
    wrdata(tmp_path / "r.txt", NAMES, columns)
    _, figures, _ = run_post("rest_drift.py", tmp_path, "r.txt")
    assert figures["rel_rise_v"] == pytest.approx(0.95 * 3.3, abs=2e-3)
    assert figures["vint_drift_after_rel_mv"] == pytest.approx(-5 * 3.3 * 0.05, abs=0.02)


def test_a_release_after_the_ramp_holds_nothing(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "r.txt", NAMES, case(release=1.02e-3))
    code, figures, output = run_post("rest_drift.py", tmp_path, "r.txt")
    assert code == 0 and "after the ramp ends" in output
    assert figures["vint_drift_after_rel_mv"] == 0.0 and figures["x16_fall_after_rel_mv"] == 0.0
    assert figures["rel_rise_v"] == pytest.approx(3.3, abs=1e-6)


def test_a_release_that_never_comes_fails(run_post, wrdata, tmp_path):
    columns = case()
    columns[2] = np.zeros_like(TIME)
    wrdata(tmp_path / "r.txt", NAMES, columns)
    code, figures, output = run_post("rest_drift.py", tmp_path, "r.txt")
    assert code != 0 and not figures and "never came" in output


def test_a_falling_edge_is_not_a_release(run_post, wrdata, tmp_path):
    columns = case()
    columns[2] = np.where(TIME < 0.9e-3, columns[1], 0.0)
    wrdata(tmp_path / "r.txt", NAMES, columns)
    code, figures, output = run_post("rest_drift.py", tmp_path, "r.txt")
    assert code != 0 and not figures and "REL is low at the end" in output


def test_a_run_that_stops_at_the_ramp_end_fails(run_post, wrdata, tmp_path):
    keep = TIME <= 1.005e-3
    wrdata(tmp_path / "r.txt", NAMES, [column[keep] for column in case()])
    code, figures, output = run_post("rest_drift.py", tmp_path, "r.txt")
    assert code != 0 and not figures and "before the 10 us" in output


def test_a_missing_node_fails(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "r.txt", NAMES[:-1], case()[:-1])
    code, figures, output = run_post("rest_drift.py", tmp_path, "r.txt")
    assert code != 0 and not figures and "no column x16" in output


def test_missing_file_fails(run_post, tmp_path):
    code, figures, output = run_post("rest_drift.py", tmp_path, "r.txt")
    assert code != 0 and not figures and "no such file" in output


def test_a_garbled_file_fails(run_post, tmp_path):
    (tmp_path / "r.txt").write_text(" " + " ".join(NAMES) + "\n" + " 0 0 0 0 0 0 0 0 x\n" * 3)
    code, figures, output = run_post("rest_drift.py", tmp_path, "r.txt")
    assert code != 0 and not figures and "not a number" in output
