# ---------------------------------------------------------------------------
# pindo_dombuf_1.py  placement and wiring of the footed domino buffer
# ---------------------------------------------------------------------------

from pindo import tech
from pindo.layout import floorplan as fp

WIDTH = 5.28

# ---------------------------------------------------------------------------
# floorplan, um
# ---------------------------------------------------------------------------

RING_LEFT    = 0.62
RING_RIGHT   = 3.75
ISLAND_LEFT  = RING_LEFT + fp.RING_WIDTH + fp.SIDE_ZONE
PITCH        = 0.51
NMOS_Y       = fp.nmos_y(0.70)
PMOS_Y       = fp.pmos_y(0.30)
PBAR         = (PMOS_Y + 0.15 + tech.GAT_TO_ACT, PMOS_Y + 0.15 + tech.GAT_TO_ACT + 0.19)

PAD_LEFT     = ISLAND_LEFT - fp.PAD_INSET
PAD_RIGHT    = ISLAND_LEFT + PITCH + 0.81 + fp.PAD_INSET + 0.02
PAD_CLK_N    = 0.56
PAD_A        = 1.29
VIA_A        = 1.05
PAD_P        = round(tech.VDD_RAIL[0] - tech.M1_SPACE - 0.145, 3)

INV_X        = 4.71
INV_N_Y      = 0.70
INV_P_Y      = 2.72
INV_PAD      = (INV_X - 0.30, 1.75)

CLK_PIN      = (0.14, 0.40)
A_PIN        = (3.86, 4.10)


def build(cell, devices):
    c0 = ISLAND_LEFT + 0.405
    c1 = c0 + PITCH
    dyn_n = c1 + 0.255
    dyn_p = c0 + 0.255
    vdd_left, vdd_right = c0 - 0.255, c1 + 0.255

    # ---------------------------------------------------------------- rings
    cell.nwell_recess(RING_LEFT - tech.NW_TO_PTIE, RING_RIGHT + tech.NW_TO_PTIE, fp.NWELL_RAISED)
    cell.nmos_ring(RING_LEFT, RING_RIGHT, fp.NRING_TOP)
    cell.pmos_ring(RING_LEFT, RING_RIGHT, fp.PRING_BOTTOM)

    # ------------------------------------------------------- evaluate stack
    cell.place(devices["MN1"], c0, NMOS_Y)
    cell.place(devices["MN0"], c1, NMOS_Y)
    cell.m1(c0 - 0.385, 0.0, c0 - 0.125, NMOS_Y)

    # CLK under the stack, A over it
    cell.poly(PAD_LEFT - 0.15, fp.NBAR_LOW[0], c0 + 0.065, fp.NBAR_LOW[1])
    cell.poly(PAD_LEFT - 0.15, fp.NBAR_LOW[0], PAD_LEFT + 0.15, PAD_CLK_N + 0.15)
    cell.gate_pad(PAD_LEFT, PAD_CLK_N)
    cell.m1(PAD_LEFT - 0.105, PAD_CLK_N - 0.145, PAD_LEFT + 0.105, PAD_CLK_N + 0.285)

    cell.poly(c1 - 0.065, fp.NBAR_HIGH[0], PAD_RIGHT + 0.15, fp.NBAR_HIGH[1])
    cell.gate_pad(PAD_RIGHT, PAD_A, via=False)
    cell.m1(PAD_RIGHT - 0.105, VIA_A - 0.145, PAD_RIGHT + 0.30, PAD_A + 0.08)
    cell.via1(PAD_RIGHT + 0.12, VIA_A)

    # ------------------------------------------------- precharge and keeper
    cell.place(devices["MP0"], c0, PMOS_Y)
    cell.place(devices["MP1"], c1, PMOS_Y)
    ring_m1 = fp.PRING_BOTTOM + fp.RING_WIDTH / 2 - tech.CNT_SIZE / 2
    cell.m1(vdd_left - 0.13, ring_m1, vdd_left + 0.13, PMOS_Y)
    cell.m1(vdd_right - 0.13, ring_m1, vdd_right + 0.13, PMOS_Y)

    cell.poly(PAD_LEFT - 0.15, PBAR[0], c0 + 0.065, PBAR[1])
    cell.gate_pad(PAD_LEFT, PAD_P)
    cell.m1(PAD_LEFT - 0.11, 2.95, PAD_LEFT + 0.11, PAD_P + 0.145)
    cell.poly(c1 - 0.065, PBAR[0], PAD_RIGHT + 0.15, PBAR[1])
    cell.gate_pad(PAD_RIGHT, PAD_P)
    cell.m1(PAD_RIGHT - 0.11, 2.95, PAD_RIGHT + 0.11, PAD_P + 0.145)

    # ------------------------------------------------------ output inverter
    cell.place(devices["MN2"], INV_X, INV_N_Y)
    cell.place(devices["MP2"], INV_X, INV_P_Y)
    cell.poly(INV_X - 0.065, INV_N_Y, INV_X + 0.065, INV_P_Y)
    cell.poly(INV_X - 0.45, INV_PAD[1] - 0.15, INV_X + 0.065, INV_PAD[1] + 0.15)
    cell.gate_pad(*INV_PAD)
    cell.m1(INV_PAD[0] - 0.105, INV_PAD[1] - 0.225, INV_PAD[0] + 0.105, INV_PAD[1] + 0.225)
    cell.m1(INV_X - 0.415, 0.0, INV_X - 0.155, INV_N_Y)
    cell.m1(INV_X - 0.385, INV_P_Y, INV_X - 0.125, 3.78)
    x_out = (INV_X + 0.155, INV_X + 0.385)

    # ------------------------------------------------------------ dyn net
    via_p = 2.855
    cell.via1(dyn_n, NMOS_Y)
    cell.m1(dyn_p - 0.13, 2.70, dyn_p + 0.13, PMOS_Y)
    cell.via1(dyn_p, via_p)
    cell.m2_path([(dyn_n, NMOS_Y), (dyn_n, via_p), (dyn_p, via_p)])
    cell.m2_path([(dyn_n, INV_PAD[1]), INV_PAD])
    cell.net_label("dyn", dyn_n, NMOS_Y)

    # ------------------------------------------------------------ pins
    cell.pin("CLK", CLK_PIN[0], 0.40, CLK_PIN[1], 3.38)
    # A stops short of the dyn jumper at y = 1.75 to keep coupling onto dyn low
    cell.pin("A", A_PIN[0], 0.40, A_PIN[1], 1.45)
    cell.pin("X", x_out[0], INV_N_Y - 0.08, x_out[1], INV_P_Y + 0.49)

    clk = sum(CLK_PIN) / 2
    a = sum(A_PIN) / 2
    x = sum(x_out) / 2
    cell.via1(clk, PAD_CLK_N)
    cell.via1(clk, PAD_P)
    cell.m2_path([(clk, PAD_CLK_N), (PAD_LEFT, PAD_CLK_N)])
    cell.m2_path([(clk, PAD_P), (PAD_LEFT, PAD_P)])
    cell.via1(a, VIA_A)
    cell.m2_path([(PAD_RIGHT + 0.12, VIA_A), (a, VIA_A)])
    cell.via1(x, PAD_P)
    cell.m2_path([(PAD_RIGHT, PAD_P), (x, PAD_P)])
