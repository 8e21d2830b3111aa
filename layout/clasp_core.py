import os

import pya

GDS = os.environ.get("CLASP_CORE_GDS", "build/gds/clasp_core.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("clasp_core")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
          "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUT_ABOVE = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, low, high):
    """Stack of single cuts from metal low up to metal high, with a pad on every metal above low."""
    first, last = sorted((METALS.index(low), METALS.index(high)))
    for level in range(first, last):
        metal, upper = METALS[level], METALS[level + 1]
        if upper == "tm1":
            square("tv1", x, y, 0.42)
            square("m5", x, y, 0.62)
            square("tm1", x, y, 1.64)
            continue
        square(CUT_ABOVE[metal], x, y, 0.19)
        if level > first:
            square(metal, x, y, 0.4)
        square(upper, x, y, 0.4)


def wire(name, x0, y0, x1, y1, width=0.5):
    half = width / 2
    rect(name, x0 - half, y0 - half, x1 + half, y1 + half)


def join(name, points, width=0.5):
    """Straight wire on one metal through points (x, y, metal), with a via stack at each point."""
    xs = sorted(point[0] for point in points)
    ys = sorted(point[1] for point in points)
    if xs[0] == xs[-1]:
        wire(name, xs[0], ys[0], xs[0], ys[-1], width)
    else:
        assert ys[0] == ys[-1], points
        wire(name, xs[0], ys[0], xs[-1], ys[0], width)
    for x, y, metal in points:
        if metal != name:
            via(x, y, metal, name)


def label(net, x, y, name):
    number = LAYERS[name][0]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(pya.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
    top.shapes(layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(pya.Vector(nm(x), nm(y)))))


def pcell(name, x, y, rotation=0, **size):
    params = {key: value * 1e-6 if key in ("w", "l") else value for key, value in size.items()}
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, nm(x), nm(y))))
    return cell


def boxes(cell, name):
    found = {(it.shape().bbox().left, it.shape().bbox().bottom, it.shape().bbox().right, it.shape().bbox().top)
             for it in cell.begin_shapes_rec(layer[name])}
    return sorted(tuple(value / 1000 for value in box) for box in found)


def tap(kind, x, y, length, vertical=False):
    """Well or substrate tie with a Metal2 rail on it; returns the rail's centre line."""
    w, l = (1.0, length) if vertical else (length, 1.0)
    pcell(kind, x, y, w=w, l=l)
    steps = int((length - 0.8) / 0.6) + 1
    start = (length - 0.6 * (steps - 1)) / 2
    for step in range(steps):
        along = start + 0.6 * step
        via(x + 0.5, y + along, "m1", "m2") if vertical else via(x + along, y + 0.5, "m1", "m2")
    if vertical:
        wire("m2", x + 0.5, y + 0.3, x + 0.5, y + length - 0.3)
        return x + 0.5
    wire("m2", x + 0.3, y + 0.5, x + length - 0.3, y + 0.5)
    return y + 0.5


# device groups

class Unit:
    def __init__(self, ng, gate, even, odd, side="below"):
        self.ng, self.gate, self.even, self.odd, self.side = ng, gate, even, odd, side


def dummy(net, ng=1):
    return Unit(ng, None, net, net)


class Group:
    """MOS units in a row, sources and drains on Metal2 tracks over the active, gates on Metal1 buses."""

    def __init__(self, kind, x, y, l, finger, pattern, units, tracks, gap=0.6, width=0.5):
        self.kind, self.y, self.finger = kind, y, finger
        self.placed = []
        cursor = x
        for letter in pattern:
            unit = units[letter]
            cell = pcell(kind, cursor, y, w=finger * unit.ng, l=l, ng=unit.ng)
            strips = [(x0 + cursor, x1 + cursor) for x0, y0, x1, y1 in boxes(cell, "m1") if y1 - y0 > finger - 0.01]
            gates = [(x0 + cursor, x1 + cursor) for x0, y0, x1, y1 in boxes(cell, "poly")]
            right = cursor + max(x1 for x0, y0, x1, y1 in boxes(cell, "activ"))
            self.placed.append((unit, cursor, right, strips, gates))
            cursor = right + gap
        self.x0, self.x1 = x, cursor - gap

        self.track = {}
        for number, net in enumerate(tracks):
            level = y + finger * (number + 0.5) / len(tracks)
            if net is None:
                continue
            self.track[net] = level
            wire("m2", self.x0 - 0.3, level, self.x1 + 0.3, level, width)
        for unit, left, right, strips, gates in self.placed:
            for number, (x0, x1) in enumerate(strips):
                net = unit.odd if number % 2 else unit.even
                xc, yc = (x0 + x1) / 2, self.track[net]
                rect("m1", xc - 0.105, yc - 0.145, xc + 0.105, yc + 0.145)
                via(xc, yc, "m1", "m2")
            self.gate_bar(unit, left, right, strips, gates)

        self.bus = {}
        gated = [(unit, left, right) for unit, left, right, strips, gates in self.placed if unit.gate]
        start, end = gated[0][1], gated[-1][2]
        for side in ("below", "above"):
            nets = {unit.gate for unit, left, right in gated if unit.side == side}
            assert len(nets) <= 1, nets
            for net in nets:
                level = self.bus_level(side)
                rect("m1", start + 0.07, level - 0.13, end - 0.07, level + 0.13)
                self.bus[net] = (level, start + 0.2, end - 0.2)
        if kind == "pmos":
            rect("psd", self.x0 - 0.18, y - 0.3, self.x1 + 0.18, y + finger + 0.3)
        self.bottom, self.top = y - 0.6, y + finger + 0.6

    def bus_level(self, side):
        return self.y - 0.38 if side == "below" else self.y + self.finger + 0.38

    def gate_bar(self, unit, left, right, strips, gates):
        side = unit.side if unit.gate else "below"
        level = self.bus_level(side)
        inner = self.y - 0.14 if side == "below" else self.y + self.finger + 0.14
        outer = self.y - 0.53 if side == "below" else self.y + self.finger + 0.53
        rect("poly", gates[0][0] - 0.07, inner, gates[-1][1] + 0.07, outer)
        for x0, x1 in gates:
            square("cont", (x0 + x1) / 2, level, 0.16)
        if unit.gate is None:
            # a dummy's gate goes to its first strip
            x0, x1 = strips[0]
            rect("m1", left + 0.07, level - 0.13, right - 0.07, level + 0.13)
            rect("m1", x0, level, x1, self.y + 0.01)

    def at(self, net, x):
        if net in self.track:
            assert self.x0 - 0.1 <= x <= self.x1 + 0.1, (net, x)
            return (x, self.track[net], "m2")
        level, start, end = self.bus[net]
        assert start <= x <= end, (net, x)
        return (x, level, "m1")


def capacitor(x, y, size):
    """cap_cmim with its MIM corner at (x, y); the Metal5 bottom plate reaches 0.6 um beyond."""
    pcell("cmim", x, y, w=size, l=size)


def top_plate(x, y, size, to_x, to_y):
    """TopMetal1 strap from the top plate of the capacitor at (x, y) out to a via stack at (to_x, to_y)."""
    inner = min(max(to_x, x + 1.0), x + size - 1.0), min(max(to_y, y + 1.0), y + size - 1.0)
    rect("tm1", min(inner[0], to_x) - 0.82, min(inner[1], to_y) - 0.82, max(inner[0], to_x) + 0.82,
         max(inner[1], to_y) + 0.82)
    via(to_x, to_y, "m5", "tm1")


def resistor(x, y, segments, length, pitch=0.8):
    """rhigh segments in series, close enough that their implants merge, joined alternately at top and bottom."""
    for number in range(segments):
        pcell("rhigh", x + pitch * number, y, w=0.5, l=length)
    for number in range(segments - 1):
        level = y + length + 0.28 if number % 2 == 0 else y - 0.28
        rect("m1", x + pitch * number + 0.02, level - 0.13, x + pitch * number + pitch + 0.48, level + 0.13)
    last = y - 0.28 if segments % 2 == 0 else y + length + 0.28
    return (x + 0.25, y - 0.28), (x + pitch * (segments - 1) + 0.25, last)


# device tables: ng, gate, even strips, odd strips, gate side

SINK = {"A": Unit(1, "vbn", "vss", "fold_a"), "B": Unit(1, "vbn", "vss", "fold_b"), "d": dummy("vss")}
PAIR = {"A": Unit(3, "inp", "tail", "fold_a"), "B": Unit(3, "inn", "tail", "fold_b", "above"), "d": dummy("tail")}
TAIL = {"T": Unit(9, "vbp", "vdd", "tail")}
# both cascodes keep their source on the inner strips, which holds the folding nodes' capacitance down
CASCODE_B = {"C": Unit(10, "vcn", "mirror", "fold_b")}
CASCODE_A = {"C": Unit(10, "vcn", "gp", "fold_a")}
MIRROR = {"A": Unit(2, "mirror", "vdd", "mir_a"), "B": Unit(2, "mirror", "vdd", "mir_b"), "d": dummy("vdd")}
MIRROR_CASCODE_B = {"C": Unit(36, "vcp", "mir_b", "mirror")}
MIRROR_CASCODE_A = {"C": Unit(36, "vcp", "mir_a", "gp")}
# the replica is one finger of the output nmos, drawn beside it with the same length and width
OUTPUT_N = {"O": Unit(15, "gn", "vss", "line"), "R": Unit(1, "irep", "vss", "rep_d", "above"), "d": dummy("vss")}
REPLICA_DIODE = {"X": Unit(8, "irep", "irep", "rep_d")}
OUTPUT_P = {"P": Unit(8, "gp", "vdd", "line")}

# fold stage, left

sinks_1 = Group("nmos", 0.6, 2.5, 3.0, 6.0, "dABABABAd", SINK, ["vss", "fold_b", "fold_a"])
sinks_2 = Group("nmos", 0.6, 10.0, 3.0, 6.0, "dBABABABd", SINK, ["vss", "fold_a", "fold_b"])
cascode_b = Group("nmos", sinks_1.x1 + 1.5, 2.5, 0.4, 4.0, "C", CASCODE_B, ["mirror", "fold_b"])
cascode_a = Group("nmos", sinks_2.x1 + 1.5, 10.0, 0.4, 4.0, "C", CASCODE_A, ["gp", "fold_a"])
middle_rail = tap("ptap1", 0.3, 16.9, 50.0)

pair_rail = tap("ntap1", 0.6, 19.3, 11.0, vertical=True)
pair_1 = Group("pmos", 2.6, 20.0, 0.5, 4.0, "dABd", PAIR, ["tail", "fold_a", "fold_b"])
pair_2 = Group("pmos", 2.6, 25.6, 0.5, 4.0, "dBAd", PAIR, ["tail", "fold_a", "fold_b"])
rect("nwell", 0.2, 18.6, pair_1.x1 + 1.0, 31.0)
tail = Group("pmos", 16.5, 20.0, 2.0, 4.0, "T", TAIL, ["tail", None, "vdd"])
tail_rail = tap("ntap1", 16.5, 24.6, tail.x1 - 16.5)

mirror_1 = Group("pmos", 0.6, 33.6, 2.0, 5.0, "dABABABABd", MIRROR, ["vdd", "mir_a", "mir_b"])
mirror_2 = Group("pmos", 0.6, 39.7, 2.0, 5.0, "dBABABABAd", MIRROR, ["vdd", "mir_a", "mir_b"])
mirror_cascode_b = Group("pmos", 0.6, 45.9, 0.3, 4.4, "C", MIRROR_CASCODE_B, ["mir_b", "mirror"])
mirror_cascode_a = Group("pmos", mirror_cascode_b.x1 + 1.5, 45.9, 0.3, 4.4, "C", MIRROR_CASCODE_A, ["mir_a", "gp"])
pmos_right = max(mirror_2.x1, mirror_cascode_a.x1)
top_rail = tap("ntap1", 0.6, 51.0, pmos_right - 0.6)
rect("nwell", 15.9, 19.2, tail.x1 + 0.6, 33.0)
rect("nwell", 0.2, 32.9, pmos_right + 0.6, 52.3)

# capacitors, middle

CAP = 25.8
cap_x = pmos_right + 2.6
capacitor(cap_x, 0.6, CAP)
capacitor(cap_x, 28.4, CAP)

# output stage, right

right = cap_x + CAP + 1.5
output_n = Group("nmos", right, 2.5, 0.2, 3.0, "dORd", OUTPUT_N, ["vss", "line", "rep_d"])
replica_diode = Group("nmos", right, 7.3, 1.0, 5.0, "X", REPLICA_DIODE, ["rep_d", "irep"])
right_rail = tap("ptap1", right, 12.7, 16.0)
rq_gn, rq_irep = resistor(right + 0.7, 15.0, 10, 17.0)
output_p = Group("pmos", right + 0.7, 45.0, 0.2, 4.5, "P", OUTPUT_P, ["line", "vdd"])
output_rail = tap("ntap1", right + 0.2, 50.3, 6.0)
rect("nwell", right - 0.1, 44.4, right + 6.7, 51.6)
bottom_rail = tap("ptap1", 0.3, 0.0, right + 15.7)

# wiring: Metal2 runs along the groups, Metal3 climbs between them

def landed(x, y, low, high):
    """Via stack that also puts a pad on the lowest metal, for ends of narrow wires."""
    square(low, x, y, 0.4)
    via(x, y, low, high)
    return (x, y, high)


wire("m2", sinks_1.x1, sinks_1.track["fold_b"], cascode_b.x0, cascode_b.track["fold_b"])
wire("m2", sinks_2.x1, sinks_2.track["fold_a"], cascode_a.x0, cascode_a.track["fold_a"])
join("m3", [sinks_1.at("fold_a", 6.4), sinks_2.at("fold_a", 6.4), pair_1.at("fold_a", 6.4), pair_2.at("fold_a", 6.4)])
join("m3", [sinks_1.at("fold_b", 7.8), sinks_2.at("fold_b", 7.8), pair_1.at("fold_b", 7.8), pair_2.at("fold_b", 7.8)])
join("m3", [pair_1.at("inp", 5.0), pair_2.at("inp", 5.0)])
join("m3", [pair_1.at("inn", 9.6), pair_2.at("inn", 9.6)])
for level in (pair_1.track["tail"], pair_2.track["tail"]):
    wire("m2", pair_rail, level, pair_1.x0, level)
wire("m2", pair_1.x1, pair_1.track["tail"], tail.x0, tail.track["tail"])
join("m3", [sinks_1.at("vbn", 20.0), sinks_2.at("vbn", 20.0)])
join("m3", [(30.0, bottom_rail, "m2"), sinks_1.at("vss", 30.0), sinks_2.at("vss", 30.0), (30.0, middle_rail, "m2")])
join("m3", [cascode_b.at("vcn", 44.0), cascode_a.at("vcn", 44.0)])
join("m3", [cascode_b.at("mirror", 41.5), mirror_1.at("mirror", 41.5), mirror_2.at("mirror", 41.5)])
join("m3", [mirror_2.at("mirror", 20.0), mirror_cascode_b.at("mirror", 20.0)])
join("m3", [cascode_a.at("gp", 46.5), mirror_cascode_a.at("gp", 46.5)])
join("m3", [mirror_1.at("mir_b", 10.0), mirror_2.at("mir_b", 10.0), mirror_cascode_b.at("mir_b", 10.0)])
join("m3", [mirror_1.at("mir_a", 35.0), mirror_2.at("mir_a", 35.0), mirror_cascode_a.at("mir_a", 35.0)])
join("m2", [mirror_cascode_b.at("vcp", 24.5), mirror_cascode_a.at("vcp", 27.5)])
vdd_top = 56.0
join("m3", [tail.at("vdd", 30.0), (30.0, tail_rail, "m2"), mirror_1.at("vdd", 30.0), mirror_2.at("vdd", 30.0),
            (30.0, top_rail, "m2"), (30.0, vdd_top, "m3")])
via(27.0, tail.bus["vbp"][0], "m1", "m3")

fold_a_via = cap_x - 2.0
wire("m2", cascode_a.x1, cascode_a.track["fold_a"], fold_a_via, cascode_a.track["fold_a"])
via(fold_a_via, cascode_a.track["fold_a"], "m2", "m5")
top_plate(cap_x, 0.6, CAP, fold_a_via, cascode_a.track["fold_a"])
join("m5", [(mirror_cascode_a.x1, mirror_cascode_a.track["gp"], "m2"), (cap_x, mirror_cascode_a.track["gp"], "m5")])

gn_x, line_x, vdd_x, rep_d_x, irep_x, vss_x = (right + offset for offset in (2.2, 3.7, 5.2, 7.7, 10.2, 12.7))
gn_y = 35.0
join("m3", [output_n.at("gn", gn_x), (gn_x, gn_y, "m3")])
join("m3", [landed(*rq_gn, "m1", "m3"), (gn_x, rq_gn[1], "m3")])
via(gn_x, gn_y, "m3", "m5")
top_plate(cap_x, 28.4, CAP, gn_x, gn_y)
join("m3", [output_n.at("irep", irep_x), (irep_x, replica_diode.bus["irep"][0], "m1"),
            replica_diode.at("irep", irep_x), (irep_x, rq_irep[1], "m3")])
join("m3", [landed(*rq_irep, "m1", "m3"), (irep_x, rq_irep[1], "m3")])
join("m3", [output_n.at("rep_d", rep_d_x), replica_diode.at("rep_d", rep_d_x)])
join("m3", [(vss_x, bottom_rail, "m2"), output_n.at("vss", vss_x), (vss_x, right_rail, "m2")])
join("m3", [output_n.at("line", line_x), output_p.at("line", line_x)])
join("m5", [(cap_x + CAP, output_n.track["line"], "m5"), (line_x, output_n.track["line"], "m3")])
join("m5", [(cap_x + CAP, output_p.bus["gp"][0], "m5"), output_p.at("gp", gn_x + 0.5)])
join("m3", [output_p.at("vdd", vdd_x), (vdd_x, output_rail, "m2"), (vdd_x, vdd_top, "m3")])
join("m4", [(30.0, vdd_top, "m3"), (vdd_x, vdd_top, "m3")])

# ports

for net, x, y, metal in [("vdd", 60.0, vdd_top, "m4"), ("vss", 45.0, bottom_rail, "m2"), ("inp", 5.0, 22.0, "m3"),
                         ("inn", 9.6, 27.0, "m3"), ("line", right, output_n.track["line"], "m5"),
                         ("fold_a", fold_a_via - 1.0, cascode_a.track["fold_a"], "m2"), ("fold_b", 7.8, 18.5, "m3"),
                         ("gp", right, output_p.bus["gp"][0], "m5"), ("vbn", 20.0, 6.0, "m3"), ("vcn", 44.0, 6.0, "m3"),
                         ("vbp", 27.0, tail.bus["vbp"][0], "m3"), ("vcp", 25.7, mirror_cascode_b.bus["vcp"][0], "m2"),
                         ("irep", irep_x, 10.0, "m3")]:
    label(net, x, y, metal)

layout.write(GDS)
