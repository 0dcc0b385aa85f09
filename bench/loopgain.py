"""Loop gain from a voltage-plus-current probe (Tian, Middlebrook's general feedback theorem).

For each loop the deck writes LOOP_v.txt, V(x) with 1 V injected in series (Vprobe from the
driving side x to the sensing side), and LOOP_i.txt, I(Vprobe) with 1 A injected into x."""

import argparse

import numpy as np

import waves


def loop_gain(voltage_run, current_run):
    """T = (A - D)/(D - A - 1), with A = V(x) of the voltage run and D = I(Vprobe) of the current run."""
    return (voltage_run - current_run) / (current_run - voltage_run - 1)


def log_between(frequency, k, share):
    return np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))


def margins(frequency, gain):
    """Every fall or rise of |T| through 1 as (frequency, phase margin in degrees), the gain
    margin in dB, and whether the phase reached -180 degrees. The gain margin is the least
    attenuation where the phase reaches -180 degrees above the first unity crossing; where it
    never does within the run, it stands in as the attenuation where the phase comes nearest
    to -180 degrees. A second unity crossing (the loop gain rising again above Ccomp's corner,
    say) gets its own phase margin, and the lowest one is the loop's."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise waves.BadData(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz: no loop gain to cross over")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise waves.BadData(f"the loop gain's phase is {phase[0]:.0f} degrees at {frequency[0]:.3g} Hz: positive feedback or a reversed probe")
    # distance from -180 degrees, wrapped into [-180, 180)
    distance = np.mod(180 + phase + 180, 360) - 180
    level = np.log(magnitude)
    crossings = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[k] / (level[k] - level[k + 1])
        crossings.append((log_between(frequency, k, share), distance[k] + share * (distance[k + 1] - distance[k])))
    if not crossings:
        raise waves.BadData(f"|T| stays above 1 up to {frequency[-1]:.3g} Hz")
    first = crossings[0][0]
    attenuations = []
    for k in np.nonzero(np.sign(distance[:-1]) != np.sign(distance[1:]))[0]:
        # a wrap of the phase is not a crossing of -180 degrees
        if abs(distance[k] - distance[k + 1]) > 180 or frequency[k + 1] <= first:
            continue
        share = distance[k] / (distance[k] - distance[k + 1])
        attenuations.append(-20 * (level[k] + share * (level[k + 1] - level[k])) / np.log(10))
    if attenuations:
        return crossings, min(attenuations), True
    above = np.nonzero(frequency > first)[0]
    if not len(above):
        raise waves.BadData(f"the run ends at the crossover ({first:.3g} Hz): no gain margin can be read")
    nearest = above[np.argmin(np.abs(distance[above]))]
    return crossings, -20 * level[nearest] / np.log(10), False


def margin(frequency, gain):
    """(first unity-gain frequency, lowest phase margin over every unity crossing)."""
    crossings = margins(frequency, gain)[0]
    return crossings[0][0], min(pm for _, pm in crossings)


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("loops", nargs="+")
    args = parser.parse_args()
    place, failed = waves.folder(), []
    # each loop is read on its own, so that one without a value does not hide the others
    for loop in args.loops:
        try:
            voltage = waves.read(place / f"{loop}_v.txt")
            current = waves.read(place / f"{loop}_i.txt")
            frequency = waves.column(voltage, "frequency", f"{loop}_v.txt")
            if not np.array_equal(frequency, waves.column(current, "frequency", f"{loop}_i.txt")):
                raise waves.BadData(f"{loop}: the two runs have different frequencies")
            names = [name for name in voltage if name != "frequency"]
            other = [name for name in current if name != "frequency"]
            if len(names) != 1 or len(other) != 1:
                raise waves.BadData(f"{loop}: each file holds one vector besides frequency")
            crossings, gain_margin, reached = margins(frequency, loop_gain(voltage[names[0]], current[other[0]]))
        except waves.BadData as error:
            print(f"error: {error}")
            failed.append(loop)
            continue
        if len(crossings) > 1:
            listed = ", ".join(f"{f / 1e6:.4g} MHz ({pm:.1f} deg)" for f, pm in crossings)
            print(f"note: {loop}: |T| crosses 1 {len(crossings)} times: {listed}")
        if not reached:
            print(f"note: {loop}: the phase does not reach -180 degrees up to {frequency[-1]:.3g} Hz; "
                  "the gain margin is read where it comes nearest")
        waves.figure(f"fu_{loop}_mhz", crossings[0][0] / 1e6)
        waves.figure(f"pm_{loop}", min(pm for _, pm in crossings))
        waves.figure(f"unity_crossings_{loop}", len(crossings))
        waves.figure(f"gm_{loop}_db", gain_margin)
    if failed:
        raise waves.BadData(f"no margins for {', '.join(failed)}")


if __name__ == "__main__":
    waves.main(run)
