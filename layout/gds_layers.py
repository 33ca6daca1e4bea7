# ----------------------------------------------------------------------
# gds_layers.py  Resistor implant layers that Magic leaves out
# ----------------------------------------------------------------------

# Magic writes rhigh and rppd bodies without EXTBlock and rhigh bodies
# without nSD, which the kit's decks need to recognise the devices. This
# step adds them, in place, to the cells of each GDS file that hold a
# poly resistor. A cell's resistor type is read from its .mag source,
# because the two types are written alike.

import argparse
import os
import re
import sys

import klayout.db as db

# ----------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------

GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
NSD      = (7, 0)

# Enclosure of the resistor poly (Rhi.e, Rppd.d, Rhi.c) in um
ENCLOSURE = 0.18

# Magic layer names of each type, aliases included
RESISTOR_LAYERS = {
    "rhigh": {"xres", "xpolyres", "rhigh"},
    "rppd":  {"pres", "ppolyres", "rppd"},
}


class StepError(Exception):
    pass


# ----------------------------------------------------------------------
# Resistor type from the .mag source
# ----------------------------------------------------------------------

def mag_sections(path):
    sections = set()
    with open(path) as source:
        for line in source:
            match = re.match(r"^<< (\S+) >>$", line.strip())
            if match:
                sections.add(match.group(1))
    return sections


def resistor_type(cell, folders):
    for folder in folders:
        path = os.path.join(folder, cell + ".mag")
        if os.path.isfile(path):
            sections = mag_sections(path)
            types = [name for name, layers in RESISTOR_LAYERS.items()
                     if sections & layers]
            if len(types) != 1:
                raise StepError(f"{path}: expected one resistor type, found {types or 'none'}")
            return types[0]
    raise StepError(f"cell {cell} holds a poly resistor but no {cell}.mag is in {', '.join(folders)}")


# ----------------------------------------------------------------------
# One file
# ----------------------------------------------------------------------

def own_region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def mark_file(path, folders):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(ENCLOSURE / layout.dbu))
    marked = []

    for cell in layout.each_cell():
        bodies = own_region(layout, cell, POLYRES)
        if bodies.is_empty():
            continue
        kind = resistor_type(cell.name, folders)

        added = [EXTBLOCK] + ([NSD] if kind == "rhigh" else [])
        for layer in added:
            if not own_region(layout, cell, layer).is_empty():
                raise StepError(f"{path}: cell {cell.name} already carries layer {layer[0]}/{layer[1]}")

        heads = own_region(layout, cell, GATPOLY).interacting(bodies)
        outline = (heads + bodies).merged().sized(grow)
        for layer in added:
            cell.shapes(layout.layer(*layer)).insert(outline)
        marked.append(f"{cell.name} ({kind})")

    layout.write(path)
    return marked


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="gds_layers.py")
    parser.add_argument("--mag", action="append", default=[], required=True,
                        help="folder of .mag sources, in search order")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        for path in arguments.gds:
            if not os.path.isfile(path):
                raise StepError(f"no file {path}")
            marked = mark_file(path, arguments.mag)
            print(f"gds_layers: {os.path.basename(path)}: {', '.join(marked) or 'no resistor'}")
    except (StepError, RuntimeError) as error:
        print(f"gds_layers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
