#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
RESULTS = Path("orfs/results/asap7/dq_ctrl/base")
LAYER_PROPERTIES = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"
WIRING = {20: 0x4f81bd, 30: 0xc0504d, 40: 0x9bbb59, 50: 0x8064a2, 60: 0xf79646, 70: 0x4bacc6}  # M2 to M7


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/flow", help="folder of a flow run")
    parser.add_argument("--gds", help="routed GDS, by default the run's 6_final.gds")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/flow_layout.png"))
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    gds = Path(args.gds) if args.gds else Path(args.run) / RESULTS / "6_final.gds"
    if not gds.is_file():
        print(f"missing {gds}", file=sys.stderr)
        return 1
    if not LAYER_PROPERTIES.is_file():
        print(f"missing {LAYER_PROPERTIES}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # ROUTING LAYERS ONLY, SOLID
    # The kit's hatched fills wash out at this size, so only the wiring layers are drawn, each in one flat colour.
    for node in view.each_layer():
        shown = node.source_layer in WIRING and node.source_datatype == 0
        node.visible = shown
        if shown:
            node.dither_pattern = 0
            node.fill_color = node.frame_color = WIRING[node.source_layer]
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layout = view.active_cellview().layout()
    box = layout.top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    # BITMAP
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"{out} {args.width}x{height} {out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
