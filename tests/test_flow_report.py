import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = "sky130hd/dr_calctl/base"
# excerpt in tests/cases -> place in the flow's work folder
FILES = {
    "flow_5_2_route.log": f"logs/{DESIGN}/5_2_route.log",
    "flow_6_report.json": f"logs/{DESIGN}/6_report.json",
    "flow_5_route_drc.rpt": f"reports/{DESIGN}/5_route_drc.rpt",
    "flow_6_corners.rpt": f"reports/{DESIGN}/6_corners.rpt",
}


def work(tmp_path, edit=None, drop=None):
    """A flow folder built from the excerpts; edit maps a case file to a function of its text."""
    for case, place in FILES.items():
        if case == drop:
            continue
        target = tmp_path / place
        target.parent.mkdir(parents=True, exist_ok=True)
        text = (CASES / case).read_text()
        if edit and case in edit:
            text = edit[case](text)
        target.write_text(text)
    return tmp_path


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "logic" / "flow_report.py"), str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_known_answer(tmp_path):
    code, figures, _ = run(work(tmp_path))
    assert code == 0
    assert figures == {
        "route_violations": 3,          # two left by routing, one antenna net
        "setup_slack_slow_ns": 9.2806,
        "hold_slack_slow_ns": 0.6577,
        "setup_slack_fast_ns": 9.8140,
        "hold_slack_fast_ns": -0.0212,
    }


def swap_fast_setup_groups(text):
    """The fast setup section with its two path groups in the other order."""
    head, rest = text.split("== corner fast setup\n")
    section, tail = rest.split("\n\n== corner fast hold")
    summary, groups = section.split("\n", 1)
    first, second = groups.strip("\n").split("\n\nmax_delay/setup group clk\n")
    section = "\n".join([summary, "max_delay/setup group clk", second.strip("\n"), "", first])
    return head + "== corner fast setup\n" + section + "\n\n== corner fast hold" + tail


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_unequal_groups_either_order(tmp_path, swap):
    edit = {"flow_6_corners.rpt": swap_fast_setup_groups} if swap else None
    folder = work(tmp_path, edit)
    if swap:
        text = (folder / FILES["flow_6_corners.rpt"]).read_text()
        assert text.index("77.8141") < text.index("9.8140 (MET)")
    code, figures, _ = run(folder)
    assert code == 0
    assert figures["setup_slack_fast_ns"] == 9.8140
    # fast hold: the larger group first, the violated one second
    assert figures["hold_slack_fast_ns"] == -0.0212


def test_clean_route(tmp_path):
    clean = {
        "flow_5_2_route.log": lambda text: text.replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net"),
        "flow_5_route_drc.rpt": lambda text: "",
    }
    code, figures, _ = run(work(tmp_path, clean))
    assert code == 0 and figures["route_violations"] == 0


@pytest.mark.parametrize("case", list(FILES))
def test_missing_report_fails(tmp_path, case):
    code, figures, error = run(work(tmp_path, drop=case))
    assert code != 0 and not figures and "missing" in error


GARBLED = {
    "slack unreadable": ("flow_6_corners.rpt", lambda t: t.replace("9.2806 (MET)", "9.28O6 (MET)")),
    "section missing": ("flow_6_corners.rpt", lambda t: t.replace("== corner slow hold", "== corner slow hld")),
    "summary disagrees": ("flow_6_corners.rpt", lambda t: t.replace("worst slack 0.6577", "worst slack 0.6000")),
    "summary unreadable": ("flow_6_corners.rpt", lambda t: t.replace("worst slack 9.8140", "worst slack n/a")),
    "sign against its mark": ("flow_6_corners.rpt", lambda t: t.replace("-0.0212 (VIOLATED)", "0.0212 (VIOLATED)")),
    "no paths in a section": ("flow_6_corners.rpt", lambda t: t.replace("0.6577 (MET)", "")),
    "route count missing": ("flow_5_2_route.log", lambda t: t.replace("Number of violations", "violations")),
    "routing not complete": ("flow_5_2_route.log", lambda t: t.replace("Complete detail routing", "")),
    "report and count differ": ("flow_5_route_drc.rpt", lambda t: t.split("violation type: Metal")[0]),
    "metrics disagree": ("flow_6_report.json", lambda t: t.replace("9.28063", "8.5")),
    "metrics not json": ("flow_6_report.json", lambda t: t[: len(t) // 2]),
    "metric missing": ("flow_6_report.json", lambda t: t.replace("hold__ws", "hold__wns")),
}


@pytest.mark.parametrize("what", list(GARBLED))
def test_garbled_report_fails(tmp_path, what):
    case, edit = GARBLED[what]
    code, figures, error = run(work(tmp_path, {case: edit}))
    assert code != 0 and not figures and error.startswith("error:")
