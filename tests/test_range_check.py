import subprocess

import pytest

from conftest import ROOT

HIGH, LOW = "3.300000e+00", "3.593447e-09"


def log(folder, text):
    (folder / "run.log").write_text(text)


def check(run_post, folder, *args):
    return run_post("range_check.py", folder, "--vdd", "3.3", *args)


@pytest.mark.parametrize("level", [HIGH, LOW])
def test_agreeing_states_pass(run_post, tmp_path, level):
    log(tmp_path, f"x1_gain             =  3.92e+00\nrseln               =  {level} from= 0 to= 2.4e-06\n"
                  f"range_cmp           =  {level} from= 0 to= 2.4e-06\n")
    code, _, output = check(run_post, tmp_path)
    assert code == 0, output


@pytest.mark.parametrize("rseln, verdict", [(LOW, HIGH), (HIGH, LOW)])
def test_a_latch_against_its_verdict_fails_either_way(run_post, tmp_path, rseln, verdict):
    log(tmp_path, f"rseln = {rseln}\nrange_cmp = {verdict}\n")
    code, _, output = check(run_post, tmp_path)
    assert code == 2
    assert "power-up does not set" in output


def test_the_last_printed_value_counts(run_post, tmp_path):
    # a deck that runs twice (pileup) prints both pairs; the second run's latch flipped
    log(tmp_path, f"rseln = {HIGH}\nrange_cmp = {HIGH}\nrseln = {LOW}\nrange_cmp = {HIGH}\n")
    assert check(run_post, tmp_path)[0] == 2


def test_a_latch_between_the_rails_fails(run_post, tmp_path):
    # an average over a run in which the latch flipped
    log(tmp_path, f"rseln = 1.65\nrange_cmp = {HIGH}\n")
    code, _, output = check(run_post, tmp_path)
    assert code == 2
    assert "between the rails" in output


@pytest.mark.parametrize("text", [f"range_cmp = {HIGH}\n", f"rseln = {HIGH}\n", f"rseln = {HIGH}\nrange_cmp = nan\n"])
def test_a_missing_or_garbled_figure_fails(run_post, tmp_path, text):
    log(tmp_path, text)
    code, _, output = check(run_post, tmp_path)
    assert code == 2
    assert "printed no" in output


def test_a_missing_log_fails(run_post, tmp_path):
    code, _, output = check(run_post, tmp_path)
    assert code == 2
    assert "no such file" in output


def test_an_unknown_supply_fails(run_post, tmp_path):
    log(tmp_path, f"rseln = {HIGH}\nrange_cmp = {HIGH}\n")
    code, _, output = run_post("range_check.py", tmp_path)
    assert code == 2
    assert "supply" in output


def test_a_deck_from_a_plain_operating_point_fails(tmp_path):
    # the gain bench without its latch step: at tt the plain operating point finds RSELN low
    done = subprocess.run(["signoff", "sim", "tests/cases/latch.toml", "latch", "--corner", "tt", "--out", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "RSELN is low but the range comparator says high" in done.stdout + done.stderr
