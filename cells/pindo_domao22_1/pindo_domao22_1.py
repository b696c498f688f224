# ---------------------------------------------------------------------------
# pindo_domao22_1.py  placement and wiring of the footed domino AO22
# ---------------------------------------------------------------------------

from pindo import tech
from pindo.layout import domino
from pindo.layout import floorplan as fp
from pindo.layout.devices import COLUMN_INSET, COLUMN_M1, GATE_LENGTH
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
B1_PIN_SPACE = 0.11
B1_PIN_WIDTH = 0.24


def build(cell, devices):
    frame = domino.rings(cell, RING_LEFT)
    island = frame.island
    pad_left, pad_right = frame.pad_left, frame.pad_right
    pad_y = frame.input_pad_y
    stack_w, foot_w = devices["MN0"].finger_width, devices["MN4"].finger_width
    internal_w = devices["MP3"].finger_width
    nmos_y = fp.nmos_y(stack_w)
    foot_y = fp.outer_nmos_y(foot_w)

    # Three Metal2 tracks cross the stack, as in the AO21.  dyn joins its
    # three columns on the top one.  n1 leaves the stack on the middle one
    # and n2 runs under it on the bottom one to the outer island's n2
    # column, which is left of n1's, so neither wire passes over the
    # other's via.
    dyn_track = pad_y
    n1_track = fp.track_below(dyn_track)
    n2_track = fp.track_below(n1_track, fp.VIA_SIDE_M2)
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
    # dyn, n1, dyn, n2, dyn: A1 on columns 0-2, B1 on 2-4
    dyn = island.column(0), island.column(2), island.column(4)
    n1, n2 = island.column(1), island.column(3)
    cell.place(devices["MN0"], island.device(0, 2), nmos_y)
    cell.place(devices["MN1"], island.device(2, 2), nmos_y)

    # A1's bar runs left to its pad, B1's right
    stack_bar = fp.bar_above(nmos_y, stack_w)
    cell.poly(pad_left - fp.PAD_HALF, stack_bar[0], island.gate(1) + GATE_LENGTH / 2, stack_bar[1])
    cell.gate_pad(pad_left, pad_y, grow=-fp.PAD_M1_GROW)
    cell.poly(island.gate(2) - GATE_LENGTH / 2, stack_bar[0], pad_right + fp.PAD_HALF, stack_bar[1])
    cell.gate_pad(pad_right, pad_y, grow=-fp.PAD_M1_GROW)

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
    riser = precharge.dyn_via[0]
    cell.strap(dyn, dyn_track)
    cell.m2_path([(riser, dyn_track), precharge.dyn_via])
    cell.m2_path([(riser, inverter.input_pad[1]), inverter.input_pad])
    cell.net_label("dyn", dyn[0], nmos_y)

    # ------------------------------------------------------------ pins
    clock_pad, keeper_pad = precharge.clock_pad, precharge.keeper_pad
    pin_bottom = round(outer_pad_y - tech.CNT_SIZE / 2, 3)
    pin_half = round(tech.CNT_SIZE / 2 + tech.M1_ENDCAP, 3)
    a1 = foot[-1]
    a1_via = round(pin_bottom + fp.VIA_M1_END, 3)
    b1_pin = (round(frame.ring_right + B1_PIN_SPACE, 3), round(frame.ring_right + B1_PIN_SPACE + B1_PIN_WIDTH, 3))
    cell.pin("B2", b2 - pin_half, pin_bottom, b2 + pin_half, PIN_TOP)
    cell.pin("A2", a2 - pin_half, round(a2_pad_y - tech.CNT_SIZE / 2, 3), a2 + pin_half, PIN_TOP)
    cell.pin("CLK", clk - pin_half, pin_bottom, clk + pin_half, PIN_TOP)
    # A1 ends below the CLK jumper that crosses it to the precharge pad
    cell.pin("A1", a1 - pin_half, pin_bottom, a1 + pin_half, fp.pin_top_below(clock_pad[1]))
    # B1 stops short of the dyn jumper to keep coupling onto dyn low
    cell.pin("B1", b1_pin[0], 0.40, b1_pin[1], 1.45)
    cell.pin("X", inverter.x - COLUMN_M1 / 2, inverter.nmos_y - 0.14, inverter.x + COLUMN_M1 / 2,
             keeper_pad[1] + fp.VIA_M1_END)

    b1 = sum(b1_pin) / 2
    cell.via1(clk, clock_pad[1])
    cell.m2_path([(clk, clock_pad[1]), clock_pad])
    # A1 crosses the ring's upper left corner from its pad to the pin
    cell.via1(a1, a1_via)
    cell.m2_path([(pad_left, pad_y), (pad_left, a1_via), (a1, a1_via)])
    cell.via1(b1, pad_y)
    cell.m2_path([(pad_right, pad_y), (b1, pad_y)])
    cell.via1(inverter.x, keeper_pad[1])
    cell.m2_path([keeper_pad, (inverter.x, keeper_pad[1])])
