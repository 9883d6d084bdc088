# Phenda own layout rule checks

import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METALN = {"metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}
TOPMETAL2 = (134, 0)

# layers that the rules measure, each of which must hold shapes
MEASURED_LAYERS = {"Activ": ACTIV, "Cont": CONT, "Metal1": METAL1, "Metal2": METALN["metal2"],
                   "Metal3": METALN["metal3"], "Metal4": METALN["metal4"], "Metal5": METALN["metal5"],
                   "TopMetal2": TOPMETAL2}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64

# rule, wide line, parallel run, least space, all in um
SPACING_RULES = [
    ("m1_e", "metal1", 0.3, 1.0, 0.22),
    ("m1_f", "metal1", 10.0, 10.0, 0.6),
    ("mn_e", "metaln", 0.39, 1.0, 0.24),
    ("mn_f", "metaln", 10.0, 10.0, 0.6),
    ("tm2_br", "topmetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load_top(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as a layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected exactly one")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def check_layers(layout, top, path):
    """Fail on a layout that lacks a measured layer, where every count would be a silent zero."""
    missing = [name for name, layer in MEASURED_LAYERS.items() if flat_region(layout, top, layer).is_empty()]
    if missing:
        raise RuleError(f"{path}: no shapes on {', '.join(missing)}, which the rules measure")


def um(layout, value):
    return int(round(value / layout.dbu))


def circle(radius):
    """Polygon inscribed in a circle, so its reach never exceeds the radius."""
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup_violations(layout, top):
    """N+ active in the p-well farther than 20 um from every contacted substrate tie (LU.b)."""
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    extent = db.Region(top.bbox().enlarged(um(layout, TIE_REACH_UM) * 2))

    # derive the wells and implants
    pwell = (extent - (nwell + flat_region(layout, top, PWELL_BLOCK))) + flat_region(layout, top, PWELL)
    nsd = (extent - (psd + flat_region(layout, top, NSD_BLOCK))) + flat_region(layout, top, NSD)
    nplus = (activ & nsd) & pwell
    ties = ((activ & psd) & pwell).interacting(flat_region(layout, top, CONT))

    # grow the ties by the reach
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(circle(um(layout, TIE_REACH_UM)), False))
    reach.merge()
    far = nplus - reach
    far.merge()
    return far.count()


def wide_parts(region, width):
    """Parts of a region wider than width: an opening by half the width."""
    half = int(math.floor(width / 2))
    return region.sized(-half).sized(half) & region


def spacing_violations(layout, top, region, wide_um, run_um, space_um):
    """Spaces under space_um, over a run above run_um, beside a line wider than wide_um."""
    if region.is_empty():
        return 0
    wide = wide_parts(region, um(layout, wide_um) + 1)
    if wide.is_empty():
        return 0
    pairs = region.space_check(um(layout, space_um), False, db.Region.Projection, None,
                               um(layout, run_um) + 1)
    wide_edges = wide.edges()
    count = 0
    for pair in pairs.each():
        beside_wide = db.Edges([pair.first, pair.second]) & wide_edges
        if not beside_wide.is_empty():
            count += 1
    return count


def check(path, cells=None):
    """Violation counts of the layout at path, whose top cell must be one of cells if given."""
    layout, top = load_top(path)
    if cells is not None and top.name.lower() not in cells:
        raise RuleError(f"top cell {top.name} of {path} is not in the netlist")
    check_layers(layout, top, path)
    figures = {"lu_b_violations": latchup_violations(layout, top)}
    layers = {
        "metal1": [flat_region(layout, top, METAL1)],
        "metaln": [flat_region(layout, top, layer) for layer in METALN.values()],
        "topmetal2": [flat_region(layout, top, TOPMETAL2)],
    }
    for rule, group, wide_um, run_um, space_um in SPACING_RULES:
        figures[f"{rule}_violations"] = sum(
            spacing_violations(layout, top, region, wide_um, run_um, space_um) for region in layers[group])
    return figures


def netlist_cells(path):
    """Names of the subcircuits in a SPICE netlist."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such netlist")
    with open(path) as handle:
        names = [line.split()[1].lower() for line in handle
                 if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if not names:
        raise RuleError(f"{path}: no subcircuit in the netlist")
    return names


def main(arguments):
    netlist = None
    if len(arguments) == 3 and arguments[0] == "--netlist":
        netlist, arguments = arguments[1], arguments[2:]
    if len(arguments) != 1:
        print("usage: rules.py [--netlist NETLIST] LAYOUT.gds", file=sys.stderr)
        return 2
    print(f"checking LU.b and wide-line spacing on {arguments[0]}", flush=True)
    try:
        # measure only a layout whose top cell the extracted netlist holds
        cells = netlist_cells(netlist) if netlist is not None else None
        figures = check(arguments[0], cells)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
