# Layout picture of one cell for its datasheet
# usage: $PYTHON_EXE scripts/datasheet_picture.py GDS CELL LYP PNG
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers shown, bottom first: Activ, GatPoly, Cont, Metal1, Via1, Metal2, NWell, pSD
DRAWN = [(31, 0), (14, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)]


# Scale of the picture, and the widest it may be
PIXELS_PER_UM = 60
MOST_PIXELS = 640


class PictureError(Exception):
    pass


def render(gds, cell_name, lyp, png):
    if not os.path.isfile(gds):
        raise PictureError(f"missing GDS: {gds}")
    if not os.path.isfile(lyp):
        raise PictureError(f"missing layer properties: {lyp}")

    # check the cell and its drawn layers before drawing
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        raise PictureError(f"{gds} has no cell {cell_name}")
    shown = []
    for layer, datatype in DRAWN:
        index = layout.find_layer(layer, datatype)
        if index is not None and not cell.bbox_per_layer(index).empty():
            shown.append((layer, datatype))
    for needed in [(1, 0), (5, 0), (8, 0)]:
        if needed not in shown:
            raise PictureError(f"{cell_name} in {gds} draws nothing on layer {needed[0]}/{needed[1]}")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{cell_name} in {gds} is empty")

    # load the kit's colours, then hide every layer that is not drawn
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    for properties in view.each_layer():
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.zoom_box(box.enlarged(0.1, 0.1))

    width = min(MOST_PIXELS, round(PIXELS_PER_UM * (box.width() + 0.2)))
    height = round(width * (box.height() + 0.2) / (box.width() + 0.2))
    if not view.save_image(png, width, height):
        raise PictureError(f"KLayout wrote no {png}")
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise PictureError(f"KLayout wrote an empty {png}")
    print(f"picture: {cell_name} from {gds}, {width} by {height} pixels, layers "
          + " ".join(f"{layer}/{datatype}" for layer, datatype in shown))


def main(argv):
    if len(argv) != 5:
        print("usage: datasheet_picture.py GDS CELL LYP PNG", file=sys.stderr)
        return 2
    try:
        render(*argv[1:])
    except (PictureError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
