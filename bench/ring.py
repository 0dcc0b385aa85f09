"""Ringing of VINT after a pulse: from its peak VINT must fall as the T network lets it decay;
any rise after a fall is read as ringing, in percent of the peak's step."""

import argparse

import numpy as np

import waves


def ring(time, value, start, span):
    """(peak step in V, largest rise after the peak in V) in [start, start + span]."""
    inside = (time >= start) & (time <= start + span)
    if np.count_nonzero(inside) < 10:
        raise waves.BadData(f"{np.count_nonzero(inside)} points from {start:.4g} s over {span:.3g} s, too few")
    window = value[inside]
    peak = int(np.argmax(window))
    step = window[peak] - window[0]
    if step <= 0 or peak == len(window) - 1:
        raise waves.BadData(f"no rising pulse with a decay after it from {start:.4g} s (step {step:.3g} V)")
    after = window[peak:]
    return step, float(np.max(after - np.minimum.accumulate(after)))


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--node", default="v(xtop.xchan.vint)")
    parser.add_argument("--start", type=float, required=True, help="the pulse's start, s")
    parser.add_argument("--span", type=float, default=1.5e-6, help="s read after the start")
    args = parser.parse_args()
    path = waves.folder() / args.file
    columns = waves.read(path)
    time = columns[next(iter(columns))]
    step, rise = ring(time, waves.column(columns, args.node, path), args.start, args.span)
    print(f"note: {args.node} steps {step * 1e3:.4g} mV from {args.start * 1e6:.4g} us; largest rise after its peak {rise * 1e3:.3g} mV")
    waves.figure("vint_ring_pct", 100 * rise / step)


if __name__ == "__main__":
    waves.main(run)
