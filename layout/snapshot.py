# PNG of a drawn cell: klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG -rd lyp=LYP
import pya

HEIGHT = 1200

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# a tall column keeps its own aspect, with a little room either side
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, max(120, int(HEIGHT * box.width() / box.height()) + 40), HEIGHT)
