import os
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, colour, dither pattern (klayout's stipple index)
LAYERS = [
    (31, 0, "NWell", 0xd0d0d0, 5),
    (14, 0, "pSD", 0xf0c080, 9),
    (1, 0, "Activ", 0x00a000, 2),
    (28, 0, "SalBlock", 0x8080ff, 10),
    (128, 0, "PolyRes", 0xff00ff, 3),
    (5, 0, "GatPoly", 0xe00000, 4),
    (8, 0, "Metal1", 0x2060ff, 6),
    (19, 0, "Via1", 0x000000, 0),
    (10, 0, "Metal2", 0xb08000, 7),
    (30, 0, "Metal3", 0x00a0a0, 8),
    (50, 0, "Metal4", 0x8000c0, 11),
]

# pins drawn as outlines, texts as labels
PINS = [(8, 2, "Metal1.pin", 0x2060ff), (10, 2, "Metal2.pin", 0xb08000), (30, 2, "Metal3.pin", 0x00a0a0)]
TEXTS = [(8, 25, "Metal1.text", 0x000000), (10, 25, "Metal2.text", 0x000000)]

DEFAULT_WIDTH = 1600
MARGIN = 0.03


def fail(message):
    print(f"render_layout: {message}", file=sys.stderr)
    sys.exit(1)


def top_cell(layout, path):
    tops = layout.top_cells()
    if not tops:
        fail(f"{path} holds no cell")
    stem = os.path.splitext(os.path.basename(path))[0]
    named = [cell for cell in tops if cell.name == stem]
    if named:
        return named[0]
    if len(tops) == 1:
        return tops[0]
    fail(f"{path} has {len(tops)} top cells and none is named {stem}")


def drawn_layers(layout, cell):
    found = []
    for layer, datatype, name, *_ in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None and not cell.bbox_per_layer(index).empty():
            found.append(name)
    return found


def layer_node(layer, datatype, name, colour, dither, visible_fill=True):
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = f"{name} {layer}/{datatype}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither if visible_fill else 1
    node.width = 1
    node.visible = True
    return node


def main(argv):
    if len(argv) not in (3, 4, 8):
        fail("usage: render_layout.py LAYOUT.gds OUT.png [WIDTH_PX [X0 Y0 X1 Y1]], the window in um")
    source, target = argv[1], argv[2]
    try:
        width = int(argv[3]) if len(argv) >= 4 else DEFAULT_WIDTH
    except ValueError:
        fail(f"width '{argv[3]}' is not a whole number of pixels")
    window = None
    if len(argv) == 8:
        try:
            window = [float(word) for word in argv[4:8]]
        except ValueError:
            fail(f"window {' '.join(argv[4:8])} is not four numbers in um")
        if window[2] <= window[0] or window[3] <= window[1]:
            fail(f"window {' '.join(argv[4:8])} is empty or inverted")
    if not 100 <= width <= 8000:
        fail(f"width {width} px is outside 100 to 8000")
    if not os.path.isfile(source):
        fail(f"{source} is missing")

    # read it alone first, so that a broken file fails here rather than in the view
    layout = db.Layout()
    try:
        layout.read(source)
    except Exception as error:
        fail(f"{source} cannot be read: {error}")
    cell = top_cell(layout, source)
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"cell {cell.name} in {source} is empty")
    if not drawn_layers(layout, cell):
        fail(f"cell {cell.name} in {source} has no shape on any of the rendered layers")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.set_config("cell-box-visible", "false")

    index = view.load_layout(source, False)
    view.active_cellview_index = index
    view.select_cell(cell.cell_index(), index)

    view.clear_layers()
    for layer, datatype, name, colour, dither in LAYERS:
        view.insert_layer(view.end_layers(), layer_node(layer, datatype, name, colour, dither))
    for layer, datatype, name, colour in PINS:
        view.insert_layer(view.end_layers(), layer_node(layer, datatype, name, colour, 1, False))
    for layer, datatype, name, colour in TEXTS:
        view.insert_layer(view.end_layers(), layer_node(layer, datatype, name, colour, 1, False))

    view.max_hier()
    if window is not None:
        part = db.DBox(*window) & box
        if part.empty() or part.width() <= 0 or part.height() <= 0:
            fail(f"window {window} does not overlap cell {cell.name}")
        box = part
    margin = MARGIN * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    height = max(1, round(width * frame.height() / frame.width()))
    # an old picture is removed first so that a failed render cannot leave it in place
    if os.path.exists(target):
        os.remove(target)
    try:
        view.save_image_with_options(target, width, height, 1, 1, 1, frame, False)
    except Exception as error:
        fail(f"{target} cannot be written: {error}")

    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        fail(f"{target} was not written")
    print(f"{target}: cell {cell.name}, {width} x {height} px, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv)
