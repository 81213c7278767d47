"""doc/layout.png: the drawn core cells from their GDS, side by side at one scale, in the kit's colours.

    $PYTHON_EXE layout/plot.py OUT.png build/gds/sw.gds build/gds/drv_out.gds ...

Reads each GDS into one layout (each top cell copied with its hierarchy), places the cells in a row
with 20 um between them and their names above, and renders it with KLayout's layout view.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

out, gds = sys.argv[1], sys.argv[2:]
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("autern_core")
text = ly.layer(235, 4)        # names on the boundary layer, which the kit's colours show
x = 0.0
for path in gds:
    src = db.Layout()
    src.read(path)
    cell = src.top_cell()
    copy = ly.create_cell(cell.name)
    copy.copy_tree(cell)
    box = copy.dbbox()
    top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    top.shapes(text).insert(db.DText(f"{cell.name} {box.width():.0f}x{box.height():.0f}",
                                     db.DTrans(x, box.height() + 4)))
    x += box.width() + 20.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-font", "1")
view.set_config("default-text-size", "4")
view.show_layout(ly, False)
view.load_layer_props(kit)
view.max_hier()
view.zoom_fit()
view.save_image(out, 2400, 560)
print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")
