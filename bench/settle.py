"""Start-up time: from the supply's last rise through 95 % until every watched node stays
within its band of its final value."""

import argparse
import re
from pathlib import Path

import numpy as np

import waves


def last_rise(time, value, level):
    """Time of the last upward crossing of level."""
    above = value >= level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(rises):
        if above[0]:
            return time[0]
        raise waves.BadData(f"the supply never reaches {level:.3g} V")
    k = rises[-1]
    return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def settling(time, value, band):
    """Last time the node is outside final +- band; the node must be still over the last 5 % of the run."""
    final = value[-1]
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    if np.max(np.abs(value[tail] - final)) > band / 2:
        raise waves.BadData(f"still moving at the end of the run (final {final:.4g} V)")
    outside = np.nonzero(np.abs(value - final) > band)[0]
    return time[outside[-1] + 1] if len(outside) else time[0]


def case(path, band):
    columns = waves.read(path)
    names = list(columns)
    if len(names) < 3:
        raise waves.BadData(f"{path.name}: needs time, the supply and at least one node")
    time, supply = columns[names[0]], columns[names[1]]
    if supply[-1] < 1.0:
        raise waves.BadData(f"{path.name}: the supply ends at {supply[-1]:.3g} V")
    try:
        start = last_rise(time, supply, 0.95 * supply[-1])
    except waves.BadData as error:
        raise waves.BadData(f"{path.name}: {error}") from None
    worst, where = 0.0, names[2]
    for name in names[2:]:
        try:
            late = settling(time, columns[name], band) - start
        except waves.BadData as error:
            raise waves.BadData(f"{path.name}, {name}: {error}") from None
        if late > worst:
            worst, where = late, name
    return worst, where


def label(path):
    """The case's figure name from its file name: ramp1m.txt gives settle_ramp1m_us."""
    stem = re.sub(r"[^0-9A-Za-z]+", "_", Path(path).stem).strip("_")
    return f"settle_{stem}_us"


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("files", nargs="+")
    parser.add_argument("--band", type=float, default=3e-3, help="volts either side of the final value")
    args = parser.parse_args()
    place, results, failed = waves.folder(), [], []
    # each case is read on its own, so that one without a value does not hide the others
    for name in args.files:
        try:
            late, where = case(place / name, args.band)
        except waves.BadData as error:
            print(f"error: {error}")
            failed.append(name)
            continue
        results.append(late)
        print(f"note: {name}: last node settled {late * 1e6:.3g} us after 95 % supply ({where})")
        waves.figure(label(name), late * 1e6)
    if failed:
        raise waves.BadData(f"no start-up time: {', '.join(failed)} gave no value")
    waves.figure("settle_us", max(results) * 1e6)


if __name__ == "__main__":
    waves.main(run)
