#!/usr/bin/env python3
# This script generated doc/lynx_core_layout.png from build/layout/lynx_core.gds. Run it with
# $PYTHON_EXE, which has the klayout module.
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# diffusion, poly, metal1 to metal5 and the MIM plate, by GDS layer and datatype
SHOWN = {(65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser(description="PNG of the drawn core")
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout/lynx_core.gds")
    parser.add_argument("--output", type=Path, default=ROOT / "doc/lynx_core_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    view.max_hier()

    # hide everything but the main drawing layers, so the PNG stays small and readable
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = top.dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(str(args.output), args.width, height)
    print(f"{args.output}: {box.width():.1f} um x {box.height():.1f} um, "
          f"{box.width() * box.height() / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
