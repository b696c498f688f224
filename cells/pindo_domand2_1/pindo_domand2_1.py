# ---------------------------------------------------------------------------
# pindo_domand2_1.py  placement and wiring of the footed domino AND2
# ---------------------------------------------------------------------------

from pindo import tech
from pindo.layout import domino
from pindo.layout import floorplan as fp
from pindo.layout.devices import GATE_LENGTH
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
    domino.dyn_jumpers(cell, dyn, high_via, precharge, inverter)
    cell.net_label("dyn", dyn, nmos_y)

    # ------------------------------------------------------------ pins
    pin_bottom = round(pad_y - tech.CNT_SIZE / 2, 3)
    pin_half = round(tech.CNT_SIZE / 2 + tech.M1_ENDCAP, 3)
    cell.pin("CLK", clk - pin_half, pin_bottom, clk + pin_half, PIN_TOP)
    # B ends below the CLK jumper that crosses it to the precharge pad
    cell.pin("B", b - pin_half, pin_bottom, b + pin_half, fp.pin_top_below(precharge.clock_pad[1]))
    domino.right_pin(cell, frame, "A", pad_a)
    domino.output_pin(cell, inverter, precharge)
    domino.keeper_jumper(cell, inverter, precharge)
    domino.clock_jumper(cell, clk, precharge)
