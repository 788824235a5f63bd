# klayout -b -r picture.py -rd gds=CELL.gds -rd png=CELL.png -rd lyp=sky130A.lyp
# A picture of a cell for its datasheet reader (under build/, never committed).
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 1000)
