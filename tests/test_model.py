"""The model's equations and its readers, on channels with known answers."""

import json
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
from bench import compressions, transistor_gains, pulse_times, PULSES_PC  # noqa: E402
from channel import (Channel, ModelError, Parameters, compression_pct, inl_pct, range_inl_pct,  # noqa: E402
                     x16_baseline_shift)

VINT = np.linspace(0.2, 3.0, 60)
X16IN = np.linspace(0.35, 0.55, 60)


def linear(b1=0.0, b16=0.0, x1_gain=-1.2):
    """A channel with a linear front end; each stage linear, or with a square term b."""
    r_t = 44e3
    return Parameters(
        corner="test", r_term=56.0, r_1=260.0, r_src=50.0, c_f=45e-12, w_a=9e8, slew=1e15, r_t=r_t, a_0=6e3,
        vint0=0.4, t_curve=[VINT.tolist(), ((VINT - 0.4) / r_t).tolist()],
        e_curve=[VINT.tolist(), ((VINT - 0.4) / 6e3).tolist()],
        x1_0=2.6, f1_curve=[VINT.tolist(), (2.6 + x1_gain * (VINT - 0.4) + b1 * (VINT - 0.4) ** 2).tolist()],
        w_1=4e7, x16in0=0.39, x16_0=0.39,
        r_16=0.99, f16_curve=[X16IN.tolist(), (0.39 + 19.4 * (X16IN - 0.39) + b16 * (X16IN - 0.39) ** 2).tolist()],
        w_16=4e7)


def test_a_line_has_no_inl():
    charges = np.linspace(5, 500, 111)
    assert inl_pct(charges, 3.9e-3 * charges + 0.2) < 1e-9
    assert inl_pct(charges, -3.9e-3 * charges) < 1e-9


def test_a_quadratic_has_its_known_inl():
    # y = q - c q^2 on [0, 1]: the fitted line leaves c/6 at the ends, over a span of 1 - c
    charges = np.linspace(0, 1, 2001)
    assert inl_pct(charges, charges - 0.06 * charges ** 2) == pytest.approx(100 * 0.01 / 0.94, rel=2e-3)
    # twice the curvature gives about twice the INL: a factor of 2 is caught
    assert inl_pct(charges, charges - 0.12 * charges ** 2) > 1.9 * inl_pct(charges, charges - 0.06 * charges ** 2)


def test_the_linear_channel_has_no_inl_and_the_expected_gain():
    channel = Channel(linear())
    for output in ("x1", "x16"):
        charges, outputs = channel.transfer(output)
        assert range_inl_pct(charges, outputs, output) < 0.02
    p = channel.p
    # the split during the pulse and CF, less the decay over the readout, through the x1 stage's 1.2
    expected = 1.2 * p.k_pulse / p.c_f * np.exp(-(300 - 12) / (p.r_t * p.c_f * 1e9)) * 1e-12 * 1e3
    assert channel.gain("x1", 100) == pytest.approx(expected, rel=0.03)


def test_a_square_term_in_the_x1_stage_gives_its_inl():
    plain = Channel(linear())
    alpha = plain.readout([100.0], ("x1",))["vint"][0] / 100       # VINT per pC at the readout
    b = 0.05
    charges, outputs = Channel(linear(b1=b)).transfer("x1")
    # y = -1.2 alpha q + b alpha^2 q^2: the line leaves c L^2 / 6 at the ends
    c, span = b * alpha ** 2, charges[-1] - charges[0]
    slope = -1.2 * alpha + c * (charges[0] + charges[-1])
    known = 100 * (c * span ** 2 / 6) / abs(slope * span)
    assert range_inl_pct(charges, outputs, "x1") == pytest.approx(known, rel=0.05)


def test_a_stage_of_the_wrong_sign_is_caught():
    with pytest.raises(ModelError, match="x1 does not fall"):
        Channel(linear(x1_gain=1.2)).transfer("x1")


def test_a_range_fitted_over_the_wrong_charges_is_caught():
    channel = Channel(linear())
    charges, outputs = channel.transfer("x16")
    with pytest.raises(ModelError, match="not 5 to 500"):
        range_inl_pct(charges, outputs, "x1")
    with pytest.raises(ModelError, match="at least 100"):
        range_inl_pct(charges[::2], outputs[::2], "x16")


def test_compression_has_its_sign():
    assert compression_pct(4.0, 3.96) == pytest.approx(-1.0)
    assert compression_pct(4.0, 4.04) == pytest.approx(1.0)


def test_the_worse_compression_error_is_taken_in_either_order():
    model = {6.0: (6, 0, 60.0), 30.0: (30, 0, 60.6), 100.0: (100, 4.0, 0), 500.0: (500, 3.96, 0)}
    reference = {6.0: (6, 0, 60.0), 30.0: (30, 0, 60.0), 100.0: (100, 4.0, 0), 500.0: (500, 4.0, 0)}
    found = compressions(model, reference)                      # x1 1.0 pp, x16 1.0 pp
    assert found["model_x1_compression_pct"] == pytest.approx(-1.0)
    model[30.0] = (30, 0, 61.2)                                  # x16 now 2.0 pp
    assert compressions(model, reference)["compression_error_pp"] == pytest.approx(2.0)
    model[30.0], model[500.0] = (30, 0, 60.3), (500, 3.88, 0)     # x1 3.0 pp, x16 0.5 pp
    assert compressions(model, reference)["compression_error_pp"] == pytest.approx(3.0)


def write_pulses(path, x1_step=-0.4, x16_step=0.36, swap=False):
    time = np.arange(0, pulse_times()[-1] * 1e-6 + 1e-6, 5e-9)
    x1, x16, qint = np.full_like(time, 2.6), np.full_like(time, 0.39), np.zeros_like(time)
    for start, charge in zip(pulse_times(), PULSES_PC):
        after = time >= start * 1e-6 + 20e-9
        qint -= charge * after
        x1 += x1_step * charge / 100 * after * (-1 if swap else 1)
        x16 += x16_step * charge / 6 * after
    rows = ["time v(x1) v(x16) v(qint)"] + [f"{t:.9e} {a:.9e} {b:.9e} {c:.9e}" for t, a, b, c in zip(time, x1, x16, qint)]
    path.write_text("\n".join(rows) + "\n")


def test_the_transistor_run_is_read_as_the_benches_read(tmp_path):
    write_pulses(tmp_path / "pulses.txt")
    found = transistor_gains(tmp_path / "pulses.txt")
    assert found[100.0][1] == pytest.approx(4.0)
    assert found[6.0][2] == pytest.approx(60.0)
    write_pulses(tmp_path / "pulses.txt", swap=True)
    assert transistor_gains(tmp_path / "pulses.txt")[100.0][1] == pytest.approx(-4.0)


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(Exception, match="no such file"):
        transistor_gains(tmp_path / "pulses.txt")
    (tmp_path / "pulses.txt").write_text("time v(x1) v(x16) v(qint)\n0 1 2 x\n1 1 2 3\n2 1 2 3\n")
    with pytest.raises(Exception, match="not a number"):
        transistor_gains(tmp_path / "pulses.txt")
    with pytest.raises(ModelError):
        blocks.read(tmp_path, {}, "test", 27)
    with pytest.raises(ModelError, match="no operating point"):
        blocks.operating_point("v(vref) = 2.35\n")


def test_a_garbled_parameter_set_fails(tmp_path):
    path = tmp_path / "params.json"
    with pytest.raises(ModelError, match="no such file"):
        Parameters.load(path)
    path.write_text("{not json")
    with pytest.raises(ModelError, match="not a parameter set"):
        Parameters.load(path)
    found = asdict(linear())
    found["c_f"] = -1.0
    path.write_text(json.dumps(found))
    with pytest.raises(ModelError, match="c_f"):
        Parameters.load(path)
    found = asdict(linear())
    found["f1_curve"][0] = found["f1_curve"][0][::-1]
    path.write_text(json.dumps(found))
    with pytest.raises(ModelError, match="monotonically"):
        Parameters.load(path)


def test_the_x16_baseline_follows_rate_times_charge():
    p = linear()
    # k R_T per pC of VINT area, through 0.99 x 19.4: 10 kHz of 100 pC
    known = -1e4 * p.k * p.r_t * 100e-12 * 0.99 * 19.4
    assert x16_baseline_shift(p, 1e4, 100) == pytest.approx(known, rel=1e-3)
    assert x16_baseline_shift(p, 2e4, 100) == pytest.approx(2 * known, rel=1e-3)
    assert known < 0
    with pytest.raises(ModelError):
        x16_baseline_shift(p, -1, 100)
