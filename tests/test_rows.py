# ---------------------------------------------------------------------------
# test_rows.py  NWell rows, ring stages and the split stack
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from pindo import tech
from pindo.cdl import read_cdl
from pindo.layout import devices, domino
from pindo.layout import floorplan as fp
from pindo.layout.builder import CellBuilder
from pindo.layout.builder import box as box_um

ROOT = Path(__file__).resolve().parents[1]
SERIES_CDL = ROOT / "cells" / "pindo_domao21u_1" / "pindo_domao21u_1.cdl"

# ---------------------------------------------------------------------------
# rows
# ---------------------------------------------------------------------------


def test_template_row_by_hand():
    # NWell 1.75 less NW.f 0.24 is the p+ ring top, less 0.30 and 0.33 of
    # pSD.c1 and pSD.j the stack top; 1.75 plus NW.e, a bar, pSD.d1 and pSD.i
    # is the PMOS bottom
    row = fp.TEMPLATE
    assert (row.nring_top, row.nring_inner, row.nmos_top) == pytest.approx((1.51, 1.21, 0.88))
    assert (row.pring_bottom, row.pring_inner, row.pmos_bottom) == pytest.approx((1.99, 2.29, 2.62))
    assert (row.nmos_max_w, row.pmos_max_w) == pytest.approx((0.40, 0.68))
    assert row.nbar_high == pytest.approx((0.95, 1.14))
    assert not row.recessed


def test_raised_row_is_the_module_floorplan():
    row = fp.RAISED
    assert row.recessed
    assert (row.nring_top, row.nring_inner, row.nmos_top, row.nmos_max_w, row.nbar_high) == \
        (fp.NRING_TOP, fp.NRING_INNER, fp.NMOS_TOP, fp.NMOS_MAX_W, fp.NBAR_HIGH)
    assert (row.pring_bottom, row.pring_inner, row.pmos_bottom, row.pmos_max_w) == \
        (fp.PRING_BOTTOM, fp.PRING_INNER, fp.PMOS_BOTTOM, fp.PMOS_MAX_W)


@pytest.mark.parametrize("nwell", [1.75, 2.05, 2.425])
def test_bands_share_one_height(nwell):
    row = fp.Row(nwell)
    assert row.nmos_max_w + row.pmos_max_w == pytest.approx(1.08)


@pytest.mark.parametrize("nwell, message", [(1.745, "below the template"), (2.43, "no room")])
def test_row_just_past_its_limits(nwell, message):
    with pytest.raises(ValueError, match=message):
        fp.Row(nwell)


def test_pin_clear_of_a_jumper_on_both_sides():
    # half a via's Metal2 (0.145) and M2.b (0.21) either way from 1.805
    assert fp.pin_top_below(1.805) == pytest.approx(1.45)
    assert fp.pin_bottom_above(1.805) == pytest.approx(2.16)

# ---------------------------------------------------------------------------
# frame with a wider n+ ring
# ---------------------------------------------------------------------------


def test_wider_pmos_frame_by_hand():
    # five columns in the p+ ring from 1.53; seven in the n+ ring end on the
    # same line at 4.67, so that ring starts two pitches (1.02) further left
    frame = domino.Frame(1.53, fp.TEMPLATE, 5, 7)
    assert frame.island.left == pytest.approx(2.33)
    assert frame.island.right == frame.pmos_island.right == pytest.approx(4.67)
    assert frame.pmos_island.left == pytest.approx(1.31)
    assert frame.pmos_ring_left == pytest.approx(0.51)
    assert frame.ring_right == pytest.approx(5.47)
    # ring top 1.51 less 0.23 is its Metal1, less M1.b and the via's Metal1
    assert frame.nring_m1 == pytest.approx(1.28)
    assert frame.input_pad_y == pytest.approx(0.955)
    assert frame.pring_m1 == pytest.approx(2.06)


def test_default_frame_keeps_one_ring_width():
    frame = domino.Frame(0.62)
    assert frame.pmos_island == frame.island
    assert frame.pmos_ring_left == frame.ring_left


def drawn(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*layer))).merged()


def rings_only(row, pmos_columns):
    cell = CellBuilder("rings", 7.68)
    domino.rings(cell, 1.53, row, pmos_columns)
    cell.finish()
    return cell.layout, cell.top


def test_template_rings_draw_no_recess():
    layout, top = rings_only(fp.TEMPLATE, 7)
    nwell = drawn(layout, top, tech.NWELL)
    template = db.Region(box_um(-tech.NWELL_SIDE, tech.NWELL_Y[0], 7.68 + tech.NWELL_SIDE, tech.NWELL_Y[1]))
    assert (nwell ^ template).is_empty()


@pytest.mark.parametrize("row, pmos_columns", [(fp.RAISED, 5), (fp.TEMPLATE, 5), (fp.TEMPLATE, 7)])
def test_ring_implants_keep_psd_width_and_space(row, pmos_columns):
    layout, top = rings_only(row, pmos_columns)
    psd = drawn(layout, top, tech.PSD)
    limit = round(tech.PSD_SPACE / tech.DBU)
    assert psd.width_check(limit, metrics=db.Metrics.Euclidian).is_empty()
    assert psd.space_check(limit, metrics=db.Metrics.Euclidian).is_empty()
    assert psd.notch_check(limit).is_empty()


def test_thin_band_strip_gives_way_to_the_bridge():
    # Under the n+ ring the band keeps 1.76 to 1.96 um only.  Left of the
    # bridge (1.53 - 0.34) that strip is gone, and over the p+ ring the
    # bridge runs from the ring top (1.51) up to the n+ ring cut (1.96).
    layout, top = rings_only(fp.TEMPLATE, 7)
    psd = drawn(layout, top, tech.PSD)
    assert (psd & db.Region(box_um(0.50, 1.76, 1.18, 1.96))).is_empty()
    assert (db.Region(box_um(1.19, 1.51, 5.81, 1.96)) - psd).is_empty()


def test_raised_rings_keep_the_band_under_the_n_ring():
    layout, top = rings_only(fp.RAISED, 5)
    psd = drawn(layout, top, tech.PSD)
    assert (db.Region(box_um(1.23, 1.76, 5.81, 2.26)) - psd).is_empty()

# ---------------------------------------------------------------------------
# series precharge stage
# ---------------------------------------------------------------------------


@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    subckt = read_cdl(SERIES_CDL)
    return devices.parts(subckt, devices.generate(subckt, tmp_path_factory.mktemp("devices")))


def stage(parts, row=fp.TEMPLATE, columns=domino.SERIES_COLUMNS, sizes=None):
    cell = CellBuilder("series", 7.68)
    frame = domino.rings(cell, 1.53, row, columns)
    chosen = [parts[name] for name in ("MP0", "MP1", "MP2")]
    if sizes:
        chosen = [devices.Part(part.path, width, count) for part, (width, count) in zip(chosen, sizes)]
    return cell, domino.series_precharge_stage(cell, frame, *chosen)


def pmos_islands(cell):
    activ = cell.region(tech.ACTIV).merged()
    return [shape for shape in activ.each()
            if shape.bbox().bottom > fp.TEMPLATE.pring_inner * 1000 and shape.bbox().top < 3600]


def test_series_island_by_hand(parts):
    # seven columns from 1.31 with 0.68 um fingers against the top of the
    # band (2.62 to 3.30); the keeper's 0.30 um (3.00 to 3.30) on columns 5
    # and 6, stepped Gat.d short of its poly at 4.01 + 0.255 - 0.065 - 0.07
    cell, found = stage(parts)
    islands = pmos_islands(cell)
    assert len(islands) == 1
    points = sorted({(point.x, point.y) for point in islands[0].each_point_hull()})
    assert points == [(1310, 2620), (1310, 3300), (4130, 2620), (4130, 3000), (4670, 3000),
                      (4670, 3300)]
    assert found.clock_pad == pytest.approx((1.03, domino.PAD_P))
    assert found.keeper_pad == pytest.approx((4.95, domino.PAD_P))
    # CLK2 pad: the n+ ring's Metal1 top (2.22), M1.b and the via's Metal1
    assert found.late_pad == pytest.approx((4.95, 2.545))
    # internal row at the column Metal1 top (3.23) less the via's Metal1;
    # dyn a via's Metal2, M2.b and half a wire below it
    assert (found.internal_row, found.dyn_row) == pytest.approx((3.085, 2.63))
    assert found.internal == pytest.approx((1.46, 2.48, 3.50))
    assert found.dyn_span == pytest.approx((1.97, 4.52))


def test_late_bar_passes_under_the_keeper(parts):
    # the CLK2 bar (2.36 to 2.55) runs on under the keeper's poly, which ends
    # 0.18 um below its Activ at 2.82, 0.27 um clear of Gat.b
    cell, _ = stage(parts)
    poly = cell.region(tech.GATPOLY).merged()
    under = poly & db.Region(box_um(4.20, 2.30, 4.33, 3.00))
    assert sorted(shape.bbox() for shape in under.each()) == [box_um(4.20, 2.36, 4.33, 2.55),
                                                              box_um(4.20, 2.82, 4.33, 3.00)]


def test_shared_vdd_column_keeps_only_the_keeper_contact(parts):
    cell, _ = stage(parts)
    contacts = cell.region(tech.CONT).merged() & db.Region(box_um(3.90, 2.60, 4.12, 3.30))
    assert [shape.bbox() for shape in contacts.each()] == [box_um(3.93, 3.07, 4.09, 3.23)]


def test_right_pads_share_the_side_zone(parts):
    # M1.b from the keeper column (4.65) and from the ring's Metal1 (5.24)
    # leaves 0.23 um, and M1.d then needs 0.395 um of height: the keeper pad
    # hangs from 3.38, the CLK2 pad stands on M1.b over the ring (2.40)
    cell, _ = stage(parts)
    metal = cell.region(tech.METAL1).merged()
    zone = metal & db.Region(box_um(4.75, 2.30, 5.15, 3.45))
    pads = sorted(shape.bbox() for shape in zone.each())
    assert pads == [box_um(4.83, 2.40, 5.06, 2.795), box_um(4.83, 2.985, 5.06, 3.38)]
    for pad in pads:
        assert pad.area() * tech.DBU ** 2 >= tech.M1_AREA


@pytest.mark.parametrize("sizes, message", [
    (((0.68, 3), (0.68, 3), (0.30, 1)), "own-phase precharge PMOS must have 2 finger"),
    (((0.68, 2), (0.68, 2), (0.30, 1)), "later-phase precharge PMOS must have 3 finger"),
    (((0.68, 2), (0.68, 3), (0.30, 2)), "keeper must have 1 finger"),
])
def test_series_stage_with_other_finger_counts_fails(parts, sizes, message):
    with pytest.raises(domino.StageError, match=message):
        stage(parts, sizes=sizes)


@pytest.mark.parametrize("clock, late", [(0.68, 0.64), (0.64, 0.68)])
def test_series_stage_with_unequal_fingers_fails(parts, clock, late):
    with pytest.raises(domino.StageError, match="one finger width"):
        stage(parts, sizes=((clock, 2), (late, 3), (0.30, 1)))


def test_series_stage_needs_seven_columns(parts):
    with pytest.raises(domino.StageError, match="7 columns, not 5"):
        stage(parts, columns=5)


@pytest.mark.parametrize("width, fails", [(0.58, True), (0.59, False)])
def test_late_bar_under_keeper_at_gat_b(parts, width, fails):
    # 0.30 keeper + 0.18 endcap + Gat.b 0.18 - Gat.d 0.07 = 0.59 um fingers
    sizes = ((width, 2), (width, 3), (0.30, 1))
    if fails:
        with pytest.raises(domino.StageError, match="Gat.b"):
            stage(parts, sizes=sizes)
    else:
        stage(parts, sizes=sizes)


@pytest.mark.parametrize("keeper, fails", [(0.27, True), (0.28, False)])
def test_keeper_contact_at_cnt_c(parts, keeper, fails):
    # the contact's corner is 0.04 um across and keeper/2 - 0.08 um up from
    # the step, 0.068 um for 0.27 and 0.072 um for 0.28
    sizes = ((0.68, 2), (0.68, 3), (keeper, 1))
    if fails:
        with pytest.raises(domino.StageError, match="Cnt.c"):
            stage(parts, sizes=sizes)
    else:
        stage(parts, sizes=sizes)


@pytest.mark.parametrize("nwell, fails", [(1.765, True), (1.76, False)])
def test_right_pads_fit_one_above_the_other(parts, nwell, fails):
    # the CLK2 pad's Metal1 starts M1.b over the n+ ring's (2.41 at 1.76 um),
    # 0.395 um of each pad and M1.b between reach the keeper pad's top (3.38)
    sizes = ((0.66, 2), (0.66, 3), (0.30, 1))
    if fails:
        with pytest.raises(domino.StageError, match="M1.b"):
            stage(parts, fp.Row(nwell), sizes=sizes)
    else:
        stage(parts, fp.Row(nwell), sizes=sizes)

# ---------------------------------------------------------------------------
# output inverter
# ---------------------------------------------------------------------------


@pytest.fixture(scope="module")
def inverter_parts(parts):
    return parts["MP3"], parts["MN3"]


def test_inverter_without_recess_needs_a_left_edge(inverter_parts):
    cell = CellBuilder("inverter", 7.68)
    frame = domino.rings(cell, 1.53, fp.TEMPLATE, 7)
    with pytest.raises(domino.StageError, match="needs the inverter's left edge"):
        domino.output_stage(cell, frame, *inverter_parts)


def test_inverter_without_recess_stands_low(inverter_parts):
    # NW.c (0.31) over the template edge is the PMOS bottom, 2.06 um; the
    # input pad sits 0.07 up, M1.b and the via's Metal1 below, at 1.805 um
    cell = CellBuilder("inverter", 7.68)
    frame = domino.rings(cell, 1.53, fp.TEMPLATE, 7)
    inverter = domino.output_stage(cell, frame, *inverter_parts, left=5.98)
    assert inverter.pmos_bottom == pytest.approx(2.06)
    assert inverter.input_pad == pytest.approx((6.13, 1.805))
    assert inverter.right == pytest.approx(7.30)


@pytest.mark.parametrize("left, fails", [(5.07, True), (5.075, False)])
def test_inverter_left_edge_at_the_recess(inverter_parts, left, fails):
    # recess corner at 4.56 + NW.f = 4.80 and the PMOS 0.15 um above the
    # raised edge: NW.c reaches sqrt(0.31^2 - 0.15^2) = 0.271 um across
    cell = CellBuilder("inverter", 6.72)
    frame = domino.rings(cell, 0.62)
    if fails:
        with pytest.raises(domino.StageError, match="NW.c"):
            domino.output_stage(cell, frame, *inverter_parts, left=left)
    else:
        assert domino.output_stage(cell, frame, *inverter_parts, left=left).right == pytest.approx(6.395)


# ---------------------------------------------------------------------------
# two branches on dyn in the p+ ring
# ---------------------------------------------------------------------------

AO22_CDL = ROOT / "cells" / "pindo_domao22_1" / "pindo_domao22_1.cdl"


@pytest.fixture(scope="module")
def branch_parts(tmp_path_factory):
    subckt = read_cdl(AO22_CDL)
    return devices.parts(subckt, devices.generate(subckt, tmp_path_factory.mktemp("branches")))


def split(branch_parts, left=None, right=None):
    cell = CellBuilder("split", 9.60)
    frame = domino.rings(cell, 3.69)
    return cell, domino.split_stack(cell, frame, left or branch_parts["MN0"], right or branch_parts["MN1"])


def test_split_stack_by_hand(branch_parts):
    # island from 3.69 + 0.30 + 0.50 = 4.49, columns 0.51 apart from 4.64;
    # 0.70 um fingers centred 0.35 over the stack bottom at 0.48; tracks at
    # the pad row 1.255, M2.b below it at 0.80 and below that at 0.39
    cell, stack = split(branch_parts)
    assert stack.dyn == pytest.approx((4.64, 5.66, 6.68))
    assert (stack.left, stack.right) == pytest.approx((5.15, 6.17))
    assert stack.nmos_y == pytest.approx(0.83)
    assert stack.tracks == pytest.approx((1.255, 0.80, 0.39))
    labels = [(name, x) for layer, name, x, _ in cell.texts if layer == tech.METAL1_TEXT]
    assert labels == [("dyn", pytest.approx(4.64))]


def test_split_stack_pads_on_both_sides(branch_parts):
    # 0.28 um outside the island (4.49 to 6.83), on the pad row 1.255
    cell, _ = split(branch_parts)
    poly = cell.region(tech.GATPOLY).merged()
    for x in (4.21, 7.11):
        assert (db.Region(box_um(x - 0.15, 1.105, x + 0.15, 1.405)) - poly).is_empty()
        assert not (db.Region(box_um(x - 0.15, 1.105, x + 0.15, 1.405)) & cell.region(tech.CONT)).is_empty()


@pytest.mark.parametrize("sizes, message", [
    (((0.70, 2), (0.60, 2)), "one finger width"),
    (((0.70, 1), (0.70, 2)), "left branch NMOS must have 2 finger"),
    (((0.70, 2), (0.70, 3)), "right branch NMOS must have 2 finger"),
])
def test_split_stack_with_other_branches_fails(branch_parts, sizes, message):
    chosen = [devices.Part(branch_parts[name].path, width, count)
              for name, (width, count) in zip(("MN0", "MN1"), sizes)]
    with pytest.raises(domino.StageError, match=message):
        split(branch_parts, *chosen)


def test_split_stack_wider_than_the_ring_fails(branch_parts):
    wide = devices.Part(branch_parts["MN0"].path, 0.75, 2)
    with pytest.raises(ValueError, match="wider than the ring holds"):
        split(branch_parts, wide, wide)
