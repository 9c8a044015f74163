#!/usr/bin/env python3
"""Layout picture of the drawn core"""

import argparse
import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/layout/biquad_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/biquad_core_layout.png"))
    args = parser.parse_args(argv)
    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        raise SystemExit(f"layout_picture: no layout {gds}; run make layout first")
    layers = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    # draw every level with the kit's layer colours on white
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, 900, 690)
    print(f"layout_picture: wrote {args.out}")


if __name__ == "__main__":
    main()
