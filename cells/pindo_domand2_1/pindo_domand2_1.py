# ---------------------------------------------------------------------------
# pindo_domand2_1.py  placement and wiring of the footed domino AND2
# ---------------------------------------------------------------------------

from pindo import tech
from pindo.layout import domino
from pindo.layout import floorplan as fp
from pindo.layout.devices import COLUMN_M1, GATE_LENGTH
from pindo.layout.floorplan import Island

WIDTH = 8.64

# ---------------------------------------------------------------------------
# floorplan, um
# ---------------------------------------------------------------------------

# The foot island's Activ starts over half of Act.b from the cell side.
EDGE_SPACE   = 0.12
FOOT_ISLAND  = Island(EDGE_SPACE, 5)
RING_LEFT    = round(FOOT_ISLAND.right + tech.ACT_SPACE, 3)

PIN_TOP      = round(tech.VDD_RAIL[0] - tech.M1_SPACE, 3)
A_PIN_SPACE  = 0.11
A_PIN_WIDTH  = 0.24


def build(cell, devices):
    frame = domino.rings(cell, RING_LEFT)
    island = frame.island
    pad_a = frame.input_pad_y
    stack_w, foot_w = devices["MN0"].finger_width, devices["MN2"].finger_width
    nmos_y = fp.nmos_y(stack_w)
    foot_y = fp.outer_nmos_y(foot_w)
    # Two Metal2 rows serve both islands.  n1 runs straight along the low one
    # from the B column into the ring, so it stays one short wire.  The foot
    # strap outside and the dyn via inside take the high one.
    low_via, high_via = fp.via_rows(nmos_y)

    # ------------------------------------------------------ foot and B
    # foot, VSS, foot, n1, foot: the foot device on columns 0-2, B on 2-4
    outside = FOOT_ISLAND
    foot = outside.column(0), outside.column(2), outside.column(4)
    n1_outside = outside.column(3)
    cell.place(devices["MN2"], outside.device(0, 2), foot_y)
    cell.place(devices["MN1"], outside.device(2, 2), foot_y)
    cell.column(outside.column(1), 0.0, foot_y)
    cell.strap(foot, high_via)
    cell.net_label("foot", foot[0], foot_y)
    cell.net_label("n1", n1_outside, foot_y)

    # Each gate pair has its own bar over the island, and the pads on the
    # bars are the bottom ends of the CLK and B pins.  The pins stand over
    # the island rather than beside it, which saves a pin track and a site.
    bar = fp.bar_above(foot_y, foot_w)
    pad_y = round(bar[0] + fp.PAD_HALF, 3)
    clk, b = outside.column(1), outside.column(3)
    for first, x in ((0, clk), (2, b)):
        cell.poly(outside.gate(first) - GATE_LENGTH / 2, bar[0], outside.gate(first + 1) + GATE_LENGTH / 2, bar[1])
        cell.gate_pad(x, pad_y, via=False)

    # ----------------------------------------------------------- A stack
    # n1, dyn, n1 on the first three frame columns
    n1 = island.column(0), island.column(2)
    dyn = island.column(1)
    cell.place(devices["MN0"], island.device(0, 2), nmos_y)
    cell.strap((n1_outside,) + n1, low_via)

    a_bar = fp.bar_above(nmos_y, stack_w)
    cell.poly(island.gate(0) - GATE_LENGTH / 2, a_bar[0], frame.pad_right + fp.PAD_HALF, a_bar[1])
    cell.gate_pad(frame.pad_right, pad_a, grow=-fp.PAD_M1_GROW)

    # ------------------------------------------------- precharge and keeper
    precharge = domino.precharge_stage(cell, frame, devices["MP0"], devices["MP1"])

    # ------------------------------------------------------ output inverter
    inverter = domino.output_stage(cell, frame, devices["MP2"], devices["MN3"])

    # ------------------------------------------------------------ dyn net
    cell.via1(dyn, high_via)
    cell.m2_path([(dyn, high_via), precharge.dyn_via])
    cell.m2_path([(dyn, inverter.input_pad[1]), inverter.input_pad])
    cell.net_label("dyn", dyn, nmos_y)

    # ------------------------------------------------------------ pins
    clock_pad, keeper_pad = precharge.clock_pad, precharge.keeper_pad
    pin_bottom = round(pad_y - tech.CNT_SIZE / 2, 3)
    pin_half = round(tech.CNT_SIZE / 2 + tech.M1_ENDCAP, 3)
    a_pin = (round(frame.ring_right + A_PIN_SPACE, 3), round(frame.ring_right + A_PIN_SPACE + A_PIN_WIDTH, 3))
    cell.pin("CLK", clk - pin_half, pin_bottom, clk + pin_half, PIN_TOP)
    # B ends below the CLK jumper that crosses it to the precharge pad
    cell.pin("B", b - pin_half, pin_bottom, b + pin_half, fp.pin_top_below(clock_pad[1]))
    # A stops short of the dyn jumper to keep coupling onto dyn low
    cell.pin("A", a_pin[0], 0.40, a_pin[1], 1.45)
    cell.pin("X", inverter.x - COLUMN_M1 / 2, inverter.nmos_y - 0.14, inverter.x + COLUMN_M1 / 2,
             keeper_pad[1] + fp.VIA_M1_END)

    a = sum(a_pin) / 2
    cell.via1(clk, clock_pad[1])
    cell.m2_path([(clk, clock_pad[1]), clock_pad])
    cell.via1(a, pad_a)
    cell.m2_path([(frame.pad_right, pad_a), (a, pad_a)])
    cell.via1(inverter.x, keeper_pad[1])
    cell.m2_path([keeper_pad, (inverter.x, keeper_pad[1])])
