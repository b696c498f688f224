# ---------------------------------------------------------------------------
# domino.py  guard rings, precharge stage and output inverter
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from pindo import tech
from pindo.layout import floorplan as fp
from pindo.layout.devices import COLUMN_INSET, COLUMN_M1_END, GATE_LENGTH
from pindo.layout.floorplan import Island


class StageError(ValueError):
    pass


def fingers(part, count, role):
    if part.fingers != count:
        raise StageError(f"the {role} must have {count} finger(s), not {part.fingers}")
    return part.finger_width

# ---------------------------------------------------------------------------
# frame: both rings around five contact columns
# ---------------------------------------------------------------------------

# The p+ ring and the n+ ring share one frame of five columns.  The stack
# below uses all five, the precharge island above the first four.
FRAME_COLUMNS = 5

# precharge pads sit M1.b under the VDD rail
PAD_P = round(tech.VDD_RAIL[0] - tech.M1_SPACE - fp.VIA_M1_END, 3)

# dyn leaves the n+ ring on Metal2 from a via row under the PMOS islands,
# whose Metal1 overlaps the columns' by 0.01 um
DYN_VIA_P = round(fp.PMOS_BOTTOM + COLUMN_M1_END - fp.VIA_M1_END + 0.01, 3)


@dataclass(frozen=True)
class Frame:
    ring_left: float

    @property
    def island(self) -> Island:
        return Island(round(self.ring_left + fp.RING_WIDTH + fp.SIDE_ZONE, 3), FRAME_COLUMNS)

    @property
    def ring_right(self) -> float:
        return round(self.island.right + fp.SIDE_ZONE + fp.RING_WIDTH, 3)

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
        return round(fp.NRING_TOP - fp.RING_WIDTH / 2 - tech.CNT_SIZE / 2, 3)

    @property
    def pring_m1(self) -> float:
        """Lower edge of the n+ ring's bottom Metal1."""
        return round(fp.PRING_BOTTOM + fp.RING_WIDTH / 2 - tech.CNT_SIZE / 2, 3)


def rings(cell, ring_left) -> Frame:
    frame = Frame(ring_left)
    cell.nwell_recess(frame.ring_left - tech.NW_TO_PTIE, frame.recess_right, fp.NWELL_RAISED)
    cell.nmos_ring(frame.ring_left, frame.ring_right, fp.NRING_TOP)
    cell.pmos_ring(frame.ring_left, frame.ring_right, fp.PRING_BOTTOM)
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
    y = fp.pmos_y(precharge_w)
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
        cell.column(x, round(DYN_VIA_P - fp.VIA_M1_END - 0.01, 3), y)
    cell.strap(dyn, DYN_VIA_P)
    return Precharge((frame.pad_left, PAD_P), (frame.pad_right, PAD_P), (dyn[0], DYN_VIA_P))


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


def output_stage(cell, frame, pmos, nmos) -> Inverter:
    """Two-finger PMOS with X on its middle column, and a one-finger NMOS
    on the right-hand finger, which leaves room for an input pin below the
    PMOS.  X's Metal1 is the recipe's, as a pin."""
    pmos_w = fingers(pmos, 2, "output PMOS")
    nmos_w = fingers(nmos, 1, "output NMOS")
    pmos_bottom = round(fp.PMOS_TOP - pmos_w, 3)
    reach = math.sqrt(NW_ENC_PACT ** 2 - (pmos_bottom - fp.NWELL_RAISED) ** 2)
    left = math.ceil((frame.recess_right + reach) / 0.005 - 1e-6) * 0.005
    island = Island(round(left, 3), 3)
    x = island.column(1)
    nmos_y = fp.nmos_y(nmos_w)
    pmos_y = round(fp.PMOS_TOP - pmos_w / 2, 3)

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
