# ---------------------------------------------------------------------------
# islands.py  Activ islands on dyn and their spacing
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import klayout.db as db

from pindo import tech
from pindo.layout import nets

DYN = "dyn"

# rule HR.S, um
SPACE = 0.60

# Activ islands holding dyn for each device type that the circuit has on dyn
PER_TYPE = 1
TYPES = ("PMOS", "NMOS")

# Figures are rounded to 1e-6 um, so that a gap drawn at exactly SPACE is
# not failed by float noise from the Euclidean measure.
DIGITS = 6


class IslandError(RuntimeError):
    pass


class IslandFailure(IslandError):
    """The islands were measured and break HR.S or the island count."""

    def __init__(self, figures, problems):
        self.figures = figures
        self.problems = list(problems)
        lines = [f"{figures.cell}: {problem}" for problem in self.problems]
        super().__init__("\n".join(lines + ["", report(figures)]))


@dataclass(frozen=True)
class DynIsland:
    kind: str                  # PMOS or NMOS
    box: tuple                 # left, bottom, right, top, um
    channel: bool              # GatPoly crosses it
    nearest: float | None      # um to the nearest other island, ring excluded
    other: tuple | None        # box of that island


@dataclass(frozen=True)
class Figures:
    cell: str
    islands: tuple

    def count(self, kind) -> int:
        return sum(1 for island in self.islands if island.kind == kind)


# ---------------------------------------------------------------------------
# geometry
# ---------------------------------------------------------------------------

def _merged(layout, cell, layer) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _point_gap(point, edge) -> float:
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    t = 0.0
    if length:
        t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
        t = min(1.0, max(0.0, t))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def _edge_gap(first, second) -> float:
    if first.intersects(second):
        return 0.0
    return min(_point_gap(first.p1, second), _point_gap(first.p2, second),
               _point_gap(second.p1, first), _point_gap(second.p2, first))


def gap(first: db.Polygon, second: db.Polygon) -> float:
    """Edge to edge Euclidean distance in database units, holes included."""
    return min(_edge_gap(a, b) for a in first.each_edge() for b in second.each_edge())


def _box(polygon, dbu) -> tuple:
    bbox = polygon.bbox()
    return tuple(round(value * dbu, DIGITS) for value in (bbox.left, bbox.bottom, bbox.right, bbox.top))


def where(box) -> str:
    left, bottom, right, top = box
    return f"({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f})"


def _kind(region, nwell, name) -> str:
    if (region - nwell).is_empty():
        return "PMOS"
    if (region & nwell).is_empty():
        return "NMOS"
    raise IslandError(f"{name} straddles the NWell edge, so it is neither PMOS nor NMOS")


# ---------------------------------------------------------------------------
# figures from the layout
# ---------------------------------------------------------------------------

def measure(layout: db.Layout, cell: db.Cell) -> Figures:
    try:
        dyn = nets.extract(layout, cell).net(DYN)["diffusion"]
    except nets.NetError as error:
        raise IslandError(str(error)) from error
    if dyn.is_empty():
        raise IslandError(f"{cell.name}: net {DYN} reaches no diffusion")

    activ = _merged(layout, cell, tech.ACTIV)
    poly = _merged(layout, cell, tech.GATPOLY)
    nwell = _merged(layout, cell, tech.NWELL)
    dbu = layout.dbu

    # Islands that no GatPoly crosses are rings and tie strips, and are
    # never measured, unless they hold dyn.
    held, devices = [], []
    for polygon in activ.each():
        region = db.Region(polygon)
        channel = not (region & poly).is_empty()
        if not (region & dyn).is_empty():
            held.append((polygon, region, channel))
        elif channel:
            devices.append(polygon)

    islands = []
    for index, (polygon, region, channel) in enumerate(held):
        box = _box(polygon, dbu)
        kind = _kind(region, nwell, f"{cell.name}: the {DYN} island at {where(box)}")
        others = [entry[0] for number, entry in enumerate(held) if number != index] + devices
        nearest, other = None, None
        if others:
            distance, closest = min((gap(polygon, candidate), number) for number, candidate in enumerate(others))
            nearest, other = round(distance * dbu, DIGITS), _box(others[closest], dbu)
        islands.append(DynIsland(kind, box, channel, nearest, other))

    islands.sort(key=lambda island: (TYPES.index(island.kind), island.box))
    return Figures(cell.name, tuple(islands))


def read(gds_path, cell_name=None) -> Figures:
    try:
        layout, cell = nets.open_cell(gds_path, cell_name)
    except nets.NetError as error:
        raise IslandError(str(error)) from error
    return measure(layout, cell)


# ---------------------------------------------------------------------------
# verdict
# ---------------------------------------------------------------------------

def judge(figures: Figures, kinds=TYPES):
    """Raise IslandFailure unless every device type in kinds has PER_TYPE
    islands on dyn, the others none, and every such island keeps SPACE from
    any other island."""
    kinds = tuple(kinds)
    if not kinds or any(kind not in TYPES for kind in kinds):
        raise IslandError(f"device types {kinds} are not among {TYPES}")
    if not figures.islands:
        raise IslandError(f"{figures.cell}: no island on {DYN} was measured")

    problems = []
    for kind in TYPES:
        allowed = PER_TYPE if kind in kinds else 0
        count = figures.count(kind)
        if count != allowed:
            problems.append(f"{count} {kind} islands hold {DYN}, the circuit allows {allowed}")
    for island in figures.islands:
        if not island.channel:
            problems.append(f"the {island.kind} island at {where(island.box)} holds {DYN} but no channel")
        if island.nearest is not None and island.nearest < SPACE:
            problems.append(f"the {island.kind} {DYN} island at {where(island.box)} is {island.nearest:.3f} um "
                            f"from the island at {where(island.other)}, below {SPACE:.2f} um (HR.S)")
    if problems:
        raise IslandFailure(figures, problems)


def report(figures: Figures) -> str:
    def box(value):
        return "-" if value is None else " ".join(f"{number:6.3f}" for number in value)

    counts = ", ".join(f"{kind} {figures.count(kind)}" for kind in TYPES)
    lines = [f"{figures.cell}: islands on {DYN}: {counts}",
             f"  {'type':<5} {'channel':<8} {'island, um':<28} {'nearest, um':<12} other island, um"]
    for island in figures.islands:
        nearest = "-" if island.nearest is None else f"{island.nearest:.3f}"
        lines.append(f"  {island.kind:<5} {'yes' if island.channel else 'no':<8} {box(island.box):<28} "
                     f"{nearest:<12} {box(island.other)}")
    return "\n".join(lines)
