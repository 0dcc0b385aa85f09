import numpy as np
import pytest

from ring import ring

TIME = np.linspace(0, 3e-6, 6001)
START = 1e-6


def pulse(ringing=0.0, sign=1.0):
    """A 1.7 V step 50 ns after START, decaying with 2 us, with a damped 150 MHz ring of the given
    amplitude after the peak."""
    after = np.clip(TIME - START - 50e-9, 0, None)
    rise = np.clip((TIME - START) / 50e-9, 0, 1)
    value = 0.4 + sign * 1.7 * rise * np.exp(-after / 2e-6)
    value += ringing * np.sin(2 * np.pi * 150e6 * after) * np.exp(-after / 20e-9) * (after > 0)
    return value


def test_a_clean_decay_does_not_ring():
    step, rise = ring(TIME, pulse(), START, 1.5e-6)
    assert step == pytest.approx(1.7, rel=1e-3)
    assert rise < 1e-6


def test_a_damped_ring_is_read():
    # the largest rise runs from the first trough (3/4 of a period) to the second crest
    # (5/4), less the decay over half a period
    period = 1 / 150e6
    swing = 0.05 * (np.exp(-0.75 * period / 20e-9) + np.exp(-1.25 * period / 20e-9)) - 1.7 * 0.5 * period / 2e-6
    step, rise = ring(TIME, pulse(ringing=0.05), START, 1.5e-6)
    assert step == pytest.approx(1.7 + 0.05 * np.exp(-0.25 * period / 20e-9), rel=0.01)
    assert rise == pytest.approx(swing, rel=0.05)


def test_a_falling_pulse_fails():
    with pytest.raises(Exception, match="no rising pulse"):
        ring(TIME, pulse(sign=-1.0), START, 1.5e-6)


def test_a_window_off_the_run_fails():
    with pytest.raises(Exception, match="too few"):
        ring(TIME, pulse(), 5e-6, 1.5e-6)


def test_script_prints_the_ring(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "fullscale.txt", ["time", "v(xtop.xchan.vint)"], [TIME, pulse(ringing=0.05)])
    code, figures, _ = run_post("ring.py", tmp_path, "fullscale.txt", "--start", str(START))
    assert code == 0
    step, rise = ring(TIME, pulse(ringing=0.05), START, 1.5e-6)
    assert figures["vint_ring_pct"] == pytest.approx(100 * rise / step, rel=1e-4)
    assert 3.5 < figures["vint_ring_pct"] < 4.5


def test_script_without_vint_fails(run_post, wrdata, tmp_path):
    wrdata(tmp_path / "fullscale.txt", ["time", "v(x1)"], [TIME, pulse()])
    code, figures, output = run_post("ring.py", tmp_path, "fullscale.txt", "--start", str(START))
    assert code != 0 and "no column" in output and not figures


def test_script_with_garbled_file_fails(run_post, tmp_path):
    (tmp_path / "fullscale.txt").write_text(" time v(xtop.xchan.vint)\n 1e-9 0.4\n 2e-9 zz\n 3e-9 0.4\n")
    code, figures, output = run_post("ring.py", tmp_path, "fullscale.txt", "--start", "0")
    assert code != 0 and not figures
