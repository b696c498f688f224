# ---------------------------------------------------------------------------
# test_tech.py  row template and kit paths against the installed kit
# ---------------------------------------------------------------------------

import dataclasses
import re

import klayout.db as db
import pytest

from pindo import tech
from pindo.template_check import RowTemplate, compare_sides, compare_template

REFERENCE_CELLS = ["sg13g2_inv_1", "sg13g2_a21o_1"]
STEP = 0.005

# ---------------------------------------------------------------------------
# fixtures
# ---------------------------------------------------------------------------


@pytest.fixture(scope="module")
def kit_layout():
    layout = db.Layout()
    layout.read(str(tech.stdcell_gds()))
    return layout


def copy_cell(layout, name):
    copy = db.Layout()
    copy.dbu = layout.dbu
    target = copy.create_cell(name)
    target.copy_tree(layout.cell(name))
    return copy, target


def moved_templates():
    base = RowTemplate.from_tech()
    for name in base.field_names():
        value = getattr(base, name)
        for sign in (+1, -1):
            if isinstance(value, tuple):
                for index in range(len(value)):
                    moved = list(value)
                    moved[index] = round(moved[index] + sign * STEP, 6)
                    label = f"{name}[{index}]{'+' if sign > 0 else '-'}"
                    template = dataclasses.replace(base, **{name: tuple(moved)})
                    yield pytest.param(name, template, id=label)
            else:
                label = f"{name}{'+' if sign > 0 else '-'}"
                template = dataclasses.replace(base, **{name: round(value + sign * STEP, 6)})
                yield pytest.param(name, template, id=label)


def named(mismatches):
    return {word for message in mismatches
            for word in message.split(":")[0].replace("/", " ").split()}


# ---------------------------------------------------------------------------
# kit paths
# ---------------------------------------------------------------------------


def test_unknown_kit_name():
    with pytest.raises(tech.KitError):
        tech.kit_dir("nokit")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError):
        tech.kit_dir()
    with pytest.raises(tech.KitError):
        tech.stdcell_gds()


def test_empty_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(tech.KitError):
        tech.kit_dir()


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError):
        tech.kit_dir()


def test_stdcell_gds_present():
    assert tech.stdcell_gds().is_file()


# ---------------------------------------------------------------------------
# row template
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("cell_sides", [False, True])
@pytest.mark.parametrize("cell_name", REFERENCE_CELLS)
def test_template_matches_kit(kit_layout, cell_name, cell_sides):
    assert compare_template(kit_layout.cell(cell_name), cell_sides=cell_sides) == []


@pytest.mark.parametrize("cell_sides", [False, True])
@pytest.mark.parametrize("field, template", list(moved_templates()))
def test_moved_number_fails(kit_layout, field, template, cell_sides):
    mismatches = compare_template(kit_layout.cell("sg13g2_inv_1"), template, cell_sides)
    assert field in named(mismatches), mismatches


def test_vdd_rail_bottom_just_past(kit_layout):
    template = dataclasses.replace(RowTemplate.from_tech(), vdd_rail=(3.565, 4.00))
    mismatches = compare_template(kit_layout.cell("sg13g2_inv_1"), template)
    assert mismatches == ["vdd_rail: layout 3.56..4, template 3.565..4"]


# ---------------------------------------------------------------------------
# altered copies of the kit cell
# ---------------------------------------------------------------------------


def test_missing_tie_contact(kit_layout):
    layout, cell = copy_cell(kit_layout, "sg13g2_inv_1")
    contacts = cell.shapes(layout.find_layer(*tech.CONT))
    doomed = [shape for shape in contacts.each()
              if shape.box.left == 640 and shape.box.bottom == 3700]
    assert doomed
    for shape in doomed:
        contacts.erase(shape)
    mismatches = compare_template(cell)
    assert len(mismatches) == 1 and "well_tie" in mismatches[0], mismatches


def test_oversized_tie_contact(kit_layout):
    layout, cell = copy_cell(kit_layout, "sg13g2_inv_1")
    cell.shapes(layout.find_layer(*tech.CONT)).insert(db.Box(160, -80, 330, 80))
    assert "tie_cont" in named(compare_template(cell))


def test_psd_on_well_tie(kit_layout):
    layout, cell = copy_cell(kit_layout, "sg13g2_inv_1")
    cell.shapes(layout.find_layer(*tech.PSD)).insert(db.Box(0, 3700, 480, 3860))
    assert "well_tie" in named(compare_template(cell))


def test_short_rail(kit_layout):
    layout, cell = copy_cell(kit_layout, "sg13g2_inv_1")
    metal1 = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.METAL1)))
    metal1 -= db.Region(db.Box(1400, -220, 1440, 220))
    cell.shapes(layout.find_layer(*tech.METAL1)).clear()
    cell.shapes(layout.find_layer(*tech.METAL1)).insert(metal1)
    assert "vss_rail" in named(compare_template(cell))


def test_missing_boundary(kit_layout):
    layout, cell = copy_cell(kit_layout, "sg13g2_inv_1")
    cell.shapes(layout.find_layer(*tech.PR_BOUNDARY)).clear()
    assert "height" in named(compare_template(cell))


# ---------------------------------------------------------------------------
# cell sides
# ---------------------------------------------------------------------------

KEEP = []


def side_cell(nwell_bottom=1.75, psd_bottom=1.76, width=2.40, recess=None, nwell_overhang=0.24):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("sides")
    um = lambda value: int(round(value * 1000))
    cell.shapes(layout.layer(*tech.PR_BOUNDARY)).insert(db.Box(0, 0, um(width), um(3.78)))
    nwell = db.Region(db.Box(um(-nwell_overhang), um(nwell_bottom),
                             um(width + nwell_overhang), um(4.17)))
    if recess:
        nwell -= db.Region(db.Box(um(recess[0]), um(1.0), um(recess[1]), um(2.05)))
    cell.shapes(layout.layer(*tech.NWELL)).insert(nwell)
    cell.shapes(layout.layer(*tech.PSD)).insert(
        db.Box(um(-0.07), um(psd_bottom), um(width + 0.07), um(3.60)))
    KEEP.append(layout)
    return cell


def test_sides_match_with_inner_recess():
    assert compare_sides(side_cell(recess=(0.62, 1.80))) == []


@pytest.mark.parametrize("change, field", [
    ({"nwell_bottom": 1.755}, "nwell_y"),
    ({"nwell_bottom": 1.745}, "nwell_y"),
    ({"psd_bottom": 1.765}, "psd_pmos_y"),
    ({"recess": (0.05, 1.80)}, "nwell_y (left side)"),
    ({"recess": (0.62, 2.35)}, "nwell_y (right side)"),
    ({"nwell_overhang": 0.245}, "nwell_side (left side)"),
    ({"nwell_overhang": 0.235}, "nwell_side (right side)"),
])
def test_sides_just_past(change, field):
    mismatches = compare_sides(side_cell(**change))
    assert mismatches and all(field.split()[0] in line for line in mismatches)
    assert any(field in line for line in mismatches)


def test_sides_without_boundary():
    layout = db.Layout()
    cell = layout.create_cell("bare")
    assert compare_sides(cell) == ["sides: no prBoundary on 189/4"]
    assert layout.cells() == 1


# ---------------------------------------------------------------------------
# characterisation grid against the kit's Liberty
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner_file", ["sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"])
def test_grid_is_the_kit_template(corner_file):
    text = tech.stdcell_liberty(corner_file).read_text()
    start = text.index(f"lu_table_template ({tech.GRID_TEMPLATE})")
    block = text[start:text.index("}", start)]
    indices = re.findall(r'index_(\d) \("([^"]*)"\)', block)
    values = {number: tuple(float(value) for value in listed.split(",")) for number, listed in indices}
    assert values == {"1": tech.GRID_SLEWS_NS, "2": tech.GRID_LOADS_PF}
