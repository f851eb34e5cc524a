# ---------------------------------------------------------------------------
# cuts.py: counts single-cut connections and those with room for two
# ---------------------------------------------------------------------------

import argparse
import csv
import re
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# GDS layer and drawing datatype
LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li1":   (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "psdm":  (94, 20),
}

# Cut size and spacing
CUTS = {
    "licon": ("licon.1", "licon.2"),
    "mcon":  ("ct.1",    "ct.2"),
    "via":   ("via.1a",  "via.2"),
    "via2":  ("via2.1a", "via2.2"),
}

# Conductors below and above each cut, with the all-round and the
# one-direction enclosure rule (None for zero or for no such rule)
BELOW = {
    "licon": {"diff": ("licon.5a", "licon.5c"),
              "tap":  ("licon.5a", "licon.7"),
              "poly": ("licon.8",  "licon.8a")},
    "mcon":  {"li1":  ("ct.4",     None)},
    "via":   {"met1": ("via.4a",   "via.5a")},
    "via2":  {"met2": ("via2.4",   "via2.4a")},
}
ABOVE = {
    "licon": ("li1",  None,   "li.5"),
    "mcon":  ("met1", "m1.4", "m1.5"),
    "via":   ("met2", "m2.4", "m2.5"),
    "via2":  ("met3", "m3.4", None),
}

# Licon clearance to other layers, by the conductor below. A poly licon keeps
# licon.14 to every diffusion and tap and licon.9 to those under psdm, tap
# included as in the kit's Magic deck.
CLEARANCE = {
    "diff": [("licon.11", ["poly"])],
    "tap":  [("licon.11", ["poly"])],
    "poly": [("licon.14", ["diff", "tap"]),
             ("licon.9",  ["pplus"])],
}


def needed_rules():
    rules = {rule for clearances in CLEARANCE.values() for rule, _ in clearances}
    for layer in CUTS:
        rules.update(CUTS[layer], ABOVE[layer][1:])
        for enclosures in BELOW[layer].values():
            rules.update(enclosures)
    return rules - {None}


class InputError(Exception):
    pass


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

def read_rules():
    command = ["tclsh", "tech/rules.tcl", "values"]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise InputError(f"cannot run {' '.join(command)}: {error.strerror}")
    if run.returncode != 0:
        reason = (run.stderr.strip().splitlines() or [f"exit {run.returncode}"])[0]
        raise InputError(f"{' '.join(command)} failed: {reason}")

    rules = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\S+) (\S+) (\d*\.?\d+)", line)
        if not match:
            raise InputError(f"{' '.join(command)}: unparsed line '{line}'")
        rules[match[1]] = Decimal(match[3])
    missing = sorted(needed_rules() - rules.keys())
    if missing:
        raise InputError(f"rule table has no {', '.join(missing)}")
    return rules


# Geometry is held in half database units, so that the centre of an array of
# any size lies on the grid.
def half_units(rules, dbu):
    step = Decimal(repr(dbu)) / 2
    units = {None: 0}
    for name in needed_rules():
        value = rules[name] / step
        if value != value.to_integral_value():
            raise InputError(f"rule {name} {rules[name]} is off the {dbu} um grid")
        units[name] = int(value)
    return units


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def read_layers(path):
    if not path.is_file():
        raise InputError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, not one")

    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        layers[name] = region.transformed(db.ICplxTrans(2.0)).merged()
    layers["pplus"] = (layers["diff"] + layers["tap"]) & layers["psdm"]
    return layout.dbu, layers


# merged conductor polygons on one side of a cut layer, found by area
class Conductors:
    def __init__(self, regions):
        self.polygons = []
        self.layout = db.Layout()
        self.shapes = self.layout.create_cell("index").shapes(self.layout.layer())
        for kind, region in regions:
            for polygon in region.each():
                self.shapes.insert(db.PolygonWithProperties(polygon, {0: len(self.polygons)}))
                self.polygons.append((kind, polygon))

    # indices of the polygons that share area with a cut
    def under(self, cut):
        found = []
        for shape in self.shapes.each_overlapping(cut.bbox()):
            number = shape.property(0)
            if not (db.Region(self.polygons[number][1]) & db.Region(cut)).is_empty():
                found.append(number)
        return found


# ---------------------------------------------------------------------------
# Room for a second cut
# ---------------------------------------------------------------------------

# Each limit below is eased by one half unit, because an array that meets a
# limit exactly would leave a region of no area. Every edge then lies half a
# unit off the centres an array can take, so a region with area holds one of
# them, and an array a database unit short leaves none.

# centres of a width x height array that keep the enclosures inside polygon
def room(polygon, all_round, one_way, width, height):
    region = db.Region(polygon)
    one_way = max(all_round, one_way)
    along_x = region.sized(1 - one_way - width // 2, 1 - all_round - height // 2, 2)
    along_y = region.sized(1 - all_round - width // 2, 1 - one_way - height // 2, 2)
    return along_x + along_y


# Centres of a width x height array closer than clearance to region. The
# corners stay square, which is stricter than a corner-to-corner distance.
def near(region, clearance, width, height):
    return region.sized(clearance + width // 2 - 1, clearance + height // 2 - 1, 2)


def could_hold_two(layer, cut, kind, bottom, top, layers, units):
    size, space = (units[rule] for rule in CUTS[layer])
    bottom_rules = [units[rule] for rule in BELOW[layer][kind]]
    top_rules = [units[rule] for rule in ABOVE[layer][1:]]

    for width, height in ((2 * size + space, size), (size, 2 * size + space)):
        free = (room(bottom, *bottom_rules, width, height)
                & room(top, *top_rules, width, height))
        if free.is_empty():
            continue

        others = layers[layer] - db.Region(cut)
        blocked = near(others, space, width, height)
        for rule, keep in CLEARANCE.get(kind, []):
            for name in keep:
                blocked += near(layers[name], units[rule], width, height)
        if not (free - blocked).is_empty():
            return True
    return False


# ---------------------------------------------------------------------------
# Count
# ---------------------------------------------------------------------------

def count(name, path, rules):
    dbu, layers = read_layers(path)
    units = half_units(rules, dbu)
    conductors = dict(layers, diff=layers["diff"] - layers["poly"])

    def place(cut):
        box = cut.bbox()
        return (f"{(box.left + box.right) * dbu / 4:.4f}",
                f"{(box.bottom + box.top) * dbu / 4:.4f}")

    def landing(layer, cut, side, names):
        found = side.under(cut)
        if len(found) != 1:
            x, y = place(cut)
            amount = "more than one" if found else "no"
            raise InputError(f"{name}: {layer} at {x} {y} lands on {amount} {'/'.join(names)} shape")
        return found[0]

    results = []
    for layer in CUTS:
        lower = list(BELOW[layer])
        upper = ABOVE[layer][0]
        below = Conductors([(kind, conductors[kind]) for kind in lower])
        above = Conductors([(upper, conductors[upper])])

        # connections, by the pair of conductors they join
        joins = {}
        for cut in layers[layer].each():
            ends = (landing(layer, cut, below, lower), landing(layer, cut, above, [upper]))
            joins.setdefault(ends, []).append(cut)

        singles = [(ends, cuts[0]) for ends, cuts in joins.items() if len(cuts) == 1]
        avoidable = [place(cut) for (low, high), cut in singles
                     if could_hold_two(layer, cut, *below.polygons[low],
                                       above.polygons[high][1], layers, units)]
        results.append((name, layer, len(joins), len(singles), avoidable))
    return results


def main():
    parser = Arguments(prog="tech/cuts.py")
    parser.add_argument("--check", action="store_true")
    parser.add_argument("--out", required=True)
    parser.add_argument("designs", nargs="+", metavar="NAME=GDS")

    try:
        arguments = parser.parse_args()
        output = Path(arguments.out)
        try:
            output.unlink(missing_ok=True)
        except OSError as error:
            raise InputError(f"cannot replace {output}: {error.strerror}")

        designs = []
        for item in arguments.designs:
            name, equals, path = item.partition("=")
            if not name or not equals or not path:
                raise InputError(f"'{item}' is not NAME=GDS")
            if name in (known for known, _ in designs):
                raise InputError(f"design {name} is given twice")
            designs.append((name, Path(path)))

        rules = read_rules()
        results = [row for name, path in designs for row in count(name, path, rules)]
    except InputError as error:
        print(f"tech/cuts.py: {error}", file=sys.stderr)
        return 2

    try:
        with open(output, "w", newline="") as file:
            file.write("# Generated by tech/cuts.py, do not edit.\n")
            writer = csv.writer(file, lineterminator="\n")
            writer.writerow(["design", "layer", "connections", "single", "could_hold_two"])
            for name, layer, connections, single, avoidable in results:
                writer.writerow([name, layer, connections, single, len(avoidable)])
    except OSError as error:
        print(f"tech/cuts.py: cannot write {output}: {error.strerror}", file=sys.stderr)
        return 2

    for name, layer, _, _, avoidable in results:
        for x, y in avoidable:
            print(f"{name}: {layer} at {x} {y} has one cut and room for two")

    if arguments.check and any(avoidable for *_, avoidable in results):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
