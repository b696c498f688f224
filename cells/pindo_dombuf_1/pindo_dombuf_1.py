# ---------------------------------------------------------------------------
# pindo_dombuf_1.py  placement and wiring of the footed domino buffer
# ---------------------------------------------------------------------------

WIDTH = 5.28

# ring frame, shared by the p+ and n+ rings
RING_LEFT   = 0.57
RING_RIGHT  = 3.75
NRING_TOP   = 1.51
PRING_BOTTOM = 1.99

# evaluate stack and precharge island, one column each side of the gates
ISLAND_LEFT = 1.37
NMOS_Y      = 0.68
PMOS_Y      = 2.77
PITCH       = 0.51

# output inverter
INV_X       = 4.71
INV_N_Y     = 0.70
INV_P_Y     = 2.72

# gate pads beside the islands
PAD_LEFT    = ISLAND_LEFT - 0.28
PAD_RIGHT   = ISLAND_LEFT + 2 * PITCH + 0.81 + 0.28 - PITCH


def build(cell, devices):
    c0 = ISLAND_LEFT + 0.405
    c1 = c0 + PITCH
    dyn_n = c1 + 0.255
    dyn_p = c0 + 0.255

    # ---------------------------------------------------------------- rings
    cell.nmos_ring(RING_LEFT, RING_RIGHT, NRING_TOP)
    cell.pmos_ring(RING_LEFT, RING_RIGHT, PRING_BOTTOM)

    # ------------------------------------------------------- evaluate stack
    cell.place(devices["MN1"], c0, NMOS_Y)
    cell.place(devices["MN0"], c1, NMOS_Y)
    cell.m1(c0 - 0.385, 0.0, c0 - 0.125, NMOS_Y)
    cell.m1(c0 + 0.125, 0.40, c0 + 0.385, 0.81)
    cell.m1(dyn_n - 0.13, 0.40, dyn_n + 0.13, 0.81)

    # CLK under the stack, A over it
    cell.poly(PAD_LEFT - 0.15, 0.22, c0 + 0.065, 0.41)
    cell.poly(PAD_LEFT - 0.15, 0.22, PAD_LEFT + 0.15, 0.71)
    cell.gate_pad(PAD_LEFT, 0.56)
    cell.m1(PAD_LEFT - 0.105, 0.415, PAD_LEFT + 0.105, 0.845)
    pad_a = 0.955
    cell.poly(c1 - 0.065, 0.95, PAD_RIGHT + 0.15, 1.14)
    cell.gate_pad(PAD_RIGHT, pad_a, via=False)
    cell.m1(PAD_RIGHT - 0.105, pad_a - 0.145, PAD_RIGHT + 0.36, pad_a + 0.145)
    cell.via1(PAD_RIGHT + 0.16, pad_a)

    # ------------------------------------------------- precharge and keeper
    cell.place(devices["MP0"], c0, PMOS_Y)
    cell.place(devices["MP1"], c1, PMOS_Y)
    cell.m1(c0 - 0.385, 2.06, c0 - 0.125, PMOS_Y)
    cell.m1(c1 + 0.125, 2.06, c1 + 0.385, PMOS_Y)

    pad_p = 3.10
    cell.poly(PAD_LEFT - 0.15, 2.99, c0 + 0.065, 3.18)
    cell.gate_pad(PAD_LEFT, pad_p)
    cell.m1(PAD_LEFT - 0.11, pad_p - 0.145, PAD_LEFT + 0.11, 3.38)
    cell.poly(c1 - 0.065, 2.99, PAD_RIGHT + 0.15, 3.18)
    cell.gate_pad(PAD_RIGHT, pad_p)
    cell.m1(PAD_RIGHT - 0.11, pad_p - 0.145, PAD_RIGHT + 0.11, 3.38)

    # ------------------------------------------------------ output inverter
    cell.place(devices["MN2"], INV_X, INV_N_Y)
    cell.place(devices["MP2"], INV_X, INV_P_Y)
    cell.poly(INV_X - 0.065, INV_N_Y, INV_X + 0.065, INV_P_Y)
    cell.poly(INV_X - 0.45, 1.60, INV_X + 0.065, 1.90)
    cell.gate_pad(INV_X - 0.30, 1.75)
    cell.m1(INV_X - 0.405, 1.525, INV_X - 0.195, 1.975)
    cell.m1(INV_X - 0.415, 0.0, INV_X - 0.155, INV_N_Y)
    cell.m1(INV_X - 0.385, INV_P_Y, INV_X - 0.125, 3.78)
    x_out = (INV_X + 0.155, INV_X + 0.385)

    # ------------------------------------------------------------ dyn net
    cell.via1(dyn_n, NMOS_Y)
    cell.via1(dyn_p, PMOS_Y)
    cell.m1(dyn_p - 0.13, 2.40, dyn_p + 0.13, 2.915)
    cell.m2_path([(dyn_n, NMOS_Y), (dyn_n, PMOS_Y), (dyn_p, PMOS_Y)])
    cell.m2_path([(dyn_n, 1.75), (INV_X - 0.30, 1.75)])
    cell.net_label("dyn", dyn_n, NMOS_Y)

    # ------------------------------------------------------------ pins
    clk_x = (0.14, 0.40)
    a_x = (3.86, 4.10)
    cell.pin("CLK", clk_x[0], 0.40, clk_x[1], 3.38)
    cell.pin("A", a_x[0], 0.40, a_x[1], 3.38)
    cell.pin("X", x_out[0], INV_N_Y - 0.08, x_out[1], INV_P_Y + 0.49)

    clk_mid = sum(clk_x) / 2
    a_mid = sum(a_x) / 2
    x_mid = sum(x_out) / 2
    cell.via1(clk_mid, 0.56)
    cell.via1(clk_mid, pad_p)
    cell.m2_path([(clk_mid, 0.56), (PAD_LEFT, 0.56)])
    cell.m2_path([(clk_mid, pad_p), (PAD_LEFT, pad_p)])
    cell.via1(a_mid, pad_a)
    cell.m2_path([(PAD_RIGHT + 0.16, pad_a), (a_mid, pad_a)])
    cell.via1(x_mid, pad_p)
    cell.m2_path([(PAD_RIGHT, pad_p), (x_mid, pad_p)])
