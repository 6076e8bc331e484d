"""CDAC layout plot."""

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("64/20", "#c0c0c0", "nwell"),
    ("65/20", "#30a030", "diff"),
    ("66/20", "#d03030", "poly"),
    ("67/20", "#a070d0", "li"),
    ("68/20", "#3070f0", "met1"),
    ("69/20", "#f0a030", "met2"),
    ("70/20", "#30c0c0", "met3"),
    ("89/44", "#f060a0", "capm"),
    ("71/20", "#806000", "met4"),
]


def main(gds, png, width=1600, box=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    for spec, colour, name in LAYERS:
        node = lay.LayerProperties()
        node.source = spec
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 1 if name in ("met4", "nwell") else 0
        view.insert_layer(view.end_layers(), node)
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    cell = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * cell.height() / cell.width()) if not box else int(width * (box[3] - box[1]) / (box[2] - box[0]))
    print(f"plotting {gds} to {png}, {width} x {height} px")
    view.save_image(png, width, height)


if __name__ == "__main__":
    box = tuple(map(float, sys.argv[4].split(","))) if len(sys.argv) > 4 else None
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1600, box)
