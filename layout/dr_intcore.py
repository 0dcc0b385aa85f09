"""build/gds/dr_intcore.gds: the integrator core, drawn (make layout).

The devices come from Magic's sky130 device generator; this script places them and draws
every wire, via and pin. Transistors sit in groups along the bottom band; a group stacks its
rows of fingers so that their guard rings merge, and gives each of its nets one vertical
metal-3 column. The columns rise into a channel of metal-2 tracks, one track a net. The
resistors and MIM arrays stand above the channel and drop their columns into the same tracks.
"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gds"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
NMOS, PMOS = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

PINS = "IN SUM VINT VINTF VREF VREFB VGFB ISH RSELN VBN VDD VSS VTERM VCG VCGF".split()

DIFF, TAP, LI = (65, 20), (65, 44), (67, 20)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

COLUMN, COLUMN_PITCH = 0.4, 1.2
BAR, BAR_PITCH = 0.4, 1.0
TRACK, TRACK_PITCH = 0.6, 1.6
GAP = 5.0


# ---- the circuit: cells/dr_intamp.spice and cells/dr_intcore.spice ----

def units(pattern, sides, tail):
    """Strip and gate nets of a row of two-finger units that share their drains; a dummy
    finger at each end (gate None) is tied to the row's outer strip, which is the tail."""
    strips, gates = [tail, tail], [None]
    for side in pattern:
        drain, gate = sides[side]
        strips += [drain, tail]
        gates += [gate, gate]
    return strips + [tail], gates + [None]


def plain(fingers, drain, gate, source):
    return [source if i % 2 == 0 else drain for i in range(fingers + 1)], [gate] * fingers


def checker(count, first):
    other = "B" if first == "A" else "A"
    return [first if i % 2 == 0 else other for i in range(count)]


# transistor groups, left to right; a row is (device, finger width, length, strips, gates, bulk)
PAIR = {"A": ("d1", "SUM"), "B": ("x", "VREF")}
LOAD = {"A": ("d1", "d1"), "B": ("x", "d1")}
MIRROR = {"A": ("shr", "shg"), "B": ("shx", "shg")}
CASCODE_PAIR = {"A": ("o1", "lsr"), "B": ("VCG", "lsx")}


def rows(count, row):
    return [row] * count


GROUPS = [
    # input pair: five rows of 40 units, checkerboard, so that both centroids coincide
    ("pair", [(NMOS, 10, 1.5, *units(checker(40, "AB"[r % 2]), PAIR, "tail"), "VSS") for r in range(5)]),
    ("load", [(PMOS, 10, 2, *units(checker(23, "AB"[r % 2]), LOAD, "VDD"), "VDD") for r in range(4)]),
    ("tail", rows(2, (NMOS, 10, 2, *plain(30, "tail", "VBN", "VSS"), "VSS"))),
    ("m6", rows(3, (PMOS, 10, 2, *plain(66, "c", "x", "VDD"), "VDD"))),
    # m6's cascode and its gate's diode stack
    ("mc", rows(2, (PMOS, 20, 0.5, *plain(35, "VINT", "vcas", "c"), "VDD"))),
    ("ma", [(PMOS, 10, 2, *plain(3, "a", "a", "VDD"), "VDD")]),
    ("mb", [(PMOS, 20, 0.5, *plain(1, "vcas", "vcas", "a"), "VDD")]),
    ("mn", [(NMOS, 10, 2, *plain(1, "vcas", "VBN", "VSS"), "VSS")]),
    ("m7", rows(2, (NMOS, 10, 2, *plain(36, "VINT", "VBN", "VSS"), "VSS"))),
    # ish mirror: reference and output interdigitated, each cascode in its own well; p-fingers
    # stay 20 um wide so that every point of p-diffusion is within 15 um of the n-tap ring
    ("mirror", [(PMOS, 20, 5, *units(checker(20, "AB"[r % 2]), MIRROR, "VDD"), "VDD") for r in range(5)]),
    ("mshrc", [(PMOS, 20, 1, *plain(30, "shg", "ishc", "shr"), "shr")]),
    ("mshc", [(PMOS, 20, 1, *plain(30, "N", "VCGF", "shx"), "shx")]),
    ("mshn", [(NMOS, 10, 2, *plain(2, "ishc", "VREFB", "ISH"), "VSS")]),
    # the regulated cascode's amplifier: level shifts, pair with dummies, mirror load, sinks
    ("mfx", [(NMOS, 20, 5, *plain(2, "VDD", "shx", "lsx"), "VSS")]),
    ("mfr", [(NMOS, 20, 5, *plain(2, "VDD", "shr", "lsr"), "VSS")]),
    ("mbab", [(NMOS, 20, 5, *units(["A", "B"], CASCODE_PAIR, "bt"), "VSS")]),
    ("mlab", [(PMOS, 20, 10, ["o1", "VDD", "VCG"], ["o1", "o1"], "VDD")]),
    ("msf", [(NMOS, 10, 10, ["lsx", "VSS", "lsr"], ["VBN"] * 2, "VSS")]),
    ("mbt", [(NMOS, 10, 10, *plain(1, "bt", "VBN", "VSS"), "VSS")]),
    ("mfb", [(PMOS, 12, 2, *plain(1, "N", "VGFB", "VREFB"), "VDD")]),
    ("mr1x", [(PMOS, 20, 0.5, *plain(10, "sx", "RSELN", "SUM"), "VDD")]),
    ("mbn", [(NMOS, 10, 2, *plain(1, "VBN", "VBN", "VSS"), "VSS")]),
]

# resistor arrays, left to right above the channel: (name, width, length, [(top net, bottom net)])
RESISTORS = [
    ("rz", 2.85, 5, [("x", "z")]),
    ("r1a", 5.73, 8.715, [("IN", "m")] * 2),
    ("r1b", 5.73, 1.83, [("m", "SUM")] * 8),
    ("r1x", 2.85, 13.42, [("IN", "sx")]),
    ("rsh", 1.41, 24.8, [("shg", "ishc")] * 4),
    # rs1 five units from VINTF to N, rs2 one unit from N to SUM, a dummy at each end
    ("rs", 1.41, 24.8, [("VSS", "VSS"), ("VINTF", "n1"), ("n2", "n1"), ("n2", "n3"), ("n4", "n3"),
                        ("n4", "N"), ("SUM", "N"), ("VSS", "VSS")]),
]

# MIM arrays above the resistors: (name, w, l, columns, rows, top net, bottom net)
CAPACITORS = [
    ("cc", 30, 30, 5, 1, "z", "VINT"),
    ("cf", 30, 28.6, 5, 5, "SUM", "VINTF"),
    ("ccomp", 30, 30, 10, 8, "m", "VTERM"),
    ("cbn", 30, 30, 6, 4, "VBN", "VSS"),
    ("ccb", 30, 30, 1, 1, "VCG", "VDD"),
]


# ---- devices from the generator ----

def generate():
    """Write build/gds/dr_intcore_devices.gds with one cell a distinct device."""
    calls, names = [], {}

    def make(key, cell, call):
        if key not in names:
            names[key] = cell
            calls.append(f"magic::gencell sky130::{call}")
            calls.append(f"cellname rename [instance list celldef {cell}_i] {cell}")

    for _, rows in GROUPS:
        for kind, width, length, strips, _, _ in rows:
            fingers = len(strips) - 1
            cell = f"{'n' if 'nfet' in kind else 'p'}_{width:g}_{length:g}_{fingers}".replace(".", "p")
            make(("mos", kind, width, length, fingers), cell,
                 f"{kind} {cell}_i w {width} l {length} nf {fingers} guard 1 topc 1 botc 1 viagt 100")
    for name, width, length, heads in RESISTORS:
        model = f"sky130_fd_pr__res_high_po_{str(width).replace('.', 'p').rjust(4, '0')}"
        make(("res", name), f"r_{name}", f"{model} r_{name}_i l {length} nx {len(heads)} guard 1 viagt 100")
    for name, w, l, columns, rows, _, _ in CAPACITORS:
        make(("cap", name), f"c_{name}", f"{MIM} c_{name}_i w {w} l {l} nx {columns} ny {rows} tconnect 1 bconnect 0")
    OUT.mkdir(parents=True, exist_ok=True)
    script = OUT / "dr_intcore_devices.tcl"
    script.write_text("cellname rename (UNNAMED) devices\nload devices\nbox 0 0 0 0\n" + "\n".join(calls)
                      + "\ngds write dr_intcore_devices.gds\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "libs.tech/magic/sky130A.magicrc"),
                           script.name], cwd=OUT, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or not (OUT / "dr_intcore_devices.gds").is_file():
        sys.exit(f"error: the device generator failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return names


# ---- drawing ----

class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("dr_intcore")
        self.source = db.Layout()
        self.source.read(str(OUT / "dr_intcore_devices.gds"))
        self.copies = {}
        self.tracks = {}       # net -> list of x where a column meets the track
        self.rising = []       # (net, x, y) column foot below the channel
        self.falling = []      # (net, x, y) column head above the channel

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, x, y, name):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def via1(self, x, y):
        self.box(M1, x - 0.145, y - 0.2, x + 0.145, y + 0.2)
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(M2, x - 0.145, y - 0.2, x + 0.145, y + 0.2)

    # metal 3 and 4 pads are 0.62 tall to meet their least area
    def via2(self, x, y):
        self.box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(M3, x - 0.2, y - 0.31, x + 0.2, y + 0.31)

    def via3(self, x, y):
        self.box(M3, x - 0.2, y - 0.31, x + 0.2, y + 0.31)
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(M4, x - 0.2, y - 0.31, x + 0.2, y + 0.31)

    def place(self, name, x, y):
        """Place a generated cell with its lower left corner at (x, y); returns the shift."""
        if name not in self.copies:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.source.cell(name))
            self.copies[name] = cell
        cell = self.copies[name]
        box = cell.dbbox()
        shift = db.DVector(x - box.left, y - box.bottom)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        return shift, box.moved(shift)

    def shapes(self, name, layer, shift):
        index = self.source.find_layer(db.LayerInfo(*layer))
        if index is None:
            return []
        return sorted((shape.dbbox().moved(shift) for shape in self.source.cell(name).shapes(index).each()),
                      key=lambda box: (box.left, box.bottom))

    # transistors

    def row(self, cell, x, y, strips, gates, bulk, bulk_bar):
        """One row of fingers; returns {net: [bar y]}, the outline, and the shift."""
        shift, outline = self.place(cell, x, y)
        diff = self.shapes(cell, DIFF, shift)[0]
        metal = self.shapes(cell, M1, shift)
        strip_boxes = sorted((b for b in metal if b.height() > 1 and diff.bottom - 0.01 <= b.bottom and b.top <= diff.top + 0.01),
                             key=lambda b: b.center().x)
        widest = max(b.width() for b in metal)
        pads = [b for b in metal if b.width() < widest - 0.3 and b.height() < 0.5]
        top_pads = sorted((b for b in pads if b.bottom > diff.top), key=lambda b: b.left)
        bottom_pads = sorted((b for b in pads if b.top < diff.bottom), key=lambda b: b.left)
        ring = max((b for b in metal if b.width() > diff.width()), key=lambda b: b.top)
        if len(strip_boxes) != len(strips) or len(top_pads) != len(gates) or len(bottom_pads) != len(gates):
            sys.exit(f"error: {cell}: {len(strip_boxes)} strips and {len(top_pads)} gate pads, not {len(strips)} and {len(gates)}")
        bars = {}
        left, right = outline.left + 0.3, outline.right - 0.3

        # source and drain bars inside the diffusion
        for index, net in enumerate(dict.fromkeys(strips)):
            bar_y = diff.bottom + 0.6 + index * BAR_PITCH
            if bar_y > diff.top - 0.4:
                sys.exit(f"error: {cell}: too narrow a finger for its {len(set(strips))} nets")
            for strip, strip_net in zip(strip_boxes, strips):
                if strip_net == net:
                    self.via1(strip.center().x, bar_y)
            self.box(M2, left, bar_y - BAR / 2, right, bar_y + BAR / 2)
            bars.setdefault(net, []).append(bar_y)

        # gates: the first net on the top pads, a second on the bottom pads
        for net, pads, sense in zip(dict.fromkeys(g for g in gates if g), (top_pads, bottom_pads), (1, -1)):
            edge = pads[0].bottom if sense > 0 else pads[0].top
            bar_y = edge + sense * 0.2
            for pad, gate in zip(pads, gates):
                if gate == net:
                    self.box(M1, pad.center().x - 0.145, edge, pad.center().x + 0.145, edge + sense * 0.4)
                    self.via1(pad.center().x, bar_y)
            self.box(M2, left, bar_y - BAR / 2, right, bar_y + BAR / 2)
            bars.setdefault(net, []).append(bar_y)

        # dummy fingers join their outer strip
        for end in (0, len(gates) - 1):
            if gates[end] is None:
                strip, pad = strip_boxes[0 if end == 0 else -1], top_pads[end]
                self.box(M1, min(strip.left, pad.center().x), strip.top - 0.3, max(strip.right, pad.center().x), pad.top)

        # bulk through the ring's top side
        if bulk_bar:
            bar_y = ring.top + 0.25
            for ring_x in (left + 0.5, (left + right) / 2, right - 0.5):
                self.box(M1, ring_x - 0.145, ring.bottom, ring_x + 0.145, bar_y + 0.2)
                self.via1(ring_x, bar_y)
            self.box(M2, left, bar_y - BAR / 2, right, bar_y + BAR / 2)
            bars.setdefault(bulk, []).append(bar_y)
        return bars, outline, ring

    def group(self, name, rows, names, x, y):
        """Stack the rows so that each one's bottom ring tap lies on the top ring tap of the one below."""
        bars, outline = {}, None
        for index, (kind, width, length, strips, gates, bulk) in enumerate(rows):
            cell = names[("mos", kind, width, length, len(strips) - 1)]
            row_bars, row_outline, _ = self.row(cell, x, y, strips, gates, bulk, index == len(rows) - 1)
            for net, ys in row_bars.items():
                bars.setdefault(net, []).extend(ys)
            outline = row_outline if outline is None else outline + row_outline
            taps = [b for b in self.shapes(cell, TAP, db.DVector(0, 0)) if b.width() > b.height()]
            y += max(b.bottom for b in taps) - min(b.bottom for b in taps)
        right = self.columns(bars, outline, name, self.rising)
        return db.DBox(outline.left, outline.bottom, right, outline.top)

    def columns(self, bars, outline, name, ends, skip=()):
        """One metal-3 column a net, landing on each of its bars; its far end is kept in `ends`."""
        nets = [net for net in bars if net not in skip]
        right = outline.left + 0.5 + len(nets) * COLUMN_PITCH
        for index, net in enumerate(nets):
            column_x = outline.left + 0.5 + index * COLUMN_PITCH
            for bar_y in bars[net]:
                self.via2(column_x, bar_y)
                if ends is self.falling:
                    self.via3(column_x, bar_y)
                if column_x > outline.right - 0.5:
                    self.box(M2, outline.right - 0.5, bar_y - BAR / 2, column_x + 0.2, bar_y + BAR / 2)
            ends.append((net, column_x, min(bars[net]) if ends is self.rising else max(bars[net])))
        return max(right, outline.right)

    # resistors

    def resistor(self, cell, x, y, heads, internal):
        """An array of poly units with nets on its top and bottom heads; bars of one net join its heads."""
        shift, outline = self.place(cell, x, y)
        metal = self.shapes(cell, M1, shift)
        middle = outline.center().y
        head_boxes = [b for b in metal if b.height() > 1 and b.width() < 6.5 and b.width() > 1]
        top = sorted((b for b in head_boxes if b.center().y > middle), key=lambda b: b.left)
        bottom = sorted((b for b in head_boxes if b.center().y < middle), key=lambda b: b.left)
        ring = max((b for b in metal if b.width() > outline.width() / 2), key=lambda b: b.top)
        if len(top) != len(heads) or len(bottom) != len(heads):
            sys.exit(f"error: {cell}: {len(top)} heads, not {len(heads)}")
        bars, column_x = {}, {}
        for boxes, nets, side in ((top, [h[0] for h in heads], 0.45), (bottom, [h[1] for h in heads], -0.45)):
            used = []
            for net in dict.fromkeys(nets):
                mine = [b for b, n in zip(boxes, nets) if n == net]
                left, right = mine[0].left, mine[-1].right
                slot = 0
                while any(s == slot and not (right + 0.3 < l or r + 0.3 < left) for s, l, r in used):
                    slot += 1
                if slot > 2:
                    sys.exit(f"error: {cell}: too many nets on one row of heads")
                used.append((slot, left, right))
                bar_y = boxes[0].bottom + 0.35 + slot * 0.7
                for b in mine:
                    self.via1(b.center().x, bar_y)
                self.box(M2, left, bar_y - BAR / 2, right, bar_y + BAR / 2)
                bars.setdefault(net, []).append(bar_y)
                column_x.setdefault(net, mine[0].center().x + side)
        bar_y = ring.top + 0.25
        for ring_x in (outline.left + 0.6, outline.right - 0.6):
            self.box(M1, ring_x - 0.145, ring.bottom, ring_x + 0.145, bar_y + 0.2)
            self.via1(ring_x, bar_y)
        self.box(M2, outline.left + 0.3, bar_y - BAR / 2, outline.right + 1.0, bar_y + BAR / 2)
        bars.setdefault("VSS", []).append(bar_y)
        column_x.setdefault("VSS", outline.right + 0.7)
        for net, ys in bars.items():
            if net in internal:
                continue
            for y in ys:
                self.via2(column_x[net], y)
                self.via3(column_x[net], y)
            self.falling.append((net, column_x[net], max(ys)))
        return db.DBox(outline.left, outline.bottom, outline.right + 1.2, outline.top)

    # capacitors

    def capacitor(self, cell, x, y, top_net, bottom_net):
        """A MIM array: the bottom plates merged in one metal-3 sheet, the top plates joined below it."""
        shift, outline = self.place(cell, x, y)
        sheet = db.DBox()
        for b in self.shapes(cell, M3, shift):
            sheet += b
        self.box(M3, sheet.left, sheet.bottom, sheet.right, sheet.top)
        plates = [b for b in self.shapes(cell, M4, shift) if b.width() > 10]
        lowest = min(b.bottom for b in plates)
        bar_y = sheet.bottom - 2.0
        self.box(M4, sheet.left, bar_y - 0.3, sheet.right, bar_y + 0.3)
        for plate in plates:
            if plate.bottom < lowest + 0.01:
                self.box(M4, plate.center().x - 1, bar_y, plate.center().x + 1, plate.bottom + 0.5)
        top_x, bottom_x = sheet.left + 1.0, sheet.left + 3.0
        self.box(M3, bottom_x - COLUMN / 2, bar_y - 0.2, bottom_x + COLUMN / 2, sheet.bottom)
        self.via3(bottom_x, bar_y - 1.2)
        self.box(M3, bottom_x - COLUMN / 2, bar_y - 1.4, bottom_x + COLUMN / 2, bar_y)
        self.falling.append((top_net, top_x, bar_y))
        self.falling.append((bottom_net, bottom_x, bar_y - 1.2))
        return outline

    # the channel

    def channel(self, bottom):
        """One metal-2 track a net; every column ends on its own net's track."""
        nets = list(dict.fromkeys([n for n, _, _ in self.rising] + [n for n, _, _ in self.falling]))
        for pin in PINS:
            if pin not in nets:
                sys.exit(f"error: pin {pin} has no column")
        track_y = {net: bottom + 1.0 + index * TRACK_PITCH for index, net in enumerate(nets)}
        for net in nets:
            xs = [x for n, x, _ in self.rising + self.falling if n == net]
            y = track_y[net]
            self.box(M2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
            if net in PINS:
                self.text(M2, min(xs), y, net)
        # rising columns are metal 3; falling ones metal 4, stacked down to the track
        segments, vias = {M3: [], M4: []}, {}
        for net, x, end in self.rising + self.falling:
            y = track_y[net]
            layer = M3 if end < y else M4
            low, high = min(y, end) - 0.2, max(y, end) + 0.2
            if layer == M4:
                self.via3(x, y)
                segments[M3].append((net, x, y - 0.2, y + 0.2))
            near = [s for s in segments[layer] if s[0] == net and abs(s[1] - x) < COLUMN + 0.3]
            for other in near:
                # a column of the same net close by: fill the gap so they make one shape
                self.box(layer, min(x, other[1]), max(low, other[2]), max(x, other[1]), min(high, other[3]))
            if all(abs(x - v) > 0.45 for v in vias.get(net, [])):
                self.via2(x, y)
                vias.setdefault(net, []).append(x)
            self.box(layer, x - COLUMN / 2, low, x + COLUMN / 2, high)
            segments[layer].append((net, x, low, high))
        clashes = [(a, b) for layer in segments for i, a in enumerate(segments[layer]) for b in segments[layer][i + 1:]
                   if a[0] != b[0] and abs(a[1] - b[1]) < COLUMN + 0.3 and a[2] < b[3] + 0.3 and b[2] < a[3] + 0.3]
        return [f"{a[0]} {a[1]:.2f} and {b[0]} {b[1]:.2f}" for a, b in clashes]


def build(names, shift):
    """The whole core, with the band above the channel moved right by `shift`; returns it and
    the pairs of columns of different nets that come too close."""
    core = Core()
    x, top = 0.0, 0.0
    for name, rows in GROUPS:
        outline = core.group(name, rows, names, x, 0.0)
        x, top = outline.right + GAP, max(top, outline.top)
    everywhere = [n for _, rows in GROUPS for row in rows for n in row[3] + row[4] + [row[5]] if n]
    everywhere += [n for _, _, _, heads in RESISTORS for pair in heads for n in pair]
    everywhere += [n for c in CAPACITORS for n in c[5:7]]
    upper = top + 1.5 + len(set(everywhere)) * TRACK_PITCH + 3.0
    x = shift
    for name, width, length, heads in RESISTORS:
        here = [n for pair in heads for n in pair]
        internal = {n for n in here if everywhere.count(n) == here.count(n) and n not in PINS}
        outline = core.resistor(names[("res", name)], x, upper, heads, internal)
        x = outline.right + GAP
    for name, w, l, columns, rows, top_net, bottom_net in CAPACITORS:
        outline = core.capacitor(names[("cap", name)], x, upper + 2.0, top_net, bottom_net)
        x = outline.right + GAP
    return core, core.channel(top + 1.5)


def main():
    names = generate()
    for step in range(40):
        core, clashes = build(names, 0.35 * step)
        if not clashes:
            break
    else:
        sys.exit("error: columns too close: " + "; ".join(clashes[:8]))
    core.layout.write(str(OUT / "dr_intcore.gds"))
    print(f"wrote {OUT / 'dr_intcore.gds'}")


if __name__ == "__main__":
    main()
