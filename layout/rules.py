import json
import math
import re
import sys
import traceback
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class Refused(Exception):
    pass


# kit tables
def kit_layers(kit):
    path = kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise Refused(f"kit layer table {path} is missing")
    table = {}
    for entry in ElementTree.parse(path).iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"(\d+)/(\d+)", source.strip())
        if not match:
            raise Refused(f"{path.name}: layer {name} has the source '{source}', not LAYER/DATATYPE")
        numbers = (int(match[1]), int(match[2]))
        if table.get(name, numbers) != numbers:
            raise Refused(f"{path.name}: layer {name} is given two numbers")
        table[name] = numbers
    if not table:
        raise Refused(f"{path.name}: no layer read")
    return table


def kit_rules(kit):
    path = kit / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise Refused(f"kit rule table {path} is missing")
    with open(path) as channel:
        return json.load(channel)["drc_rules"]


def rule_value(rules, key):
    if key not in rules:
        raise Refused(f"kit rule table has no {key}")
    return float(rules[key])


# layout
def read_layout(path, top_name, table):
    if not path.is_file():
        raise Refused(f"{path} does not exist")
    with open(path, "rb") as channel:
        if channel.read(4) != GDS_HEADER:
            raise Refused(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Refused(f"{path} cannot be read: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise Refused(f"{path} has no cell {top_name}")

    known = set(table.values())
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known:
            raise Refused(f"{path}: layer {info.layer}/{info.datatype} is not in the kit layer table")
    return layout, top


class Shapes:
    def __init__(self, layout, top, table):
        self.layout = layout
        self.top = top
        self.table = table
        self.filled = set()

    def region(self, name):
        if name not in self.table:
            raise Refused(f"kit layer table has no {name}")
        layer, datatype = self.table[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        if not region.is_empty():
            self.filled.add(name)
        return region

    def dbu(self, microns):
        return int(round(microns / self.layout.dbu))

    def microns(self, units):
        return units * self.layout.dbu


# LU.b
# The substrate tie is p+ active (Activ under pSD) outside NWell and outside
# PWell:block. The N+ area outside a well is Activ under neither pSD nor
# nSD:block, outside NWell and PWell:block. The kit deck also cuts a 1 nm rim
# along DigiSub out of the substrate, which moves no distance here and is left out.
def disc(radius):
    # circumscribed polygon, so a point right at the radius is still covered
    sides = 8 if radius < 8 else max(8, math.ceil(math.pi / math.acos(1.0 - 0.5 / radius)))
    outer = radius / math.cos(math.pi / sides)
    points = [db.Point(round(outer * math.cos(2.0 * math.pi * k / sides)),
                       round(outer * math.sin(2.0 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def beyond(nplus, tie, radius):
    return nplus - tie.minkowski_sum(disc(radius)) if radius > 0 else nplus - tie


def latchup(shapes, rules):
    limit = rule_value(rules, "LU_b")
    activ = shapes.region("Activ.drawing")
    pplus = shapes.region("pSD.drawing")
    block = shapes.region("nSD.block")
    well = shapes.region("NWell.drawing") + shapes.region("PWell.block")
    nplus = (activ - pplus - block - well).merged()
    tie = ((activ & pplus) - well).merged()

    if nplus.is_empty():
        return 0, None
    if tie.is_empty():
        return nplus.count(), math.inf

    # The kit deck flags only N+ shapes that no grown tie touches. Here every
    # part of a shape must lie within reach, in Euclidean distance.
    reach = shapes.dbu(limit)
    outside = beyond(nplus, tie, reach)
    violations = nplus.interacting(outside).count()

    # worst distance by bisection on the grown tie, to one database unit
    if violations:
        low = reach
        box = (nplus + tie).bbox()
        high = max(reach + 1, math.ceil(math.hypot(box.width(), box.height())))
    else:
        low, high = 0, reach
    for _ in range(64):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if beyond(nplus, tie, middle).is_empty():
            high = middle
        else:
            low = middle
    return violations, shapes.microns(high)


# space beside a wide line
# A line is wide where it survives shrinking by half the width limit and
# growing back, so exactly the limit width is not wide. The run is the length
# over which one facing edge projects onto the other, and it must exceed the
# rule's run length.
def wide_space(shapes, metal, wide_source, space, width, run):
    half = shapes.dbu(width / 2.0)
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None

    # Shielding is off because the wide copy of a line lies on the line itself
    # and would hide every pair of two wide lines. The kit deck keeps it on and
    # reports no M1.e between two 0.31 um lines 0.21 um apart.
    def pairs(distance):
        return metal.separation_check(wide, shapes.dbu(distance), False, db.Region.Euclidian,
                                      None, shapes.dbu(run) + 1, None, False)

    markers = pairs(space).polygons(0).merged()
    near = [pair.distance() for pair in pairs(2.0 * space).each()]
    return markers.count(), shapes.microns(min(near)) if near else None


def spacing_rules():
    yield "M1", "Metal1", "M1"
    for number in range(2, 6):
        yield f"M{number}", f"Metal{number}", "Mn"


def spacing(shapes, rules):
    results = []
    for prefix, layer, key in spacing_rules():
        metal = shapes.region(f"{layer}.drawing")
        for suffix in ("e", "f"):
            values = [rule_value(rules, f"{key}_{suffix}{tail}") for tail in ("", "_w", "_cr")]
            results.append((f"{prefix}.{suffix}", *wide_space(shapes, metal, metal, *values)))

    # IND is taken out before the wide lines are found, as in the kit deck
    metal = shapes.region("TopMetal2.drawing")
    wide_source = metal - shapes.region("IND.drawing")
    values = [rule_value(rules, f"TM2_bR{tail}") for tail in ("", "_w", "_cr")]
    results.append(("TM2.bR", *wide_space(shapes, metal, wide_source, *values)))
    return results


def figure(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def main(arguments):
    if len(arguments) != 3:
        raise Refused("usage: rules.py KIT GDS TOP")
    kit, gds, top_name = Path(arguments[0]), Path(arguments[1]), arguments[2]
    table = kit_layers(kit)
    rules = kit_rules(kit)
    layout, top = read_layout(gds, top_name, table)
    shapes = Shapes(layout, top, table)

    results = [("LU.b", *latchup(shapes, rules))] + spacing(shapes, rules)
    if not shapes.filled:
        raise Refused(f"{gds}: cell {top_name} has no shape on any layer the rules read")

    for name, count, worst in results:
        print(f"{name} violations = {count} worst_um = {figure(worst)}")
    return 1 if any(count for _, count, _ in results) else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Refused as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception:
        traceback.print_exc()
        sys.exit(2)
