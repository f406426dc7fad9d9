# run by klayout -zz -rd gds=file.gds -rd png=file.png [-rd width=1200] -r layout/png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
view.zoom_box(box)
size = int(globals().get("width", 1200))
view.save_image(png, size, int(size * box.height() / box.width()))
