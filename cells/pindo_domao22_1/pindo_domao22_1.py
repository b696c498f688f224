# ---------------------------------------------------------------------------
# pindo_domao22_1.py  placement and wiring of the footed domino AO22
# ---------------------------------------------------------------------------

from pindo import tech
from pindo.layout import domino
from pindo.layout import floorplan as fp
from pindo.layout.devices import COLUMN_INSET, GATE_LENGTH
from pindo.layout.floorplan import Island

WIDTH = 9.60

# ---------------------------------------------------------------------------
# floorplan, um
# ---------------------------------------------------------------------------

# A2, B2 and the foot share one island outside the rings, which starts over
# half of Act.b from the cell side.
EDGE_SPACE   = 0.12
FOOT_ISLAND  = Island(EDGE_SPACE, 7)
RING_LEFT    = round(FOOT_ISLAND.right + tech.ACT_SPACE, 3)

# The stack-node precharge PMOS stand over the outer island, n2, VDD, n1 on
# the outer island's n2 and n1 columns, so each node rises on one Metal1
# column.
INTERNAL_ISLAND = Island(round(FOOT_ISLAND.column(1) - COLUMN_INSET, 3), 3)

PIN_TOP      = round(tech.VDD_RAIL[0] - tech.M1_SPACE, 3)


def build(cell, devices):
    frame = domino.rings(cell, RING_LEFT)
    foot_w = devices["MN4"].finger_width
    internal_w = devices["MP3"].finger_width
    foot_y = fp.outer_nmos_y(foot_w)
    outer_track = fp.via_rows(foot_y)[1]

    # ------------------------------------------------- B2, A2 and foot
    # foot, n2, foot, n1, foot, VSS, foot: B2 on columns 0-2, A2 on 2-4,
    # the foot device on 4-6
    outside = FOOT_ISLAND
    foot = tuple(outside.column(index) for index in (0, 2, 4, 6))
    n2_outside, n1_outside = outside.column(1), outside.column(3)
    cell.place(devices["MN3"], outside.device(0, 2), foot_y)
    cell.place(devices["MN2"], outside.device(2, 2), foot_y)
    cell.place(devices["MN4"], outside.device(4, 2), foot_y)
    cell.column(outside.column(5), 0.0, foot_y)
    cell.net_label("foot", foot[0], foot_y)
    cell.net_label("n1", n1_outside, foot_y)
    cell.net_label("n2", n2_outside, foot_y)

    # Each gate pair has its own bar over the island.  n2 and n1 rise over
    # the middle columns of B2 and A2, so B2's pad sits at the island's
    # left end, and A2's is lifted on to its own column, Gat.b above the
    # corner of the CLK bar.
    bar = fp.bar_above(foot_y, foot_w)
    outer_pad_y = round(bar[0] + fp.PAD_HALF, 3)
    b2, a2, clk = outside.column(0), outside.column(4), outside.column(5)
    a2_pad_y = round(bar[1] + tech.GAT_SPACE + fp.PAD_HALF, 3)
    a2_arm = (round(a2_pad_y - fp.PAD_HALF, 3), round(a2_pad_y - fp.PAD_HALF + fp.BAR_HEIGHT, 3))
    a2_gate = outside.gate(3)
    cell.poly(b2 - fp.PAD_HALF, bar[0], outside.gate(1) + GATE_LENGTH / 2, bar[1])
    cell.gate_pad(b2, outer_pad_y, via=False)
    cell.poly(outside.gate(2) - GATE_LENGTH / 2, bar[0], a2_gate + GATE_LENGTH / 2, bar[1])
    cell.poly(a2_gate - GATE_LENGTH / 2, bar[0], a2_gate + GATE_LENGTH / 2, a2_arm[1])
    cell.poly(a2_gate - GATE_LENGTH / 2, a2_arm[0], a2 + fp.PAD_HALF, a2_arm[1])
    cell.gate_pad(a2, a2_pad_y, via=False)
    cell.poly(outside.gate(4) - GATE_LENGTH / 2, bar[0], outside.gate(5) + GATE_LENGTH / 2, bar[1])
    cell.gate_pad(clk, outer_pad_y, via=False)

    # ------------------------------------------- stack-node precharge PMOS
    # n2, CLK, VDD, CLK, n1 against the top of the band; the gates join on
    # a bar under the island that runs right to a pad under the CLK pin.
    internal = INTERNAL_ISLAND
    internal_y = round(fp.PMOS_TOP - internal_w / 2, 3)
    cell.place(devices["MP4"], internal.gate(0), internal_y)
    cell.place(devices["MP3"], internal.gate(1), internal_y)
    cell.column(internal.column(1), internal_y, tech.ROW_HEIGHT)
    for x in (n2_outside, n1_outside):
        cell.column(x, foot_y, internal_y)
    internal_bar = (round(fp.PMOS_TOP - internal_w - tech.GAT_TO_ACT - fp.BAR_HEIGHT, 3),
                    round(fp.PMOS_TOP - internal_w - tech.GAT_TO_ACT, 3))
    internal_pad_y = round(internal_bar[1] - fp.PAD_HALF, 3)
    cell.poly(internal.gate(0) - GATE_LENGTH / 2, internal_bar[0], clk + fp.PAD_HALF, internal_bar[1])
    cell.gate_pad(clk, internal_pad_y, via=False)

    # ------------------------------------------------------- evaluate stack
    # dyn, n1, dyn, n2, dyn: A1 on the left, B1 on the right.  n1 leaves the
    # stack on the middle track and n2 runs under it on the bottom one to
    # the outer island's n2 column, which is left of n1's, so neither wire
    # passes over the other's via.
    stack = domino.split_stack(cell, frame, devices["MN0"], devices["MN1"])
    n1, n2 = stack.left, stack.right
    dyn_track, n1_track, n2_track = stack.tracks

    # ---------------------------------------------------- n1, n2 and foot
    for x in (n1, n1_outside):
        cell.via1(x, n1_track, vertical=False)
    cell.m2_path([(n1_outside, n1_track), (n1, n1_track)])
    for x in (n2, n2_outside):
        cell.via1(x, fp.LOW_VIA, vertical=False)
    cell.m2_path([(n2_outside, n2_track), (n2, n2_track)])

    # The foot vias lie across their columns, M2.b over n1's wire.
    for x in foot:
        cell.via1(x, outer_track, vertical=False)
    cell.m2_path([(foot[0], outer_track), (foot[-1], outer_track)])

    # ------------------------------------------------- precharge and keeper
    precharge = domino.precharge_stage(cell, frame, devices["MP0"], devices["MP1"])

    # ------------------------------------------------------ output inverter
    inverter = domino.output_stage(cell, frame, devices["MP2"], devices["MN5"])

    # ------------------------------------------------------------ dyn net
    domino.dyn_jumpers(cell, precharge.dyn_via[0], dyn_track, precharge, inverter)

    # ------------------------------------------------------------ pins
    pin_bottom = round(outer_pad_y - tech.CNT_SIZE / 2, 3)
    pin_half = round(tech.CNT_SIZE / 2 + tech.M1_ENDCAP, 3)
    a1 = foot[-1]
    a1_via = round(pin_bottom + fp.VIA_M1_END, 3)
    cell.pin("B2", b2 - pin_half, pin_bottom, b2 + pin_half, PIN_TOP)
    cell.pin("A2", a2 - pin_half, round(a2_pad_y - tech.CNT_SIZE / 2, 3), a2 + pin_half, PIN_TOP)
    cell.pin("CLK", clk - pin_half, pin_bottom, clk + pin_half, PIN_TOP)
    # A1 ends below the CLK jumper that crosses it to the precharge pad
    cell.pin("A1", a1 - pin_half, pin_bottom, a1 + pin_half, fp.pin_top_below(precharge.clock_pad[1]))
    domino.right_pin(cell, frame, "B1", dyn_track)
    domino.output_pin(cell, inverter, precharge)
    domino.keeper_jumper(cell, inverter, precharge)

    domino.clock_jumper(cell, clk, precharge)
    # A1 crosses the ring's upper left corner from its pad to the pin
    cell.via1(a1, a1_via)
    cell.m2_path([(frame.pad_left, dyn_track), (frame.pad_left, a1_via), (a1, a1_via)])
