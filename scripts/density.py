# Transistor width per cell area
# usage: $PYTHON_EXE scripts/density.py GDS CELL [CELL ...] [GDS CELL ...]
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)


class DensityError(Exception):
    pass


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def gate_widths(gates, poly_edges, dbu):
    """Width of every gate, in um.

    A gate's sides along the poly are the poly's own edges, while its ends lie on
    the active edge. Half the length of the sides is the width, whatever the gate's
    orientation or channel length.
    """
    widths = []
    for polygon in gates.each():
        sides = db.Region(polygon).edges() & poly_edges
        widths.append(sides.length() * dbu / 2)
    return widths


def measure(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise DensityError(f"no cell {name}")
    dbu = layout.dbu

    # take the area from the placement boundary
    boundary = flat_region(layout, cell, BOUNDARY)
    if boundary.is_empty():
        raise DensityError(f"{name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    box = boundary.bbox()
    area = box.width() * box.height() * dbu * dbu

    # split the gates by well
    poly = flat_region(layout, cell, GATPOLY)
    gates = flat_region(layout, cell, ACTIV) & poly
    nwell = flat_region(layout, cell, NWELL)
    pmos = gates.inside(nwell)
    nmos = gates.outside(nwell)
    if pmos.count() + nmos.count() != gates.count():
        raise DensityError(f"{name} has a gate that straddles the NWell edge")

    poly_edges = poly.edges()
    nmos_width = sum(gate_widths(nmos, poly_edges, dbu))
    pmos_width = sum(gate_widths(pmos, poly_edges, dbu))
    return {
        "nmos": nmos_width,
        "pmos": pmos_width,
        "gates": gates.count(),
        "area": area,
    }


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DensityError(f"cannot read {path}: {error}")
    return layout


def main(arguments):
    if len(arguments) < 2:
        raise DensityError("usage: density.py GDS CELL [CELL ...] [GDS CELL ...]")

    # open each GDS in turn and measure the cells named after it
    rows = []
    layout = None
    for argument in arguments:
        if argument.endswith((".gds", ".gds.gz", ".oas")):
            print(f"density: reading {argument}", file=sys.stderr)
            layout = load(argument)
            continue
        if layout is None:
            raise DensityError(f"cell {argument} comes before any GDS file")
        print(f"density: measuring {argument}", file=sys.stderr)
        rows.append((argument, measure(layout, argument)))
    if not rows:
        raise DensityError("no cells named")

    print("| Cell | Gates | NMOS W (um) | PMOS W (um) | Total W (um) | Area (um2) | W per area (um/um2) |")
    print("|---|---:|---:|---:|---:|---:|---:|")
    for name, row in rows:
        total = row["nmos"] + row["pmos"]
        print(f"| {name} | {row['gates']} | {row['nmos']:.3f} | {row['pmos']:.3f} | {total:.3f} "
              f"| {row['area']:.3f} | {total / row['area']:.4f} |")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DensityError as error:
        print(f"density: {error}", file=sys.stderr)
        sys.exit(1)
