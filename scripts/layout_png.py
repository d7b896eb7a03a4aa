# ------------------------------------------------------------------
# layout_png.py
# Picture of one GDS cell for documents
# ------------------------------------------------------------------
"""Generates a PNG picture of one cell of a GDS file with KLayout.

    $PYTHON_EXE scripts/layout_png.py GDS CELL OUT.png

The picture is about 800 px on its long side, on a white background, and
shows the SKY130 layers that an analog layout is read by. It needs the
klayout Python module, which plain python3 may not have.
"""

import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png: no klayout module; run this under $PYTHON_EXE")

LONG_SIDE  = 800
BACKGROUND = "#ffffff"

# Stipple numbers index the KLayout default palette (0 solid, 1 hollow, the
# others hatches). Entries are painted in list order, so the pale solid wells
# and diffusion go first and the hatched routing stays readable over them.
LAYERS = [
    # name     layer datatype  fill       frame      stipple  width
    ("nwell",   64, 20,        "#fbf1c8", "#c8a000", 0,       1),
    ("diff",    65, 20,        "#c6ebc0", "#2e8b3e", 0,       1),
    ("tap",     65, 44,        "#7cc47f", "#1f5f28", 0,       1),
    ("poly",    66, 20,        "#e03030", "#b01010", 4,       1),
    ("li1",     67, 20,        "#8040c0", "#6020a0", 13,      1),
    ("met1",    68, 20,        "#2070e0", "#1050b0", 5,       1),
    ("met2",    69, 20,        "#d02090", "#a01070", 9,       1),
    ("met3",    70, 20,        "#00a8a8", "#007878", 5,       1),
    ("met4",    71, 20,        "#607020", "#405010", 9,       1),
    ("capm",    89, 44,        "#303030", "#303030", 1,       2),
]


def colour(text):
    return int(text[1:], 16)


# ------------------------------------------------------------------
# Layout and cell
# ------------------------------------------------------------------

def load(path, name):
    if not Path(path).is_file():
        sys.exit(f"layout_png: {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"layout_png: {path}: cannot read: {error}")
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells())
        sys.exit(f"layout_png: no cell {name} in {path} (top cells: {tops or 'none'})")
    if cell.bbox().empty():
        sys.exit(f"layout_png: cell {name} in {path} is empty")
    return layout, cell


# ------------------------------------------------------------------
# View
# ------------------------------------------------------------------

def view_of(layout, cell):
    view = lay.LayoutView()
    for key, value in [("background-color", BACKGROUND), ("grid-visible", "false"),
                       ("text-visible", "false"), ("cell-box-visible", "false")]:
        view.set_config(key, value)

    index = view.show_layout(layout, False)
    view.cellview(index).cell = cell
    view.clear_layers()
    for name, number, datatype, fill, frame, stipple, width in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = colour(fill)
        node.frame_color = colour(frame)
        node.dither_pattern = stipple
        node.width = width
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    return view


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py GDS CELL OUT.png")
    path, name, out = sys.argv[1:]
    layout, cell = load(path, name)

    size = cell.dbbox()
    margin = 0.02 * max(size.width(), size.height())
    box = size.enlarged(margin, margin)
    scale = LONG_SIDE / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))

    view = view_of(layout, cell)
    try:
        view.save_image_with_options(out, width, height, 0, 2, 0, box, False)
    except RuntimeError as error:
        sys.exit(f"layout_png: cannot write {out}: {error}")
    if not Path(out).is_file():
        sys.exit(f"layout_png: {out} was not written")
    print(f"{out}: {name}, {size.width():.1f} x {size.height():.1f} um, {width} x {height} px")


if __name__ == "__main__":
    main()
