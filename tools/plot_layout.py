# klayout -zz -r tools/plot_layout.py -rd gds=GDS -rd png=PNG
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# metals and MIM only, so the floorplan reads at a small size
shown = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (1, 0), (5, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 700)
