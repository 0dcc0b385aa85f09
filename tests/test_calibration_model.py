"""The model's calibration path on a channel with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import calibration  # noqa: E402
from channel import Channel, ModelError  # noqa: E402
from test_model import linear  # noqa: E402


def calibrated(**changes):
    p = linear()
    p.c_cal, p.r_cal, p.v_refb, p.v_sum, p.tau_hp = 3.5e-12, 2000.0, 2.35, 2.352, 2e-3
    for name, value in changes.items():
        setattr(p, name, value)
    return p


def test_the_string_divides_vrefb():
    p = calibrated()
    assert calibration.vcal(p, [0, 32, 63]) == pytest.approx([2.35, 1.175, 2.35 / 64])
    for bad in (-1, 64, 2.5):
        with pytest.raises(ModelError):
            calibration.vcal(p, [bad])


def test_the_charge_has_its_size_and_sign():
    p = calibrated()
    # code 0 carries the pedestal Ccal (VSUM - VREFB), code 32 half of VREFB more
    assert calibration.charge(p, [0])[0] == pytest.approx(3.5e-12 * 0.002)
    assert calibration.charge(p, [32])[0] == pytest.approx(3.5e-12 * (2.352 - 1.175))
    with pytest.raises(ModelError, match="c_cal"):
        calibration.charge(calibrated(c_cal=0.0), [1])


def test_a_charge_into_sum_is_the_known_linear_answer():
    # a current step pushed into SUM: y(t) = (1 - exp(-C^-1 G t)) G^-1 e_SUM i
    p = calibrated()
    g, _, _ = p.conductance()
    c = p.capacitance()
    unit = np.zeros(5)
    unit[1] = -10e-6
    final = np.linalg.solve(g, unit)
    times = np.array([5.0, 20.0, 100.0, 200.0])
    known = np.array([final - expm(-np.linalg.solve(c, g) * t * 1e-9) @ final for t in times])
    time, nodes = Channel(p).solve(lambda t: np.zeros(1), 200.0, into_sum=lambda t: np.atleast_1d(-10e-6 * (t > 0)))
    found = np.interp(times, time, nodes[:, 3, 0])
    assert np.max(np.abs(found - known[:, 2])) < 0.005 * np.max(np.abs(known[:, 2]))
    assert found[-1] > 0        # charge drawn from SUM lifts VINT, as a pulse drawn from IN does


def test_the_response_follows_the_charge():
    channel = Channel(calibrated())
    found = calibration.response(channel, [5, 14])
    assert np.all(found["x1"] < 0) and np.all(found["x16"] > 0) and np.all(found["vint"] > 0)
    ratio = found["charge"][1] / found["charge"][0]
    assert found["x1"][1] / found["x1"][0] == pytest.approx(ratio, rel=1e-3)
    # twice the capacitor through half the switch (the same time constant), twice the answer
    double = calibration.response(Channel(calibrated(c_cal=7e-12, r_cal=1000.0)), [14])
    assert double["x1"][0] == pytest.approx(2 * found["x1"][1], rel=1e-3)
    # about k_cal Q / CF on VINT, less the decay and the loop's settling by 300 ns
    p = channel.p
    rough = calibration.k_cal(p) * found["charge"][1] / p.c_f
    assert 0.8 * rough < found["vint"][1] < 1.02 * rough


def test_the_split_at_sum_is_the_outside_over_the_whole():
    p = calibrated()
    outside = p.r_1 + p.r_p
    assert calibration.k_cal(p) == pytest.approx(outside / (outside + p.r_t / p.a_0))
    assert 0 < calibration.k_cal(p) < 1


def test_a_linear_channel_is_straight_against_code():
    channel = Channel(calibrated())
    codes = np.arange(0, 64)
    found = calibration.response(channel, codes, ("x1",))
    assert calibration.inl_against_code(codes, found["x1"]) < 0.01
    with pytest.raises(ModelError):
        calibration.inl_against_code(codes[:4], found["x1"][:4])


def test_a_bent_stage_shows_against_code():
    straight = Channel(calibrated())
    bent = Channel(calibrated(**{"f1_curve": linear(b1=0.3).f1_curve}))
    codes = np.arange(0, 64)
    assert (calibration.inl_against_code(codes, calibration.response(bent, codes, ("x1",))["x1"])
            > 10 * calibration.inl_against_code(codes, calibration.response(straight, codes, ("x1",))["x1"]) + 0.01)


def high_pass(tau, r_16=0.99, start=0.1):
    f = np.logspace(np.log10(start), 6, 200)
    jwt = 2j * np.pi * f * tau
    return f, r_16 * jwt / (1 + jwt)


def test_the_high_pass_is_read_at_its_corner():
    for tau in (1e-3, 3e-3):
        f, h = high_pass(tau)
        assert calibration.tau_hp(f, h, 0.99) == pytest.approx(tau, rel=0.02)


def test_a_high_pass_not_seen_or_garbled_fails():
    f, h = high_pass(2e-3, start=200.0)
    with pytest.raises(ModelError, match="low enough"):
        calibration.tau_hp(f, h, 0.99)
    f, h = high_pass(2e-3)
    h[5] = np.nan
    with pytest.raises(ModelError, match="garbled"):
        calibration.tau_hp(f, h, 0.99)


def test_the_burst_baseline_adds_the_tails():
    p = calibrated()
    area = calibration.k_cal(p) * p.r_t * calibration.charge(p, [63])[0]
    one = -19.4 * p.r_16 * area / 2e-3
    assert calibration.burst_baseline(p, 63, 0.8e-3, 0.0, 2e-3, 19.4) == pytest.approx(one)
    # seven pulses 0.8 ms apart: a geometric sum of the tails
    tails = np.sum(np.exp(-0.8e-3 * np.arange(7) / 2e-3))
    assert calibration.burst_baseline(p, 63, 0.8e-3, 4.8e-3, 2e-3, 19.4) == pytest.approx(one * tails)
    # a slower cycle leaves less
    assert (abs(calibration.burst_baseline(p, 63, 1.6e-3, 4.8e-3, 2e-3, 19.4))
            < abs(calibration.burst_baseline(p, 63, 0.8e-3, 4.8e-3, 2e-3, 19.4)))
    with pytest.raises(ModelError):
        calibration.burst_baseline(p, 63, 0.0, 5e-3, 2e-3, 19.4)


def admittance_files(folder, c_cal=3.5e-12, r_cal=800.0, c_off=0.4e-12, shift=False):
    f = np.logspace(4, 9, 101)
    jw = 2j * np.pi * f
    on = -(jw * c_off + jw * c_cal / (1 + jw * r_cal * c_cal))
    off = -(jw * c_off)
    for name, current, freq in (("calon.txt", on, f), ("caloff.txt", off, f * (1.01 if shift else 1))):
        rows = ["frequency i(vs) i(vs)"] + [f"{a:.9e} {b.real:.9e} {b.imag:.9e}" for a, b in zip(freq, current)]
        (folder / name).write_text("\n".join(rows) + "\n")


def test_the_capacitor_and_its_switch_are_read_from_the_admittance(tmp_path):
    import blocks
    for c_cal, r_cal in ((3.5e-12, 800.0), (7e-12, 2000.0)):
        admittance_files(tmp_path, c_cal, r_cal)
        found = blocks.calibration_capacitor(tmp_path)
        assert found[0] == pytest.approx(c_cal, rel=0.01)
        assert found[1] == pytest.approx(r_cal, rel=0.01)


def test_a_missing_or_mismatched_admittance_run_fails(tmp_path):
    import blocks
    from waves import BadData
    with pytest.raises((ModelError, BadData), match="no such file"):
        blocks.calibration_capacitor(tmp_path)
    admittance_files(tmp_path, shift=True)
    with pytest.raises(ModelError, match="not at the frequencies"):
        blocks.calibration_capacitor(tmp_path)
    admittance_files(tmp_path, c_cal=-3.5e-12)
    with pytest.raises(ModelError):
        blocks.calibration_capacitor(tmp_path)


def calpulse_file(folder, rises=(2e-6,), stop=6e-6):
    time = np.linspace(0, stop, 6001)
    cal = np.zeros_like(time)
    for start in rises:
        cal += 3.3 * np.clip((time - start) / 2e-9, 0, 1) * (time < start + 3.2e-6)
    after = np.clip(time - rises[0], 0, None)
    x1 = 2.6 - 0.120 * (after > 0) * np.exp(-after / 2e-6)      # a step down of 120 mV decaying
    x16 = 0.4 + 1.9 * (after > 0) * np.exp(-after / 2e-6)
    rows = ["time v(x1) v(x16) v(xtop.cal)"] + [f"{t:.9e} {a:.9e} {b:.9e} {c:.9e}"
                                                 for t, a, b, c in zip(time, x1, x16, cal)]
    (folder / "calpulse.txt").write_text("\n".join(rows) + "\n")


def test_the_transistor_reference_is_read_after_cal_rises(tmp_path):
    from bench import calibration_reference
    calpulse_file(tmp_path)
    x1, x16 = calibration_reference(tmp_path / "calpulse.txt", 3.3)
    decay = np.exp(-(300e-9 + 1e-9) / 2e-6)           # CAL crosses half its swing 1 ns after it starts
    assert x1 == pytest.approx(0.120 * decay, rel=2e-3)
    assert x16 == pytest.approx(1.9 * decay, rel=2e-3)


def test_a_reference_with_two_rises_or_none_fails(tmp_path):
    from bench import calibration_reference
    calpulse_file(tmp_path, rises=(2e-6, 5.5e-6), stop=7e-6)
    with pytest.raises(ModelError, match="rises 2 times"):
        calibration_reference(tmp_path / "calpulse.txt", 3.3)
    calpulse_file(tmp_path, stop=2.2e-6)
    with pytest.raises(ModelError, match="before the readout"):
        calibration_reference(tmp_path / "calpulse.txt", 3.3)
    (tmp_path / "calpulse.txt").unlink()
    from waves import BadData
    with pytest.raises((ModelError, BadData), match="no such file"):
        calibration_reference(tmp_path / "calpulse.txt", 3.3)
