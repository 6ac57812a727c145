"""Picture of the drawn cells"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["lp_integrator", "lp_sc", "lp_mux", "lp_divider", "lp_ladder", "lp_vco", "lp_bias"]
SHOWN = [(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (66, 13)]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/cells_layout.png")

    # place the cells side by side
    layout = db.Layout()
    top = layout.create_cell("lapperiod_cells")
    x = 0.0
    for name in CELLS:
        print(f"layout_png: reading {gds / name}.gds")
        layout.read(str(gds / f"{name}.gds"))
        cell = layout.cell(name)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + 20.0
    merged = gds.parent / "lapperiod_cells.gds"
    layout.write(str(merged))

    # draw the main layers only
    view = lay.LayoutView()
    view.load_layout(str(merged), True)
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1400, 700)
    print(f"layout_png: wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
