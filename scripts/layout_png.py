# ============================================================================
# layout_png.py    small PNG of a built layout for the docs
# ============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUTPUT.png")
    source, target = arguments[1], arguments[2]
    if not os.path.isfile(source):
        sys.exit(f"layout_png: no layout {source}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # 640 pixels across keeps each PNG near 100 kB
    view.save_image(target, 640, 480)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        sys.exit(f"layout_png: {target} was not written")


if __name__ == "__main__":
    main(sys.argv)
