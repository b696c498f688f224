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


def extract(layout: db.Layout, cell: db.Cell) -> Nets:
    """Connect Activ outside GatPoly, GatPoly, Metal1 and Metal2 through Cont
    and Via1, and name each net after the labels on Metal1 (pin and text)."""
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
        if name in shapes:
            raise NetError(f"{cell.name}: label {name} is on two unconnected nets")
        shapes[name] = found
    return Nets(cell.name, shapes)


def read(gds_path, cell_name=None) -> Nets:
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise NetError(f"cannot read {gds_path}: {error}") from error
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise NetError(f"{gds_path} has no cell {cell_name}")
    return extract(layout, cell)
