"""bench/pileup.py: the pile-up figure from the two runs' measures."""

import re

import pytest

from conftest import ROOT
import pileup

GAIN = 4e9  # X1 volts a coulomb: 4 mV/pC
TAIL_Q = -0.258e-12  # the 450 pC pulse's tail through the pin over the second pulse's window
WINDOW = 0.305e-6


def meter(start, q):
    """(q0, q1, leak) of the charge meter over a window that starts at `start` volts and takes q
    coulombs, the leak taken as if the meter stood at its final level through the window."""
    leak = (start + q / pileup.C_M) * WINDOW
    return start, start + (q - leak / pileup.R_M) / pileup.C_M, leak


def measures(error=0.0, q_second=-20e-12):
    """A channel whose gain for the second pulse is (1 + error) times its gain alone, with the first
    pulse's tail in both runs' windows and the meter standing at -434 V after the first pulse."""
    base_x1 = 1.1
    m = {"pile_x1": base_x1 + GAIN * (1 + error) * q_second, "base_x1": base_x1,
         "alone_x0": 2.6, "alone_x1": 2.6 + GAIN * -19e-12}
    for window, start, q in (("pile", -434.0, TAIL_Q + q_second), ("base", -434.0, TAIL_Q), ("alone", -439.0, -19e-12)):
        m[f"{window}_q0"], m[f"{window}_q1"], m[f"{window}_leak"] = meter(start, q)
    return m


def log(values, skip=(), extra=""):
    """The measures as ngspice prints them: an integral (the leaks) with its window after it."""
    window = "  from=  2.29500e-06 to=  2.60000e-06"
    return "".join(f"{name:<20}=  {value:.9e}{window * name.endswith('_leak')}\n"
                   for name, value in values.items() if name not in skip) + extra


def test_the_meter_reads_a_window_with_its_leak():
    m = measures()
    assert pileup.charge(m, "alone") == pytest.approx(-19e-12, rel=1e-12)
    # the meter's own difference reads 0.134 pC (0.7 %) short there
    assert pileup.C_M * (m["alone_q1"] - m["alone_q0"]) == pytest.approx(-18.866e-12, rel=1e-3)


def test_the_meter_constants_are_the_meters():
    text = (ROOT / "bench" / "chargemeter.spice").read_text()
    assert re.search(r"^cq qint 0 1p$", text, flags=re.MULTILINE)
    assert re.search(r"^rq qint 0 1g$", text, flags=re.MULTILINE)
    assert (pileup.C_M, pileup.R_M) == (1e-12, 1e9)


def test_no_pile_up_reads_zero_with_the_tail_taken_out():
    # the window's whole charge would read 100 * 0.258 / 20.258 = 1.27 % here
    assert pileup.error_pct(measures()) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("error", [0.024, -0.024])
def test_a_known_error_reads_back_either_way(error):
    assert pileup.error_pct(measures(error)) == pytest.approx(2.4, rel=1e-9)


def test_the_tail_counted_in_would_read_low():
    # the fault of the earlier figure: the whole window's charge as the second pulse's
    values = measures(0.024)
    tail_in = dict(values, base_q1=values["base_q0"], base_leak=0.0)
    assert pileup.error_pct(tail_in) < 1.2 < pileup.error_pct(values)


def test_the_leak_left_out_would_read_low():
    values = measures(0.024)
    no_leak = dict(values, pile_leak=0.0, base_leak=0.0, alone_leak=0.0)
    assert pileup.error_pct(no_leak) < 1.8


def test_a_swapped_subtraction_is_far_off():
    values = measures(0.024)
    swapped = dict(values, pile_x1=values["base_x1"], base_x1=values["pile_x1"])
    assert pileup.error_pct(swapped) == pytest.approx(202.4, rel=1e-9)


def test_the_post_step_prints_the_figure(run_post, tmp_path):
    (tmp_path / "run.log").write_text("rseln = 3.3\n" + log(measures(0.024)))
    code, figures, output = run_post("pileup.py", tmp_path)
    assert code == 0, output
    assert figures["error_pct"] == pytest.approx(2.4, rel=1e-5)


@pytest.mark.parametrize("text", [
    log(measures(), skip=("base_q1",)),                   # the run without the second pulse did not measure
    log(measures()).replace("1.100000000e+00", "nan"),   # not a number (base_x1)
    log(measures(), extra="pile_x1 = 1.0e+00\n"),         # a measure printed twice
    log(dict(measures(), alone_q1=-439.0, alone_leak=0.0)),  # no charge in the lone pulse's window
])
def test_a_missing_or_garbled_log_fails(run_post, tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    code, figures, output = run_post("pileup.py", tmp_path)
    assert code == 2, output
    assert "error_pct" not in figures
    assert output.startswith("error:")


def test_a_missing_log_fails(run_post, tmp_path):
    code, _, output = run_post("pileup.py", tmp_path)
    assert code == 2
    assert "no such file" in output
