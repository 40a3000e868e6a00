# Generates doc/gm_array_layout.png from build/layout/gm_array.gds: the row's left end, with the end
# dummy and the slices xs31 and xs29 whole. Run with `make layout-png` after `make layout`.
import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/gm_array.gds"
PNG = "doc/gm_array_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS)
view.load_layer_props(PROPERTIES)
view.max_hier()

# pitch and height from the placed units
layout = view.cellview(0).layout()
row = layout.cell("gm_array")
origins = sorted(instance.dcplx_trans.disp.x for instance in row.each_inst())
pitch = origins[1] - origins[0]
height = layout.cell("gm_unit").dbbox().top
view.zoom_box(db.DBox(-0.5, -0.8, 3 * pitch + 0.5, height + 0.6))
view.save_image(PNG, 1400, 800)
print(f"wrote {PNG}")
