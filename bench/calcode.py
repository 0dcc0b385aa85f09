"""The calibration at codes 0, 14, 43 and 63 (signoff: command bench `calcode`, once a corner).

    python3 bench/calcode.py        (signoff sets SIGNOFF_DIR, _HEADER and _NETLIST)

Runs bench/calpulse.sp once a code, side by side: the channel powered up, the logic writes the
code, waits out its hold-off and takes a trigger; X1's fall and X16's rise are read 300 ns after
CAL rises. Prints each code's figures, and from them, the pedestal taken off as in use:

    per code   (X(c) - X(0)) / c                      mV a code, against the plan's budget
    ratio      (X16(43) - X16(14)) / (X1(43) - X1(14))  the x16/x1 ratio read by the calibration
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngrun import ROOT, RunError, assemble, environment, run  # noqa: E402

CODES = (0, 14, 43, 63)
X16_CODES = (14, 43)       # x16's range ends at code 43


def per_code(found):
    """The figures from {code: {"x1_mv": ..., "x16_mv": ...}}."""
    missing = [code for code in CODES if code not in found]
    if missing:
        raise RunError(f"no run at code {', '.join(map(str, missing))}")
    result = {}
    for code in CODES:
        result[f"x1_mv_code{code}"] = found[code]["x1_mv"]
        result[f"x16_mv_code{code}"] = found[code]["x16_mv"]
    for code in CODES[1:]:
        result[f"x1_mv_per_code_{code}"] = (found[code]["x1_mv"] - found[0]["x1_mv"]) / code
    for code in X16_CODES:
        result[f"x16_mv_per_code_{code}"] = (found[code]["x16_mv"] - found[0]["x16_mv"]) / code
    low, high = X16_CODES
    x1_step = found[high]["x1_mv"] - found[low]["x1_mv"]
    if x1_step <= 0:
        raise RunError(f"X1 falls {x1_step:.4g} mV less at code {high} than at code {low}: no ratio")
    result["ratio_cal"] = (found[high]["x16_mv"] - found[low]["x16_mv"]) / x1_step
    return result


def main():
    folder, header, netlist = environment("calcode")
    try:
        decks = {f"code{code}": assemble(ROOT / "bench" / "calpulse.sp", header, netlist, {"code": code})
                 for code in CODES}
        runs = run(decks, folder, ("x1_mv", "x16_mv"))
        for name, value in per_code({code: runs[f"code{code}"] for code in CODES}).items():
            print(f"{name} = {value:.6g}")
    except RunError as error:
        sys.exit(f"calcode: {error}")


if __name__ == "__main__":
    main()
