"""Draw GDS cells side by side to one PNG with fixed layer colours, for the datasheet."""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    (31, 0): ("#ffd700", 2),   # NWell
    (1, 0): ("#3cb371", 1),    # Activ
    (5, 0): ("#d62728", 1),    # GatPoly
    (128, 0): ("#e377c2", 1),  # PolyRes
    (8, 0): ("#1f77b4", 1),    # Metal1
    (10, 0): ("#9467bd", 1),   # Metal2
    (30, 0): ("#ff7f0e", 1),   # Metal3
    (67, 0): ("#8c564b", 2),   # Metal5
    (36, 0): ("#17becf", 1),   # MIM
    (126, 0): ("#7f7f7f", 2),  # TopMetal1
}
SPACING_UM = 10.0


def combine(paths):
    layout = db.Layout()
    top = layout.create_cell("ota_core")
    x = 0
    for path in paths:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(SPACING_UM / layout.dbu)
    return layout


def plot(png, paths, width=1600):
    handle, merged = tempfile.mkstemp(suffix=".gds")
    os.close(handle)
    try:
        layout = combine(paths)
        bbox = layout.top_cell().dbbox()
        layout.write(merged)
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(merged)
        for (layer, datatype), (colour, pattern) in LAYERS.items():
            props = lay.LayerPropertiesNode()
            props.source = f"{layer}/{datatype}@1"
            props.fill_color = int(colour[1:], 16)
            props.frame_color = int(colour[1:], 16)
            props.dither_pattern = pattern
            view.insert_layer(view.end_layers(), props)
        view.max_hier()
        frame = bbox.enlarged(2.0, 2.0)
        height = max(200, int(width * frame.height() / frame.width()))
        view.save_image_with_options(png, width, height, 0, 0, 0, frame, False)
    finally:
        os.remove(merged)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py PNG GDS ...")
    missing = [path for path in sys.argv[2:] if not os.path.exists(path)]
    if missing:
        sys.exit(f"missing: {' '.join(missing)}")
    plot(sys.argv[1], sys.argv[2:])
