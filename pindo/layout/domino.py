# ---------------------------------------------------------------------------
# domino.py  guard rings, precharge stage and output inverter
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from pindo import tech
from pindo.layout import floorplan as fp
from pindo.layout.devices import COLUMN_INSET, COLUMN_M1, COLUMN_M1_END, GATE_END, GATE_LENGTH
from pindo.layout.floorplan import Island


class StageError(ValueError):
    pass


def fingers(part, count, role):
    if part.fingers != count:
        raise StageError(f"the {role} must have {count} finger(s), not {part.fingers}")
    return part.finger_width

# ---------------------------------------------------------------------------
# frame: both rings around their contact columns
# ---------------------------------------------------------------------------

# The footed cells' rings share one frame of five columns.  The stack below
# uses all five, the precharge island above the first four.
FRAME_COLUMNS = 5

# precharge pads sit M1.b under the VDD rail
PAD_P = round(tech.VDD_RAIL[0] - tech.M1_SPACE - fp.VIA_M1_END, 3)


def dyn_via_p(row) -> float:
    """Via row under the PMOS islands of a row, whose Metal1 overlaps the
    columns' by 0.01 um."""
    return round(row.pmos_bottom + COLUMN_M1_END - fp.VIA_M1_END + 0.01, 3)


# dyn leaves the n+ ring on Metal2 from a via row under the PMOS islands
DYN_VIA_P = dyn_via_p(fp.RAISED)


@dataclass(frozen=True)
class Frame:
    """Both rings from ring_left.  The p+ ring holds an island of columns
    contact columns and the n+ ring one of pmos_columns.  The islands end
    on one line at the right, so a wider n+ ring grows to the left."""
    ring_left: float
    row: fp.Row = fp.RAISED
    columns: int = FRAME_COLUMNS
    pmos_columns: int = FRAME_COLUMNS

    @property
    def island(self) -> Island:
        return Island(round(self.ring_left + fp.RING_WIDTH + fp.SIDE_ZONE, 3), self.columns)

    @property
    def pmos_island(self) -> Island:
        width = Island(0.0, self.pmos_columns).width
        return Island(round(self.island.right - width, 3), self.pmos_columns)

    @property
    def ring_right(self) -> float:
        return round(self.island.right + fp.SIDE_ZONE + fp.RING_WIDTH, 3)

    @property
    def pmos_ring_left(self) -> float:
        return round(self.pmos_island.left - fp.SIDE_ZONE - fp.RING_WIDTH, 3)

    @property
    def pad_left(self) -> float:
        return round(self.island.left - fp.PAD_INSET, 3)

    @property
    def pad_right(self) -> float:
        return round(self.island.right + fp.PAD_INSET, 3)

    @property
    def recess_right(self) -> float:
        return round(self.ring_right + tech.NW_TO_PTIE, 3)

    @property
    def input_pad_y(self) -> float:
        """Gate pads in the p+ ring, M1.b below the ring's top Metal1."""
        return round(self.nring_m1 - tech.M1_SPACE - fp.VIA_M1_END, 3)

    @property
    def nring_m1(self) -> float:
        """Lower edge of the p+ ring's top Metal1."""
        return round(self.row.nring_top - fp.RING_WIDTH / 2 - tech.CNT_SIZE / 2, 3)

    @property
    def pring_m1(self) -> float:
        """Lower edge of the n+ ring's bottom Metal1."""
        return round(self.row.pring_bottom + fp.RING_WIDTH / 2 - tech.CNT_SIZE / 2, 3)


def rings(cell, ring_left, row=fp.RAISED, pmos_columns=FRAME_COLUMNS) -> Frame:
    frame = Frame(ring_left, row, FRAME_COLUMNS, pmos_columns)
    if row.recessed:
        left = min(frame.ring_left, frame.pmos_ring_left)
        cell.nwell_recess(left - tech.NW_TO_PTIE, frame.recess_right, row.nwell)
    cell.nmos_ring(frame.ring_left, frame.ring_right, row.nring_top)
    cell.pmos_ring(frame.pmos_ring_left, frame.ring_right, row.pring_bottom)
    return frame


# ---------------------------------------------------------------------------
# precharge PMOS and half keeper inside the n+ ring
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Precharge:
    clock_pad: tuple       # CLK gate pad with Via1, left of the islands
    keeper_pad: tuple      # keeper gate pad with Via1, right of the islands
    dyn_via: tuple         # Via1 on the left dyn column, the end of dyn's jumper


def precharge_stage(cell, frame, precharge, keeper) -> Precharge:
    """Two-finger precharge PMOS and a one-finger keeper in one island,
    VDD, CLK, dyn, CLK, VDD, X, dyn on columns 0 to 3, both centred on one
    line."""
    precharge_w = fingers(precharge, 2, "precharge PMOS")
    keeper_w = fingers(keeper, 1, "keeper")
    if keeper_w > precharge_w:
        raise StageError(f"the keeper ({keeper_w} um) is wider than a precharge finger ({precharge_w} um)")
    island = frame.island
    y = frame.row.pmos_y(precharge_w)
    dyn_via = dyn_via_p(frame.row)
    clock_gate = island.gate(1)
    keeper_gate = island.gate(2)

    cell.place(precharge, island.device(0, 2), y)

    # A narrower keeper steps the Activ down on its source column, Gat.d
    # from its poly.  The keeper's own Activ then closes the island.
    if keeper_w < precharge_w:
        step = round(keeper_gate - GATE_LENGTH / 2 - tech.GAT_TO_ACT, 3)
        cell.cut(tech.ACTIV, step, y - precharge_w / 2, island.column(2) + COLUMN_INSET, y + precharge_w / 2)
    cell.place(keeper, keeper_gate, y)

    # VDD columns
    for index in (0, 2):
        cell.column(island.column(index), frame.pring_m1, y)

    # CLK over both precharge fingers, pad on the left
    bar = fp.bar_above(y, precharge_w)
    cell.poly(frame.pad_left - fp.PAD_HALF, bar[0], clock_gate + GATE_LENGTH / 2, bar[1])
    cell.poly(frame.pad_left - fp.PAD_HALF, PAD_P, frame.pad_left + fp.PAD_HALF, bar[1])
    cell.gate_pad(frame.pad_left, PAD_P, grow=-fp.PAD_M1_GROW)

    # keeper gate, pad on the right
    bar = fp.bar_above(y, keeper_w)
    cell.poly(keeper_gate - GATE_LENGTH / 2, bar[0], frame.pad_right + fp.PAD_HALF, bar[1])
    cell.gate_pad(frame.pad_right, PAD_P, grow=-fp.PAD_M1_GROW)

    # dyn columns joined on Metal2 below the island
    dyn = island.column(1), island.column(3)
    for x in dyn:
        cell.column(x, round(dyn_via - fp.VIA_M1_END - 0.01, 3), y)
    cell.strap(dyn, dyn_via)
    return Precharge((frame.pad_left, PAD_P), (frame.pad_right, PAD_P), (dyn[0], dyn_via))


# ---------------------------------------------------------------------------
# series precharge PMOS and half keeper inside a wider n+ ring
# ---------------------------------------------------------------------------

SERIES_COLUMNS = 7


@dataclass(frozen=True)
class SeriesPrecharge:
    clock_pad: tuple       # own-phase gate pad with Via1, left of the island
    late_pad: tuple        # later-phase gate pad with Via1, right of the island, low
    keeper_pad: tuple      # keeper gate pad with Via1, right of the island, high
    dyn_row: float         # Metal2 row joining the dyn columns
    dyn_span: tuple        # first and last dyn column on that row
    internal_row: float    # Metal2 row joining the internal node's columns
    internal: tuple        # those columns


def series_precharge_stage(cell, frame, clock, late, keeper) -> SeriesPrecharge:
    """Own-phase PMOS (two fingers, drain dyn), later-phase PMOS (three
    fingers, drain on the internal node) and keeper in one island:
    internal, CLK, dyn, CLK, internal, CLK2, VDD, CLK2, internal, CLK2, VDD,
    X, dyn on columns 0 to 6, all against the top of the band.

    A middle gate net cannot leave the island beside it, because the
    neighbouring gates' endcaps block its bar.  So the keeper sits at the
    right end, and the later phase's bar runs under the island and under
    the keeper's gate, which is narrower, to a pad below the keeper's."""
    clock_w = fingers(clock, 2, "own-phase precharge PMOS")
    late_w = fingers(late, 3, "later-phase precharge PMOS")
    keeper_w = fingers(keeper, 1, "keeper")
    row = frame.row
    island = frame.pmos_island
    if island.columns != SERIES_COLUMNS:
        raise StageError(f"the series precharge island has {SERIES_COLUMNS} columns, "
                         f"not {island.columns}")
    if late_w != clock_w:
        raise StageError(f"both precharge PMOS must have one finger width, not {clock_w} and {late_w} um")
    row.pmos_y(clock_w)
    bottom = round(fp.PMOS_TOP - clock_w, 3)
    keeper_bottom = round(fp.PMOS_TOP - keeper_w, 3)
    late_bar = (round(bottom - tech.GAT_TO_ACT - fp.BAR_HEIGHT, 3), round(bottom - tech.GAT_TO_ACT, 3))
    if round(keeper_bottom - GATE_END - late_bar[1], 3) < tech.GAT_SPACE:
        raise StageError(f"a {clock_w} um band leaves no room for the CLK2 bar under the "
                         f"{keeper_w} um keeper's gate (Gat.b)")

    y = round(fp.PMOS_TOP - clock_w / 2, 3)
    keeper_y = round(fp.PMOS_TOP - keeper_w / 2, 3)
    keeper_gate = island.gate(5)
    source = island.column(5)
    cell.place(clock, island.device(0, 2), y)
    cell.place(late, island.device(2, 3), y)
    cell.place(keeper, keeper_gate, keeper_y)

    # The Activ steps down to the keeper Gat.d from its poly.  The VDD column
    # there keeps only the keeper's contact, whose corner to the step must
    # keep Cnt.c.
    step = round(keeper_gate - GATE_LENGTH / 2 - tech.GAT_TO_ACT, 3)
    if keeper_w < clock_w:
        cell.cut(tech.ACTIV, step, bottom, source + COLUMN_INSET, keeper_bottom)
        corner = math.hypot(step - source - tech.CNT_SIZE / 2, keeper_y - tech.CNT_SIZE / 2 - keeper_bottom)
        if round(corner, 3) < tech.CNT_IN_ACT:
            raise StageError(f"the keeper's contact is {corner:.3f} um from the Activ step (Cnt.c)")
        cell.cut(tech.CONT, source - tech.CNT_SIZE, bottom, source + tech.CNT_SIZE, fp.PMOS_TOP)
        cell.contact(source, keeper_y)

    # VDD columns
    for index in (3, 5):
        cell.column(island.column(index), frame.pring_m1, y)

    # internal node and dyn on two Metal2 rows, M2.b apart, the internal
    # one at the top of the column Metal1
    internal = island.column(0), island.column(2), island.column(4)
    internal_row = round(fp.PMOS_TOP - COLUMN_M1_END - fp.VIA_M1_END, 3)
    dyn_row = round(internal_row - fp.VIA_M2_END - tech.M2_SPACE - tech.M2_WIDTH / 2, 3)
    cell.strap(internal, internal_row)
    dyn = island.column(1), island.column(6)
    for x in dyn:
        cell.column(x, dyn_row, keeper_y if x == dyn[1] else y)
    cell.strap(dyn, dyn_row)

    # CLK over both own-phase fingers, pad on the left
    pad_left = round(island.left - fp.PAD_INSET, 3)
    pad_right = round(island.right + fp.PAD_INSET, 3)
    bar = fp.bar_above(y, clock_w)
    cell.poly(pad_left - fp.PAD_HALF, bar[0], island.gate(1) + GATE_LENGTH / 2, bar[1])
    cell.poly(pad_left - fp.PAD_HALF, PAD_P, pad_left + fp.PAD_HALF, bar[1])
    cell.gate_pad(pad_left, PAD_P, grow=-fp.PAD_M1_GROW)

    # Both pads on the right share the side zone, so each gets Metal1 as
    # wide as M1.b allows there, and as high as M1.d then needs.
    metal_left = round(island.right - COLUMN_INSET + COLUMN_M1 / 2 + tech.M1_SPACE, 3)
    metal_right = round(island.right + fp.SIDE_ZONE + fp.RING_WIDTH / 2 - tech.CNT_SIZE / 2
                        - tech.M1_SPACE, 3)
    height = math.ceil(tech.M1_AREA / (metal_right - metal_left) / 0.005 - 1e-6) * 0.005
    keeper_top = round(PAD_P + fp.VIA_M1_END, 3)
    late_bottom = round(frame.pring_m1 + tech.CNT_SIZE + tech.M1_SPACE, 3)
    late_y = round(late_bottom + fp.VIA_M1_END, 3)
    if round(keeper_top - late_bottom - 2 * height, 3) < tech.M1_SPACE:
        raise StageError("the keeper and CLK2 pads do not fit one above the other (M1.b)")

    # keeper gate, pad on the right under the VDD rail
    bar = fp.bar_above(keeper_y, keeper_w)
    cell.poly(keeper_gate - GATE_LENGTH / 2, bar[0], pad_right + fp.PAD_HALF, bar[1])
    cell.gate_pad(pad_right, PAD_P)
    cell.m1(metal_left, keeper_top - height, metal_right, keeper_top)

    # CLK2 under the island and under the keeper's gate, pad on the right
    cell.poly(island.gate(2) - GATE_LENGTH / 2, late_bar[0], pad_right + fp.PAD_HALF, late_bar[1])
    cell.gate_pad(pad_right, late_y)
    cell.m1(metal_left, late_bottom, metal_right, late_bottom + height)

    return SeriesPrecharge((pad_left, PAD_P), (pad_right, late_y), (pad_right, PAD_P), dyn_row,
                           dyn, internal_row, internal)


# ---------------------------------------------------------------------------
# high-skewed output inverter right of the rings
# ---------------------------------------------------------------------------

# The PMOS reaches below the raised NWell edge, so its Activ keeps NW.c
# (0.31 um, Euclidean) from the corner of the recess.  This sets the cell
# width.
NW_ENC_PACT = 0.31


@dataclass(frozen=True)
class Inverter:
    x: float               # X column, the middle one of the PMOS
    nmos_y: float
    pmos_bottom: float
    input_pad: tuple       # dyn gate pad with Via1, under the PMOS's VDD column
    right: float           # right edge of the PMOS's Activ


def output_stage(cell, frame, pmos, nmos, left=None) -> Inverter:
    """Two-finger PMOS with X on its middle column, and a one-finger NMOS
    on the right-hand finger, which leaves room for an input pin below the
    PMOS.  X's Metal1 is the recipe's, as a pin.  left is the left edge of
    the PMOS's Activ.  Under a recess it defaults to the nearest place
    that keeps NW.c from the recess corner; a row without a recess needs
    it from the recipe."""
    pmos_w = fingers(pmos, 2, "output PMOS")
    nmos_w = fingers(nmos, 1, "output NMOS")
    # Without a recess the PMOS stands NW.c above the template NWell edge,
    # as low as it may, which keeps the input pad and dyn's jumper to it low.
    if frame.row.recessed:
        pmos_bottom = round(fp.PMOS_TOP - pmos_w, 3)
        reach = math.sqrt(max(0.0, NW_ENC_PACT ** 2 - (pmos_bottom - frame.row.nwell) ** 2))
        nearest = round(math.ceil((frame.recess_right + reach) / 0.005 - 1e-6) * 0.005, 3)
    else:
        pmos_bottom = round(tech.NWELL_Y[0] + NW_ENC_PACT, 3)
        nearest = None
        if pmos_bottom + pmos_w > fp.PMOS_TOP + 1e-9:
            raise StageError(f"a {pmos_w} um output PMOS finger does not fit over the template NWell edge")
    if left is None:
        if nearest is None:
            raise StageError("a row without an NWell recess needs the inverter's left edge from the recipe")
        left = nearest
    elif nearest is not None and left < nearest - 1e-9:
        raise StageError(f"the inverter at {left} um breaks NW.c at the recess corner (nearest {nearest} um)")
    island = Island(round(left, 3), 3)
    x = island.column(1)
    nmos_y = fp.outer_nmos_y(nmos_w)
    pmos_y = round(pmos_bottom + pmos_w / 2, 3)

    cell.place(nmos, island.gate(1), nmos_y)
    cell.place(pmos, x, pmos_y)
    left_gate, right_gate = island.gate(0), island.gate(1)

    # input pad under the left VDD column, M1.b below the column's Metal1
    pad = (island.column(0), round(pmos_bottom + COLUMN_M1_END - tech.M1_SPACE - fp.VIA_M1_END, 3))
    cell.gate_poly(right_gate, nmos_y, pmos_y)
    cell.gate_poly(left_gate, pad[1], pmos_y)
    cell.poly(pad[0] - fp.PAD_HALF, pad[1] - fp.PAD_HALF, right_gate + GATE_LENGTH / 2, pad[1] + fp.PAD_HALF)
    cell.gate_pad(*pad, grow=-fp.PAD_M1_GROW)

    # VSS and VDD columns
    cell.column(island.column(2), 0.0, nmos_y)
    for index in (0, 2):
        cell.column(island.column(index), pmos_y, tech.ROW_HEIGHT)
    return Inverter(x, nmos_y, pmos_bottom, pad, island.right)


# ---------------------------------------------------------------------------
# pins and jumpers of the footed cells
# ---------------------------------------------------------------------------

# An input right of the rings, between the p+ ring and the inverter.  It stops
# short of dyn's jumper to the inverter to keep coupling onto dyn low.
RIGHT_PIN_SPACE = 0.11
RIGHT_PIN_WIDTH = 0.24
RIGHT_PIN_Y     = (0.40, 1.45)


def right_pin(cell, frame, name, pad_y):
    """The pin right of the p+ ring, joined on Metal2 to the gate pad right
    of the stack at pad_y."""
    left = round(frame.ring_right + RIGHT_PIN_SPACE, 3)
    right = round(left + RIGHT_PIN_WIDTH, 3)
    cell.pin(name, left, RIGHT_PIN_Y[0], right, RIGHT_PIN_Y[1])
    x = (left + right) / 2
    cell.via1(x, pad_y)
    cell.m2_path([(frame.pad_right, pad_y), (x, pad_y)])


def clock_jumper(cell, x, precharge):
    """Metal2 from a CLK pin at x to the precharge pad, at the pad's height."""
    y = precharge.clock_pad[1]
    cell.via1(x, y)
    cell.m2_path([(x, y), precharge.clock_pad])


def output_pin(cell, inverter, precharge):
    """X on the inverter's middle column, up to the keeper's pad."""
    cell.pin("X", inverter.x - COLUMN_M1 / 2, inverter.nmos_y - 0.14, inverter.x + COLUMN_M1 / 2,
             precharge.keeper_pad[1] + fp.VIA_M1_END)


def keeper_jumper(cell, inverter, precharge):
    """Metal2 from the top of the X pin to the keeper's gate pad."""
    keeper_pad = precharge.keeper_pad
    cell.via1(inverter.x, keeper_pad[1])
    cell.m2_path([keeper_pad, (inverter.x, keeper_pad[1])])


def dyn_jumpers(cell, x, y, precharge, inverter):
    """dyn from Metal2 at (x, y) over the stack up to the precharge stage's
    via row and along it to the via, and across to the inverter's input
    pad."""
    cell.m2_path([(x, y), (x, precharge.dyn_via[1]), precharge.dyn_via])
    cell.m2_path([(x, inverter.input_pad[1]), inverter.input_pad])


# ---------------------------------------------------------------------------
# two branches on dyn in the p+ ring
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class SplitStack:
    dyn: tuple             # dyn columns, joined on the top track
    left: float            # source column of the left branch
    right: float           # source column of the right branch
    nmos_y: float
    tracks: tuple          # Metal2 tracks: dyn's, the middle one and the bottom one


def split_stack(cell, frame, left, right) -> SplitStack:
    """Two two-finger NMOS draining on dyn, sharing the p+ ring's island of
    five columns: dyn, left source, dyn, right source, dyn.  The left
    device's bar runs to the pad left of the island and the right one's to
    the pad right of it.  Three Metal2 tracks cross the stack: dyn's, level
    with the pads, one M2.b below it, and a bottom one whose horizontal
    vias sit M1.b over the VSS rail and overlap the wire."""
    width = fingers(left, 2, "left branch NMOS")
    if fingers(right, 2, "right branch NMOS") != width:
        raise StageError(f"both branch NMOS must have one finger width, not {width} and {right.finger_width} um")
    island = frame.island
    nmos_y = frame.row.nmos_y(width)
    pad_y = frame.input_pad_y
    cell.place(left, island.device(0, 2), nmos_y)
    cell.place(right, island.device(2, 2), nmos_y)

    bar = fp.bar_above(nmos_y, width)
    cell.poly(frame.pad_left - fp.PAD_HALF, bar[0], island.gate(1) + GATE_LENGTH / 2, bar[1])
    cell.gate_pad(frame.pad_left, pad_y, grow=-fp.PAD_M1_GROW)
    cell.poly(island.gate(2) - GATE_LENGTH / 2, bar[0], frame.pad_right + fp.PAD_HALF, bar[1])
    cell.gate_pad(frame.pad_right, pad_y, grow=-fp.PAD_M1_GROW)

    dyn = island.column(0), island.column(2), island.column(4)
    middle = fp.track_below(pad_y)
    tracks = (pad_y, middle, fp.track_below(middle, fp.VIA_SIDE_M2))
    cell.strap(dyn, pad_y)
    cell.net_label("dyn", dyn[0], nmos_y)
    return SplitStack(dyn, island.column(1), island.column(3), nmos_y, tracks)
