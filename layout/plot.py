# ----------------------------------------------------------------------------------------------
# plot.py: the drawn core cells side by side, kit colours
# ----------------------------------------------------------------------------------------------
import os
import sys

# KLayout's Python modules, so run with the Python that holds them ($PYTHON_EXE)
import klayout.db as db
import klayout.lay as lay

out, gds = sys.argv[1], sys.argv[2:]    # OUT.png, then one GDS a cell
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# ---- layout
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("autern_core")
text = ly.layer(235, 4)        # names on the boundary layer, which the kit's colours show

# cells in a row, 20 um apart, names above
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

# ---- render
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
