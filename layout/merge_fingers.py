"""Merges the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger of a transistor as its own device; the drawn core then holds about
900 of them, which makes the long transients several times slower than the schematic. Fingers
with the same model, length, gate, bulk and pair of source/drain nets are one transistor of
nf fingers: their widths add, and each junction's area and perimeter add on its own net.
Resistors, capacitors and the wiring capacitance pass through unchanged.

    python3 layout/merge_fingers.py build/extracted/dr_intcore.spice build/extracted/dr_intcore_merged.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BadNetlist(Exception):
    pass


def parameters(text, line):
    found = dict(re.findall(r"(\w+)=(\S+)", text))
    missing = [name for name in SIZES if name not in found]
    if missing:
        raise BadNetlist(f"no {', '.join(missing)} in: {line}")
    sizes = {}
    for name in SIZES:
        number = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf]?)", found[name].lower())
        try:
            sizes[name] = float(number.group(1)) * SCALE[number.group(2)]
        except (AttributeError, ValueError):
            raise BadNetlist(f"a size is not a number in: {line}") from None
    return sizes


def merge(lines):
    """The netlist with its parallel fingers merged; the first finger of each group gives its name."""
    out, groups, order = [], {}, []
    inside = False
    for line in lines:
        if line.lower().startswith(".subckt"):
            inside = True
        elif line.lower().startswith(".ends"):
            if not inside:
                raise BadNetlist(".ends with no .subckt")
            for key in order:
                out.append(device(key, groups[key]))
            groups, order, inside = {}, [], False
        match = MOS.match(line)
        if not match:
            if line.startswith("X") and "fet" in line:
                raise BadNetlist(f"a transistor line that is not understood: {line}")
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        size = parameters(rest, line)
        first, second = sorted((drain, source))
        key = (model, size["l"], gate, bulk, first, second)
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "w": 0.0, first: [0.0, 0.0], second: [0.0, 0.0]}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["w"] += size["w"]
        group[drain][0] += size["ad"]
        group[drain][1] += size["pd"]
        group[source][0] += size["as"]
        group[source][1] += size["ps"]
    if inside:
        raise BadNetlist("a .subckt with no .ends")
    return out


def device(key, group):
    model, length, gate, bulk, first, second = key
    drain, source = group[first], group[second]
    return (f"{group['name']} {first} {gate} {second} {bulk} {model} ad={drain[0]:.6g} pd={drain[1]:.6g} "
            f"as={source[0]:.6g} ps={source[1]:.6g} w={group['w']:.6g} l={length:.6g} nf={group['fingers']}")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"error: {source}: no such file (run signoff extract first)")
    try:
        lines = merge(source.read_text().splitlines())
    except BadNetlist as error:
        sys.exit(f"error: {source}: {error}")
    target.write_text("\n".join(lines) + "\n")
    before = sum(1 for line in source.read_text().splitlines() if MOS.match(line))
    after = sum(1 for line in lines if MOS.match(line))
    print(f"wrote {target}: {before} fingers in {after} transistors")


if __name__ == "__main__":
    main()
