# ------------------------------------------------------------------------------
# layout_boxes.py  --  dump flattened GDS layers as boxes for layout_rules.tcl
# ------------------------------------------------------------------------------
# Usage: klayout -b -r scripts/layout_boxes.py -rd path=IN.gds -rd out=OUT.boxes
# Every layer is flattened and merged. Each merged polygon is cut into
# horizontal bands (h) and into vertical bands (v), so that a band's width
# across its cut is the polygon's own width there.
import sys

import pya

LAYERS = [
    ("Activ", 1, 0), ("Cont", 6, 0), ("pSD", 14, 0), ("NWell", 31, 0),
    ("Metal1", 8, 0), ("Metal2", 10, 0), ("Metal3", 30, 0), ("Metal4", 50, 0),
    ("Metal5", 67, 0), ("TopMetal2", 134, 0),
]
SLICINGS = [("h", pya.Polygon.TD_htrapezoids), ("v", pya.Polygon.TD_vtrapezoids)]


def fail(message):
    sys.stderr.write("layout_boxes.py: %s\n" % message)
    sys.exit(1)


for name in ("path", "out"):
    if name not in globals():
        fail("missing -rd %s=..." % name)

layout = pya.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    fail("cannot read %s: %s" % (path, error))
tops = layout.top_cells()
if len(tops) != 1:
    fail("%s has %d top cells, expected one" % (path, len(tops)))
top = tops[0]
dbu = layout.dbu

lines = ["# layout_boxes.py: %s, top cell %s, um" % (path, top.name)]
count = 0
for name, number, datatype in LAYERS:
    lines.append("layer %s %d %d" % (name, number, datatype))
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    region = pya.Region(top.begin_shapes_rec(index)).merged()
    for polygon_id, polygon in enumerate(region.each()):
        for slicing, mode in SLICINGS:
            for piece in polygon.decompose_trapezoids(mode):
                if not piece.is_box():
                    fail("%s: a %s shape near %s is not Manhattan" % (path, name, piece.bbox()))
                box = piece.bbox()
                lines.append("band %s %s %d %.4f %.4f %.4f %.4f" % (
                    name, slicing, polygon_id,
                    box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
                count += 1
lines.append("end %d" % count)

with open(out, "w") as handle:
    handle.write("\n".join(lines) + "\n")
