#!/usr/bin/env python3
"""Draws build/layout/int_bp.gds to doc/plots/int_bp_layout.png with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

GDS = "build/layout/int_bp.gds"
PNG = "doc/plots/int_bp_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    if not os.path.isfile(GDS):
        print(f"int_bp_plot: {GDS} is missing; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, 800)
    return 0


if __name__ == "__main__":
    sys.exit(main())
