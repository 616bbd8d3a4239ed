# Cell picture for the datasheets, run as: klayout -zz -r picture.py -rd gds=... -rd png=... -rd lyp=...
import pya

# Take the width from -rd width=..., 400 pixels unless given
WIDTH = int(globals().get("width", 400))

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Keep the cell's aspect in the picture
box = view.active_cellview().cell.dbbox()
height = max(1, round(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)
print(f"picture: wrote {png} ({WIDTH} x {height})")
