# ---------------------------------------------------------------------------
# test_islands.py  dyn islands and their spacing, rule HR.S
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from pindo import tech
from pindo.layout import build, domino, islands
from pindo.layout import floorplan as fp
from pindo.layout.builder import box, nm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "islands"
CASE_NAMES = sorted(path.stem for path in CASES.glob("*.toml"))

CELLS = ("pindo_dombuf_1", "pindo_domor2_1", "pindo_domand2_1", "pindo_domao21_1", "pindo_domao21u_1",
         "pindo_domao22_1")

LAYERS = {
    "activ":       tech.ACTIV,
    "gatpoly":     tech.GATPOLY,
    "cont":        tech.CONT,
    "metal1":      tech.METAL1,
    "metal1_pin":  tech.METAL1_PIN,
    "metal1_text": tech.METAL1_TEXT,
    "psd":         tech.PSD,
    "nwell":       tech.NWELL,
}


def load(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def draw(case, path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("sample")
    for layer, *corners in case.get("boxes", []):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box(*corners))
    for layer, text, x, y in case.get("labels", []):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    layout.write(str(path))
    return path


def closest(figures, kind):
    found = [island for island in figures.islands if island.kind == kind and island.nearest is not None]
    return min(found, key=lambda island: island.nearest)


# ---------------------------------------------------------------------------
# drawn cases
# ---------------------------------------------------------------------------

def test_boundary_cases_present():
    assert {"nmos_space_060", "nmos_space_059", "pmos_space_060", "pmos_space_059",
            "own_source", "ring_030", "two_nmos_islands", "no_label",
            "label_off_diffusion"} <= set(CASE_NAMES)


@pytest.mark.parametrize("name", CASE_NAMES)
def test_case(name, tmp_path, request):
    case = load(name)
    # a listed miss (tests/misses.md) runs and is reported, but fails no build
    if "miss" in case:
        request.applymarker(pytest.mark.xfail(reason=case["miss"], strict=True))
    gds = draw(case, tmp_path / f"{name}.gds")
    kinds = case.get("kinds", islands.TYPES)
    if case["expect"] == "pass":
        figures = islands.read(gds)
        islands.judge(figures, kinds)
    else:
        with pytest.raises(islands.IslandError, match=case["match"]) as caught:
            islands.judge(islands.read(gds), kinds)
        figures = getattr(caught.value, "figures", None)

    for kind, value in case.get("nearest", {}).items():
        assert closest(figures, kind).nearest == pytest.approx(value, abs=1e-6)
    for kind, corners in case.get("other", {}).items():
        assert closest(figures, kind).other == pytest.approx(tuple(corners))
    for kind, value in case.get("counts", {}).items():
        assert figures.count(kind) == value


# Where HR.S is the only question, KLayout's own Euclidean separation check
# between the dyn island and the rest of the Activ must agree with the figure.
@pytest.mark.parametrize("name", ["nmos_space_060", "nmos_space_059", "pmos_space_060",
                                  "pmos_space_059", "nmos_corner_060", "nmos_corner_059"])
def test_klayout_separation_agrees(name, tmp_path):
    gds = draw(load(name), tmp_path / f"{name}.gds")
    figures = islands.read(gds)
    (island,) = figures.islands

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.ACTIV))).merged()
    held = activ.interacting(db.Region(box(*island.box)))
    pairs = held.separation_check(activ - held, nm(islands.SPACE), metrics=db.Metrics.Euclidian)

    assert pairs.is_empty() == (island.nearest >= islands.SPACE)
    if not pairs.is_empty():
        assert min(pair.distance() for pair in pairs.each()) == round(island.nearest / tech.DBU)


# ---------------------------------------------------------------------------
# verdict at the limits
# ---------------------------------------------------------------------------

def one_island(nearest, kind="NMOS"):
    other = None if nearest is None else (2.0, 0.0, 3.0, 1.0)
    return islands.Figures("sample", (islands.DynIsland(kind, (0.0, 0.0, 1.0, 1.0), True, nearest, other),))


@pytest.mark.parametrize("nearest", [islands.SPACE, None])
def test_space_at_limit_passes(nearest):
    islands.judge(one_island(nearest), ["NMOS"])


def test_space_just_past_limit_fails():
    with pytest.raises(islands.IslandFailure, match="0.599 um") as caught:
        islands.judge(one_island(round(islands.SPACE - 0.001, 3)), ["NMOS"])
    assert len(caught.value.problems) == 1


def test_island_of_a_type_the_circuit_lacks_fails():
    with pytest.raises(islands.IslandFailure, match="1 PMOS islands hold dyn, the circuit allows 0"):
        islands.judge(one_island(islands.SPACE, "PMOS"), ["NMOS"])


@pytest.mark.parametrize("kinds", [[], ["CMOS"]])
def test_unknown_device_types_fail(kinds):
    with pytest.raises(islands.IslandError, match="not among"):
        islands.judge(one_island(islands.SPACE), kinds)


def test_nothing_measured_fails():
    with pytest.raises(islands.IslandError, match="no island on dyn"):
        islands.judge(islands.Figures("sample", ()))


# ---------------------------------------------------------------------------
# unreadable input
# ---------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(islands.IslandError, match="cannot read"):
        islands.read(tmp_path / "none.gds")


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(islands.IslandError, match="cannot read"):
        islands.read(garbled)


def test_truncated_gds(tmp_path):
    whole = draw(load("nmos_space_060"), tmp_path / "whole.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(islands.IslandError, match="cannot read"):
        islands.read(truncated)


def test_cell_not_in_gds(tmp_path):
    gds = draw(load("nmos_space_060"), tmp_path / "case.gds")
    with pytest.raises(islands.IslandError, match="has no cell other"):
        islands.read(gds, "other")


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.read(str(draw(load("nmos_space_060"), tmp_path / "case.gds")))
    layout.create_cell("second")
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    with pytest.raises(islands.IslandError, match="2 top cells"):
        islands.read(gds)
    assert islands.read(gds, "sample").count("NMOS") == 1


# ---------------------------------------------------------------------------
# built cells
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    return {name: build.build_cell(name, folder) for name in CELLS}


@pytest.mark.parametrize("name", CELLS)
def test_built_cell(name, built):
    figures = islands.read(built[name], name)
    print(islands.report(figures))
    islands.judge(figures)


def test_and2_nmos_gap_from_recipe(built):
    # The A stack's island in the p+ ring faces the foot island outside it
    # across Act.b, the ring and its side zone, both resting on the bottom
    # limit of the stack.
    recipe = build.load_recipe(ROOT / "cells" / "pindo_domand2_1" / "pindo_domand2_1.py")
    foot = recipe.FOOT_ISLAND
    expected = round(domino.Frame(recipe.RING_LEFT).island.left - foot.right, 3)
    assert expected == pytest.approx(tech.ACT_SPACE + fp.RING_WIDTH + fp.SIDE_ZONE)
    assert expected == pytest.approx(1.01)

    figures = islands.read(built["pindo_domand2_1"])
    (stack,) = [island for island in figures.islands if island.kind == "NMOS"]
    assert stack.nearest == pytest.approx(expected, abs=1e-6)
    assert stack.other[0] == pytest.approx(foot.left)
    assert stack.box[1] == stack.other[1] == pytest.approx(fp.NMOS_BOTTOM)


def test_ao21_stack_fills_the_frame(built):
    # B1 and A1 share one island on all five frame columns (dyn, foot, dyn,
    # n1, dyn), which faces the A2 and foot island outside the ring across
    # Act.b, the ring and its side zone, as in the AND2.
    recipe = build.load_recipe(ROOT / "cells" / "pindo_domao21_1" / "pindo_domao21_1.py")
    frame = domino.Frame(recipe.RING_LEFT).island
    figures = islands.read(built["pindo_domao21_1"])
    (stack,) = [island for island in figures.islands if island.kind == "NMOS"]
    assert (stack.box[0], stack.box[2]) == pytest.approx((frame.left, frame.right))
    assert stack.nearest == pytest.approx(frame.left - recipe.FOOT_ISLAND.right, abs=1e-6)
    assert stack.nearest == pytest.approx(1.01)
    assert stack.other[0] == pytest.approx(recipe.FOOT_ISLAND.left)
