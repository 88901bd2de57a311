# cp layout picture
# Generates doc/cp_layout.png from build/layout/cp.gds. Run it from the project root with
# klayout -zz -r layout/render.py, or with a Python that has the klayout module.
import os

try:
    import pya as lay
    db = lay
except ImportError:
    import klayout.db as db
    import klayout.lay as lay

GDS = "build/layout/cp.gds"
PNG = "doc/cp_layout.png"
WIDTH = 800

# Layer, datatype, colour, dither pattern (0 solid, 5 and 9 hatched), frame only
LAYERS = [
    (64, 20, 0xd8cc88, 5, False),   # nwell
    (65, 20, 0x2e9e3e, 0, False),   # diffusion
    (66, 20, 0xd03030, 5, False),   # poly
    (68, 20, 0x3060e0, 5, False),   # metal1
    (69, 20, 0xb040c0, 9, False),   # metal2
    (89, 44, 0x606060, 1, True),    # MIM cap layer, outline only
    (71, 20, 0x202020, 1, True),    # metal4, outline only
]

print(f"render: reading {GDS}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, False)
view.clear_layers()
for layer, datatype, colour, pattern, frame in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.frame_color = colour
    node.fill_color = colour
    node.dither_pattern = pattern
    node.transparent = frame
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()

# Keep the picture's aspect that of the cell
box = view.cellview(0).layout().top_cell().dbbox()
height = round(WIDTH * box.height() / box.width())
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, WIDTH, height, 0, 1, 0, box.enlarged(1.0, 1.0), False)
print(f"render: wrote {PNG}, {WIDTH} x {height} px, {os.path.getsize(PNG)} bytes")
