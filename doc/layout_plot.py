"""Writes doc/dr_intcore_layout.png, a picture of the drawn integrator core, from
build/gds/dr_intcore.gds (make layout first).

    python3 doc/layout_plot.py"""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "dr_intcore.gds"
PNG = ROOT / "doc" / "dr_intcore_layout.png"


def main():
    if not GDS.is_file():
        sys.exit(f"error: {GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    layout = view.cellview(0).layout()
    top = layout.cell("dr_intcore")
    if top is None:
        sys.exit(f"error: {GDS} has no cell dr_intcore")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 900, 600)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
