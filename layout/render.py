#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# render.py   PNG picture of the drawn core
# ----------------------------------------------------------------------------

# Run by `make layout-picture` with the KLayout Python ($PYTHON_EXE). The
# picture it writes is generated; it is committed for the README.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
SHOWN = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm"}


def main():
    if len(sys.argv) != 3:
        print("usage: render.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    source, picture = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        print(f"render: {source} does not exist", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(source), True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        name = layer.source_name or layer.name or ""
        layer.visible = any(name.startswith(shown) for shown in SHOWN)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(picture), 900, 1250)
    print(f"render: wrote {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
