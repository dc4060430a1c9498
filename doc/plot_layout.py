#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_layout.py: makes doc/ppf_rcpf_layout.png from the drawn core
# ------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS   = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH    = 1600
HEIGHT   = 860

# metals, vias, MIM, poly, active and n-well only: implants and blocks
# hide the wiring
SHOWN = {(1, 0), (31, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0),
         (36, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0), (128, 0)}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current().dup()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(entry, props)
        entry.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(argv[2], WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    print(f"wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
