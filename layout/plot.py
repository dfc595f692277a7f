"""CTLE layout picture drawn by KLayout"""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers shown, bottom to top, with fill colours
LAYERS = [
    ("nwell", 64, 20, 0xd0e0f0, 0),
    ("diff", 65, 20, 0x6aa84f, 0),
    ("tap", 65, 44, 0x38761d, 0),
    ("poly", 66, 20, 0xcc0000, 0),
    ("li1", 67, 20, 0xb4a7d6, 2),
    ("met1", 68, 20, 0x3d85c6, 4),
    ("met2", 69, 20, 0xe69138, 5),
    ("met3", 70, 20, 0x8e7cc3, 8),
    ("capm", 89, 44, 0xc27ba0, 9),
    ("met4", 71, 20, 0x45818e, 1),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    cell = view.cellview(index).layout().top_cell()
    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    # draw the chosen layers only
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    box = cell.dbbox()
    print(f"plot: cell {cell.name}, {box.width():.1f} x {box.height():.1f} um")
    width = 900
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"plot: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main()
