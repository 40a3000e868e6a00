# Generates doc/CELL_layout.png from build/layout/CELL.gds, for the cell given by -rd cell=CELL
# (default gm_array). The array is shown at its row's left end, with the end dummy and the slices
# xs31 and xs29 whole; every other cell is shown whole. Run with `make layout-png`.
import os

import klayout.db as db
import klayout.lay as lay

CELL = globals().get("cell", "gm_array")
GDS = f"build/layout/{CELL}.gds"
PNG = f"doc/{CELL}_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS)
view.load_layer_props(PROPERTIES)
view.max_hier()

layout = view.cellview(0).layout()
if CELL == "gm_array":
    # pitch and height from the placed units
    row = layout.cell("gm_array")
    origins = sorted(instance.dcplx_trans.disp.x for instance in row.each_inst())
    pitch = origins[1] - origins[0]
    height = layout.cell("gm_unit").dbbox().top
    box = db.DBox(-0.5, -0.8, 3 * pitch + 0.5, height + 0.6)
    size = (1400, 800)
else:
    box = layout.cell(CELL).dbbox().enlarged(0.5, 0.5)
    size = (1200, max(300, min(1200, round(1200 * box.height() / box.width()))))
view.zoom_box(box)
view.save_image(PNG, *size)
print(f"wrote {PNG}")
