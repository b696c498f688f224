# ---------------------------------------------------------------------------
# tech.py  kit layers and row template numbers
# ---------------------------------------------------------------------------

import os
from pathlib import Path

KIT = "ihp-sg13g2"

# ---------------------------------------------------------------------------
# layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
PSD         = (14, 0)
VIA1        = (19, 0)
METAL2      = (10, 0)
NWELL       = (31, 0)
PR_BOUNDARY = (189, 4)

DBU = 0.001

# ---------------------------------------------------------------------------
# row template, um, cell origin at the lower left of the prBoundary
# ---------------------------------------------------------------------------

ROW_HEIGHT   = 3.78
SITE_WIDTH   = 0.48
SITE_NAME    = "CoreSite"

VSS_RAIL     = (-0.22, 0.22)
VDD_RAIL     = (3.56, 4.00)

SUB_TIE      = (-0.15, 0.15)
SUB_TIE_PSD  = (-0.18, 0.18)
WELL_TIE     = (3.63, 3.93)
TIE_CONT     = 0.16
TIE_PITCH    = 0.48
TIE_FIRST_X  = 0.16

NWELL_Y      = (1.75, 4.17)
NWELL_SIDE   = 0.24
PSD_PMOS_Y   = (1.76, 3.60)
PSD_SIDE     = 0.07

# ---------------------------------------------------------------------------
# kit design rules used by the generator, um
# ---------------------------------------------------------------------------

GAT_TO_ACT     = 0.07   # Gat.d
GAT_SPACE      = 0.18   # Gat.b
CNT_SIZE       = 0.16   # Cnt.a
CNT_IN_ACT     = 0.07   # Cnt.c
CNT_IN_GAT     = 0.07   # Cnt.d
M1_SPACE       = 0.18   # M1.b
M1_ENDCAP      = 0.05   # M1.c1
M1_AREA        = 0.09   # M1.d, um2
VIA1_SIZE      = 0.19   # V1.a
VIA1_IN_M1     = 0.01   # V1.c
VIA1_END_M1    = 0.05   # V1.c1
M2_WIDTH       = 0.20   # Mn.a
VIA1_END_M2    = 0.05   # Mn.c1
PSD_ENC_PWELL  = 0.03   # pSD.c1
PSD_TO_NACT_NW = 0.03   # pSD.d1
PSD_GATE_ENC   = 0.30   # pSD.i
PSD_GATE_SPACE = 0.30   # pSD.j
PSD_SPACE      = 0.31   # pSD.b
NW_ENC_NTIE    = 0.24   # NW.e
NW_TO_PTIE     = 0.24   # NW.f
NW_NOTCH       = 0.62   # NW.b
NW_TO_NACT     = 0.31   # NW.d
ACT_SPACE      = 0.21   # Act.b
PSD_TO_NACT    = 0.18   # pSD.d
M2_SPACE       = 0.21   # Mn.b


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit: str = KIT) -> Path:
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: pindo is drawn for {KIT} only")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r} is not installed under {pdk_root()}")
    return path


def stdcell_gds(kit: str = KIT) -> Path:
    return kit_dir(kit) / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def magicrc(kit: str = KIT) -> Path:
    return kit_dir(kit) / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


# ---------------------------------------------------------------------------
# characterisation grid, the kit's TIMING_DELAY_7x7ds1 template
# ---------------------------------------------------------------------------

GRID_TEMPLATE = "TIMING_DELAY_7x7ds1"
GRID_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
GRID_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

SLEW_LOW_PCT  = 20
SLEW_HIGH_PCT = 80
DELAY_PCT     = 50


def stdcell_liberty(corner_file: str, kit: str = KIT) -> Path:
    return kit_dir(kit) / "libs.ref" / "sg13g2_stdcell" / "lib" / corner_file


def ngspice_dir(kit: str = KIT) -> Path:
    return kit_dir(kit) / "libs.tech" / "ngspice"
