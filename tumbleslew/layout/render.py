# A PNG of a drawn cell, for the datasheet:
#   klayout -zz -r tumbleslew/layout/render.py -rd gds=CELL.gds -rd png=CELL.png [-rd width=900]
import klayout.lay as lay

size = int(globals().get("width", 900))
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
view.save_image(png, size, max(100, round(size * box.height() / box.width())))
