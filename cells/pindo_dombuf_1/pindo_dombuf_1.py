# ---------------------------------------------------------------------------
# pindo_dombuf_1.py  placement and wiring of the footed domino buffer
# ---------------------------------------------------------------------------

from pindo.layout import domino
from pindo.layout import floorplan as fp
from pindo.layout.devices import GATE_LENGTH

WIDTH = 6.72

# ---------------------------------------------------------------------------
# floorplan, um
# ---------------------------------------------------------------------------

RING_LEFT    = 0.62
PAD_CLK_N    = 0.56
CLK_PIN      = (0.14, 0.40)


def build(cell, devices):
    frame = domino.rings(cell, RING_LEFT)
    island = frame.island
    pad_left, pad_right = frame.pad_left, frame.pad_right
    pad_a = frame.input_pad_y
    stack_w = devices["MN0"].finger_width
    nmos_y = fp.nmos_y(stack_w)
    # A full-height stack leaves no room for a Metal1 foot strap under the
    # ring's top bar, so foot is strapped on Metal2 below the dyn via.
    foot_via, dyn_via = fp.via_rows(nmos_y)

    # ------------------------------------------------------- evaluate stack
    # foot, VSS, foot, dyn, foot: the foot device on columns 0-2, A on 2-4
    foot = island.column(0), island.column(2), island.column(4)
    dyn = island.column(3)
    cell.place(devices["MN1"], island.device(0, 2), nmos_y)
    cell.place(devices["MN0"], island.device(2, 2), nmos_y)
    cell.column(island.column(1), 0.0, nmos_y)
    cell.strap(foot, foot_via)
    cell.net_label("foot", foot[0], nmos_y)

    # CLK under the stack, A over it
    clock_gate, a_gate = island.gate(1), island.gate(2)
    cell.poly(pad_left - fp.PAD_HALF, fp.NBAR_LOW[0], clock_gate + GATE_LENGTH / 2, fp.NBAR_LOW[1])
    cell.poly(pad_left - fp.PAD_HALF, fp.NBAR_LOW[0], pad_left + fp.PAD_HALF, PAD_CLK_N + fp.PAD_HALF)
    cell.gate_pad(pad_left, PAD_CLK_N, grow=fp.PAD_M1_GROW)

    a_bar = fp.bar_above(nmos_y, stack_w)
    cell.poly(a_gate - GATE_LENGTH / 2, a_bar[0], pad_right + fp.PAD_HALF, a_bar[1])
    cell.gate_pad(pad_right, pad_a, grow=-fp.PAD_M1_GROW)

    # ------------------------------------------------- precharge and keeper
    precharge = domino.precharge_stage(cell, frame, devices["MP0"], devices["MP1"])

    # ------------------------------------------------------ output inverter
    inverter = domino.output_stage(cell, frame, devices["MP2"], devices["MN2"])

    # ------------------------------------------------------------ dyn net
    cell.via1(dyn, dyn_via)
    domino.dyn_jumpers(cell, dyn, dyn_via, precharge, inverter)
    cell.net_label("dyn", dyn, nmos_y)

    # ------------------------------------------------------------ pins
    cell.pin("CLK", CLK_PIN[0], 0.40, CLK_PIN[1], 3.38)
    domino.right_pin(cell, frame, "A", pad_a)
    domino.output_pin(cell, inverter, precharge)
    domino.keeper_jumper(cell, inverter, precharge)

    clk = sum(CLK_PIN) / 2
    cell.via1(clk, PAD_CLK_N)
    cell.m2_path([(clk, PAD_CLK_N), (pad_left, PAD_CLK_N)])
    domino.clock_jumper(cell, clk, precharge)
