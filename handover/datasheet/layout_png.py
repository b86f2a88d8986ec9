# handover/datasheet/layout_png.py -- KLayout batch script: a PNG view of a GDS, all
# hierarchy levels, with the kit's layer colours (read where the kit lies).
#   klayout -zz -r handover/datasheet/layout_png.py -rd gds=F.gds -rd png=F.png -rd lyp=K.lyp -rd top=CELL
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
cv = view.active_cellview()
layout = cv.layout()
cell = layout.cell(top)
if cell is None:
    raise RuntimeError("%s has no cell %s" % (gds, top))
cv.cell = cell
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
bb = cell.dbbox()
# keep the aspect ratio of the cell, about 640 pixels on the long side
w = 640
h = max(120, int(w * bb.height() / bb.width())) if bb.width() >= bb.height() else w
if bb.height() > bb.width():
    w = max(120, int(h * bb.width() / bb.height()))
view.save_image(png, w, h)
print("LAYOUT-PNG %s %dx%d bbox %.1f x %.1f um" % (png, w, h, bb.width(), bb.height()))
