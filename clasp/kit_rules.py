import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_TABLE = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

TIE_REACH = 20.0
CIRCLE_POINTS = 256

# rule, layer, line wider than, run above, least space (um)
# The deck leaves TopMetal2 inside IND unchecked. It is checked here, since the
# rule as written has no exception.
WIDE_METAL = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(root) / LAYER_TABLE
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer table: {error}") from error
    layers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"no cell named {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        found = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"need exactly one top cell or --top, found {found}")
    return tops[0]


class Flat:
    def __init__(self, path, top):
        if not Path(path).is_file():
            raise RuleError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: {error}") from error
        self.top = top_cell(self.layout, top)
        if self.top.bbox().empty():
            raise RuleError(f"{path}: cell {self.top.name} is empty")
        self.layers = kit_layers()

    def region(self, name):
        if name not in self.layers:
            raise RuleError(f"the kit's layer table has no {name}")
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def dbu(self, microns):
        return round(microns / self.layout.dbu)


def circle(radius):
    # corners on the circle, so no point of the polygon lies farther than the radius
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def lu_b(flat):
    active = flat.region("Activ.drawing")
    psd = flat.region("pSD.drawing")
    nwell = flat.region("NWell.drawing")

    # n+ outside any well
    # The deck checks N+ inside PWell only. N+ under PWell.block lies outside
    # any well too, so it is checked here.
    nplus = active - psd - flat.region("nSD.block") - nwell

    # contacted p+ ties in pwell
    # A tie must hold a contact here, which the deck's ptap does not ask for.
    ties = (active & psd) - nwell - flat.region("PWell.block")
    ties = ties.overlapping(flat.region("Cont.drawing"))

    # every part of n+, where the deck flags only whole polygons out of reach
    reach = ties.minkowski_sum(circle(flat.dbu(TIE_REACH))).merged()
    return [("LU.b", "Activ", marker) for marker in (nplus - reach).merged().each()]


def wide_metal(flat):
    found = []
    for rule, layer, width, run, space in WIDE_METAL:
        metal = flat.region(f"{layer}.drawing")

        # lines wider than the limit
        half = flat.dbu(width / 2)
        wide = metal.sized(-half).sized(half)

        # A separation check of metal against its own wide part misses the gap
        # between two wide lines, because each line shields its own wide edge.
        # Check the space on metal alone and keep gaps that run along a wide part.
        pairs = metal.space_check(flat.dbu(space), metrics=db.Region.Projection,
                                  min_projection=flat.dbu(run) + 1)
        for pair in pairs.each():
            beside = max((db.Edges([edge]) & wide).length() for edge in (pair.first, pair.second))
            if beside > flat.dbu(run):
                found.append((rule, layer, pair))
    return found


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m clasp.kit_rules")
    parser.add_argument("gds")
    parser.add_argument("--top")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        flat = Flat(options.gds, options.top)
        latchup = lu_b(flat)
        spacing = wide_metal(flat)
    except (RuleError, RuntimeError) as error:
        print(f"clasp.kit_rules: {error}", file=sys.stderr)
        return 2

    dbu = flat.layout.dbu
    for rule, layer, marker in latchup + spacing:
        center = marker.bbox().center()
        print(f"{rule} {layer} at {center.x * dbu:.3f} {center.y * dbu:.3f} um")
    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_metal_violations = {len(spacing)}")
    return 1 if latchup or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
