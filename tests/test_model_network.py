"""The model's input network read from the block runs: R1a, R1b, Ccomp and the range leg, on a
network with known values."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import blocks  # noqa: E402
from channel import S, V, W, X, ModelError  # noqa: E402
from conftest import write  # noqa: E402
from test_model import linear  # noqa: E402

FREQUENCY = np.logspace(0, np.log10(3e8), 171)


def ac_run(c_in=0.25e-12, **values):
    """The nodes and the core's current of the linear channel's ac run (1 A drawn from IN), with
    a capacitance c_in at IN inside the core besides R1a and the leg."""
    p = linear(**values)
    found = p.front_end(FREQUENCY)
    nodes = {name: found[key] for name, key in (("in", "vin"), ("m", "m"), ("sum", "sum"), ("vint", "vint"))}
    core = found["core"] + 2j * np.pi * FREQUENCY * c_in * found["vin"]
    return p, nodes, core


def test_the_network_is_read_with_the_leg_open():
    p, nodes, core = ac_run()
    g_1a, g_1b, c_comp, c_in, worst = blocks.input_network(FREQUENCY, nodes, core, 0.0)
    assert 1 / g_1a == pytest.approx(240.0, rel=1e-4)
    assert 1 / g_1b == pytest.approx(20.0, rel=1e-4)
    assert c_comp == pytest.approx(150e-12, rel=1e-4)
    assert c_in == pytest.approx(0.25e-12, rel=1e-3)
    assert worst < 1e-6
    # SUM's node after it: CF and Cs as the channel has them
    p.g_1a, p.g_1b = g_1a, g_1b
    c_sum, c_f, _ = blocks.sum_node(FREQUENCY, nodes, p)
    assert c_f == pytest.approx(45e-12, rel=2e-3)
    assert c_sum == pytest.approx(5e-12, rel=2e-2)


def test_a_free_leg_trades_against_r1a():
    # the way the network was read before: the leg fitted beside R1a takes the small current of
    # the capacitance at IN and moves R1a, and every capacitance after it, by the same factor
    _, nodes, core = ac_run()
    band = (FREQUENCY >= 1e3) & (FREQUENCY <= 1e6)
    a, m, s = (nodes[name][band] for name in ("in", "m", "sum"))
    (g_1a, g_1x), _ = blocks.linear_fit([a - m, a - s], core[band], "the core's current")
    assert g_1x < 0
    assert abs(1 / g_1a / 240.0 - 1) > 0.05


def test_the_network_is_read_with_the_leg_conducting():
    g_1x = 1 / 2000.0
    p, nodes, core = ac_run(g_1x=g_1x)
    g_1a, g_1b, c_comp, _, _ = blocks.input_network(FREQUENCY, nodes, core, g_1x)
    assert 1 / g_1a == pytest.approx(240.0, rel=1e-4)
    assert 1 / g_1b == pytest.approx(20.0, rel=1e-4)
    assert c_comp == pytest.approx(150e-12, rel=1e-4)
    # a leg taken twice as wide as it is shows in R1a
    g_1a, *_ = blocks.input_network(FREQUENCY, nodes, core, 2 * g_1x)
    assert abs(1 / g_1a / 240.0 - 1) > 0.1


def sweep(path, r_in_to_sum, k=0.17):
    """A static sweep of the current drawn from IN, as block run 2 writes it into open.txt."""
    drawn = np.arange(-12e-6, 12.5e-6, 1e-6)
    core = k * drawn
    v_in = 2.35 - 60 * drawn
    write(path, ["i-sweep", "i(vic)", "v(in)", "v(sum)"], [drawn, -core, v_in, v_in + r_in_to_sum * core])
    return path


def test_the_leg_is_the_difference_of_the_two_sweeps(tmp_path):
    r_open = 260.0
    r_1 = 1 / (1 / r_open + 1 / 2000.0)
    found, g_1x = blocks.range_leg(sweep(tmp_path / "open.txt", r_open), r_1)
    assert found == pytest.approx(r_open, rel=1e-6)
    assert g_1x == pytest.approx(1 / 2000.0, rel=1e-4)
    # open in both sweeps: none
    assert blocks.range_leg(tmp_path / "open.txt", r_open) == (pytest.approx(r_open), 0.0)


def test_a_leg_conducting_less_than_none_fails(tmp_path):
    with pytest.raises(ModelError, match="can't conduct less than none"):
        blocks.range_leg(sweep(tmp_path / "open.txt", 250.0), 260.0)
    with pytest.raises(ModelError, match="can't conduct less than none"):
        blocks.range_leg(sweep(tmp_path / "open.txt", -260.0), 260.0)


def test_the_series_resistance_is_held_to_the_sweep():
    assert blocks.series_against_sweep(1 / 240.0, 1 / 20.0, 260.0) == pytest.approx(0.0, abs=1e-9)
    assert blocks.series_against_sweep(1 / 240.0, 1 / 20.0, 257.0) == pytest.approx(100 * 3 / 257, rel=1e-6)
    # R1a off by the 16 % that a free leg gave: stopped
    with pytest.raises(ModelError, match="off the static sweep"):
        blocks.series_against_sweep(1 / 201.6, 1 / 16.8, 260.0)
    with pytest.raises(ModelError, match="off the static sweep"):
        blocks.series_against_sweep(1 / 240.0, 1 / 20.0, float("nan"))


def test_a_missing_or_garbled_open_sweep_fails(tmp_path):
    path = tmp_path / "open.txt"
    with pytest.raises(blocks.BadData, match="no such file"):
        blocks.range_leg(path, 260.0)
    sweep(path, 260.0)
    path.write_text(path.read_text().replace("v(sum)", "v(vint)"))
    with pytest.raises(blocks.BadData, match="no column v\\(sum\\)"):
        blocks.range_leg(path, 260.0)
    path.write_text("i-sweep i(vic) v(in) v(sum)\n0 1 2 x\n1 1 2 3\n2 1 2 3\n")
    with pytest.raises(blocks.BadData, match="not a number"):
        blocks.range_leg(path, 260.0)


def amplifier_runs(p, g_x=0.0):
    """The linear channel's two ac runs as block run 1 writes them: the signal's (1 A drawn from
    IN) and the probe's (1 A into X), with a conductance g_x at X that the equations do not hold."""
    g, drive, _ = p.conductance()
    g = g.copy()
    g[X, X] += g_x
    matrix = 2j * np.pi * FREQUENCY[:, None, None] * p.capacitance() + g
    runs = []
    for right in (drive, np.eye(5)[X]):
        y = np.linalg.solve(matrix, np.broadcast_to(right, (FREQUENCY.size, 5))[..., None])[..., 0]
        runs.append({"sum": y[:, S], "vint": y[:, V], "x": y[:, X], "z": y[:, V] + y[:, W]})
    return runs


def test_the_two_stages_are_read_back():
    p = linear()
    runs = amplifier_runs(p)
    c_1, c_c, g_m1, worst = blocks.first_stage(FREQUENCY, runs, p.a_0)
    assert (c_1, c_c, g_m1) == (pytest.approx(6e-12, rel=1e-6), pytest.approx(9e-12, rel=1e-6),
                                pytest.approx(10e-3, rel=1e-6))
    assert worst < 1e-9
    found = linear(g_m1=1.0, c_1=1.0, c_c=1.0, g_m2=5e-3, c_out=2e-12)
    fit_x, fit_responses = blocks.amplifier(FREQUENCY, runs, found, p.r_z * p.c_c)
    for name in ("g_m1", "c_1", "c_c", "g_m2", "c_out", "r_z"):
        assert getattr(found, name) == pytest.approx(getattr(p, name), rel=1e-4), name
    assert fit_x < 1e-9 and fit_responses < 1e-6


def test_the_signal_run_weighs_as_much_as_the_probe():
    # X's node unweighed, and without the loop's static error in the pair's drive: the probe's
    # ampere decides alone, and Cc comes out 11 % low even on the equations' own runs
    p = linear()
    runs = amplifier_runs(p)
    band = (FREQUENCY >= 1e4) & (FREQUENCY <= 1e7)
    jw = np.tile(2j * np.pi * FREQUENCY[band], 2)
    s, v, x, z = (np.concatenate([run[name][band] for run in runs]) for name in ("sum", "vint", "x", "z"))
    (_, c_c, _), _ = blocks.linear_fit([jw * x, jw * (z - v), -s], np.repeat((0.0, 1.0), band.sum()), "node X")
    assert c_c < 0.9 * 9e-12
    # the transistors' first stage has an output conductance that the equations leave out: 20 uS
    # at X moves the weighed fit's Cc by under 1 %
    _, c_c, g_m1, _ = blocks.first_stage(FREQUENCY, amplifier_runs(p, g_x=20e-6), p.a_0)
    assert c_c == pytest.approx(9e-12, rel=0.01)
    assert g_m1 == pytest.approx(10e-3, rel=0.03)


def test_a_first_stage_that_is_no_amplifier_fails():
    p = linear()
    runs = amplifier_runs(p)
    runs[1] = {name: -wave for name, wave in runs[1].items()}      # the probe pushed the other way
    with pytest.raises(ModelError, match="not an amplifier's first stage"):
        blocks.amplifier(FREQUENCY, runs, linear(), p.r_z * p.c_c)
    runs = amplifier_runs(p)
    runs[0]["sum"] = np.zeros(FREQUENCY.size)
    with pytest.raises(ModelError, match="SUM does not move"):
        blocks.first_stage(FREQUENCY, runs, p.a_0)
