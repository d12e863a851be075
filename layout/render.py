# ----------------------------------------------------------------------
# render.py    Plot of the drawn detector from its GDS
# ----------------------------------------------------------------------
"""Writes doc/plots/detector_layout.png from build/layout/detector.gds.

Run by `make layout-plot` with $PYTHON_EXE, whose Python has KLayout.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/detector.gds"
PNG = "doc/plots/detector_layout.png"
CELL = "detector"
WIDTH = 1000

# Layers shown, as GDS layer/datatype, bottom first
SHOWN = [
    (64, 20),   # nwell
    (65, 20),   # diffusion
    (66, 20),   # poly
    (67, 20),   # li
    (68, 20),   # metal1
    (69, 20),   # metal2
    (70, 20),   # metal3
    (89, 44),   # capm
    (71, 20),   # metal4
    (97, 44),   # capm2
    (72, 20),   # metal5
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    if not os.path.exists(gds):
        sys.exit(f"render: {gds} is missing; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(CELL)
    if top is None:
        sys.exit(f"render: {gds} has no cell {CELL}")
    view.select_cell(top.cell_index(), index)

    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)
    shown = set(SHOWN)
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(layer, props)
        layer.next()

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(WIDTH * box.height() / max(box.width(), 1e-9)) + 1
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, db.DBox(), False)
    print(f"render: {png}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
