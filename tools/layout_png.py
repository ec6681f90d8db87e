import argparse
import os

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.cellview(0).layout()
    if args.box:
        box = db.DBox(*args.box)
    else:
        box = layout.top_cell().dbbox()
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
