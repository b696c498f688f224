# ---------------------------------------------------------------------------
# pindo_domao21u_1.py  placement and wiring of the unfooted carry merge
# ---------------------------------------------------------------------------

from pindo import tech
from pindo.layout import domino
from pindo.layout import floorplan as fp
from pindo.layout.devices import COLUMN_INSET, COLUMN_M1, COLUMN_M1_END, COLUMN_PITCH, GATE_LENGTH
from pindo.layout.floorplan import Island

WIDTH = 7.68

# ---------------------------------------------------------------------------
# floorplan, um
# ---------------------------------------------------------------------------

# The series precharge needs 0.68 um PMOS fingers, so this cell keeps the
# template NWell edge over its rings.  Its NMOS band is then 0.40 um.
ROW          = fp.TEMPLATE

# CLK and A2 share the left track, CLK above the A2 pad
LEFT_TRACK   = (0.14, 0.40)
RING_EDGE_M1 = round(fp.RING_WIDTH / 2 - tech.CNT_SIZE / 2, 3)     # ring edge to its Metal1
PMOS_LEFT    = round(LEFT_TRACK[1] + tech.M1_SPACE - RING_EDGE_M1, 3)
RING_LEFT    = round(PMOS_LEFT + (domino.SERIES_COLUMNS - domino.FRAME_COLUMNS) * COLUMN_PITCH, 3)

# A2 stands outside the rings under the wider n+ ring, with its Activ over
# half of Act.b from the cell side
EDGE_SPACE   = 0.12
OUTSIDE      = Island(EDGE_SPACE, 2)

PIN_WIDTH    = 0.24
PIN_SPACE    = round(tech.M1_SPACE - RING_EDGE_M1, 3)
PIN_TOP      = round(tech.VDD_RAIL[0] - tech.M1_SPACE, 3)
PIN_FLOOR    = round(tech.VSS_RAIL[1] + tech.M1_SPACE, 3)
A1_PIN       = (round(RING_LEFT - PIN_SPACE - PIN_WIDTH, 3), round(RING_LEFT - PIN_SPACE, 3))
A2_PIN_TOP   = 1.91

# n1 crosses the p+ ring clear of the A1 pad's Via1, and high enough that
# the A1 pin under it keeps room for a router's Via1 beside the jumper's
N1_ROW       = 1.55

# B1 below dyn's jumper to the inverter and CLK2 above it share the right
# track, and the inverter follows M1.b past it
INVERTER_GAP = round(tech.M1_SPACE - (COLUMN_INSET - COLUMN_M1 / 2), 3)


def build(cell, devices):
    frame = domino.rings(cell, RING_LEFT, ROW, domino.SERIES_COLUMNS)
    island = frame.island
    pad_left, pad_right = frame.pad_left, frame.pad_right
    pad_y = frame.input_pad_y
    stack_w = devices["MN0"].finger_width
    nmos_y = ROW.nmos_y(stack_w)
    right_track = (round(frame.ring_right + PIN_SPACE, 3), round(frame.ring_right + PIN_SPACE + PIN_WIDTH, 3))
    inverter_left = round(right_track[1] + INVERTER_GAP, 3)

    # The 0.40 um stack leaves one Metal1 span of 0.70 um between the VSS
    # rail and the ring's top bar.  Horizontal vias put two Metal2 rows in
    # it: dyn low, n1 high.
    via_half = round(tech.VIA1_SIZE / 2 + tech.VIA1_IN_M1, 3)
    low = round(tech.VSS_RAIL[1] + tech.M1_SPACE + via_half, 3)
    high = round(frame.nring_m1 - tech.M1_SPACE - via_half, 3)

    # ------------------------------------------------------- evaluate stack
    # dyn, n1, dyn, VSS, dyn: A1 on columns 0-2, B1 on 2-4
    dyn = island.column(0), island.column(2), island.column(4)
    n1 = island.column(1)
    cell.place(devices["MN1"], island.device(0, 2), nmos_y)
    cell.place(devices["MN0"], island.device(2, 2), nmos_y)
    cell.column(island.column(3), 0.0, nmos_y)

    # A1's bar runs left to its pad, B1's right
    bar = ROW.nbar_high
    cell.poly(pad_left - fp.PAD_HALF, bar[0], island.gate(1) + GATE_LENGTH / 2, bar[1])
    cell.gate_pad(pad_left, pad_y, grow=-fp.PAD_M1_GROW)
    cell.poly(island.gate(2) - GATE_LENGTH / 2, bar[0], pad_right + fp.PAD_HALF, bar[1])
    cell.gate_pad(pad_right, pad_y, grow=-fp.PAD_M1_GROW)

    for x in dyn:
        cell.via1(x, low, vertical=False)
    cell.m2_path([(dyn[0], low), (dyn[-1], low)])
    cell.column(n1, nmos_y, high)
    cell.via1(n1, high, vertical=False)

    # ------------------------------------------------------------ A2
    # VSS, n1, with the A2 pad over the VSS column at the bottom of its pin
    a2_w = devices["MN2"].finger_width
    a2_y = fp.outer_nmos_y(a2_w)
    a2, n1_outside = OUTSIDE.column(0), OUTSIDE.column(1)
    cell.place(devices["MN2"], OUTSIDE.gate(0), a2_y)
    cell.column(a2, 0.0, a2_y)
    a2_bar = fp.bar_above(a2_y, a2_w)
    a2_pad = round(a2_bar[0] + fp.PAD_HALF, 3)
    cell.poly(a2 - fp.PAD_HALF, a2_bar[0], OUTSIDE.gate(0) + GATE_LENGTH / 2, a2_bar[1])
    cell.gate_pad(a2, a2_pad, via=False)

    # ------------------------------------------------------------ n1 net
    # one Metal2 wire from the stack over the ring's top bar to A2
    n1_via = round(a2_y + a2_w / 2 - COLUMN_M1_END - fp.VIA_M1_END, 3)
    cell.via1(n1_outside, n1_via)
    cell.m2_path([(n1, high), (n1, N1_ROW), (n1_outside, N1_ROW), (n1_outside, n1_via)])
    cell.net_label("n1", n1, nmos_y)

    # ------------------------------------------- series precharge and keeper
    precharge = domino.series_precharge_stage(cell, frame, devices["MP0"], devices["MP1"], devices["MP2"])
    cell.net_label("p1", precharge.internal[0], precharge.internal_row)

    # ------------------------------------------------------ output inverter
    inverter = domino.output_stage(cell, frame, devices["MP3"], devices["MN3"], left=inverter_left)

    # ------------------------------------------------------------ dyn net
    # up from the middle stack column to the PMOS row, and across to the
    # inverter below the n+ ring
    rise = dyn[1]
    cell.m2_path([(rise, low), (rise, precharge.dyn_row)])
    cell.m2_path([(rise, inverter.input_pad[1]), inverter.input_pad])
    cell.net_label("dyn", rise, nmos_y)

    # ------------------------------------------------------------ pins
    # Where a pin is too short for a router's Via1 beside its jumper's, the
    # jumper ends at one end of the pin.
    clock_pad, late_pad, keeper_pad = precharge.clock_pad, precharge.late_pad, precharge.keeper_pad
    clk, a1, right = (sum(pin) / 2 for pin in (LEFT_TRACK, A1_PIN, right_track))
    a2_bottom = round(a2_pad - tech.CNT_SIZE / 2, 3)
    clk_bottom = round(A2_PIN_TOP + tech.M1_SPACE, 3)
    b1_top = fp.pin_top_below(inverter.input_pad[1])
    clk2_bottom = fp.pin_bottom_above(inverter.input_pad[1])
    cell.pin("A2", LEFT_TRACK[0], a2_bottom, LEFT_TRACK[1], A2_PIN_TOP)
    cell.pin("CLK", LEFT_TRACK[0], clk_bottom, LEFT_TRACK[1], PIN_TOP)
    cell.pin("A1", A1_PIN[0], PIN_FLOOR, A1_PIN[1], fp.pin_top_below(N1_ROW))
    cell.pin("B1", right_track[0], PIN_FLOOR, right_track[1], b1_top)
    cell.pin("CLK2", right_track[0], clk2_bottom, right_track[1], fp.pin_top_below(keeper_pad[1]))
    cell.pin("X", inverter.x - COLUMN_M1 / 2, inverter.nmos_y - 0.14, inverter.x + COLUMN_M1 / 2,
             keeper_pad[1] + fp.VIA_M1_END)

    a1_via = round(PIN_FLOOR + fp.VIA_M1_END, 3)
    b1_via = round(b1_top - fp.VIA_M1_END, 3)
    clk2_via = round(clk2_bottom + fp.VIA_M1_END, 3)
    cell.via1(clk, clock_pad[1])
    cell.m2_path([(clk, clock_pad[1]), clock_pad])
    cell.via1(a1, a1_via)
    cell.m2_path([(pad_left, pad_y), (a1, pad_y), (a1, a1_via)])
    cell.via1(right, b1_via)
    cell.m2_path([(pad_right, pad_y), (right, pad_y), (right, b1_via)])
    cell.via1(right, clk2_via)
    cell.m2_path([late_pad, (right, late_pad[1]), (right, clk2_via)])
    cell.via1(inverter.x, keeper_pad[1])
    cell.m2_path([keeper_pad, (inverter.x, keeper_pad[1])])
