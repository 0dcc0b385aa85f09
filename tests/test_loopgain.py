import numpy as np
import pytest

from loopgain import loop_gain, margin, margins


def probe_runs(gain, driver=50.0, load=1e4):
    """A (V(x), voltage run) and D (I(Vprobe), current run) for a unilateral loop: a controlled source
    -gain * v(y) behind the driver impedance, feeding the load at y."""
    a = gain * (driver + load) / load
    denominator = driver + load * a + load
    return (-driver - load * a) / denominator, -driver / denominator


def two_pole(frequency, dc=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return dc / ((1 + s / (2 * np.pi * first) * 2 * np.pi) * (1 + s / (2 * np.pi * second) * 2 * np.pi))


FREQUENCY = np.logspace(0, 9, 4000)


def test_probe_formula_returns_the_loop_gain():
    gain = two_pole(FREQUENCY)
    assert np.allclose(loop_gain(*probe_runs(gain)), gain, rtol=1e-9)


def test_two_pole_loop_has_the_known_margin():
    crossing, phase_margin = margin(FREQUENCY, two_pole(FREQUENCY))
    assert crossing == pytest.approx(7.86e5, rel=0.01)
    assert phase_margin == pytest.approx(51.9, abs=0.3)


def test_a_third_pole_takes_margin_away():
    gain = two_pole(FREQUENCY) / (1 + 1j * FREQUENCY / 1e6)
    fine = np.logspace(5, 7, 200001)
    exact = two_pole(fine) / (1 + 1j * fine / 1e6)
    k = np.argmin(np.abs(np.abs(exact) - 1))
    crossing, phase_margin = margin(FREQUENCY, gain)
    assert crossing == pytest.approx(fine[k], rel=0.01)
    assert phase_margin == pytest.approx(180 + np.degrees(np.angle(exact[k])), abs=0.5)
    assert phase_margin < 40


def test_positive_feedback_is_not_a_margin():
    with pytest.raises(Exception, match="positive feedback"):
        margin(FREQUENCY, -two_pole(FREQUENCY))


def test_no_crossover_fails():
    with pytest.raises(Exception, match="stays above 1"):
        margin(FREQUENCY, 1e6 * np.ones_like(FREQUENCY))
    with pytest.raises(Exception, match="no loop gain"):
        margin(FREQUENCY, 0.5 * np.ones_like(FREQUENCY))


def poles(frequency, dc, corner, count):
    return dc / (1 + 1j * frequency / corner) ** count


def test_three_poles_have_the_known_gain_margin():
    # the phase reaches -180 degrees at sqrt(3) corners, where |T| = dc/8
    crossings, gain_margin, reached = margins(FREQUENCY, poles(FREQUENCY, 2.5, 1e5, 3))
    assert reached
    assert len(crossings) == 1
    assert gain_margin == pytest.approx(20 * np.log10(8 / 2.5), abs=0.05)
    assert crossings[0][1] == pytest.approx(180 - 3 * np.degrees(np.arctan(np.sqrt(2.5 ** (2 / 3) - 1))), abs=0.3)


def test_a_phase_wrap_is_not_a_second_gain_margin():
    # five poles: -180 degrees at tan(36 deg) corners, -360 (a wrap) at tan(72 deg)
    crossings, gain_margin, _ = margins(FREQUENCY, poles(FREQUENCY, 2.0, 1e4, 5))
    assert gain_margin == pytest.approx(20 * np.log10((1 + np.tan(np.radians(36)) ** 2) ** 2.5 / 2), abs=0.05)


def flat_then_peaking(frequency):
    """A loop that falls through 1 near 100 kHz, flattens at 0.5 above a zero and pole pair,
    then rises above 1 again through a resonance of Q = 4 near 100 MHz."""
    s = 1j * frequency
    first = 100 / (1 + s / 1e3) * (1 + s / 2e5)
    resonance = 1 / (1 - (frequency / 1e8) ** 2 + s / (4 * 1e8))
    return first * resonance / (1 + s / 1e10)


def test_every_unity_crossing_is_read():
    gain = flat_then_peaking(FREQUENCY)
    crossings = margins(FREQUENCY, gain)[0]
    assert len(crossings) == 3
    first, lowest = margin(FREQUENCY, gain)
    assert first == pytest.approx(crossings[0][0])
    assert first < 2e5 and all(1e7 < f < 1e9 for f, _ in crossings[1:])
    # the resonance's crossings have far less margin than the first one
    assert lowest == min(pm for _, pm in crossings) and lowest < crossings[0][1] - 30
    fine = np.logspace(7, 9, 200001)
    exact = flat_then_peaking(fine)
    above = np.abs(exact) > 1
    edges = np.nonzero(above[:-1] != above[1:])[0]
    expected = [np.mod(360 + np.degrees(np.angle(exact[k])), 360) - 180 for k in edges]
    assert sorted(pm for _, pm in crossings[1:]) == pytest.approx(sorted(expected), abs=1.0)


def test_lowest_margin_is_picked_in_either_order():
    # the same two margins, the worse one first and then last
    low_first = np.array([10.0, 0.5, 0.5, 2.0, 0.1]) * np.exp(-1j * np.radians([0, 150, 150, 100, 200]))
    frequency = np.logspace(3, 7, 5)
    for gain in (low_first, np.array([10.0, 0.5, 0.5, 2.0, 0.1]) * np.exp(-1j * np.radians([0, 100, 100, 150, 200]))):
        crossings = margins(frequency, gain)[0]
        assert len(crossings) == 3
        assert margin(frequency, gain)[1] == pytest.approx(min(pm for _, pm in crossings))
        assert min(pm for _, pm in crossings) < 40


def test_without_a_phase_crossover_the_nearest_approach_stands_in():
    # two poles and a zero: the phase comes nearest to -180 degrees between the second pole
    # and the zero, and turns back; read there, not at the run's end
    s = 1j * FREQUENCY
    gain = 1e3 / ((1 + s / 1e3) * (1 + s / 1e5)) * (1 + s / 1e7)
    _, gain_margin, reached = margins(FREQUENCY, gain)
    assert not reached
    distance = np.mod(360 + np.degrees(np.angle(gain)), 360) - 180
    above = FREQUENCY > 1e4
    k = np.nonzero(above)[0][np.argmin(np.abs(distance[above]))]
    assert 1e5 < FREQUENCY[k] < 1e7
    assert gain_margin == pytest.approx(-20 * np.log10(np.abs(gain[k])), abs=0.01)


def test_script_reads_both_runs(run_post, wrdata, tmp_path):
    a, d = probe_runs(two_pole(FREQUENCY))
    wrdata(tmp_path / "int_v.txt", ["frequency", "v(x)", "v(x)"], [FREQUENCY, a.real, a.imag])
    wrdata(tmp_path / "int_i.txt", ["frequency", "i(vp)", "i(vp)"], [FREQUENCY, d.real, d.imag])
    code, figures, output = run_post("loopgain.py", tmp_path, "int")
    assert figures["pm_int"] == pytest.approx(51.9, abs=0.3)
    assert figures["fu_int_mhz"] == pytest.approx(0.786, rel=0.01)
    assert figures["unity_crossings_int"] == 1
    # two poles never reach -180 degrees: the gain margin is read where the phase comes nearest
    assert code == 0 and "does not reach -180" in output and figures["gm_int_db"] > 100


def test_script_reads_the_gain_margin(run_post, wrdata, tmp_path):
    a, d = probe_runs(poles(FREQUENCY, 2.5, 1e5, 3))
    wrdata(tmp_path / "int_v.txt", ["frequency", "v(x)", "v(x)"], [FREQUENCY, a.real, a.imag])
    wrdata(tmp_path / "int_i.txt", ["frequency", "i(vp)", "i(vp)"], [FREQUENCY, d.real, d.imag])
    code, figures, _ = run_post("loopgain.py", tmp_path, "int")
    assert code == 0
    assert figures["gm_int_db"] == pytest.approx(20 * np.log10(8 / 2.5), abs=0.05)


def test_script_prints_the_lowest_margin_and_the_gain_margin(run_post, wrdata, tmp_path):
    a, d = probe_runs(flat_then_peaking(FREQUENCY))
    wrdata(tmp_path / "int_v.txt", ["frequency", "v(x)", "v(x)"], [FREQUENCY, a.real, a.imag])
    wrdata(tmp_path / "int_i.txt", ["frequency", "i(vp)", "i(vp)"], [FREQUENCY, d.real, d.imag])
    code, figures, output = run_post("loopgain.py", tmp_path, "int")
    crossings, gain_margin, _ = margins(FREQUENCY, flat_then_peaking(FREQUENCY))
    assert code == 0 and "crosses 1 3 times" in output
    assert figures["unity_crossings_int"] == 3
    assert figures["pm_int"] == pytest.approx(min(pm for _, pm in crossings), abs=0.01)
    assert figures["gm_int_db"] == pytest.approx(gain_margin, abs=0.01)


def test_missing_current_run_fails(run_post, wrdata, tmp_path):
    a, _ = probe_runs(two_pole(FREQUENCY))
    wrdata(tmp_path / "int_v.txt", ["frequency", "v(x)", "v(x)"], [FREQUENCY, a.real, a.imag])
    code, figures, output = run_post("loopgain.py", tmp_path, "int")
    assert code != 0 and "int_i.txt" in output and not figures


def test_a_loop_without_value_fails_but_does_not_hide_the_others(run_post, wrdata, tmp_path):
    a, d = probe_runs(poles(FREQUENCY, 2.5, 1e5, 3))
    for loop in ("int", "x16"):
        wrdata(tmp_path / f"{loop}_v.txt", ["frequency", "v(x)", "v(x)"], [FREQUENCY, a.real, a.imag])
    wrdata(tmp_path / "x16_i.txt", ["frequency", "i(vp)", "i(vp)"], [FREQUENCY, d.real, d.imag])
    for order in (("int", "x16"), ("x16", "int")):
        code, figures, output = run_post("loopgain.py", tmp_path, *order)
        assert code != 0 and "int_i.txt" in output
        assert figures["gm_x16_db"] == pytest.approx(20 * np.log10(8 / 2.5), abs=0.05) and "pm_int" not in figures
