# ------------------------------------------------------------------------------
# resistor_layers.py  --  add rppd and rhigh marker layers to a GDS
# ------------------------------------------------------------------------------
# Usage: klayout -b -r layout/resistor_layers.py -rd source=IN.gds
#            -rd boxes=IN.resistors -rd target=OUT.gds
# Each line of the boxes file is "rppd|rhigh x1 y1 x2 y2" in um of the top cell.
# Magic writes these resistors without EXTBlock (111/0), rppd without pSD
# (14/0) and rhigh without nSD (7/0), so both decks miss the devices.
import sys

import pya

GROW_UM = 0.18
LAYERS = {
    "rppd": [(14, 0), (111, 0)],
    "rhigh": [(14, 0), (7, 0), (111, 0)],
}

def fail(message):
    sys.stderr.write("resistor_layers.py: %s\n" % message)
    sys.exit(1)

for name in ("source", "boxes", "target"):
    if name not in globals():
        fail("missing -rd %s=..." % name)

layout = pya.Layout()
try:
    layout.read(source)
except RuntimeError as error:
    fail("cannot read %s: %s" % (source, error))
tops = layout.top_cells()
if len(tops) != 1:
    fail("%s has %d top cells, expected one" % (source, len(tops)))
top = tops[0]
dbu = layout.dbu

try:
    with open(boxes) as handle:
        lines = [line.split() for line in handle if line.strip()]
except OSError as error:
    fail(str(error))
# An empty list is a cell drawn without rppd or rhigh (lna_cin), written
# unchanged. A missing list still fails above.

for number, fields in enumerate(lines, 1):
    if len(fields) != 5 or fields[0] not in LAYERS:
        fail("%s line %d: '%s' is not 'rppd|rhigh x1 y1 x2 y2'" % (boxes, number, " ".join(fields)))
    try:
        x1, y1, x2, y2 = (float(value) for value in fields[1:])
    except ValueError:
        fail("%s line %d: coordinates are not numbers" % (boxes, number))
    if x2 <= x1 or y2 <= y1:
        fail("%s line %d: empty box" % (boxes, number))
    grown = pya.DBox(x1 - GROW_UM, y1 - GROW_UM, x2 + GROW_UM, y2 + GROW_UM)
    for layer, datatype in LAYERS[fields[0]]:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(grown.to_itype(dbu))

layout.write(target)
print("resistor_layers.py: %d resistors marked in %s" % (len(lines), target))
