# ---------------------------------------------------------------------------
# nets.py  labelled nets of a drawn cell, by connectivity
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from pindo import tech

LABELS = (tech.METAL1_PIN, tech.METAL1_TEXT)


class NetError(RuntimeError):
    pass


@dataclass
class Nets:
    """Shapes of every net of one flat cell, keyed by net name and layer
    (diffusion, poly, cont, metal1, via1, metal2). Nets that carry no label
    are named by klayout ($1, $2, ...)."""
    cell: str
    shapes: dict

    def names(self):
        return sorted(self.shapes)

    def labelled(self):
        return sorted(name for name in self.shapes if not name.startswith("$"))

    def net(self, name) -> dict:
        if name not in self.shapes:
            raise NetError(f"{self.cell} has no net labelled {name}")
        return self.shapes[name]

    def owner(self, layer, polygon) -> list:
        """Names of the nets whose shapes on layer overlap the polygon."""
        probe = db.Region(polygon)
        return sorted(name for name, layers in self.shapes.items()
                      if not (layers[layer] & probe).is_empty())


def _input(layout, l2n, layer, name):
    index = layout.find_layer(*layer)
    if index is None:
        return l2n.make_polygon_layer(layout.layer(*layer), name)
    return l2n.make_polygon_layer(index, name)


def extract(layout: db.Layout, cell: db.Cell, join: bool = False) -> Nets:
    """Connect Activ outside GatPoly, GatPoly, Metal1 and Metal2 through Cont
    and Via1, and name each net after the labels on Metal1 (pin and text).
    With join, unconnected pieces that carry the same label are one net, as
    a router joins the shapes of one pin."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ = _input(layout, l2n, tech.ACTIV, "activ")
    poly = _input(layout, l2n, tech.GATPOLY, "poly")
    cont = _input(layout, l2n, tech.CONT, "cont")
    metal1 = _input(layout, l2n, tech.METAL1, "metal1")
    via1 = _input(layout, l2n, tech.VIA1, "via1")
    metal2 = _input(layout, l2n, tech.METAL2, "metal2")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")

    layers = {"diffusion": diffusion, "poly": poly, "cont": cont,
              "metal1": metal1, "via1": via1, "metal2": metal2}
    for region in layers.values():
        l2n.connect(region)
    l2n.connect(diffusion, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    for index, key in enumerate(LABELS):
        found = layout.find_layer(*key)
        if found is not None:
            texts = l2n.make_text_layer(found, f"labels{index}")
            l2n.connect(metal1, texts)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise NetError(f"no circuit extracted for {cell.name}")

    shapes = {}
    for net in circuit.each_net():
        name = net.name or net.expanded_name()
        if "," in name:
            raise NetError(f"{cell.name}: labels {name} are shorted on one net")
        found = {key: l2n.shapes_of_net(net, region, True) for key, region in layers.items()}
        if all(region.is_empty() for region in found.values()):
            continue
        if name in shapes and not join:
            raise NetError(f"{cell.name}: label {name} is on two unconnected nets")
        if name in shapes:
            for key, region in found.items():
                shapes[name][key] += region
        else:
            shapes[name] = found
    return Nets(cell.name, shapes)


def _um(value) -> str:
    return f"{value * tech.DBU:.3f}".rstrip("0").rstrip(".")


def place(box: db.Box) -> str:
    """A box in um, as x and y ranges."""
    return f"x {_um(box.left)} to {_um(box.right)}, y {_um(box.bottom)} to {_um(box.top)} um"


def crossings(found: Nets, pins: db.Region) -> list:
    """(pin, net, box) for every pin shape that lies under Metal2 of another
    net, sorted by pin, net and place."""
    crossed = []
    for polygon in pins.merged().each():
        owners = found.owner("metal1", polygon)
        if len(owners) != 1:
            held = f"the Metal1 of nets {' and '.join(owners)}" if owners else "no Metal1"
            raise NetError(f"{found.cell}: pin shape at {place(polygon.bbox())} lies on {held}")
        pin = owners[0]
        probe = db.Region(polygon)
        for name, layers in found.shapes.items():
            if name == pin:
                continue
            overlap = probe & layers["metal2"]
            if not overlap.is_empty():
                crossed.append((pin, name, overlap.bbox()))
    return sorted(crossed, key=lambda item: (item[0], item[1], item[2].left, item[2].bottom))


def open_cell(gds_path, cell_name=None):
    """The layout of a GDS file and its named cell, or its only top cell."""
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise NetError(f"cannot read {gds_path}: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise NetError(f"{gds_path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NetError(f"{gds_path} has {len(tops)} top cells; name the one to read")
    return layout, tops[0]


def read(gds_path, cell_name=None) -> Nets:
    return extract(*open_cell(gds_path, cell_name))
