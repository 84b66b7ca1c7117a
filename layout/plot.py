import os

import pya

SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (8, 25), (10, 25), (30, 25)}

gds = globals().get("gds", "build/layout/lna_core.gds")
png = globals().get("png", "doc/lna_core_layout.png")
properties = globals().get("lyp", f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for path in (gds, properties):
    if not os.path.exists(path):
        raise RuntimeError(f"no file at {path}")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.max_hier()

# Contacts, vias, implants other than pSD and PCell markers only clutter a picture this small.
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if not node.has_children():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = 900
view.save_image(png, int(height * box.width() / box.height()) + 20, height + 20)
print(f"wrote {png}")
