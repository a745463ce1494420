# Writes a PNG of one drawn block for the docs, in the kit's layer colours:
# klayout -zz -rd gds=IN -rd png=OUT -rd lyp=LAYERS [-rd height=PIXELS] -r layout/snapshot.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, int(globals().get("height", 600)))
