"""Picture of the drawn core for the docs: doc/spuatt_core.png, written from the GDS that
`make layout` builds, with the kit's KLayout layer colours. Run with a Python that has the
klayout module ($PYTHON_EXE):  make layout-png
"""
import argparse
import os
import sys

import klayout.lay as lay


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", default="build/layout/spuatt_core.gds")
    ap.add_argument("--png", default="doc/spuatt_core.png")
    ap.add_argument("--pixels", type=int, default=900)
    args = ap.parse_args()
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (args.gds, lyp):
        if not os.path.isfile(path):
            sys.exit(f"layout_png: {path} is missing")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.pixels, args.pixels)
    print(f"wrote {args.png} from {args.gds}")


if __name__ == "__main__":
    main()
