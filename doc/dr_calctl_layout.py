"""Writes doc/dr_calctl_layout.png, a picture of the routed calibration logic, from the
stock flow's build/flow/results/sky130hd/dr_calctl/base/6_final.gds (logic/run_flow.sh first).

    $PYTHON_EXE doc/dr_calctl_layout.py"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "dr_calctl" / "base" / "6_final.gds"
LYP = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd" / "sky130hd.lyp"
PNG = ROOT / "doc" / "dr_calctl_layout.png"
# shown: nwell, li1 and met1 to met4 drawing; labels, pins and fill shapes hidden
SHOWN = {(64, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main():
    if not GDS.is_file():
        sys.exit(f"error: {GDS} is missing: run logic/run_flow.sh first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    if LYP.is_file():
        view.load_layer_props(str(LYP))
    top = view.cellview(0).layout().cell("dr_calctl")
    if top is None:
        sys.exit(f"error: {GDS} has no cell dr_calctl")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.set_config("text-visible", "false")
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.zoom_fit()
    view.save_image(str(PNG), 700, 700)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
