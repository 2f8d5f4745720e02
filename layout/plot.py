#!/usr/bin/env python3
"""Plot of the drawn core"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
# drawing layers shown; fill, text and marker layers are left out
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (31, 0)}


def main():
    source = ROOT / "build" / "gds" / "aaf_core.gds"
    target = ROOT / "doc" / "layout.png"
    if not source.is_file():
        sys.exit(f"plot: {source} is missing; run make layout first")
    if not LAYERS.is_file():
        sys.exit(f"plot: the kit's layer properties are not at {LAYERS}")

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # Hide what is not a drawing layer.
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    print(f"plotting {source.relative_to(ROOT)}")
    view.save_image(str(target), 1600, 640)
    print(f"wrote {target.relative_to(ROOT)}, {target.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
