# MIM coverage of the matched units
# Run it from the project root with klayout -zz -r layout/coverage.py, or with a Python that has
# the klayout module.
import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

GDS = "build/layout/cp.gds"
CELL = "cp"

# Layers of the sky130 GDS
LAYERS = {
    "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nwell": (64, 20),
}
TEXTS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
RESISTOR = (66, 13)
STACK = ["li", "m1", "m2", "m3", "m4"]
CUTS = ["mcon", "via1", "via2", "via3"]

# Matched groups by gate net and drain net
GROUPS = [
    ("IREF diodes", "VBN", "iref_foot"),
    ("sinks", "VBN", "sink_foot"),
    ("DN base", "dn_gate", "dn_foot"),
    ("DAC slice 0", "dn_gate", "slice0"),
    ("DAC slice 1", "dn_gate", "slice1"),
    ("DAC slice 2", "dn_gate", "slice2"),
    ("DAC slice 3", "dn_gate", "slice3"),
    ("DAC slice 4", "dn_gate", "slice4"),
    ("UP sources", "up_gate", "up_foot"),
    ("pMOS reference", "pmos_gate", "pmos_foot"),
]


def fail(message):
    print(f"coverage: {message}")
    sys.exit(1)


# Read the layout and find every layer
print(f"coverage: reading {GDS}")
layout = db.Layout()
layout.read(GDS)
cells = [cell for cell in layout.each_cell() if cell.name == CELL]
if not cells:
    fail(f"no cell {CELL} in {GDS}")
top = cells[0]
index = {}
for name, (layer, datatype) in list(LAYERS.items()) + [(f"{name} text", pair) for name, pair in TEXTS.items()]:
    found = layout.find_layer(layer, datatype)
    if found is None and not name.endswith("text"):
        fail(f"no {name} layer ({layer}/{datatype}) in {GDS}")
    index[name] = found

# Extract the nets that label the groups
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
regions = {name: l2n.make_layer(index[name], name) for name in LAYERS}

# Cut the poly resistor bodies out of the poly, which would otherwise join their ends
marker = layout.find_layer(*RESISTOR)
if marker is not None:
    regions["poly"] = regions["poly"] - l2n.make_layer(marker, "resistor")
diff = regions["diff"]
gate = diff & regions["poly"]
source_drain = diff - regions["poly"]
l2n.register(gate, "gate")
l2n.register(source_drain, "source_drain")
for name in ["poly", "source_drain"] + STACK + ["licon"] + CUTS:
    l2n.connect(source_drain if name == "source_drain" else regions[name])
l2n.connect(source_drain, regions["licon"])
l2n.connect(regions["poly"], regions["licon"])
l2n.connect(regions["licon"], regions["li"])
for lower, cut, upper in zip(STACK, CUTS, STACK[1:]):
    if cut == "via3":
        continue
    l2n.connect(regions[lower], regions[cut])
    l2n.connect(regions[cut], regions[upper])

# Land via3 on the MIM top plate where the cap layer lies under it, else on metal3
plate_cut = regions["via3"] & regions["capm"]
plain_cut = regions["via3"] - regions["capm"]
for region in (plate_cut, plain_cut):
    l2n.register(region)
    l2n.connect(region)
    l2n.connect(region, regions["m4"])
l2n.connect(regions["capm"])
l2n.connect(plate_cut, regions["capm"])
l2n.connect(plain_cut, regions["m3"])
for name in TEXTS:
    if index[f"{name} text"] is not None:
        l2n.connect(regions[name], l2n.make_text_layer(index[f"{name} text"], f"{name} text"))
l2n.extract_netlist()


def net_name(region, point):
    net = l2n.probe_net(region, point)
    return net.expanded_name() if net else ""


# Sort each unit into its group
capm = db.Region(top.begin_shapes_rec(index["capm"])).merged()
islands = db.Region(top.begin_shapes_rec(index["diff"])).merged()
units = {name: [] for name, _, _ in GROUPS}
dbu = layout.dbu
for channel in gate.merged().each():
    box = channel.bbox()
    centre = box.center()
    gate_net = net_name(regions["poly"], centre)
    island = [polygon for polygon in islands.each() if polygon.bbox().contains(centre)]
    if not island:
        continue
    island = db.Region(island[0])
    sides = source_drain & island
    nets = {net_name(source_drain, side.bbox().center()) for side in sides.each()}
    for name, group_gate, drain in GROUPS:
        if gate_net == group_gate and drain in nets:
            covered = (island & capm).area() / island.area()
            units[name].append((covered, box.left * dbu, box.bottom * dbu))

# Report each group
print(f"{'group':<16}{'units':>6}{'min %':>8}{'max %':>8}  worst unit")
for name, _, _ in GROUPS:
    found = units[name]
    if not found:
        fail(f"no unit of the {name} found; are its gate and drain nets labelled?")
    low = min(found)
    high = max(found)
    print(f"{name:<16}{len(found):>6}{100 * low[0]:>8.1f}{100 * high[0]:>8.1f}  at ({low[1]:.2f}, {low[2]:.2f})")
