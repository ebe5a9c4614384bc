# Havlic layout pictures

# The script draws a drawn cell's GDS into a PNG for the documents. Run it as
# `make layout_picture`, or with the kit's KLayout set-up:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/havlic_core_png.py \
#       -rd cell=havlic_quench
# The cell defaults to havlic_core, and gds and output to the cell's GDS under
# build/layout and its picture in doc/.

import pya

# inputs
cell = globals().get("cell") or "havlic_core"
gds = globals().get("gds") or f"build/layout/{cell}.gds"
output = globals().get("output") or f"doc/{cell}_layout.png"

# largest picture, whose shape suits the core
MAXIMUM_WIDTH = 1400
MAXIMUM_HEIGHT = 760

# layers shown, bottom first: name, GDS layer, colour, stipple
SHOWN = [
    ("NWell", (31, 0), 0xb0b0b0, 1),
    ("Activ", (1, 0), 0x00c000, 0),
    ("GatPoly", (5, 0), 0xd00000, 0),
    ("Metal1", (8, 0), 0x4060ff, 2),
    ("Metal2", (10, 0), 0xc0a000, 3),
    ("Metal3", (30, 0), 0xa000c0, 5),
    ("Metal5", (67, 0), 0x00a0a0, 9),
    ("MIM", (36, 0), 0x806040, 4),
    ("TopMetal1", (126, 0), 0xff8000, 10),
]

# Show the main layers with fills on white.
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
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Write a picture small enough for the repository, shaped like the cell.
box = view.cellview(index).layout().top_cell().dbbox()
scale = min(MAXIMUM_WIDTH / box.width(), MAXIMUM_HEIGHT / box.height())
width = min(MAXIMUM_WIDTH, round(box.width() * scale * 1.05))
height = min(MAXIMUM_HEIGHT, round(box.height() * scale * 1.05))
view.save_image_with_options(output, width, height, 0, 0, 0, pya.DBox(), False)
print(f"picture: wrote {output}, generated from {gds}")
