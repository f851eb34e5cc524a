# ---------------------------------------------------------------------------
# stream.py: streams a tiled DEF to GDS with the slices' own layout
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db


def fail(message):
    print(f"stream: {message}", file=sys.stderr)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lyt", required=True)
    parser.add_argument("--lef", action="append", default=[])
    parser.add_argument("--gds", action="append", default=[])
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    for path in [args.lyt, args.def_path, *args.lef, *args.gds]:
        if not os.path.isfile(path):
            fail(f"{path} can't be read")

    technology = db.Technology()
    technology.load(args.lyt)
    options = technology.load_layout_options
    config = options.lefdef_config
    config.lef_files = [os.path.abspath(path) for path in args.lef]
    config.read_lef_with_def = False

    # Slices come from their own GDS, never from the LEF abstract
    slices = []
    names = set()
    for path in args.gds:
        layout = db.Layout()
        layout.read(path)
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells")
        slices.append(layout)
        names.add(tops[0].name)
    config.macro_layouts = slices
    config.macro_resolution_mode = 2

    block = db.Layout()
    block.read(args.def_path, options)
    tops = block.top_cells()
    if len(tops) != 1:
        fail(f"{args.def_path} gives {len(tops)} top cells")
    top = tops[0]

    # Every placed master must be one of the slices given
    macros = set()
    for path in args.lef:
        with open(path) as lef:
            for line in lef:
                words = line.split()
                if len(words) == 2 and words[0] == "MACRO":
                    macros.add(words[1])
    placed = {instance.cell.name for instance in top.each_inst()}
    for name in sorted(placed & macros - names):
        fail(f"{name} is placed but has no GDS among --gds")
    if not placed & names:
        fail(f"{args.def_path} places no slice")

    # DEF pins are streamed on the pin purpose only; the same metal is
    # drawn too, so that the wire reaches the block edge
    for number in range(68, 73):
        pin = block.find_layer(number, 16)
        if pin is None:
            continue
        drawing = block.layer(number, 20)
        top.shapes(drawing).insert(db.Region(top.begin_shapes_rec(pin)))

    block.write(args.out)
    print(f"streamed {top.name} to {args.out}")


if __name__ == "__main__":
    main()
