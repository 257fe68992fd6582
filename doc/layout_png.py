# Layout picture for the README
# Run by make layout-png: klayout -zz -r doc/layout_png.py -rd gds=GDS -rd png=PNG

import pya

WIDTH = 640

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
if pya.Technology.has_technology("sg13g2"):
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.zoom_fit()

# Write a small PNG
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
print(f"layout_png: wrote {png} ({WIDTH} x {height})")
