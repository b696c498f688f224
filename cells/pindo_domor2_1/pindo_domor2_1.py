# ---------------------------------------------------------------------------
# pindo_domor2_1.py  placement and wiring of the footed domino OR2
# ---------------------------------------------------------------------------

from pindo import tech
from pindo.layout import domino
from pindo.layout import floorplan as fp
from pindo.layout.devices import COLUMN_M1_END, GATE_LENGTH

WIDTH = 7.68

# ---------------------------------------------------------------------------
# floorplan, um
# ---------------------------------------------------------------------------

# The foot's fingers are wider than the p+ ring holds, so the foot stands
# outside the rings at the left edge.  Its top meets NW.d under the template
# NWell edge, and its Activ starts level with the CLK pin.
FOOT_LEFT    = 0.14
FOOT_ISLAND  = fp.Island(FOOT_LEFT, 3)

# pSD.d keeps the ring's pSD from the foot's n+ Activ
RING_LEFT    = round(FOOT_ISLAND.right + tech.PSD_TO_NACT + tech.PSD_ENC_PWELL, 3)

# CLK and A have no room beside the foot, so both pins stand above it,
# M1.b clear of the foot's column tops.
PIN_WIDTH    = 0.24
PIN_TOP      = 3.38
PIN_SPACE    = 0.11
CLK_PIN      = (0.14, 0.40)


def build(cell, devices):
    frame = domino.rings(cell, RING_LEFT)
    island = frame.island
    pad_left, pad_right = frame.pad_left, frame.pad_right
    pad_y = frame.input_pad_y
    stack_w, foot_w = devices["MN0"].finger_width, devices["MN2"].finger_width
    nmos_y = fp.nmos_y(stack_w)
    foot_via, dyn_via = fp.via_rows(nmos_y)
    foot_y = fp.outer_nmos_y(foot_w)
    clock_bar = fp.bar_above(foot_y, foot_w)
    clock_pad_y = round(clock_bar[0] + fp.PAD_HALF, 3)
    a_pin_bottom = round(foot_y + foot_w / 2 - COLUMN_M1_END + tech.M1_SPACE, 3)
    a_via = round(a_pin_bottom + fp.VIA_M1_END, 3)

    # ------------------------------------------------------- foot device
    # foot, VSS, foot, with the CLK pad on the pin at the left edge
    clocked = FOOT_ISLAND.column(0), FOOT_ISLAND.column(2)
    cell.place(devices["MN2"], FOOT_ISLAND.device(0, 2), foot_y)
    cell.column(FOOT_ISLAND.column(1), 0.0, foot_y)

    clk = sum(CLK_PIN) / 2
    cell.poly(clk - fp.PAD_HALF, clock_bar[0], FOOT_ISLAND.gate(1) + GATE_LENGTH / 2, clock_bar[1])
    cell.gate_pad(clk, clock_pad_y, via=False)

    # ------------------------------------------------------- evaluate stack
    # foot, dyn, foot, dyn, foot: A on columns 0-2, B on 2-4
    foot = island.column(0), island.column(2), island.column(4)
    dyn = island.column(1), island.column(3)
    cell.place(devices["MN0"], island.device(0, 2), nmos_y)
    cell.place(devices["MN1"], island.device(2, 2), nmos_y)

    # A's bar runs left to its pad, B's right
    bar = fp.bar_above(nmos_y, stack_w)
    cell.poly(pad_left - fp.PAD_HALF, bar[0], island.gate(1) + GATE_LENGTH / 2, bar[1])
    cell.gate_pad(pad_left, pad_y, grow=-fp.PAD_M1_GROW)
    cell.poly(island.gate(2) - GATE_LENGTH / 2, bar[0], pad_right + fp.PAD_HALF, bar[1])
    cell.gate_pad(pad_right, pad_y, grow=-fp.PAD_M1_GROW)

    # ------------------------------------------------------- foot net
    # one Metal2 strap from the foot device into the ring
    cell.strap(clocked + foot, foot_via)
    cell.net_label("foot", foot[0], nmos_y)

    # ------------------------------------------------- precharge and keeper
    precharge = domino.precharge_stage(cell, frame, devices["MP0"], devices["MP1"])

    # ------------------------------------------------------ output inverter
    inverter = domino.output_stage(cell, frame, devices["MP2"], devices["MN3"])

    # ------------------------------------------------------------ dyn net
    cell.strap(dyn, dyn_via)
    domino.dyn_jumpers(cell, dyn[1], dyn_via, precharge, inverter)
    cell.net_label("dyn", dyn[1], nmos_y)

    # ------------------------------------------------------------ pins
    a_pin = (round(RING_LEFT - PIN_SPACE - PIN_WIDTH, 3), round(RING_LEFT - PIN_SPACE, 3))
    cell.pin("CLK", CLK_PIN[0], clock_pad_y - tech.CNT_SIZE / 2, CLK_PIN[1], PIN_TOP)
    # A ends below the CLK jumper that crosses it to the precharge pad
    cell.pin("A", a_pin[0], a_pin_bottom, a_pin[1], fp.pin_top_below(precharge.clock_pad[1]))
    domino.right_pin(cell, frame, "B", pad_y)
    domino.output_pin(cell, inverter, precharge)
    domino.keeper_jumper(cell, inverter, precharge)

    a = sum(a_pin) / 2
    domino.clock_jumper(cell, clk, precharge)
    cell.via1(a, a_via)
    cell.m2_path([(pad_left, pad_y), (a, pad_y), (a, a_via)])
