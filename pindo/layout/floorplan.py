# ---------------------------------------------------------------------------
# floorplan.py  ring, island and pad geometry of a cell
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from pindo import tech
from pindo.layout.devices import COLUMN_INSET, COLUMN_PITCH

# The NWell edge is raised over the rings so that the p+ ring holds a wider
# evaluate stack.  It stays at the template's 1.75 um at both cell sides.
NWELL_RAISED = 2.05
RING_WIDTH   = 0.30

# ---------------------------------------------------------------------------
# limits that do not move with the NWell edge
# ---------------------------------------------------------------------------

NMOS_BOTTOM    = round(tech.SUB_TIE_PSD[1] + tech.PSD_GATE_SPACE, 3)
PMOS_TOP       = round(tech.WELL_TIE[0] - tech.PSD_TO_NACT_NW - tech.PSD_GATE_ENC, 3)

# poly bar under the stack, Gat.d from the tie strip and the stack
NBAR_LOW       = (round(tech.SUB_TIE[1] + tech.GAT_TO_ACT, 3),
                  round(NMOS_BOTTOM - tech.GAT_TO_ACT, 3))

# NMOS outside the rings, below NW.d from the template NWell edge
OUTER_NMOS_TOP   = round(tech.NWELL_Y[0] - tech.NW_TO_NACT, 3)
OUTER_NMOS_MAX_W = round(OUTER_NMOS_TOP - NMOS_BOTTOM, 3)


# ---------------------------------------------------------------------------
# rows: ring and band limits for one NWell edge over the rings
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    """Rings and device bands under an NWell edge at nwell over the rings.
    Raising the edge widens the NMOS band by as much as it narrows the
    PMOS band."""
    nwell: float

    def __post_init__(self):
        if self.nwell < tech.NWELL_Y[0] - 1e-9:
            raise ValueError(f"NWell edge {self.nwell} um is below the template's {tech.NWELL_Y[0]} um")
        if self.nmos_max_w <= 0 or self.pmos_max_w <= 0:
            raise ValueError(f"NWell edge {self.nwell} um leaves no room for one of the device bands")

    @property
    def recessed(self) -> bool:
        """The edge over the rings is above the template's, so the cell
        cuts an NWell recess."""
        return self.nwell > tech.NWELL_Y[0] + 1e-9

    # p+ ring around the evaluate stack, closed by the substrate tie strip

    @property
    def nring_top(self) -> float:
        return round(self.nwell - tech.NW_TO_PTIE, 3)

    @property
    def nring_inner(self) -> float:
        return round(self.nring_top - RING_WIDTH, 3)

    @property
    def nmos_top(self) -> float:
        return round(self.nring_inner - tech.PSD_ENC_PWELL - tech.PSD_GATE_SPACE, 3)

    @property
    def nmos_max_w(self) -> float:
        return round(self.nmos_top - NMOS_BOTTOM, 3)

    @property
    def nbar_high(self) -> tuple:
        """Poly bar over the stack, Gat.d from the stack and the ring."""
        return (round(self.nmos_top + tech.GAT_TO_ACT, 3),
                round(self.nring_inner - tech.GAT_TO_ACT, 3))

    # n+ ring around precharge and keeper, closed by the well tie strip

    @property
    def pring_bottom(self) -> float:
        return round(self.nwell + tech.NW_ENC_NTIE, 3)

    @property
    def pring_inner(self) -> float:
        return round(self.pring_bottom + RING_WIDTH, 3)

    @property
    def pmos_bottom(self) -> float:
        return round(self.pring_inner + tech.PSD_TO_NACT_NW + tech.PSD_GATE_ENC, 3)

    @property
    def pmos_max_w(self) -> float:
        return round(PMOS_TOP - self.pmos_bottom, 3)

    def pmos_y(self, width: float) -> float:
        """Centre of a PMOS island of the given width, against its bottom limit."""
        if width > self.pmos_max_w + 1e-9:
            raise ValueError(f"PMOS finger {width} um is wider than the ring holds ({self.pmos_max_w} um)")
        return round(self.pmos_bottom + width / 2, 3)

    def nmos_y(self, width: float) -> float:
        """Centre of an NMOS island of the given width, against its bottom limit."""
        if width > self.nmos_max_w + 1e-9:
            raise ValueError(f"NMOS finger {width} um is wider than the ring holds ({self.nmos_max_w} um)")
        return round(NMOS_BOTTOM + width / 2, 3)


# The raised row of the footed cells, and the template row, whose 1.75 um
# edge gives the n+ ring a 0.68 um PMOS band for series precharge devices.
RAISED   = Row(NWELL_RAISED)
TEMPLATE = Row(tech.NWELL_Y[0])

# ---------------------------------------------------------------------------
# p+ ring and n+ ring of the raised row
# ---------------------------------------------------------------------------

NRING_TOP      = RAISED.nring_top
NRING_INNER    = RAISED.nring_inner
NMOS_TOP       = RAISED.nmos_top
NMOS_MAX_W     = RAISED.nmos_max_w
NBAR_HIGH      = RAISED.nbar_high

PRING_BOTTOM   = RAISED.pring_bottom
PRING_INNER    = RAISED.pring_inner
PMOS_BOTTOM    = RAISED.pmos_bottom
PMOS_MAX_W     = RAISED.pmos_max_w

# ---------------------------------------------------------------------------
# beside an island
# ---------------------------------------------------------------------------

# Gate pad centre from the island edge: the pad's Metal1 with Via1 (0.21 um
# wide) keeps M1.b from the column Metal1, which the device generator draws
# 0.02 um inside the Activ.
PAD_INSET      = 0.28
# Island edge to the inner edge of the ring: the pad's Metal1 keeps M1.b
# from the ring's Metal1 strip as well.
SIDE_ZONE      = 0.50


def pmos_y(width: float) -> float:
    """Centre of a PMOS island of the given width in the raised row."""
    return RAISED.pmos_y(width)


def outer_nmos_y(width: float) -> float:
    """Centre of an NMOS island outside the rings, which may reach NW.d
    under the template NWell edge."""
    if width > OUTER_NMOS_MAX_W + 1e-9:
        raise ValueError(f"NMOS finger {width} um is wider than the row holds outside the rings "
                         f"({OUTER_NMOS_MAX_W} um)")
    return round(NMOS_BOTTOM + width / 2, 3)


def via_rows(y: float) -> tuple:
    """Two Via1 rows about an island's centre, M2.b apart on Metal2."""
    spread = round((tech.VIA1_SIZE + 2 * tech.VIA1_END_M2 + tech.M2_SPACE) / 2, 3)
    return round(y - spread, 3), round(y + spread, 3)


def nmos_y(width: float) -> float:
    """Centre of an NMOS island of the given width in the raised row."""
    return RAISED.nmos_y(width)


# ---------------------------------------------------------------------------
# islands of abutted fingers
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Island:
    """Contact columns of one Activ island, numbered from the left."""
    left: float
    columns: int

    @property
    def width(self) -> float:
        return round(2 * COLUMN_INSET + (self.columns - 1) * COLUMN_PITCH, 3)

    @property
    def right(self) -> float:
        return round(self.left + self.width, 3)

    def column(self, index: int) -> float:
        if not -self.columns <= index < self.columns:
            raise IndexError(f"column {index} of an island of {self.columns}")
        return round(self.left + COLUMN_INSET + (index % self.columns) * COLUMN_PITCH, 3)

    def gate(self, index: int) -> float:
        """The gate between column index and the next one."""
        if not 0 <= index < self.columns - 1:
            raise IndexError(f"gate {index} of an island of {self.columns} columns")
        return round(self.column(index) + COLUMN_PITCH / 2, 3)

    def device(self, first: int, fingers: int) -> float:
        """Centre of a device whose fingers start at column first."""
        if first < 0 or fingers < 1 or first + fingers > self.columns - 1:
            raise IndexError(f"{fingers} fingers from column {first} leave an island of {self.columns}")
        return round(self.column(first) + fingers * COLUMN_PITCH / 2, 3)


# ---------------------------------------------------------------------------
# poly bars and gate pads beside an island
# ---------------------------------------------------------------------------

BAR_HEIGHT = 0.19
PAD_HALF   = round(tech.CNT_SIZE / 2 + tech.CNT_IN_GAT, 3)      # poly of a gate pad
VIA_M1_END = round(tech.VIA1_SIZE / 2 + tech.VIA1_END_M1, 3)    # Via1's Metal1 past its centre
VIA_M2_END = round(tech.VIA1_SIZE / 2 + tech.VIA1_END_M2, 3)    # Via1's Metal2 past its centre


def bar_above(y: float, width: float) -> tuple:
    """Poly bar over an island centred at y, Gat.d above its Activ."""
    bottom = round(y + width / 2 + tech.GAT_TO_ACT, 3)
    return bottom, round(bottom + BAR_HEIGHT, 3)


# Metal1 on a gate pad with Via1 is too small for M1.d, so it grows this far
# along the column from the via's Metal1.
PAD_M1_WIDTH = round(tech.VIA1_SIZE + 2 * tech.VIA1_IN_M1, 3)
PAD_M1_GROW  = math.ceil((tech.M1_AREA / PAD_M1_WIDTH - tech.VIA1_SIZE - 2 * tech.VIA1_END_M1) * 100 - 1e-6) / 100


def pin_top_below(jumper_y: float) -> float:
    """Top of a pin that ends below a Metal2 jumper of another net at
    jumper_y. A router's Via1 at the pin's top end then keeps M2.b from the
    jumper's via Metal2."""
    return round(jumper_y - VIA_M2_END - tech.M2_SPACE, 3)


def pin_bottom_above(jumper_y: float) -> float:
    """Bottom of a pin that starts above a Metal2 jumper of another net at
    jumper_y, with the same room for a router's Via1 as pin_top_below."""
    return round(jumper_y + VIA_M2_END + tech.M2_SPACE, 3)


# ---------------------------------------------------------------------------
# Metal2 tracks stacked over an island
# ---------------------------------------------------------------------------

# half height of a Via1 laid across a column, Metal1 and Metal2
VIA_SIDE_M1 = round(tech.VIA1_SIZE / 2 + tech.VIA1_IN_M1, 3)
VIA_SIDE_M2 = round(tech.M2_WIDTH / 2, 3)

# lowest such via, its Metal1 M1.b above the VSS rail
LOW_VIA = round(tech.VSS_RAIL[1] + tech.M1_SPACE + VIA_SIDE_M1, 3)


def track_below(y: float, half: float = VIA_M2_END) -> float:
    """Centre of a Metal2 wire that passes M2.b below a Metal2 shape centred
    at y and reaching half above and below it."""
    return round(y - half - tech.M2_SPACE - tech.M2_WIDTH / 2, 3)
