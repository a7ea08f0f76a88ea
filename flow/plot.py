"""A picture of the routed iselda_cal (the stock flow's 6_final.gds) for the docs: doc/plots/flow_layout.png.

Usage: $PYTHON_EXE flow/plot.py [GDS] [PNG]   (make flow-plot; python with the klayout module)
Layers and colours are the flow platform's (sg13g2.lyp); the picture is 640 x 640 pixels, the die filling it.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/ihp-sg13g2/iselda_cal/base/6_final.gds"
PNG = ROOT / "doc/plots/flow_layout.png"


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else GDS
    png = Path(argv[2]) if len(argv) > 2 else PNG
    if not gds.is_file():
        print(f"no routed block: {gds} (run make flow)", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/ihp-sg13g2/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(png), 640, 640)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
