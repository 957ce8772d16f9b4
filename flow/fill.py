# Kit fill of the routed SAR logic
#
# Run as: klayout -zz -r flow/fill.py -rd out_gds=FILLED.gds ROUTED.gds

import os
import re
import sys

import pya

MACROS = "ihp-sg13g2/libs.tech/klayout/tech/macros"
EDGE_SEAL = (39, 0)

# Space between metal fill squares (um), from Metal1 to Metal5
METAL_FILL_SPACE = (0.42, 0.42, 0.42, 1.0, 1.0)

DENSITY_LAYERS = (
    ("Activ", 1), ("GatPoly", 5), ("Metal1", 8), ("Metal2", 10), ("Metal3", 30),
    ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134),
)


def fail(message):
    print(f"fill: error: {message}", flush=True)
    sys.exit(1)


def kit_macro(name):
    path = os.path.join(os.environ.get("PDK_ROOT", ""), MACROS, f"sg13g2_filler_{name}.lym")
    if not os.path.isfile(path):
        fail(f"no kit fill macro {path}, set PDK_ROOT")
    return pya.Macro(path)


def density(layout, cell, layer, area):
    shapes = pya.Region()
    for datatype in (0, 22):
        index = layout.find_layer(layer, datatype)
        if index is not None:
            shapes += pya.Region(cell.begin_shapes_rec(index))
    return 100.0 * shapes.merged().area() / area


# Check the arguments and the loaded block
try:
    out_gds
except NameError:
    fail("set the output with -rd out_gds=FILE")
view = pya.CellView.active()
if view is None or not view.is_valid():
    fail("give the routed GDS on the command line")
layout = view.layout()
if len(layout.top_cells()) != 1:
    fail(f"expected one top cell, found {len(layout.top_cells())}")
block = layout.top_cell()
die = block.bbox()
seal = layout.layer(*EDGE_SEAL)
if not layout.begin_shapes(block, seal).at_end():
    fail("the block already holds EdgeSeal shapes")
print(f"fill: {block.name}, die {die.to_dtype(layout.dbu)}", flush=True)

# Draw a temporary seal ring whose hole is the die, because the kit's macros fill only
# inside the holes of EdgeSeal
ring = pya.Polygon(die.enlarged(1000, 1000))
ring.insert_hole(die)
block.shapes(seal).insert(ring)

# Set the metal fill spacing, which the macro asks for in a dialog and fixes in batch mode
metal = kit_macro("Metal")
text = metal.text
for number, space in enumerate(METAL_FILL_SPACE, start=1):
    if space < 0.42:
        fail(f"Metal{number} fill space {space} um is below M{number}Fil.b (0.42 um)")
    text, count = re.subn(rf"('distance_m{number}' => )[0-9.]+", rf"\g<1>{space}", text)
    if count != 1:
        fail(f"found {count} defaults for the Metal{number} fill space in the kit macro")
metal.text = text

# Fill Activ and GatPoly, Metal1 to Metal5 and both top metals
for name, macro in (("Activ and GatPoly", kit_macro("ActGatP")), ("Metal1 to Metal5", metal),
                    ("TopMetal1 and TopMetal2", kit_macro("TopMetal"))):
    print(f"fill: {name}", flush=True)
    macro.run()

# Remove the ring and write the filled block
layout.clear_layer(seal)
if block.bbox() != die:
    fail(f"fill reached outside the die: {block.bbox().to_dtype(layout.dbu)}")
layout.write(out_gds)
print(f"fill: wrote {out_gds}")

# Report the densities that the DRC deck will judge
area = die.area()
for name, layer in DENSITY_LAYERS:
    print(f"fill: {name} density {density(layout, block, layer, area):.1f}%")
