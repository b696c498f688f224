# ---------------------------------------------------------------------------
# test_layout.py  cell generator and the first drawn cell
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from pindo import tech
from pindo.cdl import read_cdl
from pindo.definition import read_definition
from pindo.layout import build, devices, domino, floorplan, nets
from pindo.layout.builder import CellBuilder, LayoutError
from pindo.layout.builder import box as box_um
from pindo.template_check import compare_template

ROOT = Path(__file__).resolve().parents[1]


CELLS = ("pindo_dombuf_1", "pindo_domor2_1", "pindo_domand2_1", "pindo_domao21_1", "pindo_domao21u_1",
         "pindo_domao22_1")


def built(tmp_path_factory, name):
    out = build.build_cell(name, tmp_path_factory.mktemp("build"))
    layout = db.Layout()
    layout.read(str(out))
    return layout, layout.top_cell()


@pytest.fixture(scope="module")
def dombuf(tmp_path_factory):
    return built(tmp_path_factory, "pindo_dombuf_1")


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, tmp_path_factory):
    return request.param, built(tmp_path_factory, request.param)


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted(shape.text_string for shape in cell.shapes(index).each() if shape.is_text())


# ---------------------------------------------------------------------------
# built cell
# ---------------------------------------------------------------------------

def test_one_flat_top_cell(drawn):
    name, (layout, top) = drawn
    assert top.name == name
    assert layout.cells() == 1


def test_ports_and_inner_labels(drawn):
    name, (layout, top) = drawn
    definition = read_definition(ROOT / "cells" / name / "definition.toml")
    assert texts(layout, top, tech.METAL1_PIN) == sorted(definition.ports)
    # every inner net of the schematic is labelled, and the generator's own
    # D and S labels must not reach the cell
    subckt = read_cdl(ROOT / "cells" / name / f"{name}.cdl")
    assert texts(layout, top, tech.METAL1_TEXT) == sorted(subckt.nets() - set(subckt.ports))


def test_follows_row_template(drawn):
    # NWell and the PMOS pSD band change inside the cell, so they are held to
    # the template at the two sides only.
    _, (_, top) = drawn
    assert compare_template(top, cell_sides=True) == []


def test_nothing_above_metal2(drawn):
    _, (layout, top) = drawn
    allowed = {tech.ACTIV, tech.GATPOLY, tech.CONT, tech.METAL1, tech.METAL1_PIN, tech.METAL1_TEXT,
               tech.PSD, tech.VIA1, tech.METAL2, tech.NWELL, tech.PR_BOUNDARY}
    drawn = {(layout.get_info(index).layer, layout.get_info(index).datatype)
             for index in layout.layer_indexes() if not top.shapes(index).is_empty()}
    assert drawn <= allowed


def test_ring_contacts_on_grid(drawn):
    _, (layout, top) = drawn
    for shape in top.shapes(layout.find_layer(*tech.CONT)).each():
        box = shape.box
        assert box.width() == box.height() == 160
        assert box.left % 5 == 0 and box.bottom % 5 == 0


# ---------------------------------------------------------------------------
# generator errors
# ---------------------------------------------------------------------------

def test_width_off_site_grid():
    with pytest.raises(LayoutError, match="whole number of sites"):
        CellBuilder("off_grid", 4.80 + 0.005)


def test_diagonal_metal2():
    cell = CellBuilder("diagonal", 4.80)
    with pytest.raises(LayoutError, match="Manhattan"):
        cell.m2_path([(1.0, 1.0), (2.0, 2.0)])


def test_ring_narrower_than_bars():
    cell = CellBuilder("narrow", 4.80)
    with pytest.raises(LayoutError, match="narrower"):
        cell.nmos_ring(1.0, 1.5, 1.51)


def test_place_without_device(tmp_path):
    layout = db.Layout()
    layout.create_cell("not_a_device")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    cell = CellBuilder("host", 4.80)
    with pytest.raises(LayoutError, match="one generated device"):
        cell.place(devices.Part(path, 0.50, 1), 1.0, 1.0)


def test_wrong_kit(tmp_path):
    with pytest.raises(tech.KitError, match="nokit"):
        build.build_cell("pindo_dombuf_1", tmp_path, kit="nokit")


def test_schematic_name_mismatch(tmp_path):
    folder = tmp_path / "cells" / "pindo_other_1"
    folder.mkdir(parents=True)
    source = ROOT / "cells" / "pindo_dombuf_1"
    (folder / "pindo_other_1.cdl").write_text((source / "pindo_dombuf_1.cdl").read_text())
    (folder / "pindo_other_1.py").write_text((source / "pindo_dombuf_1.py").read_text())
    with pytest.raises(LayoutError, match="defines pindo_dombuf_1"):
        build.build_cell("pindo_other_1", tmp_path / "build", cells_dir=tmp_path / "cells")


def test_missing_recipe(tmp_path):
    folder = tmp_path / "cells" / "pindo_dombuf_1"
    folder.mkdir(parents=True)
    source = ROOT / "cells" / "pindo_dombuf_1" / "pindo_dombuf_1.cdl"
    (folder / "pindo_dombuf_1.cdl").write_text(source.read_text())
    with pytest.raises(LayoutError, match="recipe .* does not exist"):
        build.build_cell("pindo_dombuf_1", tmp_path / "build", cells_dir=tmp_path / "cells")


def test_command_line_reports_errors(tmp_path, capsys):
    assert build.main(["pindo_dombuf_1", "--build", str(tmp_path), "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_recess_inside_cell():
    cell = CellBuilder("recess", 4.80)
    with pytest.raises(LayoutError, match="inside the cell"):
        cell.nwell_recess(0.20, 3.0, 2.05)
    with pytest.raises(LayoutError, match="NW.b"):
        cell.nwell_recess(1.0, 1.0 + 0.615, 2.05)


def test_recess_raises_nwell(dombuf):
    layout, top = dombuf
    nwell = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.NWELL)))
    # template edge at the cell sides, raised edge over the rings
    assert nwell.interacting(db.Region(db.Box(100, 1800, 110, 1810))).count() == 1
    assert (nwell & db.Region(db.Box(1000, 1800, 3000, 2000))).is_empty()


# ---------------------------------------------------------------------------
# pins under jumpers of other nets
# ---------------------------------------------------------------------------

def crossing(overlap, first="A", second="C"):
    """Pins A and C, 2.40 um high plus overlap, under B's jumper at 2.40 to
    2.60 um; first is drawn first."""
    cell = CellBuilder("crossing", 4.80)
    columns = {"A": 1.00, "C": 2.00}
    for name in (first, second):
        x = columns[name]
        cell.pin(name, x, 0.60, x + 0.26, 2.40 + overlap)
    cell.pin("B", 3.60, 0.60, 3.86, 3.00)
    cell.via1(3.73, 2.50)
    cell.m2_path([(3.73, 2.50), (0.80, 2.50)])
    cell.finish()
    return cell


def test_pin_just_under_jumper_refused():
    cell = crossing(0.005)
    message = (r"pin A lies under Metal2 of net B at x 1 to 1.26, y 2.4 to 2.405 um; "
               r"pin C lies under Metal2 of net B at x 2 to 2.26, y 2.4 to 2.405 um")
    with pytest.raises(LayoutError, match=message):
        build.refuse_pins_under_jumpers(cell.layout, cell.top)


def test_crossings_listed_by_pin_in_both_orders():
    for first, second in (("A", "C"), ("C", "A")):
        cell = crossing(0.005, first, second)
        with pytest.raises(LayoutError) as error:
            build.refuse_pins_under_jumpers(cell.layout, cell.top)
        assert str(error.value).index("pin A") < str(error.value).index("pin C")


def test_pin_just_clear_of_jumper_passes():
    cell = crossing(0.0)
    build.refuse_pins_under_jumpers(cell.layout, cell.top)


def test_own_jumper_over_pin_passes():
    cell = CellBuilder("own", 4.80)
    cell.pin("A", 1.00, 0.60, 1.26, 3.00)
    cell.via1(1.13, 2.50)
    cell.m2_path([(1.13, 2.50), (3.00, 2.50)])
    cell.finish()
    build.refuse_pins_under_jumpers(cell.layout, cell.top)


def test_cell_without_pins_fails():
    layout = db.Layout()
    top = layout.create_cell("bare")
    top.shapes(layout.layer(*tech.METAL1)).insert(db.Box(0, 0, 500, 500))
    with pytest.raises(LayoutError, match="no pin shapes"):
        build.refuse_pins_under_jumpers(layout, top)


def test_shorted_pins_fail():
    cell = CellBuilder("short", 4.80)
    cell.pin("A", 1.00, 0.60, 1.26, 3.00)
    cell.pin("B", 1.26, 0.60, 1.52, 3.00)
    cell.finish()
    with pytest.raises(LayoutError, match="shorted"):
        build.refuse_pins_under_jumpers(cell.layout, cell.top)


CROSSING_CDL = """\
* one device, for a recipe that draws a pin under another net's jumper
.SUBCKT pindo_crossing_1 A B VDD VSS
MN0 A B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
"""

CROSSING_RECIPE = """\
WIDTH = 4.80


def build(cell, devices):
    cell.pin("A", 1.00, 0.60, 1.26, {top})
    cell.pin("B", 3.60, 0.60, 3.86, 3.00)
    cell.via1(3.73, 2.50)
    cell.m2_path([(3.73, 2.50), (0.80, 2.50)])
"""


def test_signal_pins_keep_a_via_landing(drawn):
    # Centres where a router's Via1 (Metal1 ends V1.c1 past the cut, Metal2
    # ends Mn.c1 past it) fits on the pin and keeps M2.b from other nets'
    # Metal2 and V1.b from every cut of the cell.
    name, (layout, top) = drawn
    found = nets.extract(layout, top)
    pins = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.METAL1_PIN)))
    cut = round(tech.VIA1_SIZE / 2 * 1000)
    cuts = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.VIA1)))
    for pin in read_definition(ROOT / "cells" / name / "definition.toml").signal_ports:
        others = db.Region()
        for net, layers in found.shapes.items():
            if net != pin:
                others += layers["metal2"]
        landing = (pins & found.net(pin)["metal1"]).sized(
            -cut - round(tech.VIA1_IN_M1 * 1000), -cut - round(tech.VIA1_END_M1 * 1000), 2)
        landing -= others.sized(round((tech.M2_WIDTH / 2 + tech.M2_SPACE) * 1000),
                                cut + round((tech.VIA1_END_M2 + tech.M2_SPACE) * 1000), 2)
        landing -= cuts.sized(cut + 220)
        assert not landing.is_empty(), f"{name}: pin {pin} has no room for a Via1"


@pytest.mark.parametrize("top, refused", [(2.405, True), (2.40, False)])
def test_build_refuses_pin_under_jumper(tmp_path, top, refused):
    folder = tmp_path / "cells" / "pindo_crossing_1"
    folder.mkdir(parents=True)
    (folder / "pindo_crossing_1.cdl").write_text(CROSSING_CDL)
    (folder / "pindo_crossing_1.py").write_text(CROSSING_RECIPE.format(top=top))
    out = tmp_path / "build" / "gds" / "pindo_crossing_1.gds"
    out.parent.mkdir(parents=True)
    out.write_bytes(b"stale")
    if refused:
        with pytest.raises(LayoutError, match="pin A lies under Metal2 of net B"):
            build.build_cell("pindo_crossing_1", tmp_path / "build", cells_dir=tmp_path / "cells")
        assert not out.exists()
    else:
        assert build.build_cell("pindo_crossing_1", tmp_path / "build",
                                cells_dir=tmp_path / "cells") == out
        assert out.stat().st_size > len(b"stale")


# ---------------------------------------------------------------------------
# ring floorplan
# ---------------------------------------------------------------------------

def test_floorplan_by_hand():
    # p+ ring: NWell 2.05 less NW.f 0.24 is the ring top, less 0.30 the inner
    # edge; pSD.c1 0.03 and pSD.j 0.30 below that is the top of the stack, and
    # the tie strip's pSD (0.18) plus pSD.j is its bottom
    assert floorplan.NRING_TOP == pytest.approx(1.81)
    assert floorplan.NMOS_TOP == pytest.approx(1.18)
    assert floorplan.NMOS_BOTTOM == pytest.approx(0.48)
    # n+ ring: NWell 2.05 plus NW.e 0.24, a 0.30 bar, pSD.d1 0.03 and pSD.i 0.30
    assert floorplan.PRING_BOTTOM == pytest.approx(2.29)
    assert floorplan.PMOS_BOTTOM == pytest.approx(2.92)
    assert floorplan.PMOS_TOP == pytest.approx(3.30)


@pytest.mark.parametrize("place, limit", [(floorplan.nmos_y, 0.70), (floorplan.pmos_y, 0.38),
                                          (floorplan.outer_nmos_y, 0.96),
                                          (floorplan.TEMPLATE.nmos_y, 0.40),
                                          (floorplan.TEMPLATE.pmos_y, 0.68)])
def test_finger_just_past_ring(place, limit):
    place(limit)
    with pytest.raises(ValueError, match="wider than the (ring|row) holds"):
        place(limit + 0.01)


# ---------------------------------------------------------------------------
# islands and the generator's outline
# ---------------------------------------------------------------------------

def test_metal2_tracks_by_hand():
    # VSS rail top 0.22, M1.b 0.18 and half of a crosswise via's 0.21 um Metal1
    assert floorplan.LOW_VIA == pytest.approx(0.505)
    # a via at 1.255 reaches 0.145 down on Metal2, then M2.b 0.21 and half a wire
    assert floorplan.track_below(1.255) == pytest.approx(0.80)
    assert floorplan.track_below(0.80, floorplan.VIA_SIDE_M2) == pytest.approx(0.39)


def test_outer_nmos_and_via_rows_by_hand():
    # template NWell 1.75 less NW.d 0.31 is the top outside the rings
    assert floorplan.OUTER_NMOS_TOP == pytest.approx(1.44)
    # Via1 0.19 with 0.05 of Metal2 at each end, and M2.b 0.21 between rows
    assert floorplan.via_rows(0.83) == pytest.approx((0.58, 1.08))


def test_island_columns_by_hand():
    # 0.15 from the Activ edge to the first column, then 0.51 a gate
    island = floorplan.Island(1.42, 5)
    assert [island.column(index) for index in range(5)] == pytest.approx([1.57, 2.08, 2.59, 3.10, 3.61])
    assert island.right == pytest.approx(3.76)
    assert island.column(-1) == pytest.approx(3.61)
    assert island.gate(3) == pytest.approx(3.355)
    assert island.device(0, 2) == pytest.approx(2.08)
    assert island.device(3, 1) == pytest.approx(3.355)


@pytest.mark.parametrize("call", [
    lambda island: island.column(5),
    lambda island: island.column(-6),
    lambda island: island.gate(4),
    lambda island: island.gate(-1),
    lambda island: island.device(3, 2),
    lambda island: island.device(-1, 1),
    lambda island: island.device(0, 0),
])
def test_island_index_just_past_end(call):
    with pytest.raises(IndexError):
        call(floorplan.Island(1.42, 5))


def test_island_last_device_fits():
    assert floorplan.Island(1.42, 5).device(2, 2) == pytest.approx(3.10)


@pytest.fixture(scope="module")
def two_fingers(tmp_path_factory):
    from pindo.cdl import read_cdl
    subckt = read_cdl(ROOT / "cells" / "pindo_dombuf_1" / "pindo_dombuf_1.cdl")
    paths = devices.generate(subckt, tmp_path_factory.mktemp("devices"))
    layout = db.Layout()
    layout.read(str(paths["MN0"]))
    return layout, layout.top_cell(), devices.parts(subckt, paths)


def merged(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*layer))).merged()


def test_parts_carry_the_cdl_sizes(two_fingers):
    parts = two_fingers[2]
    assert (parts["MN0"].finger_width, parts["MN0"].fingers) == (0.70, 2)
    assert (parts["MP1"].finger_width, parts["MP1"].fingers) == (0.30, 1)
    assert parts["MP2"].path.name == "MP2.gds"


@pytest.mark.parametrize("stage, first, second, message", [
    (domino.precharge_stage, ("MP0", 3), ("MP1", 1), "precharge PMOS must have 2 finger"),
    (domino.precharge_stage, ("MP0", 2), ("MP1", 2), "keeper must have 1 finger"),
    (domino.output_stage, ("MP2", 1), ("MN2", 1), "output PMOS must have 2 finger"),
    (domino.output_stage, ("MP2", 2), ("MN2", 2), "output NMOS must have 1 finger"),
])
def test_stage_with_other_finger_counts_fails(two_fingers, stage, first, second, message):
    parts = two_fingers[2]
    cell = CellBuilder("stage", 6.72)
    frame = domino.rings(cell, 0.62)
    changed = [devices.Part(parts[name].path, 0.30, count) for name, count in (first, second)]
    with pytest.raises(domino.StageError, match=message):
        stage(cell, frame, *changed)


def pmos_islands(cell):
    activ = cell.region(tech.ACTIV).merged()
    return [shape for shape in activ.each() if shape.bbox().bottom > floorplan.PRING_INNER * 1000]


def test_precharge_and_keeper_share_one_island(two_fingers):
    # 0.38 um precharge fingers from 1.42 um, the 0.30 um keeper on columns
    # 2 and 3; the Activ steps down 0.07 um short of the keeper's poly at
    # 2.59 + 0.255 - 0.065 and ends 0.15 um past column 3 (3.10 um)
    parts = two_fingers[2]
    cell = CellBuilder("stage", 6.72)
    frame = domino.rings(cell, 0.62)
    domino.precharge_stage(cell, frame, parts["MP0"], parts["MP1"])
    islands = pmos_islands(cell)
    assert len(islands) == 1
    points = sorted({(point.x, point.y) for point in islands[0].each_point_hull()})
    assert points == [(1420, 2920), (1420, 3300), (2710, 2920), (2710, 2960), (2710, 3260),
                      (2710, 3300), (3250, 2960), (3250, 3260)]
    keeper_poly = cell.region(tech.GATPOLY) & db.Region(box_um(2.78, 2.96, 2.92, 3.26))
    assert keeper_poly.bbox().left - 2710 == round(tech.GAT_TO_ACT * 1000)


def test_keeper_as_wide_as_precharge_needs_no_step(tmp_path):
    from pindo.cdl import read_cdl
    schematic = tmp_path / "wide_keeper.cdl"
    schematic.write_text(
        ".SUBCKT wide_keeper dyn CLK X VDD\n"
        "MP0 dyn CLK VDD VDD sg13_lv_pmos m=1 w=760.00n l=130.00n ng=2\n"
        "MP1 dyn X VDD VDD sg13_lv_pmos m=1 w=380.00n l=130.00n ng=1\n"
        ".ENDS\n")
    subckt = read_cdl(schematic)
    parts = devices.parts(subckt, devices.generate(subckt, tmp_path / "devices"))
    cell = CellBuilder("stage", 6.72)
    frame = domino.rings(cell, 0.62)
    domino.precharge_stage(cell, frame, parts["MP0"], parts["MP1"])
    islands = pmos_islands(cell)
    assert len(islands) == 1
    assert islands[0].is_box()
    assert islands[0].bbox() == box_um(1.42, 2.92, 3.25, 3.30)


def test_keeper_wider_than_precharge_fails(two_fingers):
    parts = two_fingers[2]
    cell = CellBuilder("stage", 6.72)
    frame = domino.rings(cell, 0.62)
    keeper = devices.Part(parts["MP1"].path, 0.39, 1)
    precharge = devices.Part(parts["MP0"].path, 0.38, 2)
    with pytest.raises(domino.StageError, match="wider than a precharge finger"):
        domino.precharge_stage(cell, frame, precharge, keeper)


def test_cut_removes_a_box():
    cell = CellBuilder("cut", 4.80)
    cell.add(tech.METAL2, 1.0, 1.0, 2.0, 2.0)
    cell.cut(tech.METAL2, 1.5, 0.5, 2.5, 2.5)
    assert cell.region(tech.METAL2).merged().bbox() == box_um(1.0, 1.0, 1.5, 2.0)


def test_generator_outline(two_fingers):
    # MN0 is two 0.70 um fingers: three columns, two gates
    layout, top, _ = two_fingers
    um = 1 / 1000
    activ = merged(layout, top, tech.ACTIV).bbox()
    metal = sorted(merged(layout, top, tech.METAL1).each(), key=lambda shape: shape.bbox().left)
    gates = sorted(merged(layout, top, tech.GATPOLY).each(), key=lambda shape: shape.bbox().left)
    assert len(metal) == 3 and len(gates) == 2
    centres = [shape.bbox().center().x * um for shape in metal]
    assert centres[1] - centres[0] == pytest.approx(devices.COLUMN_PITCH)
    assert centres[0] - activ.left * um == pytest.approx(devices.COLUMN_INSET)
    assert metal[0].bbox().width() * um == pytest.approx(devices.COLUMN_M1)
    assert (activ.top - metal[0].bbox().top) * um == pytest.approx(devices.COLUMN_M1_END)
    assert gates[0].bbox().width() * um == pytest.approx(devices.GATE_LENGTH)
    assert (gates[0].bbox().top - activ.top) * um == pytest.approx(devices.GATE_END)


def test_strap_vias_and_one_wire():
    cell = CellBuilder("strap", 4.80)
    cell.strap((2.0, 1.0, 1.5), 0.6)
    vias = cell.region(tech.VIA1).merged()
    metal = cell.region(tech.METAL2).merged()
    assert vias.count() == 3
    assert metal.count() == 1
    # a 0.20 um wire from the left via to the right one, square ends past both
    assert metal.bbox().left == 1000 - 100 and metal.bbox().right == 2000 + 100


def test_frame_by_hand():
    # ring 0.30 and side zone 0.50 to the island, five columns, and back out
    frame = domino.Frame(0.62)
    assert frame.island.left == pytest.approx(1.42)
    assert frame.ring_right == pytest.approx(4.56)
    assert (frame.pad_left, frame.pad_right) == pytest.approx((1.14, 4.04))
    # ring top 1.81 less half its width and half a contact is its Metal1,
    # then M1.b and the via's Metal1 to the pad centre
    assert frame.nring_m1 == pytest.approx(1.58)
    assert frame.input_pad_y == pytest.approx(1.255)
