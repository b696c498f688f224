# ---------------------------------------------------------------------------
# pindo_domao21_1.py  placement and wiring of the footed domino carry merge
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

# A2 and the foot stand outside the rings as in the AND2, and its island
# starts over half of Act.b from the cell side.
EDGE_SPACE   = 0.12
FOOT_ISLAND  = Island(EDGE_SPACE, 5)
RING_LEFT    = round(FOOT_ISLAND.right + tech.ACT_SPACE, 3)

PIN_TOP      = round(tech.VDD_RAIL[0] - tech.M1_SPACE, 3)


def build(cell, devices):
    frame = domino.rings(cell, RING_LEFT)
    foot_w = devices["MN3"].finger_width
    foot_y = fp.outer_nmos_y(foot_w)

    # ------------------------------------------------------- evaluate stack
    # dyn, foot, dyn, n1, dyn: B1 on the left, A1 on the right.  The foot
    # leaves the stack on the middle track and n1 runs under it on the
    # bottom one.
    stack = domino.split_stack(cell, frame, devices["MN0"], devices["MN1"])
    foot, n1 = stack.left, stack.right
    dyn_track, foot_track, n1_track = stack.tracks
    outer_track = fp.via_rows(stack.nmos_y)[1]

    # ------------------------------------------------------ foot and A2
    # foot, VSS, foot, n1, foot: the foot device on columns 0-2, A2 on 2-4
    outside = FOOT_ISLAND
    foot_outside = outside.column(0), outside.column(2), outside.column(4)
    n1_outside = outside.column(3)
    cell.place(devices["MN3"], outside.device(0, 2), foot_y)
    cell.place(devices["MN2"], outside.device(2, 2), foot_y)
    cell.column(outside.column(1), 0.0, foot_y)
    cell.net_label("foot", foot_outside[0], foot_y)
    cell.net_label("n1", n1_outside, foot_y)

    # gate pads on the bars over the island are the bottom ends of the CLK
    # and A2 pins
    bar = fp.bar_above(foot_y, foot_w)
    outer_pad_y = round(bar[0] + fp.PAD_HALF, 3)
    clk, a2 = outside.column(1), outside.column(3)
    for first, x in ((0, clk), (2, a2)):
        cell.poly(outside.gate(first) - GATE_LENGTH / 2, bar[0], outside.gate(first + 1) + GATE_LENGTH / 2, bar[1])
        cell.gate_pad(x, outer_pad_y, via=False)

    # ------------------------------------------------------- foot net
    # The wire climbs to the outer track at the island's last column, because
    # the n1 via on the next one leaves no M2.b for the middle track there.
    cell.via1(foot, foot_track, vertical=False)
    for x in foot_outside:
        cell.via1(x, outer_track)
    cell.m2_path([(foot, foot_track), (foot_outside[-1], foot_track), (foot_outside[-1], outer_track),
                  (foot_outside[0], outer_track)])

    # ------------------------------------------------------- n1 net
    # one straight wire, kept short against charge sharing
    for x in (n1, n1_outside):
        cell.via1(x, fp.LOW_VIA, vertical=False)
    cell.m2_path([(n1, n1_track), (n1_outside, n1_track)])

    # ------------------------------------------------- precharge and keeper
    precharge = domino.precharge_stage(cell, frame, devices["MP0"], devices["MP1"])

    # ------------------------------------------------------ output inverter
    inverter = domino.output_stage(cell, frame, devices["MP2"], devices["MN4"])

    # ------------------------------------------------------------ dyn net
    # The riser to the precharge stage leaves the strap over the foot
    # column, under the precharge island's dyn via.
    domino.dyn_jumpers(cell, precharge.dyn_via[0], dyn_track, precharge, inverter)

    # ------------------------------------------------------------ pins
    pin_bottom = round(outer_pad_y - tech.CNT_SIZE / 2, 3)
    pin_half = round(tech.CNT_SIZE / 2 + tech.M1_ENDCAP, 3)
    pin_low_top = fp.pin_top_below(precharge.clock_pad[1])
    # B1 stands over the island's last column, the one track left beside A2
    b1 = foot_outside[-1]
    b1_via = round(pin_bottom + fp.VIA_M1_END, 3)
    cell.pin("CLK", clk - pin_half, pin_bottom, clk + pin_half, PIN_TOP)
    # A2 and B1 end below the CLK jumper that crosses them to the precharge pad
    cell.pin("A2", a2 - pin_half, pin_bottom, a2 + pin_half, pin_low_top)
    cell.pin("B1", b1 - pin_half, pin_bottom, b1 + pin_half, pin_low_top)
    domino.right_pin(cell, frame, "A1", dyn_track)
    domino.output_pin(cell, inverter, precharge)
    domino.keeper_jumper(cell, inverter, precharge)

    domino.clock_jumper(cell, clk, precharge)
    # B1 crosses the ring's upper left corner from its pad to the pin
    cell.via1(b1, b1_via)
    cell.m2_path([(frame.pad_left, dyn_track), (frame.pad_left, b1_via), (b1, b1_via)])
