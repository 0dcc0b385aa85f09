import numpy as np
import pytest

TIME = np.linspace(0, 200e-6, 20001)


def supply(ramp=10e-6, level=3.3):
    return np.clip(TIME / ramp, 0, 1) * level


def node(final, delay, tau=2e-6):
    """Starts at 0 and settles exponentially after `delay`."""
    return np.where(TIME < delay, 0.0, final * (1 - np.exp(-(TIME - delay) / tau)))


def test_known_settling_time(run_post, wrdata, tmp_path):
    # 95 % supply at 9.5 us; the node is within 3 mV of 1 V after delay + tau ln(1/0.003)
    wrdata(tmp_path / "a.txt", ["time", "v(vdd)", "v(vbn)"], [TIME, supply(), node(1.0, 20e-6)])
    code, figures, _ = run_post("settle.py", tmp_path, "a.txt")
    expected = 20e-6 + 2e-6 * np.log(1 / 0.003) - 9.5e-6
    assert code == 0
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=0.05)


def test_the_slowest_node_and_case_is_taken_in_either_order(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "fast.txt", ["time", "v(vdd)", "v(a)", "v(b)"], [TIME, supply(), node(1.0, 15e-6), node(2.0, 40e-6)])
    wrdata(tmp_path / "slow.txt", ["time", "v(vdd)", "v(a)", "v(b)"], [TIME, supply(), node(2.0, 60e-6), node(1.0, 15e-6)])
    _, forward, _ = run_post("settle.py", tmp_path, "fast.txt", "slow.txt")
    _, backward, _ = run_post("settle.py", tmp_path, "slow.txt", "fast.txt")
    expected = 60e-6 + 2e-6 * np.log(2 / 0.003) - 9.5e-6
    assert forward["settle_us"] == pytest.approx(expected * 1e6, abs=0.05)
    assert backward["settle_us"] == forward["settle_us"]


def test_time_counts_from_the_last_rise_after_a_dip(run_post, wrdata, tmp_path):
    vdd = np.where((TIME > 50e-6) & (TIME < 60e-6), 2.4, 3.3)
    vdd = np.minimum(vdd, supply())
    wrdata(tmp_path / "dip.txt", ["time", "v(vdd)", "v(a)"], [TIME, vdd, node(1.0, 80e-6)])
    _, figures, _ = run_post("settle.py", tmp_path, "dip.txt")
    expected = 80e-6 + 2e-6 * np.log(1 / 0.003) - 60e-6
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=0.1)


def test_a_node_still_moving_fails(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "a.txt", ["time", "v(vdd)", "v(a)"], [TIME, supply(), TIME * 1e3])
    code, figures, output = run_post("settle.py", tmp_path, "a.txt")
    assert code != 0 and "still moving" in output and not figures


def test_supply_that_never_rises_fails(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "a.txt", ["time", "v(vdd)", "v(a)"], [TIME, np.where(TIME < 1e-3, 0.0, 0.0), node(1.0, 10e-6)])
    code, figures, output = run_post("settle.py", tmp_path, "a.txt")
    assert code != 0 and not figures


def test_missing_file_fails(run_post, tmp_path):
    code, figures, output = run_post("settle.py", tmp_path, "a.txt")
    assert code != 0 and "no such file" in output


def test_each_case_prints_its_own_figure(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "ramp10u.txt", ["time", "v(vdd)", "v(a)"], [TIME, supply(), node(1.0, 20e-6)])
    wrdata(tmp_path / "ramp1m.txt", ["time", "v(vdd)", "v(a)"], [TIME, supply(), node(1.0, 50e-6)])
    fast = 20e-6 + 2e-6 * np.log(1 / 0.003) - 9.5e-6
    slow = 50e-6 + 2e-6 * np.log(1 / 0.003) - 9.5e-6
    for order in (("ramp10u.txt", "ramp1m.txt"), ("ramp1m.txt", "ramp10u.txt")):
        code, figures, _ = run_post("settle.py", tmp_path, *order)
        assert code == 0
        assert figures["settle_ramp10u_us"] == pytest.approx(fast * 1e6, abs=0.05)
        assert figures["settle_ramp1m_us"] == pytest.approx(slow * 1e6, abs=0.05)
        assert figures["settle_us"] == pytest.approx(slow * 1e6, abs=0.05)


def test_a_case_without_a_value_does_not_hide_the_others(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "ramp1m.txt", ["time", "v(vdd)", "v(a)"], [TIME, supply(), TIME * 1e3])
    wrdata(tmp_path / "dip.txt", ["time", "v(vdd)", "v(a)"], [TIME, supply(), node(1.0, 30e-6)])
    expected = 30e-6 + 2e-6 * np.log(1 / 0.003) - 9.5e-6
    for order in (("ramp1m.txt", "dip.txt"), ("dip.txt", "ramp1m.txt")):
        code, figures, output = run_post("settle.py", tmp_path, *order)
        assert code != 0
        assert "settle_us" not in figures and "settle_ramp1m_us" not in figures
        assert figures["settle_dip_us"] == pytest.approx(expected * 1e6, abs=0.05)
        assert "ramp1m.txt, v(a): still moving" in output and "gave no value" in output


def test_a_missing_case_among_good_ones_fails(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "ramp10u.txt", ["time", "v(vdd)", "v(a)"], [TIME, supply(), node(1.0, 20e-6)])
    code, figures, output = run_post("settle.py", tmp_path, "ramp10u.txt", "dip.txt")
    assert code != 0 and "settle_us" not in figures and "settle_ramp10u_us" in figures
    assert "no such file" in output


def test_a_garbled_case_fails(run_post, tmp_path):
    (tmp_path / "dip.txt").write_text(" time v(vdd) v(a)\n 0 0 x\n 1 1 1\n 2 2 2\n")
    code, figures, output = run_post("settle.py", tmp_path, "dip.txt")
    assert code != 0 and not figures and "not a number" in output
