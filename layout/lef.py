import sys
from collections import defaultdict

import klayout.db as db

MACRO = "gain_core"

# lef name: gds layer, from the kit's layer map
METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
DRAWING = 0
LABEL_PURPOSES = (0, 2, 25)

# in the order of the schematic's .subckt line
PORTS = {
    "b1": ("INPUT", "ANALOG"),
    "b2": ("INPUT", "ANALOG"),
    "b3": ("INPUT", "ANALOG"),
    "b4": ("INPUT", "ANALOG"),
    "c1": ("OUTPUT", "ANALOG"),
    "c2": ("OUTPUT", "ANALOG"),
    "c3": ("OUTPUT", "ANALOG"),
    "c4": ("OUTPUT", "ANALOG"),
    "m1a": ("INOUT", "ANALOG"),
    "m2a": ("INOUT", "ANALOG"),
    "m3a": ("INOUT", "ANALOG"),
    "m4a": ("INOUT", "ANALOG"),
    "m1b": ("INOUT", "ANALOG"),
    "m2b": ("INOUT", "ANALOG"),
    "m3b": ("INOUT", "ANALOG"),
    "m4b": ("INOUT", "ANALOG"),
    "vbb": ("OUTPUT", "ANALOG"),
    "iref": ("INPUT", "ANALOG"),
    "idac": ("INPUT", "ANALOG"),
    "nbias": ("INPUT", "ANALOG"),
    "ncas": ("INPUT", "ANALOG"),
    "vcas": ("INPUT", "ANALOG"),
    "vsw": ("INPUT", "ANALOG"),
    "vcc": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "vq": ("INPUT", "ANALOG"),
}


def labels(layout, top):
    """{port: [(metal, point)]} from the top cell's texts on metal."""
    found = defaultdict(list)
    for metal, number in METALS.items():
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                found[shape.text_string].append((metal, shape.text_pos))
    return found


def metal_regions(layout, top):
    regions = {}
    for metal, number in METALS.items():
        index = layout.find_layer(number, DRAWING)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        regions[metal] = region.merged()
    return regions


def pin_shapes(regions, found):
    """{port: {metal: the merged metal under its labels}}."""
    shapes = defaultdict(lambda: defaultdict(db.Region))
    for port, places in found.items():
        for metal, point in places:
            under = regions[metal].interacting(db.Texts([db.Text(port, db.Trans(point))]))
            if under.is_empty():
                sys.exit(f"{MACRO}: label {port} at {point} is on no {metal}")
            shapes[port][metal] += under

    for metal in METALS:
        taken = db.Region()
        for port in shapes:
            region = shapes[port].get(metal, db.Region())
            if not (region & taken).is_empty():
                sys.exit(f"{MACRO}: {port} shares its {metal} with another port's label")
            taken += region
    return shapes


def um(value):
    return f"{round(value, 3) + 0.0:.3f}"


def rectangles(region):
    for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if piece.is_box():
            yield "RECT", [piece.bbox().p1, piece.bbox().p2]
        else:
            yield "POLYGON", list(piece.each_point_hull())


def geometry(regions, dbu, indent):
    lines = []
    for metal in METALS:
        region = regions.get(metal)
        if region is None or region.is_empty():
            continue
        lines.append(f"{indent}LAYER {metal} ;")
        for kind, points in rectangles(region):
            numbers = " ".join(f"{um(point.x * dbu)} {um(point.y * dbu)}" for point in points)
            lines.append(f"{indent}  {kind} {numbers} ;")
    return lines


def abstract(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(MACRO)
    if top is None:
        sys.exit(f"{path} holds no cell {MACRO}")
    dbu = layout.dbu
    box = top.dbbox()

    found = labels(layout, top)
    unknown = sorted(set(found) - set(PORTS))
    missing = [port for port in PORTS if port not in found]
    if unknown or missing:
        sys.exit(f"{MACRO}: labels with no port entry: {unknown}; ports with no label: {missing}")

    regions = metal_regions(layout, top)
    pins = pin_shapes(regions, found)

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {MACRO}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {MACRO} ;",
        f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
    ]
    for port, (direction, use) in PORTS.items():
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
            "    PORT",
            *geometry(pins[port], dbu, "      "),
            "    END",
            f"  END {port}",
        ]

    obstructions = {}
    for metal, region in regions.items():
        covered = sum((pins[port][metal] for port in pins if metal in pins[port]), db.Region())
        obstructions[metal] = region - covered
    lines += ["  OBS", *geometry(obstructions, dbu, "    "), "  END", f"END {MACRO}", "", "END LIBRARY", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lef.py GDS LEF")
    text = abstract(sys.argv[1])
    with open(sys.argv[2], "w") as output:
        output.write(text)
