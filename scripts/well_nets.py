# ------------------------------------------------------------------------------
# well_nets.py  --  n-wells of a layout with their tap nets
# ------------------------------------------------------------------------------
# Usage: klayout -b -r scripts/well_nets.py -rd paths="A.gds B.gds" -rd out=OUT.wells
import sys

import pya

# Conductors from the well up to TopMetal2, bottom first. Poly, the source
# and drain diffusion and the MIM plates are left out, so that no device
# joins two nets.
WELL = (31, 0)
CONDUCTORS = [
    ("Cont", 6, 0), ("Metal1", 8, 0), ("Via1", 19, 0), ("Metal2", 10, 0),
    ("Via2", 29, 0), ("Metal3", 30, 0), ("Via3", 49, 0), ("Metal4", 50, 0),
    ("Via4", 66, 0), ("Metal5", 67, 0), ("TopVia1", 125, 0),
    ("TopMetal1", 126, 0), ("TopVia2", 133, 0), ("TopMetal2", 134, 0),
]
ACTIV = (1, 0)
GATPOLY = (5, 0)
NOT_N_PLUS = [(14, 0), (7, 21)]

# Labels are read from the drawing, pin and text purposes
LABELS = {
    "NWell": [(31, 0), (31, 2), (31, 25)],
    "Metal1": [(8, 0), (8, 2), (8, 25)],
    "Metal2": [(10, 0), (10, 2), (10, 25)],
    "Metal3": [(30, 0), (30, 2), (30, 25)],
    "Metal4": [(50, 0), (50, 2), (50, 25)],
    "Metal5": [(67, 0), (67, 2), (67, 25)],
    "TopMetal1": [(126, 0), (126, 2), (126, 25)],
    "TopMetal2": [(134, 0), (134, 2), (134, 25)],
}


def fail(message):
    sys.stderr.write("well_nets.py: %s\n" % message)
    sys.exit(1)


def index_of(layout, number, datatype):
    return layout.layer(number, datatype)


def wells_of(path):
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail("cannot read %s: %s" % (path, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        fail("%s has %d top cells, expected one" % (path, len(tops)))
    top = tops[0]
    top.flatten(True)
    dbu = layout.dbu

    # connectivity from the well up
    netlister = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    nwell = netlister.make_layer(index_of(layout, *WELL), "NWell")
    activ = netlister.make_layer(index_of(layout, *ACTIV), "Activ")
    gatpoly = netlister.make_layer(index_of(layout, *GATPOLY), "GatPoly")
    n_plus = activ.dup()
    for number, datatype in NOT_N_PLUS:
        n_plus -= netlister.make_layer(index_of(layout, number, datatype))
    n_tap = (n_plus & nwell) - gatpoly
    netlister.register(n_tap, "ntap")

    conductors = {}
    for name, number, datatype in CONDUCTORS:
        conductors[name] = netlister.make_layer(index_of(layout, number, datatype), name)

    chain = [nwell, n_tap] + [conductors[name] for name, _, _ in CONDUCTORS]
    for region in chain:
        netlister.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        netlister.connect(lower, upper)
    netlister.extract_netlist()

    # labels to nets
    names = {}
    for layer_name, sources in LABELS.items():
        region = nwell if layer_name == "NWell" else conductors[layer_name]
        for number, datatype in sources:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                text = shape.text
                net = netlister.probe_net(region, pya.Point(text.x, text.y))
                if net is None:
                    fail("%s: label %s at %.3f %.3f is off %s" % (
                        path, text.string, text.x * dbu, text.y * dbu, layer_name))
                names.setdefault(net.cluster_id, set()).add(text.string)

    # each merged well and the net of its taps
    wells = pya.Region(top.begin_shapes_rec(index_of(layout, *WELL))).merged()
    lines = ["cell %s" % top.name]
    count = 0
    for polygon in wells.each():
        inside = polygon.decompose_trapezoids(pya.Polygon.TD_htrapezoids)[0].bbox().center()
        net = netlister.probe_net(nwell, inside)
        if net is None:
            fail("%s: no net under the well at %.3f %.3f" % (path, inside.x * dbu, inside.y * dbu))
        taps = n_tap.interacting(pya.Region(polygon)).count()
        labels = sorted(names.get(net.cluster_id, []))
        box = polygon.bbox()
        lines.append("well %d %.6f %.6f %d %.3f %.3f %.3f %.3f %s" % (
            count, polygon.area() * dbu * dbu, polygon.perimeter() * dbu, taps,
            box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu,
            ",".join(labels) if labels else "-"))
        count += 1
    lines.append("end %d" % count)
    return lines


# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------
for name in ("paths", "out"):
    if name not in globals():
        fail("missing -rd %s=..." % name)

lines = ["# well_nets.py: n-wells and tap nets, um"]
for path in paths.split():
    lines.extend(wells_of(path))

with open(out, "w") as handle:
    handle.write("\n".join(lines) + "\n")
