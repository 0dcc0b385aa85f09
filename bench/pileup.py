"""Pile-up: the x1 gain of 20 pC arriving 300 ns after 450 pC, against the gain of 20 pC alone.

bench/pileup.sp runs the channel twice, with and without the second pulse, and prints X1 and the
charge meter (bench/chargemeter.spice: the pin's current into C_M with R_M across it) at both ends of
the second pulse's window (2.295 to 2.6 us), with the integral of the meter's voltage over it. The
charge of a window is what the meter holds at its end less at its start, plus what leaked:

    Q(window)  = C_M (v_qint(end) - v_qint(start)) + integral(v_qint dt) / R_M

In each run the second pulse's window also holds the first pulse's tail, in X1 and in the charge
through the pin, so both are the run with the second pulse less the run without it:

    gain_pile  = (X1_with(2.6 us) - X1_without(2.6 us)) / (Q_with(window) - Q_without(window))
    gain_alone = (X1(40.3 us) - X1(40 us)) / Q(39.995 to 40.3 us)
    error_pct  = 100 |gain_pile / gain_alone - 1|
"""

import argparse
import re

import range_check
import waves

# the charge meter of bench/chargemeter.spice: 1 V on qint is 1 pC into IN, leaking through 1 Gohm
C_M, R_M = 1e-12, 1e9
NAMES = ("pile_x1", "pile_q0", "pile_q1", "pile_leak", "base_x1", "base_q0", "base_q1", "base_leak",
         "alone_x0", "alone_x1", "alone_q0", "alone_q1", "alone_leak")


def measured(text, name):
    """The one value that the run printed as 'name = number'; none, or more than one, fails."""
    number = range_check.NUMBER
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{number}(?:\s+from=\s*{number}\s+to=\s*{number})?\s*$",
                       text, flags=re.MULTILINE)
    if len(found) != 1:
        raise waves.BadData(f"the run printed {name} {len(found)} times, not once" if found else
                            f"the run printed no {name} (did its measure find its point?)")
    return float(found[0][0])


def charge(m, window):
    """The charge into IN over a window, in coulombs, from the meter's volts and volt-seconds."""
    return C_M * (m[f"{window}_q1"] - m[f"{window}_q0"]) + m[f"{window}_leak"] / R_M


def error_pct(m):
    """The pile-up error in percent from the measures of NAMES (volts, and volt-seconds for the leaks)."""
    q_second = charge(m, "pile") - charge(m, "base")
    q_alone = charge(m, "alone")
    if q_second == 0 or q_alone == 0:
        raise waves.BadData("no charge entered IN in a pulse's window")
    gain_alone = (m["alone_x1"] - m["alone_x0"]) / q_alone
    if gain_alone == 0:
        raise waves.BadData("X1 did not move for the lone 20 pC pulse")
    gain_pile = (m["pile_x1"] - m["base_x1"]) / q_second
    return 100 * abs(gain_pile / gain_alone - 1)


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", nargs="?", default="run.log")
    args = parser.parse_args()
    path = waves.folder() / args.log
    if not path.is_file():
        raise waves.BadData(f"{path}: no such file (did the simulation run?)")
    text = path.read_text(errors="replace")
    waves.figure("error_pct", error_pct({name: measured(text, name) for name in NAMES}))


if __name__ == "__main__":
    waves.main(run)
