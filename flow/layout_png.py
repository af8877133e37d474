#!/usr/bin/env python3
"""Picture of the routed trim logic from the flow's final GDS, with the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/sky130hd/maprex_trim/base/6_final.gds"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--gds", type=pathlib.Path, default=GDS)
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"layout_png.py: no GDS {args.gds}; run flow/flow.py first")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Drawing layers only, without met4 and met5: the power straps hide the cells
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.source_layer in (71, 72) or node.source_datatype not in (20, 44):
            node.visible = False
            view.set_layer_properties(iterator, node)
        iterator.next()

    box = view.box()
    height = round(args.pixels * box.height() / box.width())
    view.save_image(str(args.png), args.pixels, height)


if __name__ == "__main__":
    main()
