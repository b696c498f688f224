# ---------------------------------------------------------------------------
# pindo_domao21_1.py  placement and wiring of the footed domino carry merge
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

# A2 and the foot stand outside the rings as in the AND2, and its island
# starts over half of Act.b from the cell side.
EDGE_SPACE   = 0.12
FOOT_ISLAND  = Island(EDGE_SPACE, 5)
RING_LEFT    = round(FOOT_ISLAND.right + tech.ACT_SPACE, 3)

PIN_TOP      = round(tech.VDD_RAIL[0] - tech.M1_SPACE, 3)
A1_PIN_SPACE = 0.11
A1_PIN_WIDTH = 0.24


def build(cell, devices):
    frame = domino.rings(cell, RING_LEFT)
    island = frame.island
    pad_left, pad_right = frame.pad_left, frame.pad_right
    pad_y = frame.input_pad_y
    stack_w, foot_w = devices["MN0"].finger_width, devices["MN3"].finger_width
    nmos_y = fp.nmos_y(stack_w)
    foot_y = fp.outer_nmos_y(foot_w)

    # Three Metal2 tracks cross the stack.  dyn joins its three columns on
    # the top one, level with the gate pads.  foot leaves its column on the
    # middle one and n1 runs under it on the bottom one, whose vias sit
    # M1.b over the VSS rail and overlap the wire.
    dyn_track = pad_y
    foot_track = fp.track_below(dyn_track)
    n1_track = fp.track_below(foot_track, fp.VIA_SIDE_M2)
    outer_track = fp.via_rows(nmos_y)[1]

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

    # ------------------------------------------------------- evaluate stack
    # dyn, foot, dyn, n1, dyn: B1 on columns 0-2, A1 on 2-4
    dyn = island.column(0), island.column(2), island.column(4)
    foot, n1 = island.column(1), island.column(3)
    cell.place(devices["MN0"], island.device(0, 2), nmos_y)
    cell.place(devices["MN1"], island.device(2, 2), nmos_y)

    # B1's bar runs left to its pad, A1's right
    stack_bar = fp.bar_above(nmos_y, stack_w)
    cell.poly(pad_left - fp.PAD_HALF, stack_bar[0], island.gate(1) + GATE_LENGTH / 2, stack_bar[1])
    cell.gate_pad(pad_left, pad_y, grow=-fp.PAD_M1_GROW)
    cell.poly(island.gate(2) - GATE_LENGTH / 2, stack_bar[0], pad_right + fp.PAD_HALF, stack_bar[1])
    cell.gate_pad(pad_right, pad_y, grow=-fp.PAD_M1_GROW)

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
    riser = precharge.dyn_via[0]
    cell.strap(dyn, dyn_track)
    cell.m2_path([(riser, dyn_track), precharge.dyn_via])
    cell.m2_path([(riser, inverter.input_pad[1]), inverter.input_pad])
    cell.net_label("dyn", dyn[0], nmos_y)

    # ------------------------------------------------------------ pins
    clock_pad, keeper_pad = precharge.clock_pad, precharge.keeper_pad
    pin_bottom = round(outer_pad_y - tech.CNT_SIZE / 2, 3)
    pin_half = round(tech.CNT_SIZE / 2 + tech.M1_ENDCAP, 3)
    pin_low_top = fp.pin_top_below(clock_pad[1])
    # B1 stands over the island's last column, the one track left beside A2
    b1 = foot_outside[-1]
    b1_via = round(pin_bottom + fp.VIA_M1_END, 3)
    a1_pin = (round(frame.ring_right + A1_PIN_SPACE, 3), round(frame.ring_right + A1_PIN_SPACE + A1_PIN_WIDTH, 3))
    cell.pin("CLK", clk - pin_half, pin_bottom, clk + pin_half, PIN_TOP)
    # A2 and B1 end below the CLK jumper that crosses them to the precharge pad
    cell.pin("A2", a2 - pin_half, pin_bottom, a2 + pin_half, pin_low_top)
    cell.pin("B1", b1 - pin_half, pin_bottom, b1 + pin_half, pin_low_top)
    # A1 stops short of the dyn jumper to keep coupling onto dyn low
    cell.pin("A1", a1_pin[0], 0.40, a1_pin[1], 1.45)
    cell.pin("X", inverter.x - COLUMN_M1 / 2, inverter.nmos_y - 0.14, inverter.x + COLUMN_M1 / 2,
             keeper_pad[1] + fp.VIA_M1_END)

    a1 = sum(a1_pin) / 2
    cell.via1(clk, clock_pad[1])
    cell.m2_path([(clk, clock_pad[1]), clock_pad])
    # B1 crosses the ring's upper left corner from its pad to the pin
    cell.via1(b1, b1_via)
    cell.m2_path([(pad_left, pad_y), (pad_left, b1_via), (b1, b1_via)])
    cell.via1(a1, pad_y)
    cell.m2_path([(pad_right, pad_y), (a1, pad_y)])
    cell.via1(inverter.x, keeper_pad[1])
    cell.m2_path([keeper_pad, (inverter.x, keeper_pad[1])])
