# ---------------------------------------------------------------------------
# lef.py  LEF abstract of one row cell from its GDS
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from pindo import tech
from pindo.layout import nets

# ---------------------------------------------------------------------------
# conventions
# ---------------------------------------------------------------------------

METAL1_NAME = "Metal1"
VIA1_NAME   = "Via1"
METAL2_NAME = "Metal2"

# layers that go to the pin of their net, and their names in nets.extract
ROUTED = (
    (VIA1_NAME,   tech.VIA1,   "via1"),
    (METAL2_NAME, tech.METAL2, "metal2"),
)

#             kind      direction  use       abutment
PORT_KINDS = {
    "input":  ("INPUT",  "SIGNAL", False),
    "output": ("OUTPUT", "SIGNAL", False),
    "inout":  ("INOUT",  "SIGNAL", False),
    "power":  ("INOUT",  "POWER",  True),
    "ground": ("INOUT",  "GROUND", True),
}

RAILS = {
    "power":  tech.VDD_RAIL,
    "ground": tech.VSS_RAIL,
}


class LefError(RuntimeError):
    pass


def layer_text(layer):
    return f"{layer[0]}/{layer[1]}"


def to_dbu(value_um):
    return int(round(value_um / tech.DBU))


def coordinate(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    text = f"{whole}.{fraction:03d}".rstrip("0").rstrip(".")
    return sign + text if text != "0" else "0"


def point_text(point):
    return f"({coordinate(point.x)}, {coordinate(point.y)})"


# ---------------------------------------------------------------------------
# ports
# ---------------------------------------------------------------------------


def parse_ports(spec):
    """Ordered list of (name, kind) from "A:input X:output ..." or pairs."""
    if isinstance(spec, str):
        spec = spec.split()
    elif isinstance(spec, dict):
        spec = list(spec.items())
    ports = []
    for item in spec:
        if isinstance(item, str):
            name, colon, kind = item.partition(":")
            if not colon:
                raise LefError(f"port {item!r} has no kind; write NAME:KIND")
        else:
            name, kind = item
        kind = kind.lower()
        if not name:
            raise LefError(f"port {item!r} has no name")
        if kind not in PORT_KINDS:
            raise LefError(f"port {name} has kind {kind!r}; "
                           f"use one of {', '.join(PORT_KINDS)}")
        if name in [known for known, _ in ports]:
            raise LefError(f"port {name} is listed twice")
        ports.append((name, kind))
    if not ports:
        raise LefError("no ports given")
    return ports


# ---------------------------------------------------------------------------
# layout reading
# ---------------------------------------------------------------------------


def read_cell(gds_path, cell_name):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"GDS file {gds_path} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds_path}: {error}") from error
    if abs(layout.dbu - tech.DBU) > 1e-9:
        raise LefError(f"{gds_path} has database unit {layout.dbu} um, expected {tech.DBU}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path} has no cell {cell_name}")
    return layout, cell


def region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    texts = db.Texts(cell.begin_shapes_rec(index))
    found = [(text.string, db.Point(text.x, text.y)) for text in texts.each()]
    return sorted(found, key=lambda item: (item[0], item[1].x, item[1].y))


def cell_size(cell):
    boundary = region(cell, tech.PR_BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"cell {cell.name} has no prBoundary on {layer_text(tech.PR_BOUNDARY)}")
    if boundary.count() != 1 or not next(boundary.each()).is_box():
        raise LefError(f"prBoundary of {cell.name} is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"prBoundary of {cell.name} starts at "
                       f"{point_text(box.p1)}, not at the origin")
    if box.height() != to_dbu(tech.ROW_HEIGHT):
        raise LefError(f"cell {cell.name} is {coordinate(box.height())} um high, "
                       f"rows are {tech.ROW_HEIGHT} um")
    site = to_dbu(tech.SITE_WIDTH)
    if box.width() % site:
        raise LefError(f"cell {cell.name} is {coordinate(box.width())} um wide, "
                       f"not a multiple of the {tech.SITE_WIDTH} um site")
    return box.width(), box.height()


def pin_polygons(cell, ports, width):
    """Merged 8/2 polygons of each port, keyed by port name."""
    kinds = dict(ports)
    pins = list(region(cell, tech.METAL1_PIN).each())
    texts = labels(cell, tech.METAL1_PIN)

    # every port labelled on the pin layer
    labelled = {name for name, _ in texts}
    for name, _ in ports:
        if name not in labelled:
            elsewhere = [layer for layer in (tech.METAL1_TEXT, tech.METAL1)
                         if name in {text for text, _ in labels(cell, layer)}]
            hint = f" (it is labelled on {layer_text(elsewhere[0])})" if elsewhere else ""
            raise LefError(f"port {name} has no label on Metal1 pin "
                           f"{layer_text(tech.METAL1_PIN)}{hint}")

    # label to pin shape
    owner = {}
    for name, point in texts:
        if name not in kinds:
            raise LefError(f"label {name!r} on {layer_text(tech.METAL1_PIN)} at "
                           f"{point_text(point)} is not a listed port")
        hits = [index for index, polygon in enumerate(pins) if polygon.inside(point)]
        if not hits:
            raise LefError(f"label {name} at {point_text(point)} lies on no pin shape "
                           f"on {layer_text(tech.METAL1_PIN)}")
        for index in hits:
            if owner.setdefault(index, name) != name:
                raise LefError(f"pin shape at {point_text(pins[index].bbox().p1)} "
                               f"carries labels {owner[index]} and {name}")

    for index, polygon in enumerate(pins):
        if index not in owner:
            raise LefError(f"pin shape at {point_text(polygon.bbox().p1)} on "
                           f"{layer_text(tech.METAL1_PIN)} has no label")

    shapes = {name: [pins[index] for index in sorted(owner) if owner[index] == name]
              for name, _ in ports}

    # rails must be pins of the supply ports for abutment
    for name, kind in ports:
        if kind in RAILS:
            bottom, top = (to_dbu(value) for value in RAILS[kind])
            rail = db.Region(db.Box(0, bottom, width, top))
            if not (rail - db.Region(shapes[name])).is_empty():
                raise LefError(f"{kind} port {name} does not cover the rail at "
                               f"y {coordinate(bottom)} to {coordinate(top)} "
                               f"across the cell")
    return shapes


def routed_shapes(layout, cell, ports):
    """Via1 and Metal2 polygons by layer name, each under the port of its
    net or under OBS (key None)."""
    try:
        found = nets.extract(layout, cell, join=True)
    except nets.NetError as error:
        raise LefError(str(error)) from error
    names = [name for name, _ in ports]
    routed = {}
    for lef_name, layer, key in ROUTED:
        owned = {name: [] for name in names + [None]}
        for polygon in region(cell, layer).each():
            owners = found.owner(key, polygon)
            where = f"{lef_name} shape at {point_text(polygon.bbox().p1)}"
            # nets.extract refuses two labels on one net first, so this
            # guards the owner lookup itself
            if len(owners) > 1:
                raise LefError(f"{where} lies on nets {' and '.join(owners)}")
            if not owners or owners[0].startswith("$"):
                raise LefError(f"{where} is on no labelled net; label its net on "
                               f"{layer_text(tech.METAL1_TEXT)} or connect it")
            owned[owners[0] if owners[0] in names else None].append(polygon)
        routed[lef_name] = owned
    return routed


# ---------------------------------------------------------------------------
# geometry to LEF
# ---------------------------------------------------------------------------


def pieces(polygons):
    """Rectangles, or polygons where a piece is not one, sorted."""
    boxes, others = [], []
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if piece.is_box():
                box = piece.bbox()
                boxes.append((box.left, box.bottom, box.right, box.top))
            else:
                others.append(tuple((point.x, point.y) for point in piece.each_point_hull()))
    lines = [f"RECT {' '.join(coordinate(value) for value in box)} ;" for box in sorted(boxes)]
    lines += [f"POLYGON {' '.join(coordinate(value) for point in points for value in point)} ;"
              for points in sorted(others)]
    return lines


def layer_block(name, polygons, indent):
    lines = pieces(polygons)
    if not lines:
        return []
    return [f"{indent}LAYER {name} ;"] + [f"{indent}  {line}" for line in lines]


def display_path(gds_path):
    path = Path(gds_path)
    if path.is_absolute():
        try:
            return str(path.relative_to(Path.cwd()))
        except ValueError:
            return str(path)
    return os.path.normpath(str(path))


def lef_text(gds_path, cell_name, ports):
    ports = parse_ports(ports)
    layout, cell = read_cell(gds_path, cell_name)
    width, height = cell_size(cell)

    metal1 = region(cell, tech.METAL1)
    pin_layer = region(cell, tech.METAL1_PIN)
    if not (pin_layer - metal1).is_empty():
        stray = (pin_layer - metal1).bbox()
        raise LefError(f"pin shape near {point_text(stray.p1)} is not drawn on "
                       f"Metal1 {layer_text(tech.METAL1)}")
    shapes = pin_polygons(cell, ports, width)
    routed = routed_shapes(layout, cell, ports)

    lines = [
        f"# Generated by python3 -m pindo.views.lef from {display_path(gds_path)}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {coordinate(width)} BY {coordinate(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {tech.SITE_NAME} ;",
    ]

    # pins
    for name, kind in ports:
        direction, use, abutment = PORT_KINDS[kind]
        lines += [f"  PIN {name}",
                  f"    DIRECTION {direction} ;",
                  f"    USE {use} ;"]
        if abutment:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT"]
        lines += layer_block(METAL1_NAME, shapes[name], "      ")
        for lef_name, _, _ in ROUTED:
            lines += layer_block(lef_name, routed[lef_name][name], "      ")
        lines += ["    END",
                  f"  END {name}"]

    # obstructions
    blocked = layer_block(METAL1_NAME, (metal1 - pin_layer).merged().each(), "    ")
    for lef_name, _, _ in ROUTED:
        blocked += layer_block(lef_name, routed[lef_name][None], "    ")
    if blocked:
        lines += ["  OBS"] + blocked + ["  END"]

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cell_name, ports, out_path):
    text = lef_text(gds_path, cell_name, ports)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return text


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------


def definition_ports(path):
    from pindo.definition import read_definition

    definition = read_definition(path)
    kinds = {"VDD": "power", "VSS": "ground", definition.output: "output"}
    return [(port, kinds.get(port, "input")) for port in definition.ports]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pindo.views.lef",
                                     description="Write the LEF abstract of one row cell.")
    parser.add_argument("gds", help="flat GDS of the cell")
    parser.add_argument("cell", help="top cell name")
    parser.add_argument("out", help="LEF file to write")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--ports",
                        help='ports in .subckt order, e.g. "X:output A:input VDD:power VSS:ground"')
    source.add_argument("--definition", help="cells/NAME/definition.toml, for its ports")
    args = parser.parse_args(argv)
    try:
        ports = args.ports if args.ports else definition_ports(args.definition)
        write_lef(args.gds, args.cell, ports, args.out)
    except (LefError, ValueError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
