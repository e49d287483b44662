import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "therm_counter" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "therm_counter_layout.png"
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# drawing layers only: activ, poly, Metal1 to Metal5, TopMetal1 and TopMetal2
# (vias, contacts, pins and labels would bury the plan in dots and text and bloat the file)
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}


def snapshot(gds, png, size):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None or top.name != "therm_counter":
        raise SystemExit(f"{gds}: top cell is not therm_counter")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.load_layer_props(str(LAYER_PROPERTIES))

    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    view.select_cell(view.cellview(index).layout().top_cell().cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, size)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--png", default=str(PNG))
    parser.add_argument("--size", type=int, default=600)
    args = parser.parse_args()
    snapshot(Path(args.gds), Path(args.png), args.size)


if __name__ == "__main__":
    main()
