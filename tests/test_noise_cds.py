import numpy as np
import pytest

from noise_cds import after_sampling, block, by_block, sources, weight, weighted


def white(level, top, points=20000):
    frequency = np.logspace(0, np.log10(top), points)
    return frequency, np.full(points, level)


def first_order(level, corner, top=1e11, points=40000):
    frequency = np.logspace(0, np.log10(top), points)
    return frequency, level / np.sqrt(1 + (frequency / corner) ** 2)


def test_sampling_weight_has_its_peak_and_its_zero():
    interval = 300e-9
    assert weight(np.array([1 / (2 * interval), 1 / interval]), interval) == pytest.approx([4, 0], abs=1e-12)
    # far below 1/T it is (wT)^2: a difference of samples passes no DC
    assert weight(1e3, interval) == pytest.approx((2 * np.pi * 1e3 * interval) ** 2, rel=1e-5)


def test_band_limited_white_noise_has_the_known_answer():
    corner, interval, level = 1e6, 300e-9, 10e-9
    expected = level * np.sqrt(np.pi * corner * (1 - np.exp(-2 * np.pi * corner * interval)))
    assert after_sampling(*first_order(level, corner), interval) == pytest.approx(expected, rel=0.01)


def test_sampling_interval_is_not_ignored():
    frequency, density = first_order(10e-9, 1e5)
    short, long = after_sampling(frequency, density, 100e-9), after_sampling(frequency, density, 3e-6)
    assert long > 2.5 * short


def test_spectrum_cut_short_fails():
    frequency, density = white(10e-9, 1e7)
    with pytest.raises(Exception, match="last decade"):
        after_sampling(frequency, density, 300e-9)


def two_sources(frequency, density):
    """The core's pair carries 0.8 of the power, a resistor of the x16 stage 0.2 (body and head)."""
    pair, resistor = np.sqrt(0.8) * density, np.sqrt(0.1) * density
    names = ["frequency", "onoise_spectrum",
             "onoise.m.xtop.xchan.xcore.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5",
             "onoise.m.xtop.xchan.xcore.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5.id",
             "onoise_r.xtop.xchan.xx16.xrg1.rbody", "onoise_r.xtop.xchan.xx16.xrg1.rbody_thermal",
             "onoise_r.xtop.xchan.xx16.xrg1.rhead"]
    return names, [frequency, density, pair, pair, resistor, resistor, resistor]


def test_script_reports_millivolts_and_blocks(run_post, wrdata, tmp_path):
    frequency, density = first_order(1e-6, 1e6)
    wrdata(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [frequency, density])
    wrdata(tmp_path / "noisesrc.txt", *two_sources(frequency, density))
    code, figures, output = run_post("noise_cds.py", tmp_path)
    expected = 1e3 * 1e-6 * np.sqrt(np.pi * 1e6 * (1 - np.exp(-2 * np.pi * 1e6 * 300e-9)))
    assert code == 0 and "estimate" in output
    assert figures["x16_noise_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["noise_xcore_mv"] == pytest.approx(expected * np.sqrt(0.8), rel=0.01)
    assert figures["noise_xx16_mv"] == pytest.approx(expected * np.sqrt(0.2), rel=0.01)
    assert "source xtop.xchan.xcore.xamp.xm1" in output


def test_sources_name_each_element_once():
    frequency = np.array([1.0, 2.0, 3.0])
    columns = dict(zip(*two_sources(frequency, np.ones(3))))
    columns["onoise_rext"] = np.full(3, 0.5)
    columns["onoise_rext_thermal"] = np.full(3, 0.5)
    columns["onoise.m.xtop.xbias.xl7.msky130_fd_pr__nfet_g5v0d10v5"] = np.full(3, np.nan)
    found, left_out = sources(columns)
    assert sorted(found) == ["rext", "xtop.xchan.xcore.xamp.xm1", "xtop.xchan.xx16.xrg1"]
    assert found["xtop.xchan.xx16.xrg1"] == pytest.approx(np.sqrt(0.2) * np.ones(3))
    assert left_out == ["xtop.xbias.xl7"]


def test_blocks_of_the_channel():
    assert block("xtop.xchan.xcore.xamp.xm1") == "xcore"
    assert block("xtop.xchan.xcore.x12") == "xcore"
    assert block("xtop.xbias.xka.xn1") == "xbias"
    assert block("xtop.xchan.xx16.xrg1") == "xx16"
    assert block("rext") == "board"


def test_sources_that_do_not_add_up_fail():
    frequency, density = first_order(1e-6, 1e6)
    found = {"xtop.xchan.xcore.xamp.xm1": 0.5 * density}
    with pytest.raises(Exception, match="add up"):
        by_block(frequency, density, found, 300e-9)
    assert weighted(frequency, 2 * density, 300e-9) == pytest.approx(4 * weighted(frequency, density, 300e-9))


def test_missing_source_file_fails(run_post, wrdata, tmp_path):
    frequency, density = first_order(1e-6, 1e6)
    wrdata(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [frequency, density])
    code, _, output = run_post("noise_cds.py", tmp_path)
    assert code != 0 and "noisesrc.txt" in output


def test_missing_and_garbled_input_fail(run_post, tmp_path):
    code, figures, _ = run_post("noise_cds.py", tmp_path)
    assert code != 0 and not figures
    (tmp_path / "noise.txt").write_text(" frequency onoise_spectrum\n 1e3 nan\n 1e4 2e-9\n 1e5 1e-9\n")
    code, figures, output = run_post("noise_cds.py", tmp_path)
    assert code != 0 and "not finite" in output and not figures
