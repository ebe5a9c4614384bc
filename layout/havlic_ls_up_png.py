# Havlic level shifter up picture

# The script draws the shifter's GDS into a PNG for the documents. Run it as
# `make ls_up_picture`, or with the kit's KLayout set-up:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/havlic_ls_up_png.py \
#       -rd gds=build/layout/havlic_ls_up.gds -rd output=doc/havlic_ls_up_layout.png

import pya

# inputs
gds = globals().get("gds") or "build/layout/havlic_ls_up.gds"
output = globals().get("output") or "doc/havlic_ls_up_layout.png"

# layers shown, bottom first: name, GDS layer, colour, stipple
SHOWN = [
    ("NWell", (31, 0), 0xb0b0b0, 1),
    ("ThickGateOx", (44, 0), 0xe0c0e0, 12),
    ("Activ", (1, 0), 0x00c000, 0),
    ("GatPoly", (5, 0), 0xd00000, 0),
    ("Cont", (6, 0), 0x000000, 0),
    ("Metal1", (8, 0), 0x4060ff, 2),
    ("Via1", (19, 0), 0x404040, 0),
    ("Metal2", (10, 0), 0xc0a000, 3),
]

# Show the layers with fills on white, and the port names.
print(f"picture: reading {gds}")
view = pya.LayoutView()
index = view.load_layout(gds, True)
view.clear_layers()
for name, (layer, datatype), colour, stipple in SHOWN:
    props = pya.LayerPropertiesNode()
    props.name = name
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
for name, layer in (("Metal1 labels", (8, 25)), ("Metal2 labels", (10, 25))):
    props = pya.LayerPropertiesNode()
    props.name = name
    props.source = f"{layer[0]}/{layer[1]}@{index + 1}"
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.4")
view.max_hier()
view.zoom_fit()

# Write a picture small enough for the repository.
view.save_image_with_options(output, 800, 760, 0, 0, 0, pya.DBox(), False)
print(f"picture: wrote {output}, generated from {gds}")
