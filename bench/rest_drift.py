"""VINT's rest against the supply on a slow ramp, read apart from X16's held and passed parts.

The file holds time, supply, rel, vint, x16in_vb16f, vb16f, vgfb, ish and x16 (named columns).
REL's rise is its last upward crossing of half the supply; the ramp ends where the supply first
comes within 1 mV of its final value. Drifts are end minus start; X16's fall is start minus end.
Once REL is high, X16IN holds VINT's drift through Cc16 and X16 shows it with the x16 gain, so
X16's fall after REL is VINT's drift times that gain, less what the bias element returns."""

import argparse

import numpy as np

import waves

AFTER = 10e-6
NODES = ("supply", "rel", "vint", "x16in_vb16f", "vb16f", "vgfb", "ish", "x16")


def crossing(time, value, level):
    """Time of the last upward crossing of level; None if there is none."""
    above = value >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(edges):
        return None
    k = edges[-1]
    return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def ramp_end(time, supply, tolerance=1e-3):
    """First time the supply comes within tolerance of its final value, after its last time below it."""
    low = np.nonzero(supply < supply[-1] - tolerance)[0]
    if not len(low):
        raise waves.BadData("the supply never ramps: it is at its final value from the start")
    k = low[-1]
    if k + 1 >= len(time):
        raise waves.BadData("the supply is still below its final value at the end of the run")
    level = supply[-1] - tolerance
    return time[k] + (level - supply[k]) * (time[k + 1] - time[k]) / (supply[k + 1] - supply[k])


def rel_rise(time, supply, rel):
    """Last rise of REL through half the supply; REL must end high."""
    if rel[-1] < 0.5 * supply[-1]:
        raise waves.BadData(f"REL is low at the end of the run ({rel[-1]:.3g} V): the release never came")
    rise = crossing(time, rel - 0.5 * supply, 0.0)
    if rise is None:
        raise waves.BadData("REL is high from the start: no release edge to read from")
    return rise


def read(path):
    columns = waves.read(path)
    return {name: waves.column(columns, name, path.name) for name in ("time",) + NODES}


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("file", help="the slow ramp's file, as the startup bench writes it")
    args = parser.parse_args()
    path = waves.folder() / args.file
    c = read(path)
    time, supply = c["time"], c["supply"]
    if supply[-1] < 1.0:
        raise waves.BadData(f"{path.name}: the supply ends at {supply[-1]:.3g} V")
    try:
        end = ramp_end(time, supply)
        rise = rel_rise(time, supply, c["rel"])
    except waves.BadData as error:
        raise waves.BadData(f"{path.name}: {error}") from None
    if end + AFTER > time[-1]:
        raise waves.BadData(f"{path.name}: the run ends {(time[-1] - end) * 1e6:.3g} us after the ramp, "
                            f"before the {AFTER * 1e6:.3g} us to be read")
    # a release after the ramp's end leaves no drift to hold during the ramp
    start = min(rise, end)
    if rise > end:
        print(f"note: REL rises {(rise - end) * 1e6:.3g} us after the ramp ends")

    def at(name, when):
        return float(np.interp(when, time, c[name]))

    def change(name, t0, t1):
        return (at(name, t1) - at(name, t0)) * 1e3

    print(f"note: REL rises at {rise * 1e6:.4g} us, the ramp ends at {end * 1e6:.4g} us")
    waves.figure("rel_rise_v", at("supply", rise))
    waves.figure("vint_drift_after_rel_mv", change("vint", start, end))
    waves.figure("vint_move_10us_mv", change("vint", end, end + AFTER))
    waves.figure("x16_fall_after_rel_mv", -change("x16", start, end))
    waves.figure("x16_fall_10us_mv", -change("x16", end, end + AFTER))
    waves.figure("x16in_drift_after_rel_mv", change("x16in_vb16f", start, end))
    waves.figure("vb16f_drift_after_rel_mv", change("vb16f", start, end))
    for name in ("vgfb", "ish"):
        print(f"note: {name} moves {change(name, start, end):.4g} mV from REL to the ramp's end, "
              f"{change(name, end, end + AFTER):.4g} mV in the {AFTER * 1e6:.3g} us after")


if __name__ == "__main__":
    waves.main(run)
