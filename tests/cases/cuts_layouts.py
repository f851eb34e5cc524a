# ---------------------------------------------------------------------------
# cuts_layouts.py: GDS cases for the single-cut counter
# ---------------------------------------------------------------------------

import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
FOLDER = Path(sys.argv[1])

LAYERS = {
    "diff":     (65, 20),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "met2.pin": (69, 16),
}

# Rule values in nm
run = subprocess.run(["tclsh", "tech/rules.tcl", "values"], cwd=ROOT,
                     capture_output=True, text=True, check=True)
RULE = {}
for line in run.stdout.splitlines():
    name, _, value = line.split()
    RULE[name] = int(Decimal(value) * 1000)


def new_case():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def draw(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    draw(cell, layer, x, y, x + size, y + size)


def write(layout, name):
    layout.write(str(FOLDER / f"{name}.gds"))


# ---------------------------------------------------------------------------
# Via on a met1/met2 overlap
# ---------------------------------------------------------------------------

# one via at the left end of an overlap LENGTH long, one cut high
def via_overlap(cell, x, y, length):
    size, inner, outer = RULE["via.1a"], RULE["via.4a"], RULE["via.5a"]
    height = size + 2 * inner
    for layer in ("met1", "met2"):
        draw(cell, layer, x, y, x + length, y + height)
    square(cell, "via", x + outer, y + inner, size)


def two_vias_long():
    return 2 * RULE["via.1a"] + RULE["via.2"] + 2 * RULE["via.5a"]


for name, length in (("via_long", two_vias_long()), ("via_short", two_vias_long() - 5)):
    layout, top = new_case()
    via_overlap(top, 0, 0, length)
    write(layout, name)

# a neighbour via at the table's spacing from the array, then 0.005 um nearer
for name, gap in (("via_spaced", RULE["via.2"]), ("via_crowded", RULE["via.2"] - 5)):
    layout, top = new_case()
    via_overlap(top, 0, 0, two_vias_long())
    array_right = two_vias_long() - RULE["via.5a"]
    via_overlap(top, array_right + gap - RULE["via.5a"], 0, RULE["via.1a"] + 2 * RULE["via.5a"])
    write(layout, name)

# two cuts on one overlap
layout, top = new_case()
via_overlap(top, 0, 0, two_vias_long())
square(top, "via", RULE["via.5a"] + RULE["via.1a"] + RULE["via.2"], RULE["via.4a"], RULE["via.1a"])
write(layout, "via_double")

# a via under a met2 pin shape and no drawn met2
layout, top = new_case()
size, inner = RULE["via.1a"], RULE["via.4a"]
draw(top, "met1", 0, 0, size + 2 * inner, size + 2 * inner)
draw(top, "met2.pin", 0, 0, size + 2 * inner, size + 2 * inner)
square(top, "via", inner, inner, size)
write(layout, "via_no_met2")

# two top cells
layout, top = new_case()
via_overlap(top, 0, 0, two_vias_long())
via_overlap(layout.create_cell("stray"), 0, 0, two_vias_long())
write(layout, "two_tops")

# the first records of a good stream, cut short
data = (FOLDER / "via_long.gds").read_bytes()
(FOLDER / "garbled.gds").write_bytes(data[:len(data) // 2])


# ---------------------------------------------------------------------------
# Licon on diffusion
# ---------------------------------------------------------------------------

# A node of diffusion WIDTH high, from x = 0 to a gate at GATE, with one licon
# at the bottom left. The licon stays licon.5c from the end and licon.5a from
# the bottom edge, so a second one fits above it when WIDTH allows.
def diffusion_node(name, width, gate):
    layout, top = new_case()
    size, end, side = RULE["licon.1"], RULE["licon.5c"], RULE["licon.5a"]
    length = RULE["poly.1a"]
    draw(top, "diff", 0, 0, gate + length + 300, width)
    draw(top, "poly", gate, -RULE["poly.8"], gate + length, width + RULE["poly.8"])
    draw(top, "li1", -100, -100, end + size + 100, width + 100)
    square(top, "licon", end, side, size)
    write(layout, name)


def two_licons_high():
    return 2 * RULE["licon.1"] + RULE["licon.2"] + 2 * RULE["licon.5a"]


far = 600
diffusion_node("licon_long", two_licons_high(), far)
diffusion_node("licon_short", two_licons_high() - 5, far)

near = RULE["licon.5c"] + RULE["licon.1"] + RULE["licon.11"]
diffusion_node("licon_clear", two_licons_high(), near)
diffusion_node("licon_near_gate", two_licons_high(), near - 5)


# ---------------------------------------------------------------------------
# A planted single cut among good connections
# ---------------------------------------------------------------------------

layout, top = new_case()

# a child placed twice: one two-cut overlap and one via on a least pad
child = layout.create_cell("pair")
via_overlap(child, 0, 0, two_vias_long())
square(child, "via", RULE["via.5a"] + RULE["via.1a"] + RULE["via.2"], RULE["via.4a"], RULE["via.1a"])
pad = RULE["via.1a"] + 2 * RULE["via.5a"]
via_overlap(child, 0, 1000, pad)
for x in (0, 2000):
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, 0))))

# an mcon on an li1 stub one cut wide
size = RULE["ct.1"]
draw(top, "li1", 4000, 0, 4000 + size, 1000)
draw(top, "met1", 4000 - RULE["m1.5"], 500, 4000 + size + RULE["m1.5"], 500 + size + 2 * RULE["m1.4"])
square(top, "mcon", 4000, 500 + RULE["m1.4"], size)

# the planted via, centred on 5.000 um, 3.000 um
size, inner, outer = RULE["via.1a"], RULE["via.4a"], RULE["via.5a"]
via_overlap(top, 5000 - size // 2 - outer, 3000 - size // 2 - inner, two_vias_long())
write(layout, "planted")
