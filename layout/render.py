# Renders the drawn core to a PNG with the kit's layer colours:
# klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG -rd lyp=LYP
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# Implants, blocks and markers hide the devices, so only conductors and wells are shown.
shown = {"Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
         "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "NWell", "MIM", "Substrate"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = properties.name.split(".")[0] in shown and properties.name.endswith("drawing")
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 1000)
