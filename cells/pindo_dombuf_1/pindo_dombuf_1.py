# ---------------------------------------------------------------------------
# pindo_dombuf_1.py  placement and wiring of the footed domino buffer
# ---------------------------------------------------------------------------

import math

from pindo import tech
from pindo.layout import floorplan as fp

WIDTH = 6.72

# ---------------------------------------------------------------------------
# finger widths, um
# ---------------------------------------------------------------------------

STACK_W      = 0.70
PRECHARGE_W  = 0.38
KEEPER_W     = 0.30
INV_N_W      = 0.55
INV_P_W      = 1.10

# ---------------------------------------------------------------------------
# floorplan, um
# ---------------------------------------------------------------------------

# Both rings use the same five contact columns.  The stack is one island over
# all five, while precharge and keeper are separate islands on columns 0-2 and
# 3-4, because the keeper's narrow gate beside the wider precharge island
# would break Gat.d.
PITCH        = 0.51
RING_LEFT    = 0.62
ISLAND_LEFT  = round(RING_LEFT + fp.RING_WIDTH + fp.SIDE_ZONE, 3)
ISLAND_RIGHT = round(ISLAND_LEFT + 4 * PITCH + 0.30, 3)
RING_RIGHT   = round(ISLAND_RIGHT + fp.SIDE_ZONE + fp.RING_WIDTH, 3)
COLUMNS      = [round(ISLAND_LEFT + 0.15 + index * PITCH, 3) for index in range(5)]

NMOS_Y       = fp.nmos_y(STACK_W)
PRECHARGE_Y  = fp.pmos_y(PRECHARGE_W)
KEEPER_Y     = fp.pmos_y(KEEPER_W)
BAR_HEIGHT   = 0.19

# A full-height stack leaves no room for a Metal1 foot strap under the ring's
# top bar, so foot is strapped on Metal2 below the dyn via, M2.b apart.
M2_SPACE     = 0.21
VIA_SPREAD   = round((tech.VIA1_SIZE + 2 * tech.VIA1_END_M2 + M2_SPACE) / 2, 3)
FOOT_VIA     = round(NMOS_Y - VIA_SPREAD, 3)
DYN_VIA      = round(NMOS_Y + VIA_SPREAD, 3)

PAD_LEFT     = round(ISLAND_LEFT - fp.PAD_INSET, 3)
PAD_RIGHT    = round(ISLAND_RIGHT + fp.PAD_INSET, 3)
PAD_CLK_N    = 0.56
# The A pad sits below the bar's centre to keep M1.b from the ring's top Metal1.
RING_M1_LOW  = round(fp.NRING_TOP - fp.RING_WIDTH / 2 - tech.CNT_SIZE / 2, 3)
PAD_A        = round(RING_M1_LOW - tech.M1_SPACE - 0.145, 3)
PAD_P        = round(tech.VDD_RAIL[0] - tech.M1_SPACE - 0.145, 3)
VIA_P        = 2.855

# MP2 reaches below the raised NWell edge, so its Activ keeps NW.c (0.31,
# Euclidean) from the corner of the recess.  This sets the cell width.
NW_ENC_PACT  = 0.31
RECESS_RIGHT = round(RING_RIGHT + tech.NW_TO_PTIE, 3)
INV_P_BOTTOM = round(fp.PMOS_TOP - INV_P_W, 3)
INV_REACH    = math.sqrt(NW_ENC_PACT ** 2 - (INV_P_BOTTOM - fp.NWELL_RAISED) ** 2)
INV_LEFT     = math.ceil((RECESS_RIGHT + INV_REACH) / 0.005 - 1e-6) * 0.005
INV_X        = round(INV_LEFT + 0.66, 3)
INV_N_Y      = fp.nmos_y(INV_N_W)
INV_P_Y      = round(fp.PMOS_TOP - INV_P_W / 2, 3)

# The inverter pad sits under MP2's VDD column, M1.b below the column's Metal1,
# which the generator stops 0.07 um inside the Activ.
INV_PAD      = (round(INV_X - PITCH, 3),
                round(INV_P_BOTTOM + 0.07 - tech.M1_SPACE - 0.145, 3))

CLK_PIN      = (0.14, 0.40)
A_PIN        = (round(RING_RIGHT + 0.11, 3), round(RING_RIGHT + 0.35, 3))


def bar_above(y, width):
    """Poly bar over an island, Gat.d above its Activ."""
    bottom = round(y + width / 2 + tech.GAT_TO_ACT, 3)
    return bottom, round(bottom + BAR_HEIGHT, 3)


def build(cell, devices):
    foot = COLUMNS[0], COLUMNS[2], COLUMNS[4]
    vss = COLUMNS[1]
    dyn_n = COLUMNS[3]
    vdd = COLUMNS[0], COLUMNS[2], COLUMNS[4]
    dyn_p = COLUMNS[1], COLUMNS[3]
    clk_gate = COLUMNS[1] + PITCH / 2
    a_gate = COLUMNS[2] + PITCH / 2
    keeper_gate = COLUMNS[3] + PITCH / 2

    # ---------------------------------------------------------------- rings
    cell.nwell_recess(RING_LEFT - tech.NW_TO_PTIE, RING_RIGHT + tech.NW_TO_PTIE, fp.NWELL_RAISED)
    cell.nmos_ring(RING_LEFT, RING_RIGHT, fp.NRING_TOP)
    cell.pmos_ring(RING_LEFT, RING_RIGHT, fp.PRING_BOTTOM)

    # ------------------------------------------------------- evaluate stack
    cell.place(devices["MN1"], COLUMNS[1], NMOS_Y)
    cell.place(devices["MN0"], COLUMNS[3], NMOS_Y)
    cell.m1(vss - 0.13, 0.0, vss + 0.13, NMOS_Y)
    for x in foot:
        cell.via1(x, FOOT_VIA)
    cell.m2_path([(foot[0], FOOT_VIA), (foot[-1], FOOT_VIA)])

    # CLK under the stack, A over it
    cell.poly(PAD_LEFT - 0.15, fp.NBAR_LOW[0], clk_gate + 0.065, fp.NBAR_LOW[1])
    cell.poly(PAD_LEFT - 0.15, fp.NBAR_LOW[0], PAD_LEFT + 0.15, PAD_CLK_N + 0.15)
    cell.gate_pad(PAD_LEFT, PAD_CLK_N)
    cell.m1(PAD_LEFT - 0.105, PAD_CLK_N - 0.145, PAD_LEFT + 0.105, PAD_CLK_N + 0.285)

    a_bar = bar_above(NMOS_Y, STACK_W)
    cell.poly(a_gate - 0.065, a_bar[0], PAD_RIGHT + 0.15, a_bar[1])
    cell.gate_pad(PAD_RIGHT, PAD_A)
    cell.m1(PAD_RIGHT - 0.105, PAD_A - 0.285, PAD_RIGHT + 0.105, PAD_A + 0.145)

    # ------------------------------------------------- precharge and keeper
    cell.place(devices["MP0"], COLUMNS[1], PRECHARGE_Y)
    cell.place(devices["MP1"], keeper_gate, KEEPER_Y)
    ring_m1 = fp.PRING_BOTTOM + fp.RING_WIDTH / 2 - tech.CNT_SIZE / 2
    for x in vdd:
        cell.m1(x - 0.13, ring_m1, x + 0.13, KEEPER_Y)

    clk_bar = bar_above(PRECHARGE_Y, PRECHARGE_W)
    cell.poly(PAD_LEFT - 0.15, clk_bar[0], clk_gate + 0.065, clk_bar[1])
    cell.poly(PAD_LEFT - 0.15, PAD_P, PAD_LEFT + 0.15, clk_bar[1])
    cell.gate_pad(PAD_LEFT, PAD_P)
    cell.m1(PAD_LEFT - 0.11, 2.95, PAD_LEFT + 0.11, PAD_P + 0.145)

    keeper_bar = bar_above(KEEPER_Y, KEEPER_W)
    cell.poly(keeper_gate - 0.065, keeper_bar[0], PAD_RIGHT + 0.15, keeper_bar[1])
    cell.gate_pad(PAD_RIGHT, PAD_P)
    cell.m1(PAD_RIGHT - 0.11, 2.95, PAD_RIGHT + 0.11, PAD_P + 0.145)

    # ------------------------------------------------------ output inverter
    # X sits on MP2's middle column, so MN2 takes the right-hand finger and
    # leaves room for the A pin below MP2.
    cell.place(devices["MN2"], INV_X + PITCH / 2, INV_N_Y)
    cell.place(devices["MP2"], INV_X, INV_P_Y)
    left_gate, right_gate = INV_X - PITCH / 2, INV_X + PITCH / 2
    cell.poly(right_gate - 0.065, INV_N_Y, right_gate + 0.065, INV_P_Y)
    cell.poly(left_gate - 0.065, INV_PAD[1], left_gate + 0.065, INV_P_Y)
    cell.poly(INV_PAD[0] - 0.15, INV_PAD[1] - 0.15, right_gate + 0.065, INV_PAD[1] + 0.15)
    cell.gate_pad(*INV_PAD)
    cell.m1(INV_PAD[0] - 0.105, INV_PAD[1] - 0.305, INV_PAD[0] + 0.105, INV_PAD[1] + 0.145)
    cell.m1(INV_X + PITCH - 0.13, 0.0, INV_X + PITCH + 0.13, INV_N_Y)
    for x in (INV_X - PITCH, INV_X + PITCH):
        cell.m1(x - 0.13, INV_P_Y, x + 0.13, tech.ROW_HEIGHT)

    # ------------------------------------------------------------ dyn net
    cell.via1(dyn_n, DYN_VIA)
    for x in dyn_p:
        cell.m1(x - 0.13, 2.70, x + 0.13, KEEPER_Y)
        cell.via1(x, VIA_P)
    cell.m2_path([(dyn_n, DYN_VIA), (dyn_n, VIA_P), (dyn_p[0], VIA_P)])
    cell.m2_path([(dyn_n, INV_PAD[1]), INV_PAD])
    cell.net_label("dyn", dyn_n, NMOS_Y)

    # ------------------------------------------------------------ pins
    cell.pin("CLK", CLK_PIN[0], 0.40, CLK_PIN[1], 3.38)
    # A stops short of the dyn jumper to keep coupling onto dyn low
    cell.pin("A", A_PIN[0], 0.40, A_PIN[1], 1.45)
    cell.pin("X", INV_X - 0.13, INV_N_Y - 0.14, INV_X + 0.13, PAD_P + 0.145)

    clk = sum(CLK_PIN) / 2
    a = sum(A_PIN) / 2
    cell.via1(clk, PAD_CLK_N)
    cell.via1(clk, PAD_P)
    cell.m2_path([(clk, PAD_CLK_N), (PAD_LEFT, PAD_CLK_N)])
    cell.m2_path([(clk, PAD_P), (PAD_LEFT, PAD_P)])
    cell.via1(a, PAD_A)
    cell.m2_path([(PAD_RIGHT, PAD_A), (a, PAD_A)])
    cell.via1(INV_X, PAD_P)
    cell.m2_path([(PAD_RIGHT, PAD_P), (INV_X, PAD_P)])
