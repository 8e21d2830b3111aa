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


def pcell(name, x, y, **size):
    params = {key: value * 1e-6 if key in ("w", "l") else value for key, value in size.items()}
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, False, nm(x), nm(y))))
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


def dummy(net):
    return Unit(1, None, net, net)


class Group:
    """MOS units in a row, sources and drains on Metal2 tracks over the active, gates on Metal1 buses."""

    def __init__(self, kind, x, y, l, finger, pattern, units, tracks, span=0.0, gap=0.6, width=0.5):
        self.y, self.finger = y, finger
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
        span = max(finger, len(tracks), span)
        for number, net in enumerate(tracks):
            level = y + span * (number + 0.5) / len(tracks)
            if net is None:
                continue
            self.track[net] = level
            wire("m2", self.x0 - 0.3, level, self.x1 + 0.3, level, width)
        for unit, left, right, strips, gates in self.placed:
            assert span == finger or unit.side == "below"
            for number, (x0, x1) in enumerate(strips):
                if span > finger:
                    rect("m1", x0, y + finger - 0.01, x1, y + span)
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
        self.bottom, self.top = y - 0.6, y + span + 0.6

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


def capacitor(x, y, size, width=None):
    """cap_cmim with its MIM corner at (x, y); the Metal5 bottom plate reaches 0.6 um beyond."""
    pcell("cmim", x, y, w=width or size, l=size)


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
PAIR = {"A": Unit(9, "inp", "tail", "fold_a"), "B": Unit(9, "inn", "tail", "fold_b", "above"), "d": dummy("tail")}
SWITCH = {"S": Unit(18, "vsw", "tail", "switch"), "d": dummy("tail")}
TAIL = {"T": Unit(7, "vbp", "vdd", "tail")}
NPAIR = {"A": Unit(4, "inp", "ntail", "mir_a"), "B": Unit(4, "inn", "ntail", "mir_b", "above"), "d": dummy("ntail")}
# switch diode, nmos tail and copy sink, one finger a unit
NTAIL = {"D": Unit(1, "switch", "vss", "switch"), "T": Unit(1, "switch", "vss", "ntail"), "C": Unit(1, "switch", "vss", "copy"),
         "d": dummy("vss")}
COPY = {"a": Unit(2, "copy", "vdd", "fold_a"), "b": Unit(2, "copy", "vdd", "fold_b"), "D": Unit(2, "copy", "vdd", "copy"),
        "d": dummy("vdd")}
# the cascode sources sit on the inner strips, which keeps the folding nodes small
CASCODE_B = {"C": Unit(10, "boost_b", "mirror", "fold_b")}
CASCODE_A = {"C": Unit(10, "boost_a", "gp", "fold_a")}
MIRROR = {"A": Unit(2, "mirror", "vdd", "mir_a"), "B": Unit(2, "mirror", "vdd", "mir_b"), "d": dummy("vdd")}
MIRROR_CASCODE_B = {"C": Unit(36, "vcp", "mir_b", "mirror")}
MIRROR_CASCODE_A = {"C": Unit(36, "vcp", "mir_a", "gp")}

BOOST_PAIR_A = {"A": Unit(1, "shift_a", "boost_tail_a", "boost_a"), "B": Unit(1, "shift_r", "boost_tail_a", "boost_mirror", "above")}
BOOST_PAIR_B = {"A": Unit(1, "shift_b", "boost_tail_b", "boost_b"), "B": Unit(1, "shift_r", "boost_tail_b", "boost_mirror", "above")}
BOOST_TAIL_A = {"T": Unit(1, "vbn", "vss", "boost_tail_a")}
BOOST_TAIL_B = {"T": Unit(1, "vbn", "vss", "boost_tail_b")}
BOOST_CAP_A = {"K": Unit(1, "boost_a", "vss", "vss")}
BOOST_CAP_B = {"K": Unit(1, "boost_b", "vss", "vss")}
BOOST_LOAD = {"a": Unit(1, "boost_mirror", "vdd", "boost_a"), "D": Unit(1, "boost_mirror", "vdd", "boost_mirror"),
              "b": Unit(1, "boost_mirror", "vdd", "boost_b")}
FOLD_REF = {"R": Unit(1, "vcn", "fold_ref", "vdd")}
FOLD_REF_SINK = {"S": Unit(1, "vbn", "vss", "fold_ref")}
SHIFT_SOURCE = {"a": Unit(1, "vbp", "vdd", "shift_a"), "r": Unit(1, "vbp", "vdd", "shift_r"), "b": Unit(1, "vbp", "vdd", "shift_b")}
SHIFT_A = {"S": Unit(4, "fold_a", "shift_a", "vss")}
SHIFT_B = {"S": Unit(4, "fold_b", "shift_b", "vss")}
SHIFT_R = {"S": Unit(4, "fold_ref", "shift_r", "vss")}

# the replica is one more finger of the output nmos, drawn beside it
OUTPUT_N = {"O": Unit(15, "gn", "vss", "line"), "R": Unit(1, "rep_gate", "vss", "rep_drain", "above"), "d": dummy("vss")}
OUTPUT_P = {"P": Unit(8, "gp", "vdd", "line")}
REPLICA_SOURCE = {"D": Unit(2, "irep", "vdd", "irep"), "S": Unit(2, "irep", "vdd", "rep_drain")}
HOLD_LOAD = {"D": Unit(1, "hold_mirror", "vss", "hold_mirror"), "L": Unit(1, "hold_mirror", "vss", "rep_gate")}
HOLD_PAIR = {"D": Unit(1, "rep_drain", "hold_tail", "hold_mirror"), "L": Unit(1, "line", "hold_tail", "rep_gate", "above")}
HOLD_TAIL = {"T": Unit(1, "vbp", "vdd", "hold_tail")}
HOLD_NPAIR = {"D": Unit(1, "rep_drain", "hold_ntail", "hold_up"), "L": Unit(1, "line", "hold_ntail", "hold_down", "above")}
HOLD_NTAIL = {"T": Unit(1, "vbn", "vss", "hold_ntail")}
HOLD_UP = {"A": Unit(2, "hold_up", "vdd", "hold_up"), "a": Unit(2, "hold_up", "vdd", "rep_gate")}
HOLD_DOWN = {"B": Unit(2, "hold_down", "vdd", "hold_down"), "b": Unit(2, "hold_down", "vdd", "hold_mirror")}

# fold stage, left

sinks_1 = Group("nmos", 0.6, 2.5, 3.0, 6.0, "dABABABAd", SINK, ["vss", "fold_b", "fold_a"])
sinks_2 = Group("nmos", 0.6, 10.0, 3.0, 6.0, "dBABABABd", SINK, ["vss", "fold_a", "fold_b"])

# an empty slot puts the tail track level with the pair's, so one Metal2 run joins them
tail = Group("pmos", 16.5, 20.0, 2.0, 4.0, "T", TAIL, ["tail", None, "vdd"])
tail_rail = tap("ntap1", 16.5, 24.6, tail.x1 - 16.5)

mirror_1 = Group("pmos", 0.6, 33.6, 2.0, 5.0, "dABABABABd", MIRROR, ["vdd", "mir_a", "mir_b"])
mirror_2 = Group("pmos", 0.6, 39.7, 2.0, 5.0, "dBABABABAd", MIRROR, ["vdd", "mir_a", "mir_b"])
mirror_cascode_b = Group("pmos", 0.6, 45.9, 0.3, 4.4, "C", MIRROR_CASCODE_B, ["mir_b", "mirror"])
mirror_cascode_a = Group("pmos", mirror_cascode_b.x1 + 1.5, 45.9, 0.3, 4.4, "C", MIRROR_CASCODE_A, ["mir_a", "gp"])
pmos_right = max(mirror_2.x1, mirror_cascode_a.x1)
top_rail = tap("ntap1", 0.6, 51.0, pmos_right - 0.6)

# cascodes and their boosters, in the middle of the fold stage; each booster's tail sits beside
# its pair with the tail track level with the pair's

cascode_b = Group("nmos", sinks_1.x1 + 1.5, 2.5, 0.3, 4.0, "C", CASCODE_B, ["mirror", "fold_b"])
boost_pair_b = Group("nmos", cascode_b.x1 + 1.5, 2.5, 2.0, 4.0, "ABBA", BOOST_PAIR_B, ["boost_tail_b", "boost_b", "boost_mirror"])
boost_tail_b = Group("nmos", boost_pair_b.x1 + 1.5, 2.5, 3.0, 2.4, "T", BOOST_TAIL_B, ["boost_tail_b", "vss", None], span=4.0)
cascode_a = Group("nmos", sinks_2.x1 + 1.5, 10.0, 0.3, 4.0, "C", CASCODE_A, ["gp", "fold_a"])
boost_pair_a = Group("nmos", cascode_a.x1 + 1.5, 10.0, 2.0, 4.0, "ABBA", BOOST_PAIR_A, ["boost_tail_a", "boost_a", "boost_mirror"])
boost_tail_a = Group("nmos", boost_pair_a.x1 + 1.5, 10.0, 3.0, 2.4, "T", BOOST_TAIL_A, ["boost_tail_a", "vss", None], span=4.0)
fold_ref_sink = Group("nmos", boost_tail_a.x1 + 1.5, 10.0, 3.0, 1.2, "S", FOLD_REF_SINK, ["vss", "fold_ref"])
fold_ref = Group("nmos", fold_ref_sink.x1 + 1.5, 10.0, 0.3, 1.2, "R", FOLD_REF, ["vdd", "fold_ref"])
nmos_right = max(boost_tail_b.x1, fold_ref.x1)
middle_rail = tap("ptap1", 0.3, 16.9, nmos_right + 0.5)

# followers, each in its own well tied to its source, between the booster capacitors
boost_cap_a = Group("nmos", cascode_a.x0 + 1.0, 20.0, 6.0, 6.0, "K", BOOST_CAP_A, ["vss"])
shifts = []
for number, table in enumerate((SHIFT_B, SHIFT_R, SHIFT_A)):
    group = Group("pmos", boost_pair_a.x0 + 0.4 + 6.82 * number, 20.0, 0.5, 4.0, "S", table, [table["S"].even, "vss"])
    rail = tap("ntap1", group.x0 + 0.4, 24.8, 3.0)
    rect("nwell", group.x0 - 0.6, 18.8, group.x1 + 0.6, 26.6)
    shifts.append((group, rail))
(shift_b, shift_b_rail), (shift_r, shift_r_rail), (shift_a, shift_a_rail) = shifts
boost_cap_b = Group("nmos", shift_a.x1 + 1.6, 20.0, 6.0, 6.0, "K", BOOST_CAP_B, ["vss"])

shift_source = Group("pmos", pmos_right + 1.6, 34.0, 2.0, 4.0, "arb", SHIFT_SOURCE, ["vdd", "shift_a", "shift_r", "shift_b"])
boost_load = Group("pmos", shift_source.x1 + 1.5, 34.0, 1.0, 2.0, "aDDb", BOOST_LOAD, ["vdd", "boost_mirror", "boost_a", "boost_b"])
rect("nwell", 15.9, 19.2, tail.x1 + 0.6, 33.0)
rect("nwell", 0.2, 32.9, pmos_right + 0.6, 52.3)
booster_rail = tap("ntap1", shift_source.x0, 38.9, boost_load.x1 - shift_source.x0)
rect("nwell", pmos_right, 33.3, boost_load.x1 + 0.6, 40.6)

# capacitors

# Cc has 1.10 times Cq's area, grown to the right so that the column keeps its height
CAP = 25.8
CC_WIDTH = 28.4
cap_x = max(nmos_right, boost_cap_b.x1, boost_load.x1 + 0.6) + 2.6
capacitor(cap_x, 0.6, CAP, CC_WIDTH)
capacitor(cap_x, 28.4, CAP)

# output stage and replica, right

right = cap_x + CC_WIDTH + 1.5
output_n = Group("nmos", right, 2.5, 0.2, 3.0, "dORd", OUTPUT_N, ["vss", "line", "rep_drain"])
hold_load = Group("nmos", right, 7.5, 2.0, 1.0, "DL", HOLD_LOAD, ["vss", "hold_mirror", "rep_gate"])
right_rail = tap("ptap1", right, 16.5, 16.5)
# Rq in ten 17 um segments, so that it stands no taller than the capacitors beside it
rq_gn, rq_rep_gate = resistor(right + 0.7, 18.6, 10, 17.0)

hold_pair = Group("pmos", right + 10.1, 20.0, 2.1, 3.0, "DL", HOLD_PAIR, ["hold_tail", "hold_mirror", "rep_gate"])
hold_rail = tap("ntap1", hold_pair.x1 + 0.8, 19.4, 6.0, vertical=True)
rect("nwell", hold_pair.x0 - 0.6, 18.8, hold_pair.x1 + 2.3, 25.9)

output_p = Group("pmos", right + 0.7, 38.0, 0.25, 4.5, "P", OUTPUT_P, ["line", "vdd"])
replica_source = Group("pmos", output_p.x1 + 1.5, 38.0, 0.5, 4.4, "DS", REPLICA_SOURCE, ["vdd", "irep", "rep_drain"])
hold_tail = Group("pmos", replica_source.x1 + 1.5, 38.0, 2.0, 4.0, "T", HOLD_TAIL, ["vdd", "hold_tail"])
output_rail = tap("ntap1", right + 0.5, 43.2, hold_tail.x1 - right)
rect("nwell", right + 0.1, 37.3, hold_tail.x1 + 0.6, 44.7)
bottom_rail = tap("ptap1", 0.3, 0.0, hold_tail.x1 + 0.3)

# wiring: Metal2 runs along the groups, Metal3 climbs between them, Metal4 crosses


def landed(x, y, low, high):
    """Via stack that also puts a pad on the lowest metal, for ends of narrow wires."""
    square(low, x, y, 0.4)
    via(x, y, low, high)
    return (x, y, high)


# vdd, vbp and vcp cross to the right column above the capacitors, away from their plates
vdd_top, vbp_top, vcp_top = 56.0, 57.2, 58.4

# fold stage
wire("m2", sinks_1.x1, sinks_1.track["fold_b"], cascode_b.x0, cascode_b.track["fold_b"])
wire("m2", sinks_2.x1, sinks_2.track["fold_a"], cascode_a.x0, cascode_a.track["fold_a"])
join("m3", [(20.0, 1.2, "m4"), sinks_1.at("vbn", 20.0), sinks_2.at("vbn", 20.0)])
join("m3", [(30.0, bottom_rail, "m2"), sinks_1.at("vss", 30.0), sinks_2.at("vss", 30.0), (30.0, middle_rail, "m2")])
join("m3", [mirror_2.at("mirror", 20.0), mirror_cascode_b.at("mirror", 20.0)])
join("m3", [mirror_1.at("mir_b", 10.0), mirror_2.at("mir_b", 10.0), mirror_cascode_b.at("mir_b", 10.0)])
join("m3", [mirror_1.at("mir_a", 35.0), mirror_2.at("mir_a", 35.0), mirror_cascode_a.at("mir_a", 35.0)])
join("m2", [mirror_cascode_b.at("vcp", 24.5), mirror_cascode_a.at("vcp", 27.5)])
join("m3", [tail.at("vdd", 30.0), (30.0, tail_rail, "m2"), mirror_1.at("vdd", 30.0), mirror_2.at("vdd", 30.0),
            (30.0, top_rail, "m2"), (30.0, vdd_top, "m4")])
join("m3", [tail.at("vbp", 25.0), (25.0, vbp_top, "m4")])
join("m3", [(27.0, mirror_cascode_b.bus["vcp"][0], "m2"), (27.0, vcp_top, "m4")])

# cascodes and boosters
x = cascode_b.x0
join("m3", [cascode_b.at("mirror", x + 0.5), mirror_1.at("mirror", x + 0.5), mirror_2.at("mirror", x + 0.5)])
join("m3", [cascode_a.at("gp", x + 6.5), mirror_cascode_a.at("gp", x + 6.5)])
join("m4", [cascode_a.at("fold_a", x + 5.0), (cap_x - 2.0, cascode_a.track["fold_a"], "tm1")])
top_plate(cap_x, 0.6, CAP, cap_x - 2.0, cascode_a.track["fold_a"])
join("m4", [cascode_b.at("fold_b", x + 5.0), (x + 10.0, cascode_b.track["fold_b"], "m3")])
wire("m2", boost_pair_a.x1, boost_pair_a.track["boost_tail_a"], boost_tail_a.x0, boost_tail_a.track["boost_tail_a"])
wire("m2", boost_pair_b.x1, boost_pair_b.track["boost_tail_b"], boost_tail_b.x0, boost_tail_b.track["boost_tail_b"])
wire("m2", fold_ref_sink.x1, fold_ref.track["fold_ref"], fold_ref.x0, fold_ref.track["fold_ref"])

# Metal3 columns and Metal4 rows of the booster nets, left to right
street = {"vbn": 1.2, "boost_b": 8.2, "shift_a": 15.3, "fold_ref": 16.3, "boost_mirror": 29.0, "boost_a": 30.0, "shift_b": 31.0}
join("m3", [cascode_a.at("boost_a", x + 4.0), boost_cap_a.at("boost_a", x + 4.0)])
join("m2", [cascode_a.at("boost_a", x + 6.5), (x + 8.55, cascode_a.bus["boost_a"][0], "m3")])
join("m3", [(x + 8.55, cascode_a.bus["boost_a"][0], "m2"), boost_pair_a.at("boost_a", x + 8.55)])
join("m2", [cascode_b.at("boost_b", x + 6.5), (x + 8.55, cascode_b.bus["boost_b"][0], "m3")])
join("m3", [(x + 8.55, cascode_b.bus["boost_b"][0], "m2"), boost_pair_b.at("boost_b", x + 8.55), (x + 8.55, street["boost_b"], "m4")])
join("m3", [(x + 9.2, middle_rail, "m2"), shift_b.at("vss", x + 9.2)])
join("m3", [(x + 10.0, cascode_b.track["fold_b"], "m4"), shift_b.at("fold_b", x + 10.0)])
join("m3", [boost_pair_b.at("shift_b", x + 11.5), shift_b.at("shift_b", x + 11.5), (x + 11.5, shift_b_rail, "m2"),
            (x + 11.5, street["shift_b"], "m4")])
join("m3", [boost_pair_b.at("boost_mirror", x + 13.0), boost_pair_a.at("boost_mirror", x + 13.0),
            (x + 13.0, street["boost_mirror"], "m4")])
join("m3", [(x + 14.0, street["shift_b"], "m4"), shift_source.at("shift_b", x + 14.0)])
join("m3", [shift_source.at("vbp", x + 15.0), (x + 15.0, vbp_top, "m4")])
join("m3", [(x + 16.0, middle_rail, "m2"), shift_r.at("vss", x + 16.0)])
join("m3", [(x + 17.0, street["fold_ref"], "m4"), shift_r.at("fold_ref", x + 17.0)])
join("m3", [boost_pair_b.at("shift_r", x + 18.5), boost_pair_a.at("shift_r", x + 18.5), shift_r.at("shift_r", x + 18.5),
            (x + 18.5, shift_r_rail, "m2"), shift_source.at("shift_r", x + 18.5)])
join("m3", [shift_source.at("vdd", x + 19.5), (x + 19.5, booster_rail, "m2"), (x + 19.5, vdd_top, "m4")])
join("m3", [boost_pair_a.at("shift_a", x + 20.0), (x + 20.0, street["shift_a"], "m4")])
join("m3", [boost_pair_a.at("boost_a", x + 21.0), (x + 21.0, street["boost_a"], "m4")])
join("m3", [(x + 22.7, street["shift_a"], "m4"), shift_a.at("shift_a", x + 22.7), shift_source.at("shift_a", x + 22.7)])
join("m3", [boost_tail_a.at("vss", x + 23.5), (x + 23.5, middle_rail, "m2")])
join("m3", [(x + 24.0, street["vbn"], "m4"), boost_tail_b.at("vbn", x + 24.0), boost_tail_a.at("vbn", x + 24.0)])
join("m3", [shift_a.at("shift_a", x + 24.0), (x + 24.0, shift_a_rail, "m2")])
join("m3", [(x + 25.0, bottom_rail, "m2"), boost_tail_b.at("vss", x + 25.0)])
join("m3", [(x + 25.5, cascode_a.track["fold_a"], "m4"), shift_a.at("fold_a", x + 25.5)])
join("m3", [(x + 26.0, street["boost_a"], "m4"), boost_load.at("boost_a", x + 26.0)])
join("m3", [(x + 26.5, middle_rail, "m2"), shift_a.at("vss", x + 26.5)])
join("m3", [(x + 27.0, street["boost_mirror"], "m4"), (x + 27.0, boost_load.bus["boost_mirror"][0], "m1"),
            boost_load.at("boost_mirror", x + 27.0)])
join("m3", [(x + 29.0, street["boost_b"], "m4"), boost_cap_b.at("boost_b", x + 29.0), boost_load.at("boost_b", x + 29.0)])
join("m2", [boost_tail_a.at("vbn", x + 25.5), fold_ref_sink.at("vbn", x + 28.5)])
join("m3", [fold_ref_sink.at("vss", x + 30.5), (x + 30.5, middle_rail, "m2")])
join("m3", [(x + 31.0, middle_rail, "m2"), boost_cap_b.at("vss", x + 31.0)])
join("m3", [boost_load.at("vdd", x + 32.0), (x + 32.0, booster_rail, "m2"), (x + 32.0, vdd_top, "m4")])
join("m3", [(x + 32.5, fold_ref.track["fold_ref"], "m2"), (x + 32.5, street["fold_ref"], "m4")])
vcn_x = fold_ref.bus["vcn"][1] + 0.1
via(vcn_x, fold_ref.bus["vcn"][0], "m1", "m3")
join("m3", [fold_ref.at("vdd", x + 34.0), (x + 34.0, vdd_top, "m4")])
join("m3", [(x + 2.0, middle_rail, "m2"), boost_cap_a.at("vss", x + 2.0)])
for net, (start, end) in {"vbn": (20.0, x + 24.0), "boost_b": (x + 8.55, x + 29.0), "shift_a": (x + 20.0, x + 22.7),
                          "fold_ref": (x + 17.0, x + 32.5), "boost_mirror": (x + 13.0, x + 27.0),
                          "boost_a": (x + 21.0, x + 26.0), "shift_b": (x + 11.5, x + 14.0)}.items():
    join("m4", [(start, street[net], "m3"), (end, street[net], "m3")])
join("m5", [(mirror_cascode_a.x1, mirror_cascode_a.track["gp"], "m2"), (cap_x, mirror_cascode_a.track["gp"], "m5")])

# output stage and replica
gn_x, line_x, hold_mirror_x, rep_gate_x, rep_drain_x = (right + offset for offset in (2.2, 3.7, 5.0, 9.0, 10.5))
gn_y = 35.0
join("m3", [output_n.at("gn", gn_x), (gn_x, gn_y, "m5")])
join("m3", [landed(*rq_gn, "m1", "m3"), (gn_x, rq_gn[1], "m3")])
top_plate(cap_x, 28.4, CAP, gn_x, gn_y)
join("m5", [(cap_x + CC_WIDTH, output_n.track["line"], "m5"), (line_x, output_n.track["line"], "m3")])
join("m3", [output_n.at("line", line_x), (line_x, hold_pair.bus["line"][0], "m4"), output_p.at("line", line_x)])
join("m4", [(line_x, hold_pair.bus["line"][0], "m3"), hold_pair.at("line", right + 12.5)])
join("m5", [(cap_x + CAP, output_p.bus["gp"][0], "m5"), output_p.at("gp", gn_x + 0.5)])
join("m3", [output_n.at("rep_gate", rep_gate_x), (rep_gate_x, hold_load.track["rep_gate"], "m3"),
            (rep_gate_x, rq_rep_gate[1], "m3"), (rep_gate_x, hold_pair.track["rep_gate"], "m2")])
join("m3", [hold_load.at("rep_gate", hold_load.x1), (rep_gate_x, hold_load.track["rep_gate"], "m3")])
wire("m2", rep_gate_x, hold_pair.track["rep_gate"], hold_pair.x0, hold_pair.track["rep_gate"])
join("m3", [landed(*rq_rep_gate, "m1", "m3"), (rep_gate_x, rq_rep_gate[1], "m3")])
join("m3", [output_n.at("rep_drain", rep_drain_x), hold_pair.at("rep_drain", rep_drain_x), replica_source.at("rep_drain", rep_drain_x)])
join("m3", [(hold_mirror_x, hold_load.bus["hold_mirror"][0], "m1"), hold_load.at("hold_mirror", hold_mirror_x),
            (hold_mirror_x, hold_pair.track["hold_mirror"], "m2")])
wire("m2", hold_mirror_x, hold_pair.track["hold_mirror"], hold_pair.x0, hold_pair.track["hold_mirror"])
wire("m2", hold_pair.x1, hold_pair.track["hold_tail"], hold_rail, hold_pair.track["hold_tail"])
join("m3", [hold_pair.at("hold_tail", right + 14.0), hold_tail.at("hold_tail", right + 14.0)])
join("m3", [(right + 0.5, bottom_rail, "m2"), output_n.at("vss", right + 0.5), hold_load.at("vss", right + 0.5),
            (right + 0.5, right_rail, "m2")])
join("m3", [(right + 13.4, bottom_rail, "m2"), output_n.at("vss", right + 13.4), (right + 13.4, right_rail, "m2")])
join("m3", [output_p.at("vdd", right + 5.5), (right + 5.5, output_rail, "m2"), (right + 5.5, vdd_top, "m4")])
join("m3", [hold_tail.at("vdd", right + 15.8), (right + 15.8, output_rail, "m2")])
join("m3", [(replica_source.bus["irep"][1] + 0.2, replica_source.bus["irep"][0], "m1"), replica_source.at("irep", replica_source.bus["irep"][1] + 0.2)])
join("m3", [replica_source.at("vdd", replica_source.x1 - 0.4), (replica_source.x1 - 0.4, output_rail, "m2")])
join("m3", [hold_tail.at("vbp", right + 14.8), (right + 14.8, vbp_top, "m4")])

for level, start in ((vdd_top, 30.0), (vbp_top, 25.0), (vcp_top, 27.0)):
    join("m4", [(start, level, "m3"), (right + 15.8, level, "m4")])


# input stage, in a band above the crossing rails: nmos pair over the fold mirror, the pmos pair
# and its switch in one well tied to the tail, the switch-current copies above them, and the
# nmos tail mirror on the right

band = 62.0
npair_rail = tap("ptap1", 0.3, band - 2.2, 12.8)
npair_1 = Group("nmos", 2.6, band, 0.5, 4.0, "dABd", NPAIR, ["ntail", "mir_a", "mir_b"])
npair_2 = Group("nmos", 2.6, band + 5.6, 0.5, 4.0, "dBAd", NPAIR, ["ntail", "mir_a", "mir_b"])

pair_rail = tap("ntap1", 15.4, band - 0.7, 11.0, vertical=True)
pair_1 = Group("pmos", 17.4, band, 0.5, 4.0, "dABd", PAIR, ["tail", "fold_a", "fold_b"])
pair_2 = Group("pmos", 17.4, band + 5.6, 0.5, 4.0, "dBAd", PAIR, ["tail", "fold_a", "fold_b"])
switch_1 = Group("pmos", pair_1.x1 + 3.2, band, 0.5, 4.0, "dSd", SWITCH, ["tail", None, "switch"])
switch_2 = Group("pmos", pair_1.x1 + 3.2, band + 5.6, 0.5, 4.0, "dSd", SWITCH, ["tail", None, "switch"])
middle_tie = tap("ntap1", pair_1.x1 + 1.1, band - 0.7, 11.0, vertical=True)
switch_rail = tap("ntap1", switch_1.x1 + 0.8, band - 0.7, 11.0, vertical=True)
pair_well_right = switch_rail + 1.3
rect("nwell", 14.8, band - 1.4, pair_well_right, band + 11.0)

copies = Group("pmos", 17.4, band + 13.6, 1.0, 4.0, "dabDbad", COPY, ["vdd", "copy", "fold_a", "fold_b"])
copy_rail = tap("ntap1", 17.4, band + 18.8, copies.x1 - 17.4)
rect("nwell", 16.8, band + 12.8, copies.x1 + 0.6, band + 20.4)

tail_x0 = pair_well_right + 2.0
ntail_rail = tap("ptap1", tail_x0, band - 2.2, 64.0)
ntail_1 = Group("nmos", tail_x0, band, 3.0, 1.0, "dDTDTCTDTDd", NTAIL, ["vss", "switch", "ntail", "copy"])
ntail_2 = Group("nmos", tail_x0, band + 5.6, 3.0, 1.0, "dTDCDTDCDTd", NTAIL, ["vss", "switch", "ntail", "copy"])
ntail_3 = Group("nmos", tail_x0, band + 11.2, 3.0, 1.0, "dDTDCTCDTDTd", NTAIL, ["vss", "switch", "ntail", "copy"])

# band wiring; Metal3 columns climb from the fold stage, Metal4 rows cross the band
FOLD_A_X, FOLD_B_X, TAIL_X = 17.8, 19.0, 22.5
vss_row, inp_row, inn_row = band - 2.6, band + 11.6, band + 12.4
ntail_row, switch_row, copy_row = band + 21.2, band + 22.0, band + 22.8

join("m3", [(1.1, middle_rail, "m2"), (1.1, vss_row, "m4"), (1.1, npair_rail, "m2")])
join("m3", [(tail_x0 + 0.5, vss_row, "m4"), (tail_x0 + 0.5, ntail_rail, "m2"), ntail_1.at("vss", tail_x0 + 0.5),
            ntail_2.at("vss", tail_x0 + 0.5), ntail_3.at("vss", tail_x0 + 0.5)])
join("m3", [(ntail_1.x1 - 0.5, ntail_rail, "m2"), ntail_1.at("vss", ntail_1.x1 - 0.5), ntail_2.at("vss", ntail_1.x1 - 0.5),
            ntail_3.at("vss", ntail_1.x1 - 0.5)])
join("m4", [(1.1, vss_row, "m3"), (tail_x0 + 0.5, vss_row, "m3")])

join("m3", [sinks_1.at("fold_a", FOLD_A_X), sinks_2.at("fold_a", FOLD_A_X), pair_1.at("fold_a", FOLD_A_X),
            pair_2.at("fold_a", FOLD_A_X), copies.at("fold_a", FOLD_A_X)])
join("m3", [sinks_1.at("fold_b", FOLD_B_X), sinks_2.at("fold_b", FOLD_B_X), pair_1.at("fold_b", FOLD_B_X),
            pair_2.at("fold_b", FOLD_B_X), copies.at("fold_b", FOLD_B_X)])
join("m3", [tail.at("tail", TAIL_X), pair_1.at("tail", TAIL_X), pair_2.at("tail", TAIL_X)])
for group in (pair_1, pair_2):
    wire("m2", pair_rail, group.track["tail"], group.x0, group.track["tail"])
    wire("m2", group.x1, group.track["tail"], switch_1.x0, group.track["tail"])
for group in (switch_1, switch_2):
    wire("m2", group.x1, group.track["tail"], switch_rail, group.track["tail"])

join("m3", [mirror_1.at("mir_a", 3.6), mirror_2.at("mir_a", 3.6), npair_1.at("mir_a", 3.6), npair_2.at("mir_a", 3.6)])
join("m3", [mirror_1.at("mir_b", 10.0), mirror_2.at("mir_b", 10.0), mirror_cascode_b.at("mir_b", 10.0),
            npair_1.at("mir_b", 10.0), npair_2.at("mir_b", 10.0)])

join("m3", [npair_1.at("inp", 5.0), npair_2.at("inp", 5.0), (5.0, inp_row, "m4")])
join("m3", [pair_1.at("inp", 25.0), pair_2.at("inp", 25.0), (25.0, inp_row, "m4")])
join("m4", [(5.0, inp_row, "m3"), (25.0, inp_row, "m3")])
join("m3", [npair_1.at("inn", 8.6), npair_2.at("inn", 8.6), (8.6, inn_row, "m4")])
join("m3", [pair_1.at("inn", 27.0), pair_2.at("inn", 27.0), (27.0, inn_row, "m4")])
join("m4", [(8.6, inn_row, "m3"), (27.0, inn_row, "m3")])

vsw_x = switch_1.x0 + 3.0
join("m3", [switch_1.at("vsw", vsw_x), switch_2.at("vsw", vsw_x)])
switch_x = switch_1.x1 - 3.0
join("m3", [switch_1.at("switch", switch_x), switch_2.at("switch", switch_x), (switch_x, switch_row, "m4")])
for number, group in enumerate((ntail_1, ntail_2, ntail_3)):
    # each row's gate bus meets the diode drains
    x = tail_x0 + 8.0 + 0.8 * number
    join("m3", [(x, group.bus["switch"][0], "m1"), group.at("switch", x)])
join("m3", [ntail_1.at("switch", tail_x0 + 12.0), ntail_2.at("switch", tail_x0 + 12.0), ntail_3.at("switch", tail_x0 + 12.0),
            (tail_x0 + 12.0, switch_row, "m4")])
join("m4", [(switch_x, switch_row, "m3"), (tail_x0 + 12.0, switch_row, "m3")])

join("m3", [npair_1.at("ntail", 6.8), npair_2.at("ntail", 6.8), (6.8, ntail_row, "m4")])
join("m3", [ntail_1.at("ntail", tail_x0 + 20.0), ntail_2.at("ntail", tail_x0 + 20.0), ntail_3.at("ntail", tail_x0 + 20.0),
            (tail_x0 + 20.0, ntail_row, "m4")])
join("m4", [(6.8, ntail_row, "m3"), (tail_x0 + 20.0, ntail_row, "m3")])

copy_x = copies.bus["copy"][2] - 0.5
join("m3", [(copy_x, copies.bus["copy"][0], "m1"), copies.at("copy", copy_x), (copy_x, copy_row, "m4")])
join("m3", [ntail_1.at("copy", tail_x0 + 28.0), ntail_2.at("copy", tail_x0 + 28.0), ntail_3.at("copy", tail_x0 + 28.0),
            (tail_x0 + 28.0, copy_row, "m4")])
join("m4", [(copy_x, copy_row, "m3"), (tail_x0 + 28.0, copy_row, "m3")])
join("m3", [(30.0, vdd_top, "m4"), copies.at("vdd", 30.0), (30.0, copy_rail, "m2")])

# replica drain amplifier, nmos pair and its pmos mirrors

hold_npair = Group("nmos", right + 8.0, 7.5, 1.0, 4.0, "DL", HOLD_NPAIR, ["hold_ntail", "hold_up", "hold_down"])
# the span puts the tail's track level with the pair's; 1.4 um keeps their track ends apart
hold_ntail = Group("nmos", hold_npair.x1 + 1.4, 7.5, 3.0, 1.2, "T", HOLD_NTAIL, ["hold_ntail", "vss"], span=8 / 3)
hold_up = Group("pmos", right + 9.3, 28.4, 0.5, 2.0, "Aa", HOLD_UP, ["vdd", "hold_up", "rep_gate"])
hold_down = Group("pmos", right + 9.3, 32.4, 0.5, 2.0, "Bb", HOLD_DOWN, ["vdd", "hold_down", "hold_mirror"])
# the well joins the output stage's, so the output rail ties it
rect("nwell", right + 8.7, 27.75, max(hold_up.x1, hold_down.x1) + 0.6, 37.4)

# miller capacitor over Rq, bottom plate on rep_drain
MILLER = 14.0
miller_x, miller_y = right + 1.0, 18.4
capacitor(miller_x, miller_y, MILLER)

line_gate_x, up_x, down_x, supply_x, bias_x = (right + offset for offset in (8.3, 9.75, 11.25, 13.0, 15.2))
wire("m2", hold_npair.x1, hold_npair.track["hold_ntail"], hold_ntail.x0, hold_ntail.track["hold_ntail"])
join("m3", [output_n.at("rep_drain", rep_drain_x), hold_npair.at("rep_drain", rep_drain_x)])
join("m4", [(line_x, hold_npair.bus["line"][0], "m3"), hold_npair.at("line", line_gate_x)])
join("m3", [hold_npair.at("hold_up", up_x), hold_up.at("hold_up", up_x), (up_x, hold_up.bus["hold_up"][0], "m1")])
join("m3", [hold_npair.at("hold_down", down_x), hold_down.at("hold_down", down_x), (down_x, hold_down.bus["hold_down"][0], "m1")])
join("m3", [(rep_gate_x, hold_pair.track["rep_gate"], "m3"), (rep_gate_x, hold_up.track["rep_gate"], "m2")])
join("m3", [(hold_mirror_x, hold_pair.track["hold_mirror"], "m3"), (hold_mirror_x, hold_down.track["hold_mirror"], "m2")])
wire("m2", hold_mirror_x, hold_down.track["hold_mirror"], hold_down.x0, hold_down.track["hold_mirror"])
join("m3", [hold_up.at("vdd", supply_x), hold_down.at("vdd", supply_x), (supply_x, output_rail, "m2")])
join("m3", [hold_ntail.at("vss", right + 13.4), (right + 13.4, right_rail, "m2")])
# vbn continues along its Metal4 street under the Cc plate, where the sinks' gate capacitance holds it
join("m4", [(cascode_b.x0 + 24.0, street["vbn"], "m4"), (bias_x, street["vbn"], "m3")])
join("m3", [(bias_x, street["vbn"], "m4"), hold_ntail.at("vbn", bias_x)])
top_plate(miller_x, miller_y, MILLER, rep_gate_x, 16.9)
via(rep_gate_x, 16.9, "m3", "m5")
join("m5", [(rep_drain_x, miller_y + MILLER, "m5"), (rep_drain_x, miller_y + MILLER + 1.2, "m3")])

# ports

for net, x, y, metal in [("vdd", cap_x, vdd_top, "m4"), ("vss", 45.0, bottom_rail, "m2"), ("inp", 5.0, band + 2.0, "m3"), ("vsw", vsw_x, switch_1.bus["vsw"][0], "m1"),
                         ("inn", 8.6, band + 7.6, "m3"), ("line", right, output_n.track["line"], "m5"),
                         ("fold_a", cap_x - 3.0, cascode_a.track["fold_a"], "m4"), ("fold_b", FOLD_B_X, 18.5, "m3"),
                         ("gp", right, output_p.bus["gp"][0], "m5"), ("vbn", 20.0, 6.0, "m3"),
                         ("vcn", vcn_x, fold_ref.bus["vcn"][0], "m3"), ("vbp", cap_x, vbp_top, "m4"),
                         ("vcp", cap_x, vcp_top, "m4"), ("irep", replica_source.bus["irep"][1] + 0.2, replica_source.track["irep"], "m3")]:
    label(net, x, y, metal)

layout.write(GDS)
