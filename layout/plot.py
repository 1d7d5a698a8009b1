import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# name, layer, datatype, fill colour; device layers first, metals over them
LAYERS = [("NWell", 31, 0, 0xd0d0ff), ("ThickGateOx", 44, 0, 0xeeeeee),
          ("Activ", 1, 0, 0x30b030), ("pSD", 14, 0, 0xf0c040), ("GatPoly", 5, 0, 0xd02020),
          ("PolyRes", 128, 0, 0x804000), ("Metal1", 8, 0, 0x2060ff), ("Metal2", 10, 0, 0xc040c0),
          ("Metal3", 30, 0, 0x20c0c0), ("Metal4", 50, 0, 0x909000),
          ("Metal5", 67, 0, 0x00a060)]

# BLOCK NAMES
# placed by hand from the layout script's floorplan, in um
BLOCKS = [("fold sources M11, M12a, M12b", 30.0, 17.5),
          ("M23 M21 park", 0.5, 10.5), ("M4p, M3", 18.0, 12.0), ("tail M10", 41.0, 12.0),
          ("cascodes M13 to M15", 64.0, 12.5),
          ("P pair M8a, M8b, M9", 30.0, 4.75), ("N pair M6a, M6b, M7", 30.0, 1.1),
          ("mirror M1 to M4n, M19, M20", 0.5, -6.0), ("M24 M22 park", 18.6, -2.0),
          ("M5", 34.0, -2.3), ("cascodes M16 to M18", 64.0, -0.2), ("RC", 52.0, -8.0)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.plot")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args(argv)

    # only the block names are shown as text, not the kit cells' own labels
    layout = db.Layout()
    layout.read(args.gds)
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            cell.shapes(index).clear(db.Shapes.STexts)
    top = layout.top_cell()
    box = top.dbbox()
    notes = layout.layer(db.LayerInfo(63, 99))
    for text, x, y in BLOCKS:
        top.shapes(notes).insert(db.DText(text, x, y))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()

    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if layer in (31, 44) else 5
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    node = lay.LayerPropertiesNode()
    node.source = "63/99@1"
    node.name = "blocks"
    view.insert_layer(view.end_layers(), node)
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.2")
    view.set_config("text-font", "0")

    view.zoom_box(box.enlarged(1.0, 1.0))
    height = int(args.width * (box.height() + 2) / (box.width() + 2))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
