# Picture of a layout for the documents, run by KLayout:
#   klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG -rd lyp=LAYER_PROPERTIES
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Implants, wells and markers cover the devices in the picture, so only
# diffusion, poly and the routing layers stay visible.
shown = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (64, 20), (68, 5), (69, 5), (70, 5), (71, 5)}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if (props.source_layer, props.source_datatype) not in shown:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
view.save_image(png, 1000, 1000)
