"""Output noise after correlated sampling: the .noise spectrum weighted by 2(1 - cos wT).

ngspice's devices are silent in a transient, so this is an estimate from the small-signal
spectrum at the operating point, not a record of the sampled output."""

import argparse

import numpy as np

import waves
from waves import BadData


def weight(frequency, interval):
    """Power transfer of the difference of two samples taken `interval` apart: 2(1 - cos wT)."""
    return 2 * (1 - np.cos(2 * np.pi * frequency * interval))


def weighted(frequency, density, interval):
    """Power of the difference of two samples taken `interval` apart, from a one-sided density in V/rtHz."""
    return np.trapezoid(density ** 2 * weight(frequency, interval), frequency)


def after_sampling(frequency, density, interval):
    """rms of the difference of two samples taken `interval` apart; the spectrum must reach far enough."""
    power = density ** 2 * weight(frequency, interval)
    total = np.trapezoid(power, frequency)
    top = frequency >= frequency[-1] / 10
    if total <= 0:
        raise waves.BadData("the spectrum holds no noise")
    if np.trapezoid(power[top], frequency[top]) > 0.1 * total:
        raise waves.BadData(f"the last decade holds over 10 % of the noise: run .noise past {frequency[-1]:.3g} Hz")
    return np.sqrt(total)


COMPONENTS = ("_thermal", "_1overf")


def sources(columns):
    """({instance path: density} of every noisy element, [paths left out]); a resistor's body and
    heads add up. The kit gives a fully-on nfet_g5v0d10v5 a negative noise power, which ngspice
    writes as nan: such a device is left out and named, and by_block's sum check bounds it."""
    names = set(columns)
    power, left_out = {}, []
    for name in columns:
        if name.startswith("onoise."):
            if name.rsplit(".", 1)[0] in names:
                continue
            path = name.split(".", 2)[2].rsplit(".", 1)[0]
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            if name.endswith(COMPONENTS):
                continue
            rest = name[len("onoise_"):]
            path = rest.split(".", 1)[1].rsplit(".", 1)[0] if "." in rest else rest
        else:
            continue
        if not np.all(np.isfinite(columns[name])):
            left_out.append(path)
            continue
        power[path] = power.get(path, 0) + columns[name] ** 2
    return {path: np.sqrt(value) for path, value in power.items() if path not in left_out}, left_out


def block(path):
    """The block of the channel that an instance sits in: xterm, xcore, xx1, xx16, xbias, or board."""
    parts = path.split(".")
    for level in ("xchan", "xtop"):
        if level in parts[:-1]:
            return parts[parts.index(level) + 1]
    return "board"


def by_block(frequency, total, found, interval):
    """CDS-weighted rms of each block's sources; they must add up to the total."""
    if not found:
        raise BadData("no noise source found in the per-device spectra")
    power = {}
    for path, density in found.items():
        name = block(path)
        power[name] = power.get(name, 0) + weighted(frequency, density, interval)
    whole = after_sampling(frequency, total, interval) ** 2
    if abs(sum(power.values()) - whole) > 0.02 * whole:
        raise BadData(f"the sources add up to {np.sqrt(sum(power.values())) * 1e3:.4g} mV, the total is {np.sqrt(whole) * 1e3:.4g} mV")
    return {name: np.sqrt(value) for name, value in power.items()}


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("file", nargs="?", default="noise.txt")
    parser.add_argument("--sources", default="noisesrc.txt")
    parser.add_argument("--interval", type=float, default=300e-9)
    args = parser.parse_args()
    path = waves.folder() / args.file
    columns = waves.read(path)
    frequency, density = waves.column(columns, "frequency", path), waves.column(columns, "onoise_spectrum", path)
    if np.iscomplexobj(density) or np.any(density < 0):
        raise waves.BadData(f"{path}: onoise_spectrum is not a real density")
    print(f"note: estimate from .noise, weighted by 2(1-cos wT) with T = {args.interval * 1e9:g} ns")
    waves.figure("x16_noise_mv", 1e3 * after_sampling(frequency, density, args.interval))
    source_path = waves.folder() / args.sources
    found_columns = waves.read(source_path, finite=False)
    if not np.array_equal(waves.column(found_columns, "frequency", source_path), frequency):
        raise BadData(f"{source_path}: not the frequencies of {path}")
    found, left_out = sources(found_columns)
    for path in left_out:
        print(f"note: source {path} left out: its noise power is negative (a fully-on kit nfet)")
    for name, value in sorted(by_block(frequency, density, found, args.interval).items()):
        waves.figure(f"noise_{name}_mv", 1e3 * value)
    share = {path: np.sqrt(weighted(frequency, found[path], args.interval)) for path in found}
    for path in sorted(share, key=lambda path: -share[path])[:12]:
        print(f"note: source {path} {1e3 * share[path]:.3f} mV")


if __name__ == "__main__":
    waves.main(run)
