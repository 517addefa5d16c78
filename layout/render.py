# ==============================================================================
# render.py                     PNG of a built layout through KLayout
# ==============================================================================
"""python layout/render.py build/layout/cml_div4.gds doc/figures/cml_div4_layout.png"""

import argparse
import os
import sys

import klayout.lay as lay

# drawn layers shown, bottom to top (GDS layer, datatype)
SHOWN = [(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (66, 13)]


def render(gds, png, width, height):
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        raise SystemExit(f"render: no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(props)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1100)
    parser.add_argument("--height", type=int, default=520)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    sys.exit(main())
