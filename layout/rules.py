#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as kdb

# LAYERS
# GDS numbers from the kit's layer map (sg13g2.lyp), by the kit's layer names.
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
LU_B_LIMIT = 20.0        # um
LU_B_RESOLUTION = 0.01   # um
CIRCLE_POINTS = 256      # sides of the polygon that stands in for a circle

# name, layer, width above, parallel run above, least space (um)
METAL_RULES = [
    ("m1_e", "Metal1", 0.3, 1.0, 0.22),
    ("m1_f", "Metal1", 10.0, 10.0, 0.6),
    ("m2_e", "Metal2", 0.39, 1.0, 0.24),
    ("m2_f", "Metal2", 10.0, 10.0, 0.6),
    ("m3_e", "Metal3", 0.39, 1.0, 0.24),
    ("m3_f", "Metal3", 10.0, 10.0, 0.6),
    ("m4_e", "Metal4", 0.39, 1.0, 0.24),
    ("m4_f", "Metal4", 10.0, 10.0, 0.6),
    ("m5_e", "Metal5", 0.39, 1.0, 0.24),
    ("m5_f", "Metal5", 10.0, 10.0, 0.6),
    ("tm2_br", "TopMetal2", 5.0, 50.0, 5.0),
]
WINDOW = 4.0   # spaces are looked for out to this many times the rule's space

GROUPS = {
    "lu_b": ["Activ", "pSD", "Cont", "NWell"],
    "m1": ["Metal1"],
    "m2": ["Metal2"],
    "m3": ["Metal3"],
    "m4": ["Metal4"],
    "m5": ["Metal5"],
    "tm2": ["TopMetal2"],
}


class LayoutError(Exception):
    pass


class Design:
    def __init__(self, path, cell):
        self.layout = kdb.Layout()
        try:
            self.layout.read(path)
        except Exception as error:
            raise LayoutError(f"{path} can't be read as a layout: {error}")
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise LayoutError(f"{path} has no cell {cell}")
        self.dbu = self.layout.dbu

    def region(self, name, needed=True):
        number, datatype = LAYERS[name]
        index = self.layout.find_layer(number, datatype)
        region = kdb.Region()
        if index is not None:
            region = kdb.Region(self.top.begin_shapes_rec(index))
        if needed and region.is_empty():
            raise LayoutError(f"cell {self.top.name} has nothing on {name} ({number}/{datatype})")
        return region.merged()

    def units(self, microns):
        return int(round(microns / self.dbu))


def circle(radius):
    return kdb.Polygon([
        kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])


def grown(ties, radius):
    if radius == 0:
        return ties
    return ties.minkowski_sum(circle(radius)).merged()


# LU.B
# The ties are grown by a polygon inscribed in the circle, so the grown area stays
# inside the true one (to the grid) and the distance found is never below the true one.
def latchup(design):
    activ = design.region("Activ")
    psd = design.region("pSD")
    cont = design.region("Cont")
    nwell = design.region("NWell")
    nsd_block = design.region("nSD.block", needed=False)
    pwell_block = design.region("PWell.block", needed=False)

    outside = nwell + pwell_block
    nplus = (activ - (psd + nsd_block) - outside).merged()
    pplus = ((activ & psd) - outside).merged()
    ties = pplus.interacting(cont & pplus)

    figures = [("lu_b_nplus_areas", nplus.count()), ("lu_b_ties", ties.count())]
    if nplus.is_empty():
        return figures + [("lu_b_violations", 0)]
    if ties.is_empty():
        return figures + [("lu_b_violations", nplus.count())]

    def covered(radius):
        return (nplus - grown(ties, radius)).is_empty()

    box = nplus.bbox() + ties.bbox()
    low = 0
    high = int(math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_POINTS))) + 1
    if not covered(high):
        raise LayoutError("the grown ties do not cover the bounding box of N+ and ties")
    step = design.units(LU_B_RESOLUTION)
    while high - low > step:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle

    beyond = nplus - grown(ties, design.units(LU_B_LIMIT))
    figures.append(("lu_b_violations", nplus.interacting(beyond).count()))
    figures.append(("lu_b_distance_um", high * design.dbu))
    return figures


# WIDE METAL
# Only the sides of the wide part face the neighbours, so a line that is wide for a
# short length is held only along that length, and a notch in one polygon counts.
def wide_metal(design, rule):
    name, layer, width, run, space = rule
    metal = design.region(layer)
    half = design.units(width / 2)
    wide = metal.sized(-half).sized(half).merged()
    sides = wide.edges() & metal.edges()

    pairs = sides.separation_check(
        metal.edges(), design.units(space * WINDOW), False, kdb.Metrics.Euclidian,
        None, design.units(run) + 1, None)
    limit = design.units(space)
    near = kdb.Region()
    marks = kdb.Region()
    smallest = None
    for pair in pairs.each():
        distance = pair.distance()
        if distance <= 0:
            continue
        near.insert(pair.polygon(1))
        if distance < limit:
            marks.insert(pair.polygon(1))
        if smallest is None or distance < smallest:
            smallest = distance

    figures = [
        (f"{name}_wide_lines", wide.count()),
        (f"{name}_neighbours", near.merged().count()),
        (f"{name}_violations", marks.merged().count()),
    ]
    if smallest is not None:
        figures.append((f"{name}_space_um", smallest * design.dbu))
    return figures


# The GDS is named on the command line, apart from the extraction that sign-off simulates,
# so every port of the cell's subcircuit in that netlist must be labelled in the GDS's top
# cell before the GDS is taken as the drawn cell.
def subcircuit_ports(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LayoutError(f"netlist {path} can't be read: {error}")
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"netlist {path} has no subcircuit {cell}")


def check_ports(design, ports):
    labels = set()
    for index in design.layout.layer_indexes():
        for shape in design.top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    missing = [port for port in ports if port not in labels]
    if missing:
        raise LayoutError(f"top cell {design.top.name} has no label for port {', '.join(missing)} of the netlist")
    return [("ports_labelled", len(ports))]


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--only", default=",".join(GROUPS),
                        help="comma list of " + ", ".join(GROUPS) + " (default: all)")
    parser.add_argument("--netlist", help="a netlist whose subcircuit CELL must have every port labelled in the GDS")
    arguments = parser.parse_args()

    groups = [group for group in arguments.only.split(",") if group]
    unknown = [group for group in groups if group not in GROUPS]
    if unknown or not groups:
        print(f"rules: unknown or empty --only {arguments.only}, expected some of {', '.join(GROUPS)}",
              file=sys.stderr)
        return 2

    # KLayout writes its warnings to stdout, which must carry only figures, so stdout
    # is moved to stderr until the figures are printed.
    sys.stdout.flush()
    output = os.fdopen(os.dup(1), "w")
    os.dup2(2, 1)

    # Every layer is checked before anything is printed, so a failed run prints no figure.
    try:
        design = Design(arguments.gds, arguments.cell)
        for group in groups:
            for layer in GROUPS[group]:
                design.region(layer)
        figures = []
        if arguments.netlist is not None:
            figures += check_ports(design, subcircuit_ports(arguments.netlist, arguments.cell))
        if "lu_b" in groups:
            figures += latchup(design)
        for rule in METAL_RULES:
            if rule[0].split("_")[0] in groups:
                figures += wide_metal(design, rule)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}", file=output)
        else:
            print(f"{name} = {value:.3f}", file=output)
    output.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
