"""Picture of drawn blocks for the documents, framed to the shape of what it shows.

    python -m studies.layout_png LAYER_PROPERTIES PNG GDS [GDS ...]

With one GDS the picture shows its top cell. With several it shows their top cells in a row to one
scale, bottoms aligned, each named under it by the GDS file's stem. KLayout's Python module
($PYTHON_EXE) renders it with the kit's layer properties and the layout's text hidden. The longer
side of the picture is 800 pixels; a strip under the cell holds the view's scale bar."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LONG_SIDE_PX = 800
MARGIN = 0.02
SCALE_BAR_PX = 48
ROW_FONT = 4
ROW_SCALE_BAR_PX = 84
NAME_PX = 36
GAP_UM = 30.0


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"layout_png: {path} has {len(tops)} top cells, not one")
    return tops[0]


def row_layout(paths):
    """Each file's top cell copied into one layout and placed in a row; the blocks' spans in x."""
    row = db.Layout()
    row.dbu = 0.001
    top = row.create_cell("blocks")
    spans = []
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(str(path))
        block = row.create_cell(path.stem)
        block.copy_tree(top_cell(source, path))
        box = block.dbbox()
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        spans.append((path.stem, x, x + box.width()))
        x += box.width() + GAP_UM
    return row, spans


def frame(box, strip_px):
    """The box with a margin and a strip of strip_px under it, the image's size and its um a pixel."""
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    if box.width() >= box.height():
        width = LONG_SIDE_PX
        um_px = box.width() / width
        height = round(box.height() / um_px) + strip_px
    else:
        height = LONG_SIDE_PX
        um_px = box.height() / (height - strip_px)
        width = round(box.width() / um_px)
    box = db.DBox(box.left, box.top - height * um_px, box.left + width * um_px, box.top)
    return box, width, height, um_px


def name_under(view, name, left, right, y):
    label = lay.Annotation()
    label.p1, label.p2 = db.DPoint(left, y), db.DPoint(right, y)
    label.style = lay.Annotation.StyleLine
    label.outline = lay.Annotation.OutlineDiag
    label.fmt = name
    label.main_position = lay.Annotation.PositionCenter
    label.main_yalign = lay.Annotation.AlignTop
    view.insert_annotation(label)


def main(argv):
    if len(argv) < 3:
        print(__doc__.splitlines()[2].strip(), file=sys.stderr)
        return 2
    properties, png, paths = argv[0], argv[1], [Path(p) for p in argv[2:]]
    view = lay.LayoutView()
    spans = []
    if len(paths) == 1:
        view.load_layout(str(paths[0]))
    else:
        row, spans = row_layout(paths)
        view.show_layout(row, False)
        view.set_config("default-font-size", str(ROW_FONT))
    view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.max_hier()
    cell = view.active_cellview().cell
    strip_px = ROW_SCALE_BAR_PX + NAME_PX if spans else SCALE_BAR_PX
    box, width, height, um_px = frame(cell.dbbox(), strip_px)
    for name, left, right in spans:
        name_under(view, name, left, right, -6 * um_px)
    view.zoom_box(box)
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
