# run by klayout -zz -rd gds=file.gds -rd png=file.png [-rd width=1200] -r layout/png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
size = int(globals().get("width", 1200))
box = view.box()
view.save_image(png, size, max(200, int(size * box.height() / max(box.width(), 1e-9))))
