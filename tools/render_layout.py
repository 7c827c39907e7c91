"""Generates doc/dsm_ota_layout.png from build/layout/dsm_ota.gds with the kit's layer colours."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

# nwell, diffusion, tap, poly, m1 to m4 and the MIM; li and contacts would hide the wiring at this scale
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/dsm_ota.gds")
    parser.add_argument("--png", default="doc/dsm_ota_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}, {args.width} x {height} px, {Path(args.png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
