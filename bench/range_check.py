"""The termination range that a bench measured against the one that power-up sets.

At DC the RSELN latch is closed and bistable, so a plain operating point may find it in either
state. Each bench that starts from an operating point prints the latch's output (rseln) and the
range comparator's verdict (range_cmp); this step fails where they disagree, where either sits
between the rails, or where either is missing."""

import argparse
import os
import re

import waves

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def printed(text, name):
    """The last value printed as 'name = number' (meas, let and print all write it so)."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}", text, flags=re.MULTILINE)
    if not found:
        raise waves.BadData(f"the run printed no {name}")
    return float(found[-1])


def level(name, value, supply):
    """True for high, False for low; a value more than 10 % of the supply from both rails fails."""
    if value > 0.9 * supply:
        return True
    if value < 0.1 * supply:
        return False
    raise waves.BadData(f"{name} = {value:.4g} V sits between the rails (supply {supply:.3g} V)")


def check(text, supply):
    """(rseln high, verdict high); fails where the latch did not take the verdict."""
    rseln = level("rseln", printed(text, "rseln"), supply)
    verdict = level("range_cmp", printed(text, "range_cmp"), supply)
    if rseln != verdict:
        raise waves.BadData(f"RSELN is {'high' if rseln else 'low'} but the range comparator says "
                            f"{'high' if verdict else 'low'}: the run measured the range that power-up does not set")
    return rseln, verdict


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", nargs="?", default="run.log")
    parser.add_argument("--vdd", type=float, help="the supply (default: SIGNOFF_VDD)")
    args = parser.parse_args()
    supply = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not supply > 0:
        raise waves.BadData("the supply is not known (SIGNOFF_VDD is not set)")
    path = waves.folder() / args.log
    if not path.is_file():
        raise waves.BadData(f"{path}: no such file (did the simulation run?)")
    high, _ = check(path.read_text(errors="replace"), supply)
    print(f"note: RSELN {'high' if high else 'low'}, as the range comparator says")


if __name__ == "__main__":
    waves.main(run)
