"""The model's equations and its readers, on channels with known answers."""

import json
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
from waves import BadData  # noqa: E402
from bench import compressions, transistor_gains, pulse_times, PULSES_PC  # noqa: E402
from channel import (Channel, ModelError, Parameters, compression_pct, inl_pct, pulse, range_inl_pct,  # noqa: E402
                     x16_baseline_shift)

VINT = np.linspace(0.2, 3.0, 60)
X16IN = np.linspace(0.35, 0.55, 60)


def linear(b1=0.0, b16=0.0, x1_gain=-1.2, **amplifier):
    """A channel with a linear front end; each stage linear, or with a square term b. The
    amplifier's limits sit far above anything a pulse asks unless given."""
    r_t = 44e3
    found = dict(
        corner="test", r_term=56.0, r_1=260.0, r_src=50.0, g_1a=1 / 240.0, g_1b=1 / 20.0, g_1x=0.0, c_comp=150e-12,
        c_sum=5e-12, c_f=45e-12, g_m1=10e-3, i_tail=1.0, c_1=6e-12, c_c=9e-12, r_z=800.0, g_m2=9e-3, i_source=1.0,
        i_sink=1.0, c_out=2e-12, r_t=r_t, a_0=6e3,
        vint0=0.4, t_curve=[VINT.tolist(), ((VINT - 0.4) / r_t).tolist()],
        e_curve=[VINT.tolist(), ((VINT - 0.4) / 6e3).tolist()],
        x_curve=[VINT.tolist(), (1.7 - 0.05 * (VINT - 0.4)).tolist()],
        x1_0=2.6, f1_curve=[VINT.tolist(), (2.6 + x1_gain * (VINT - 0.4) + b1 * (VINT - 0.4) ** 2).tolist()],
        w_1=4e7, x16in0=0.39, x16_0=0.39,
        r_16=0.99, f16_curve=[X16IN.tolist(), (0.39 + 19.4 * (X16IN - 0.39) + b16 * (X16IN - 0.39) ** 2).tolist()],
        w_16=4e7)
    found.update(amplifier)
    return Parameters(**found)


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
    # the split above the decay's corner (1 MHz) and CF, less the decay over the readout, through
    # the x1 stage's 1.2
    mid = p.front_end([1e6])
    split = abs(mid["core"][0] / mid["metered"][0])
    expected = 1.2 * split / p.c_f * np.exp(-(300 - 12) / (p.r_t * p.c_f * 1e9)) * 1e-12 * 1e3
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


def exact_step(p, current, times_ns, r_p):
    """The node equations' linear answer to a current step drawn from IN, in closed form:
    C dy/dt = -G y + b i gives y(t) = (1 - exp(-C^-1 G t)) G^-1 b i."""
    g, drive, _ = p.conductance(r_p)
    c = p.capacitance()
    final = np.linalg.solve(g, drive * current)
    return np.array([final - expm(-np.linalg.solve(c, g) * t * 1e-9) @ final for t in times_ns])


def test_the_two_stage_amplifier_has_the_textbook_response():
    # two stages with a Miller capacitor and its zero resistor, SUM driving CF: Cramer's rule on
    # the nodes X and VINT, with Cc' = Cc / (1 + j w Rz Cc)
    p = linear()
    f = np.logspace(3, 8.5, 60)
    jw = 2j * np.pi * f
    cc = p.c_c / (1 + jw * p.r_z * p.c_c)
    a = np.array([[jw * (p.c_1 + cc), -jw * cc - p.g_m1 / p.a_0],
                  [p.g_m2 - jw * cc, jw * (p.c_out + p.c_f + cc) + p.g_out]]).transpose(2, 0, 1)
    known = np.linalg.solve(a, np.stack([p.g_m1 + 0 * jw, jw * p.c_f], axis=1)[..., None])[..., 0]
    v, x = blocks.amplifier_response(p, f, p.r_z * p.c_c, np.ones(f.size))
    assert np.allclose(v, known[:, 1], rtol=1e-9)
    assert np.allclose(x, known[:, 0], rtol=1e-9)
    # the gain falls as gm1 / (j w Cc) between the poles: a factor of 2 in gm1 is seen
    at = np.argmin(np.abs(f - 1e6))
    assert abs(v[at]) == pytest.approx(p.g_m1 / (2 * np.pi * 1e6 * p.c_c), rel=0.15)


def test_the_integrated_step_is_the_known_linear_answer():
    p = linear()
    times = np.array([2.0, 5.0, 10.0, 20.0, 50.0, 200.0])
    time, nodes = Channel(p).solve(lambda t: np.atleast_1d(1e-3 * (t > 0)), 200.0, p.r_term)
    known = exact_step(p, 1e-3, times, p.r_term)
    for index, name in ((2, "SUM"), (3, "VINT")):
        found = np.interp(times, time, nodes[:, index, 0])
        scale = np.max(np.abs(known[:, index - 1]))
        assert np.max(np.abs(found - known[:, index - 1])) < 0.005 * scale, name
    assert np.interp(200.0, time, nodes[:, 3, 0]) > 0          # VINT rises as charge is drawn


def test_a_limit_never_reached_leaves_the_linear_answer():
    free = Channel(linear())
    found = free.readout([500.0], ("x1",))["x1"][0]
    time, nodes = free.solve(lambda t: np.atleast_1d(2 * 500e-12 * pulse(t) * 1e9), 60.0)
    pair = np.max(np.abs(free.p.g_m1 * nodes[:, 2, 0]))             # the most the pair is asked
    second = np.max(np.abs(free.second_stage(nodes[:, 4, 0])[0]))   # and the second stage
    # the second stage's limits at twice the most the pulse asks, the pair's tanh at twenty
    # times (a tanh bends below its limit): the same answer
    bound = Channel(linear(i_tail=20 * pair, i_source=2 * second, i_sink=2 * second))
    assert bound.readout([500.0], ("x1",))["x1"][0] == pytest.approx(found, rel=2e-3)
    # a tail limit that the pulse reaches takes charge away at the edge: X1 falls less
    assert abs(Channel(linear(i_tail=0.3 * pair)).readout([500.0], ("x1",))["x1"][0]) < 0.9 * abs(found)
    # a source limit that it reaches slows VINT's rise while it holds
    rising = lambda channel: channel.solve(lambda t: np.atleast_1d(2 * 500e-12 * pulse(t) * 1e9), 15.0)[1][-1, 3, 0]
    assert rising(Channel(linear(i_source=0.6 * second))) < 0.95 * rising(free)


def test_a_garbled_block_run_fails(tmp_path):
    p = linear()
    with pytest.raises((ModelError, BadData), match="no such file"):
        blocks.large_step(p, tmp_path / "slew.txt", 40e-3, ("i_tail",), p.r_term)
    (tmp_path / "slew.txt").write_text("time v(in) v(xcore.m) v(sum) v(vint)\n0 1 2 3 x\n1 1 2 3 4\n2 1 2 3 4\n")
    with pytest.raises((ModelError, BadData), match="not a number"):
        blocks.large_step(p, tmp_path / "slew.txt", 40e-3, ("i_tail",), p.r_term)
    (tmp_path / "slew.txt").write_text("time v(in) v(sum)\n0 1 2\n1e-9 1 2\n2e-9 1 2\n")
    with pytest.raises((ModelError, BadData), match="no column v\\(vint\\)"):
        blocks.large_step(p, tmp_path / "slew.txt", 40e-3, ("i_tail",), p.r_term)
    rows = ["time v(sum) v(vint)"] + [f"{n * 1e-9:.3e} 2.35 0.4" for n in range(10)]
    (tmp_path / "slew.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises((ModelError, BadData), match="stops at"):
        blocks.large_step(p, tmp_path / "slew.txt", 40e-3, ("i_tail",), p.r_term)


LATCH_LOG = """rseln               =  {rseln:e} from=  0.000000e+00 to=  9.240000e-05
range_cmp           =  {verdict:e} from=  0.000000e+00 to=  9.240000e-05
"""


@pytest.mark.parametrize("rseln, verdict", [(3.3, 0.0), (0.0, 3.3)])
def test_a_run_in_the_other_range_stops_the_model(rseln, verdict):
    with pytest.raises(ModelError, match="block run 3: RSELN is .* power-up does not set"):
        blocks.range_state(LATCH_LOG.format(rseln=rseln, verdict=verdict), 3.3, "block run 3")


def test_a_run_in_the_range_of_power_up_goes_on():
    assert blocks.range_state(LATCH_LOG.format(rseln=3.3, verdict=3.3), 3.3, "block run 3") is True
    assert blocks.range_state(LATCH_LOG.format(rseln=1e-8, verdict=2e-8), 3.0, "block run 1") is False
    with pytest.raises(ModelError, match="block run 1: the run printed no range_cmp"):
        blocks.range_state("rseln = 3.3\n", 3.3, "block run 1")
