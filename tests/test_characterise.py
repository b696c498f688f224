# ---------------------------------------------------------------------------
# test_characterise.py  corners, arcs and ngspice characterisation
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from definitions import FOOTED, UNFOOTED, write_definition
from fakes import fake_tool
from pindo import tech
from pindo.definition import read_definition
from pindo.characterise import deck, sweep
from pindo.characterise.__main__ import main
from pindo.characterise.arcs import Arc, ArcError, arc_states, cell_arcs, footed_arcs, slowest, unfooted_arcs
from pindo.characterise.corners import CORNERS, LIBERTY_CORNERS, CornerError, corner
from pindo.characterise.ngspice import SimulationError, printed_rows, run_deck

REPOSITORY = Path(__file__).resolve().parents[1]
CELLS      = REPOSITORY / "cells"
DOMBUF     = CELLS / "pindo_dombuf_1" / "definition.toml"
DOMAO21U   = CELLS / "pindo_domao21u_1" / "definition.toml"
CASES      = REPOSITORY / "tests" / "cases" / "characterise"
SCHEMATIC  = CASES / "dombuf_schematic.spice"
STUCK      = CASES / "dombuf_stuck.spice"
UNFOOTED_SCHEMATIC = CASES / "domao21u_schematic.spice"
UNFOOTED_STUCK     = CASES / "domao21u_stuck.spice"

LEGAL      = "CLK | CLK2 | !(B1 | A1 & A2)"

MEASURES   = ("tin", "tout", "tfirst", "tsecond", "charge", "qload", "vend")

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

def definition_of(folder, **changes):
    return read_definition(write_definition(folder, FOOTED, **changes))


def two_input(folder, name, function, inputs):
    return definition_of(folder, name=name, function=function, inputs=inputs,
                         ports=["X", *inputs, "CLK", "VDD", "VSS"])


def side(**levels):
    return tuple(sorted(levels.items()))


def by_name(arcs):
    return {arc.name: arc for arc in arcs}


@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH; the simulation tests need it")
    spiceinit = tech.ngspice_dir() / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"{spiceinit} not found; the simulation tests need the PDK's ngspice setup")


def fake_ngspice(tmp_path, monkeypatch, script):
    fake_tool(tmp_path, monkeypatch, "ngspice", script)


# ---------------------------------------------------------------------------
# corners
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, section, vdd, temp", [
    ("tt", "mos_tt", 1.20,  25.0),
    ("ss", "mos_ss", 1.08, 125.0),
    ("ff", "mos_ff", 1.32, -40.0),
    ("fh", "mos_ff", 1.32, 125.0),
])
def test_corner_numbers(name, section, vdd, temp):
    chosen = corner(name)
    assert chosen.name == name
    assert chosen.section == section
    assert chosen.vdd == pytest.approx(vdd)
    assert chosen.temp == pytest.approx(temp)


def test_corner_table_holds_four_corners():
    assert sorted(CORNERS) == ["ff", "fh", "ss", "tt"]
    assert LIBERTY_CORNERS == ("tt", "ss")


@pytest.mark.parametrize("name, library", [
    ("tt", "pindo_tt_1p20V_25C.lib"),
    ("ss", "pindo_ss_1p08V_125C.lib"),
])
def test_liberty_file_of_signoff_corners(name, library):
    assert corner(name).library_file == library


@pytest.mark.parametrize("name", ["ff", "fh"])
def test_bench_corners_carry_no_liberty(name):
    with pytest.raises(CornerError, match=f"corner {name} carries no Liberty"):
        corner(name).library_file


@pytest.mark.parametrize("name", ["zz", "TT", ""])
def test_unknown_corner_fails(name):
    with pytest.raises(CornerError, match="unknown corner"):
        corner(name)


def test_deck_carries_the_corner():
    definition = read_definition(DOMBUF)
    arc = by_name(footed_arcs(definition))["CLK_rise_X_rise"]
    points = [deck.Point(0.0186, 0.001), deck.Point(0.0966, 0.0234)]
    text = deck.arc_deck(definition, arc, dict(arc.candidates[0]), corner("ss"), SCHEMATIC, points)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".temp 125" in lines
    assert ".param vdd=1.08" in lines


def test_every_deck_runs_one_thread():
    definition = read_definition(DOMBUF)
    arc = by_name(footed_arcs(definition))["A_rise_X_rise"]
    points = [deck.Point(0.0186, 0.001), deck.Point(0.0966, 0.0234)]
    texts = [
        deck.arc_deck(definition, arc, {}, corner("tt"), SCHEMATIC, points),
        deck.capacitance_deck(definition, "CLK", corner("tt"), SCHEMATIC),
        deck.leakage_deck(definition, corner("tt"), SCHEMATIC)[0],
    ]
    for text in texts:
        assert "set num_threads=1" in text.splitlines()


def test_wrong_kit_fails():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.ngspice_dir("nokit")


# ---------------------------------------------------------------------------
# arcs and side states
# ---------------------------------------------------------------------------

def test_buffer_arcs(tmp_path):
    arcs = footed_arcs(definition_of(tmp_path))
    assert [arc.name for arc in arcs] == ["CLK_rise_X_rise", "CLK_fall_X_fall", "A_rise_X_rise"]
    assert [arc.kind for arc in arcs] == ["evaluate", "precharge", "data"]
    named = by_name(arcs)
    assert named["CLK_rise_X_rise"].candidates == (side(A=1),)
    assert named["CLK_fall_X_fall"].candidates == (side(A=1),)
    assert named["A_rise_X_rise"].candidates == ((),)


def test_or2_arcs(tmp_path):
    named = by_name(footed_arcs(two_input(tmp_path, "pindo_domor2_1", "A | B", ["A", "B"])))
    every_true = (side(A=0, B=1), side(A=1, B=0), side(A=1, B=1))
    assert named["CLK_rise_X_rise"].candidates == every_true
    assert named["CLK_fall_X_fall"].candidates == every_true
    assert named["A_rise_X_rise"].candidates == (side(B=0),)
    assert named["B_rise_X_rise"].candidates == (side(A=0),)


def test_and2_arcs(tmp_path):
    named = by_name(footed_arcs(two_input(tmp_path, "pindo_domand2_1", "A & B", ["A", "B"])))
    assert named["CLK_rise_X_rise"].candidates == (side(A=1, B=1),)
    assert named["CLK_fall_X_fall"].candidates == (side(A=1, B=1),)
    assert named["A_rise_X_rise"].candidates == (side(B=1),)
    assert named["B_rise_X_rise"].candidates == (side(A=1),)


def test_ao21_arcs(tmp_path):
    inputs = ["A1", "A2", "B1"]
    named = by_name(footed_arcs(two_input(tmp_path, "pindo_domao21_1", "B1 | A1 & A2", inputs)))
    assert named["CLK_rise_X_rise"].candidates == (
        side(A1=0, A2=0, B1=1),
        side(A1=0, A2=1, B1=1),
        side(A1=1, A2=0, B1=1),
        side(A1=1, A2=1, B1=0),
        side(A1=1, A2=1, B1=1),
    )
    assert named["A1_rise_X_rise"].candidates == (side(A2=1, B1=0),)
    assert named["A2_rise_X_rise"].candidates == (side(A1=1, B1=0),)
    assert named["B1_rise_X_rise"].candidates == (
        side(A1=0, A2=0), side(A1=0, A2=1), side(A1=1, A2=0),
    )
    assert [arc.pin for arc in named.values() if arc.kind == "data"] == inputs


def test_ao22_arcs(tmp_path):
    inputs = ["A1", "A2", "B1", "B2"]
    named = by_name(footed_arcs(two_input(tmp_path, "pindo_domao22_1", "A1 & A2 | B1 & B2", inputs)))
    evaluate = named["CLK_rise_X_rise"].candidates
    assert len(evaluate) == 7
    assert side(A1=1, A2=1, B1=0, B2=0) in evaluate
    assert side(A1=0, A2=0, B1=1, B2=1) in evaluate
    assert side(A1=1, A2=0, B1=0, B2=1) not in evaluate
    assert named["CLK_fall_X_fall"].candidates == evaluate
    assert named["A1_rise_X_rise"].candidates == (
        side(A2=1, B1=0, B2=0), side(A2=1, B1=0, B2=1), side(A2=1, B1=1, B2=0),
    )
    assert named["B2_rise_X_rise"].candidates == (
        side(A1=0, A2=0, B1=1), side(A1=0, A2=1, B1=1), side(A1=1, A2=0, B1=1),
    )


def test_unfooted_cell_has_no_arcs(tmp_path):
    definition = definition_of(tmp_path, name="pindo_dombufu_1", footed=False)
    with pytest.raises(ArcError, match="footed cells with one clock"):
        footed_arcs(definition)


def test_two_clocks_have_no_arcs(tmp_path):
    definition = definition_of(tmp_path, clocks=["CLK", "CLK2"], precharge="!CLK & !CLK2",
                               ports=["X", "A", "CLK", "CLK2", "VDD", "VSS"])
    with pytest.raises(ArcError, match="one clock only"):
        footed_arcs(definition)


@pytest.mark.parametrize("delays, index", [
    ([1.0e-10, 3.0e-10, 2.0e-10], 1),
    ([3.0e-10, 1.0e-10, 2.0e-10], 0),
    ([1.0e-10, 2.0e-10, 3.0e-10], 2),
    ([-5.0e-12, -1.0e-12], 1),
])
def test_slowest(delays, index):
    assert slowest(delays) == index


def test_slowest_of_nothing_fails():
    with pytest.raises(ArcError, match="no side state"):
        slowest([])


def test_arc_states_of_each_kind(tmp_path):
    definition = two_input(tmp_path, "pindo_domand2_1", "A & B", ["A", "B"])
    named = by_name(footed_arcs(definition))

    before, after = arc_states(named["CLK_rise_X_rise"], side(A=1, B=1), "CLK")
    assert before == {"A": 1, "B": 1, "CLK": 0}
    assert after == {"A": 1, "B": 1, "CLK": 1}

    before, after = arc_states(named["CLK_fall_X_fall"], side(A=1, B=1), "CLK")
    assert before == {"A": 1, "B": 1, "CLK": 1}
    assert after == {"A": 1, "B": 1, "CLK": 0}

    before, after = arc_states(named["A_rise_X_rise"], side(B=1), "CLK")
    assert before == {"A": 0, "B": 1, "CLK": 1}
    assert after == {"A": 1, "B": 1, "CLK": 1}


# ---------------------------------------------------------------------------
# unfooted cell: arcs, side states and legal states
# ---------------------------------------------------------------------------

EVALUATING = (dict(CLK=0, CLK2=1), dict(CLK=1, CLK2=0), dict(CLK=1, CLK2=1))
DATA_LOW   = (dict(A1=0, A2=0, B1=0), dict(A1=0, A2=1, B1=0), dict(A1=1, A2=0, B1=0))


def unfooted(folder=None, **changes):
    if folder is None:
        return read_definition(DOMAO21U)
    return read_definition(write_definition(folder, UNFOOTED, **{"legal": LEGAL, **changes}))


def unfooted_arc(name):
    return by_name(unfooted_arcs(unfooted()))[name]


def every_deck_side(definition):
    for arc in cell_arcs(definition):
        for candidate in arc.candidates:
            yield arc, candidate


def test_unfooted_arcs():
    arcs = cell_arcs(unfooted())
    assert [arc.name for arc in arcs] == ["CLK_fall_X_fall", "CLK2_fall_X_fall", "A1_rise_X_rise",
                                          "A2_rise_X_rise", "B1_rise_X_rise"]
    assert [arc.kind for arc in arcs] == ["precharge", "precharge", "data", "data", "data"]
    assert not any(arc.footed for arc in arcs)
    assert not any(arc.pin in ("CLK", "CLK2") and arc.pin_edge == "rise" for arc in arcs)


def test_unfooted_precharge_side_states():
    named = by_name(unfooted_arcs(unfooted()))
    assert named["CLK2_fall_X_fall"].candidates == tuple(side(**levels, CLK=0) for levels in DATA_LOW)
    assert named["CLK_fall_X_fall"].candidates == tuple(side(**levels, CLK2=0) for levels in DATA_LOW)


def test_unfooted_when_texts():
    named = by_name(unfooted_arcs(unfooted()))
    assert named["CLK2_fall_X_fall"].when == "!CLK&!(B1|A1&A2)"
    assert named["CLK_fall_X_fall"].when == "!CLK2&!(B1|A1&A2)"
    assert [named[name].when for name in ("A1_rise_X_rise", "A2_rise_X_rise", "B1_rise_X_rise")] == ["", "", ""]


def test_unfooted_data_side_states_cover_every_evaluating_clock_state():
    named = by_name(unfooted_arcs(unfooted()))
    assert named["A1_rise_X_rise"].candidates == tuple(side(A2=1, B1=0, **clocks) for clocks in EVALUATING)
    assert named["A2_rise_X_rise"].candidates == tuple(side(A1=1, B1=0, **clocks) for clocks in EVALUATING)
    deciding = (dict(A1=0, A2=0), dict(A1=0, A2=1), dict(A1=1, A2=0))
    assert named["B1_rise_X_rise"].candidates == tuple(side(**levels, **clocks)
                                                       for levels in deciding for clocks in EVALUATING)


def test_unfooted_single_pin_when(tmp_path):
    definition = unfooted(tmp_path, function="A1 & A2 & B1", legal="CLK | CLK2 | !(A1 & A2 & B1)")
    assert by_name(unfooted_arcs(definition))["CLK2_fall_X_fall"].when == "!CLK&!(A1&A2&B1)"
    buffer = unfooted(tmp_path, name="pindo_dombufu_1", function="A", inputs=["A"],
                      ports=["X", "A", "CLK", "CLK2", "VDD", "VSS"], legal="CLK | CLK2 | !A")
    assert by_name(unfooted_arcs(buffer))["CLK2_fall_X_fall"].when == "!CLK&!A"


def test_unfooted_arcs_without_legal_keep_data_low_precharge(tmp_path):
    named = by_name(unfooted_arcs(read_definition(write_definition(tmp_path, UNFOOTED))))
    assert named["CLK2_fall_X_fall"].candidates == tuple(side(**levels, CLK=0) for levels in DATA_LOW)


def test_cell_arcs_of_a_footed_cell_are_unchanged(tmp_path):
    definition = definition_of(tmp_path)
    assert cell_arcs(definition) == footed_arcs(definition)
    assert all(arc.footed and arc.when == "" for arc in cell_arcs(definition))


@pytest.mark.parametrize("changes, message", [
    ({"footed": True},                                            "need an unfooted cell"),
    ({"clocks": ["CLK"], "precharge": "!CLK", "legal": "CLK | !(B1 | A1 & A2)",
      "ports": ["X", "A1", "A2", "B1", "CLK", "VDD", "VSS"]},    "two or more clocks"),
    ({"legal": "CLK | CLK2"},                                     "no legal side state for CLK falling"),
    ({"precharge": "!CLK & CLK2 | !CLK & !CLK2"},                 "CLK2 falling with the other clocks low"),
    ({"function": "B1 | A1 & A2 | !B1"},                          "the function is never false"),
    ({"legal": "!B1"},                                            "input B1 never decides the output"),
])
def test_unfooted_arcs_refusals(tmp_path, changes, message):
    with pytest.raises(ArcError, match=message):
        unfooted_arcs(unfooted(tmp_path, **changes))


def test_unfooted_arc_states():
    before, after = arc_states(unfooted_arc("CLK2_fall_X_fall"), side(A1=1, A2=0, B1=0, CLK=0), "CLK")
    assert before == {"A1": 1, "A2": 0, "B1": 0, "CLK": 0, "CLK2": 1}
    assert after == {"A1": 1, "A2": 0, "B1": 0, "CLK": 0, "CLK2": 0}

    before, after = arc_states(unfooted_arc("B1_rise_X_rise"), side(A1=0, A2=1, CLK=0, CLK2=1), "CLK")
    assert before == {"A1": 0, "A2": 1, "B1": 0, "CLK": 0, "CLK2": 1}
    assert after == {"A1": 0, "A2": 1, "B1": 1, "CLK": 0, "CLK2": 1}


def test_every_unfooted_deck_state_is_legal():
    definition = unfooted()
    count = 0
    for arc, candidate in every_deck_side(definition):
        for levels in [*deck.stages(definition, arc, candidate), *arc_states(arc, candidate, "CLK")]:
            assert definition.is_legal(levels), (arc.name, levels)
            count += 1
    assert count == 6 * 7 + 15 * 5


def test_unfooted_precharge_stages():
    arc = unfooted_arc("CLK2_fall_X_fall")
    data = dict(A1=1, A2=0, B1=0)
    assert deck.stages(unfooted(), arc, side(**data, CLK=0)) == [
        {**data, "CLK": 0, "CLK2": 0},
        {**data, "CLK": 0, "CLK2": 1},
        {**data, "A2": 1, "CLK": 0, "CLK2": 1},
        {**data, "CLK": 0, "CLK2": 1},
        {**data, "CLK": 0, "CLK2": 0},
    ]


@pytest.mark.parametrize("name, levels", [
    ("CLK2_fall_X_fall", dict(A1=0, A2=0, B1=1, CLK=0)),
    ("CLK_fall_X_fall",  dict(A1=1, A2=1, B1=0, CLK2=0)),
    ("B1_rise_X_rise",   dict(A1=0, A2=0, CLK=0, CLK2=0)),
])
def test_illegal_side_state_never_reaches_a_deck(name, levels):
    with pytest.raises(ArcError, match="illegal state"):
        deck.arc_deck(unfooted(), unfooted_arc(name), levels, corner("tt"), UNFOOTED_SCHEMATIC,
                      [deck.Point(0.0186, 0.001)])


@pytest.mark.parametrize("levels, pin", [
    (dict(A1=0, A2=0, B1=0, CLK=0), "B1"),
    (dict(A1=1, A2=0, B1=0, CLK=0), "A2"),
    (dict(A1=0, A2=1, B1=0, CLK=0), "A1"),
])
def test_pulse_pin(levels, pin):
    assert deck.pulse_pin(unfooted(), levels) == pin


def test_pulse_pin_that_cannot_set_x_fails(tmp_path):
    definition = unfooted(tmp_path, function="A1 & A2 & B1", legal="CLK | CLK2 | !(A1 & A2 & B1)")
    with pytest.raises(ArcError, match="no input makes the function true"):
        deck.pulse_pin(definition, dict(A1=0, A2=0, B1=0, CLK=0))


def test_unfooted_precharge_deck():
    arc = unfooted_arc("CLK2_fall_X_fall")
    point = deck.Point(0.06, 0.05)
    levels = dict(A1=1, A2=0, B1=0, CLK=0)
    text = deck.arc_deck(unfooted(), arc, levels, corner("tt"), UNFOOTED_SCHEMATIC, [point])
    lines = text.splitlines()

    # pulse 0.14 to 3.14 ns, X held 0.1 ns, CLK2 falls at 3.26 ns
    assert deck.arc_start(arc, point) == pytest.approx(3.26e-9)
    assert ".param start=3.26e-09 ramp=1e-10 cload=5e-14" in lines
    assert "VA1 A1 0 {vdd}" in lines
    assert "VA2 A2 0 PWL(0 0 1.2e-10 0 1.4e-10 {vdd} {start-1.2e-10} {vdd} {start-1e-10} 0)" in lines
    assert "VB1 B1 0 0" in lines
    assert "VCLK CLK 0 0" in lines
    assert "VCLK2 CLK2 0 PWL(0 0 1e-10 0 1.2e-10 {vdd} {start} {vdd} {start+ramp} 0)" in lines
    assert "    meas tran tin when v(CLK2)=0.6 fall=1 td=$&tstart" in lines


def test_unfooted_data_deck():
    arc = unfooted_arc("B1_rise_X_rise")
    text = deck.arc_deck(unfooted(), arc, dict(A1=0, A2=1, CLK=1, CLK2=0), corner("tt"), UNFOOTED_SCHEMATIC,
                         [deck.Point(0.06, 0.05)])
    lines = text.splitlines()
    assert deck.arc_start(arc, deck.Point(0.06, 0.05)) == deck.ARC_START
    assert "VA1 A1 0 0" in lines
    assert "VA2 A2 0 {vdd}" in lines
    assert "VB1 B1 0 PWL(0 0 {start} 0 {start+ramp} {vdd})" in lines
    assert "VCLK CLK 0 PWL(0 0 1e-10 0 1.2e-10 {vdd})" in lines
    assert "VCLK2 CLK2 0 0" in lines


def test_unfooted_leakage_states():
    definition = unfooted()
    states = deck.leakage_states(definition)
    assert len(states) == 32 - 5
    assert all(definition.is_legal(levels) for levels, _ in states)
    assert ({"A1": 0, "A2": 0, "B1": 1, "CLK": 0, "CLK2": 0}, 0) not in states
    assert ({"A1": 1, "A2": 0, "B1": 0, "CLK": 0, "CLK2": 0}, 0) in states
    for levels, output in states:
        precharging = not levels["CLK"] and not levels["CLK2"]
        assert output == int(not precharging and bool(levels["B1"] or levels["A1"] and levels["A2"]))


def test_unfooted_leakage_deck_holds_only_legal_states():
    text, states = deck.leakage_deck(unfooted(), corner("tt"), UNFOOTED_SCHEMATIC)
    assert "compose xsets values " + " ".join("1.2" if output else "0" for _, output in states) in text
    assert f"while k < {len(states)}" in text


def test_footed_leakage_states_are_unchanged():
    assert deck.leakage_states(read_definition(DOMBUF)) == [
        ({"A": 0, "CLK": 0}, 0), ({"A": 0, "CLK": 1}, 0), ({"A": 1, "CLK": 0}, 0), ({"A": 1, "CLK": 1}, 1),
    ]


@pytest.mark.parametrize("pin, levels, output", [
    ("A1",   dict(A2=0, B1=0, CLK=0, CLK2=0), 0),
    ("A2",   dict(A1=0, B1=0, CLK=0, CLK2=0), 0),
    ("B1",   dict(A1=0, A2=0, CLK=0, CLK2=1), 1),
    ("CLK",  dict(A1=0, A2=0, B1=0, CLK2=0), 0),
    ("CLK2", dict(A1=0, A2=0, B1=0, CLK=0), 0),
])
def test_unfooted_capacitance_states(pin, levels, output):
    definition = unfooted()
    assert deck.capacitance_state(definition, pin) == (levels, output)
    for level in (0, 1):
        assert definition.is_legal({**levels, pin: level})


def test_footed_capacitance_state_holds_every_other_pin_low():
    assert deck.capacitance_state(read_definition(DOMBUF), "A") == ({"CLK": 0}, 0)
    assert deck.capacitance_state(read_definition(DOMBUF), "CLK") == ({"A": 0}, 0)


def test_pin_without_a_legal_swing_fails(tmp_path):
    with pytest.raises(ArcError, match="B1 has no legal state to swing in"):
        deck.capacitance_state(unfooted(tmp_path, legal="!B1"), "B1")


def test_unfooted_capacitance_deck_raises_clk2_after_a_precharge():
    lines = deck.capacitance_deck(unfooted(), "B1", corner("tt"), UNFOOTED_SCHEMATIC).splitlines()
    assert "VCLK2 CLK2 0 PWL(0 0 1e-10 0 1.2e-10 {vdd})" in lines
    assert "VCLK CLK 0 0" in lines
    assert "VA1 A1 0 0" in lines and "VA2 A2 0 0" in lines


# ---------------------------------------------------------------------------
# printed rows
# ---------------------------------------------------------------------------

NAMES = ("delay", "charge")


def test_printed_rows_read_in_order():
    output = "\n".join([
        "Circuit: * title",
        "tin                 =  3.089500e-09",
        "point 0 1.5e-10 -4.36926E-13",
        "Note: a line in between",
        "  point 1 2.5E-10 -1e-12  ",
        "pointer 7 1 2",
    ])
    rows = printed_rows(output, "point", NAMES, 2, "case")
    assert rows == [
        {"delay": pytest.approx(1.5e-10), "charge": pytest.approx(-4.36926e-13)},
        {"delay": pytest.approx(2.5e-10), "charge": pytest.approx(-1e-12)},
    ]


@pytest.mark.parametrize("output, count, message", [
    ("point 0 1 2\n", 2, "1 point lines printed, 2 expected"),
    ("no rows here\n", 1, "0 point lines printed, 1 expected"),
    ("", 1, "0 point lines printed, 1 expected"),
    ("point 0 1\n", 1, "garbled line 'point 0 1'"),
    ("point 0 1 2 3\n", 1, "garbled line"),
    ("point 0 1.0 abc\n", 1, "'abc' is not a number"),
    ("point 0 nan 2\n", 1, "'nan' is not finite"),
    ("point 0 1 inf\n", 1, "'inf' is not finite"),
    ("point 0 1 -Inf\n", 1, "'-Inf' is not finite"),
    ("point 1 1 2\npoint 0 1 2\n", 2, "out of order"),
    ("point 0 1 2\npoint 2 1 2\n", 3, "'point 2 1 2' out of order"),
    ("point 0 1 2\npoint 0 1 2\n", 2, "out of order"),
    ("point 0 1 2\npoint 1 1 2\npoint 2 1 2\n", 2, "3 point lines printed, 2 expected"),
])
def test_bad_printed_rows_fail(output, count, message):
    with pytest.raises(SimulationError, match=message):
        printed_rows(output, "point", NAMES, count, "case")


def test_row_error_names_the_place():
    with pytest.raises(SimulationError, match=r"^pindo_dombuf_1 A_rise_X_rise, point 0 charge"):
        printed_rows("point 0 1 x\n", "point", NAMES, 1, "pindo_dombuf_1 A_rise_X_rise")


# ---------------------------------------------------------------------------
# figures of one grid point
# ---------------------------------------------------------------------------

# Slew 0.06 ns is a 0.1 ns ramp, and 0.05 pF settles in 2 + 20 * 0.05 = 3 ns,
# so the energy window is 3.1 ns for every kind of arc.
POINT    = deck.Point(0.06, 0.05)
VDD      = 1.2
LEAKAGE  = (1.0e6, 3.0e6)      # pW before and after the edge
RISE_ARC = Arc("evaluate", "CLK", "rise", "X", "rise", ())
FALL_ARC = Arc("precharge", "CLK", "fall", "X", "fall", ())

RISING_ROW = {
    "tin":     1.05e-9,
    "tout":    1.20e-9,
    "tfirst":  1.16e-9,
    "tsecond": 1.26e-9,
    "charge":  -1.0e-13,
    "qload":   5.9e-14,
    "vend":    1.2,
}

FALLING_ROW = {**RISING_ROW, "tout": 1.30e-9, "tfirst": 1.22e-9, "tsecond": 1.42e-9, "qload": -6.0e-14,
               "vend": 0.0}


def test_rising_figures_by_hand():
    figures = sweep.arc_figures(RISE_ARC, POINT, RISING_ROW, VDD, LEAKAGE, "case")

    # supply 0.12 pJ, leakage 2 uW over 3.1 ns, the load's 59 fC at 1.2 V
    # (C·VDD² would be 0.072 pJ, so a formula in place of the charge shows)
    assert figures["delay"] == pytest.approx(0.15)
    assert figures["transition"] == pytest.approx(0.10)
    assert figures["energy"] == pytest.approx(0.12 - 0.0062 - 0.0708)


def test_falling_figures_by_hand():
    figures = sweep.arc_figures(FALL_ARC, POINT, FALLING_ROW, VDD, LEAKAGE, "case")

    # no load term where X falls, whatever the load's charge
    assert figures["delay"] == pytest.approx(0.25)
    assert figures["transition"] == pytest.approx(0.20)
    assert figures["energy"] == pytest.approx(0.12 - 0.0062)


def test_settled_close_to_the_rail_passes():
    row = {**RISING_ROW, "vend": 1.15}
    assert sweep.arc_figures(RISE_ARC, POINT, row, VDD, LEAKAGE, "case")["delay"] == pytest.approx(0.15)


@pytest.mark.parametrize("arc, row", [
    (RISE_ARC, {**RISING_ROW, "vend": 1.13}),
    (RISE_ARC, {**RISING_ROW, "vend": 1.0}),
    (RISE_ARC, {**RISING_ROW, "vend": 0.0}),
    (FALL_ARC, {**FALLING_ROW, "vend": 0.2}),
    (FALL_ARC, {**FALLING_ROW, "vend": 1.2}),
])
def test_output_off_its_rail_fails(arc, row):
    with pytest.raises(SimulationError, match="not at its rail"):
        sweep.arc_figures(arc, POINT, row, VDD, LEAKAGE, "case")


@pytest.mark.parametrize("arc, row", [
    (RISE_ARC, {**RISING_ROW, "tsecond": RISING_ROW["tfirst"]}),
    (RISE_ARC, {**RISING_ROW, "tfirst": 1.26e-9, "tsecond": 1.16e-9}),
    (FALL_ARC, {**FALLING_ROW, "tfirst": 1.42e-9, "tsecond": 1.22e-9}),
])
def test_non_positive_transition_fails(arc, row):
    with pytest.raises(SimulationError, match="is not positive"):
        sweep.arc_figures(arc, POINT, row, VDD, LEAKAGE, "case")


# ---------------------------------------------------------------------------
# maximum step of a grid point
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("load_pf, step_ps", [
    (0.0,    1.0),                      # unloaded, the capacitance deck
    (0.001,  1.0),                      # (10 + 1.9) / 12 = 0.99 ps, held at 1 ps
    (0.00106, 1.00117),                 # (10 + 2.014) / 12, just past the floor
    (0.0234, (10 + 44.46) / 12),
    (0.108,  (10 + 205.2) / 12),
    (0.3,    (10 + 570) / 12),
])
def test_max_step_by_hand(load_pf, step_ps):
    assert deck.max_step(deck.Point(0.0186, load_pf)) * 1e12 == pytest.approx(step_ps, rel=1e-4)


@pytest.mark.parametrize("slew_ns", [0.0186, 2.5074])
def test_max_step_ignores_the_input_ramp(slew_ns):
    assert deck.max_step(deck.Point(slew_ns, 0.0234)) == deck.max_step(deck.Point(0.0186, 0.0234))


def test_arc_deck_tightens_the_charge_tolerance():
    assert ".option chgtol=1e-17" in grid_deck().splitlines()


def grid_deck(steps=None):
    definition = read_definition(DOMBUF)
    arc = by_name(footed_arcs(definition))["CLK_rise_X_rise"]
    points = [deck.Point(0.0186, 0.001), deck.Point(0.0186, 0.0234), deck.Point(2.5074, 0.3)]
    return deck.arc_deck(definition, arc, dict(arc.candidates[0]), corner("tt"), SCHEMATIC, points, steps)


def test_arc_deck_steps_each_point():
    lines = grid_deck().splitlines()
    assert "compose steps values 1e-12 4.53833e-12 4.83333e-11 0" in lines
    assert "    tran $&hmax $&tstop 0 $&hmax" in lines


def test_arc_deck_takes_a_fixed_step():
    lines = grid_deck([1e-12] * 3).splitlines()
    assert "compose steps values 1e-12 1e-12 1e-12 0" in lines


@pytest.mark.parametrize("steps", [[1e-12] * 2, [1e-12] * 4])
def test_arc_deck_refuses_a_step_count_other_than_the_points(steps):
    with pytest.raises(ArcError, match="steps for 3 points"):
        grid_deck(steps)


@pytest.mark.parametrize("step", [0.0, -1e-12, float("inf"), float("nan")])
def test_arc_deck_refuses_a_step_that_is_no_time(step):
    with pytest.raises(ArcError, match="not all positive times"):
        grid_deck([1e-12, step, 1e-12])


def test_each_point_reads_its_own_step():
    lines = grid_deck().splitlines()
    loop = lines.index("let k = 0")
    assert "    let hmax = steps[k]" in lines[loop:]


def test_load_charge_is_measured_on_its_own_source():
    lines = grid_deck().splitlines()
    assert "VLOAD X load 0" in lines
    assert "CLOAD load 0 {cload}" in lines
    assert "    meas tran qload integ i(VLOAD) from=$&tstart to=$&tstop" in lines


def test_capacitance_deck_runs_at_the_fastest_step():
    text = deck.capacitance_deck(read_definition(DOMBUF), "A", corner("tt"), SCHEMATIC)
    assert any(line.startswith("tran 1e-12 ") and line.endswith(" 0 1e-12") for line in text.splitlines())


# ---------------------------------------------------------------------------
# output edges against the edge that the step assumed
# ---------------------------------------------------------------------------

EDGE_POINTS = [deck.Point(0.0186, 0.001), deck.Point(0.0186, 0.3)]


def edges(*transitions_ps):
    return [{"transition": value * 1e-3} for value in transitions_ps]


def test_edges_at_or_above_the_assumed_edge_pass():
    # 11.9 ps at 1 fF and 580 ps at 300 fF
    sweep.check_edges(edges(11.9, 580.0), EDGE_POINTS, "case")
    sweep.check_edges(edges(14.0, 627.4), EDGE_POINTS, "case")


@pytest.mark.parametrize("transitions, index", [((11.8, 627.4), 0), ((14.0, 579.9), 1)])
def test_edge_faster_than_its_step_assumes_fails(transitions, index):
    with pytest.raises(SimulationError, match=f"case point {index}: output edge .* faster than"):
        sweep.check_edges(edges(*transitions), EDGE_POINTS, "case")


# ---------------------------------------------------------------------------
# leakage and capacitance from printed text
# ---------------------------------------------------------------------------

STATES = [
    {"levels": {"A": 0, "CLK": 0}, "output": 0, "power": 71.3},
    {"levels": {"A": 0, "CLK": 1}, "output": 0, "power": 103.5},
    {"levels": {"A": 1, "CLK": 0}, "output": 0, "power": 82.9},
    {"levels": {"A": 1, "CLK": 1}, "output": 1, "power": 99.9},
]


def test_leakage_of_finds_its_state():
    assert sweep.leakage_of(STATES, {"CLK": 0, "A": 1}) == 82.9
    assert sweep.leakage_of(STATES, {"A": 1, "CLK": 1}) == 99.9


def test_leakage_of_missing_state_fails():
    with pytest.raises(SimulationError, match="no leakage state"):
        sweep.leakage_of(STATES[:3], {"A": 1, "CLK": 1})


def printed(tag, rows):
    return "".join(f"{tag} {index} {' '.join(str(value) for value in row)}\n"
                   for index, row in enumerate(rows))


def leakage_with(monkeypatch, tmp_path, rows):
    monkeypatch.setattr(sweep, "run_deck", lambda text, folder: printed("leakage", rows))
    return sweep.run_leakage(read_definition(DOMBUF), corner("tt"), SCHEMATIC, tmp_path)


def test_leakage_of_every_state(monkeypatch, tmp_path):
    rows = [(7.13e-11, 1e-7), (1.035e-10, 2e-7), (8.29e-11, 1e-7), (9.99e-11, 1.2)]
    results = leakage_with(monkeypatch, tmp_path, rows)
    assert [entry["levels"] for entry in results] == [entry["levels"] for entry in STATES]
    assert [entry["output"] for entry in results] == [0, 0, 0, 1]
    assert [entry["power"] for entry in results] == pytest.approx([71.3, 103.5, 82.9, 99.9])


@pytest.mark.parametrize("rows, message", [
    ([(7e-11, 0.0), (1e-10, 0.0), (8e-11, 0.0), (1e-10, 0.0)], r"X at 0\.000 V in state \{'A': 1, 'CLK': 1\}"),
    ([(7e-11, 1.2), (1e-10, 0.0), (8e-11, 0.0), (1e-10, 1.2)], r"X at 1\.200 V in state \{'A': 0, 'CLK': 0\}"),
    ([(7e-11, 0.0), (1e-10, 0.6), (8e-11, 0.0), (1e-10, 1.2)], r"X at 0\.600 V"),
    ([(7e-11, 0.0), (0.0, 0.0), (8e-11, 0.0), (1e-10, 1.2)], "no power drawn"),
    ([(7e-11, 0.0), (1e-10, 0.0), (8e-11, 0.0)], "3 leakage lines printed, 4 expected"),
])
def test_bad_leakage_fails(monkeypatch, tmp_path, rows, message):
    with pytest.raises(SimulationError, match=message):
        leakage_with(monkeypatch, tmp_path, rows)


def test_capacitance_by_hand(monkeypatch, tmp_path):
    monkeypatch.setattr(sweep, "run_deck", lambda text, folder: "capacitance 0 -1.8e-15 2.4e-15 0.01\n")
    capacitance = sweep.run_capacitance(read_definition(DOMBUF), "A", corner("tt"), SCHEMATIC, tmp_path)
    assert capacitance == {"rise": pytest.approx(0.0015), "fall": pytest.approx(0.002)}


@pytest.mark.parametrize("line, message", [
    ("capacitance 0 -1.8e-15 2.4e-15 0.5", "X rose to 0.500 V"),
    ("capacitance 0 1.8e-15 2.4e-15 0.01", "wrong sign"),
    ("capacitance 0 -1.8e-15 -2.4e-15 0.01", "wrong sign"),
])
def test_bad_capacitance_fails(monkeypatch, tmp_path, line, message):
    monkeypatch.setattr(sweep, "run_deck", lambda text, folder: line + "\n")
    with pytest.raises(SimulationError, match=message):
        sweep.run_capacitance(read_definition(DOMBUF), "A", corner("tt"), SCHEMATIC, tmp_path)


def test_unfooted_capacitance_by_hand(monkeypatch, tmp_path):
    # B1 swings with CLK2 high, so X must have evaluated
    monkeypatch.setattr(sweep, "run_deck", lambda text, folder: "capacitance 0 -1.8e-15 1.2e-15 1.19\n")
    capacitance = sweep.run_capacitance(unfooted(), "B1", corner("tt"), UNFOOTED_SCHEMATIC, tmp_path)
    assert capacitance == {"rise": pytest.approx(0.0015), "fall": pytest.approx(0.001)}


@pytest.mark.parametrize("pin, line, message", [
    ("B1", "capacitance 0 -1.8e-15 1.2e-15 1.07", "X rose only to 1.070 V"),
    ("B1", "capacitance 0 -1.8e-15 1.2e-15 0.01", "X rose only to 0.010 V"),
    ("A1", "capacitance 0 -1.8e-15 1.2e-15 0.13", "X rose to 0.130 V"),
    ("B1", "capacitance 0 -1.8e-15 1.2e-15", "garbled line"),
])
def test_bad_unfooted_capacitance_fails(monkeypatch, tmp_path, pin, line, message):
    monkeypatch.setattr(sweep, "run_deck", lambda text, folder: line + "\n")
    with pytest.raises(SimulationError, match=message):
        sweep.run_capacitance(unfooted(), pin, corner("tt"), UNFOOTED_SCHEMATIC, tmp_path)


# ---------------------------------------------------------------------------
# unfooted cell through the whole sweep, with stand-in runs
# ---------------------------------------------------------------------------

def stand_in_sweep(monkeypatch, delay_of, steps=None, edge=1e-9):
    """Runs every arc with delays from delay_of(arc, side) and output edges
    of edge seconds, and records the side states that reach a deck and the
    steps they are given. The 1 ns default is slower than the step rule
    assumes at any load."""
    simulated = []

    def run_arc(definition, arc, side, chosen, netlist, points, folder, given=None):
        side = dict(side)
        simulated.append((arc, side))
        if steps is not None:
            steps.append(given)
        delay = delay_of(arc, side)
        end = 1.2 if arc.output_edge == "rise" else 0.0
        return [{"tin": 1e-9, "tout": 1e-9 + delay, "tfirst": 1e-9 + 0.5 * delay,
                 "tsecond": 1e-9 + 0.5 * delay + edge, "charge": -1e-13, "qload": 0.0, "vend": end}
                for _ in points]

    def run_leakage(definition, chosen, netlist, folder):
        return [{"levels": levels, "output": output, "power": 100.0}
                for levels, output in deck.leakage_states(definition)]

    monkeypatch.setattr(sweep, "run_arc", run_arc)
    monkeypatch.setattr(sweep, "run_leakage", run_leakage)
    monkeypatch.setattr(sweep, "run_capacitance", lambda *arguments: {"rise": 0.0015, "fall": 0.0012})
    return simulated


def chosen_sides(result):
    return {arc["pin"]: arc["side"] for arc in result["arcs"]}


SLOW_HOLD = {"A1": 1, "A2": 0, "CLK": 0, "CLK2": 1}
SLOW_BOTH = {"A1": 0, "A2": 0, "CLK": 1, "CLK2": 1}
SLOW_N1   = {"A1": 1, "A2": 0, "B1": 0, "CLK": 0}
SLOW_LOW  = {"A1": 0, "A2": 0, "B1": 0, "CLK": 0}


@pytest.mark.parametrize("slow_data, slow_precharge", [(SLOW_HOLD, SLOW_N1), (SLOW_BOTH, SLOW_LOW)])
def test_unfooted_sweep_picks_the_slowest_side(monkeypatch, tmp_path, slow_data, slow_precharge):
    def delay_of(arc, side):
        return 3e-10 if side in (slow_data, slow_precharge) else 1e-10 + 1e-12 * len(str(side))

    stand_in_sweep(monkeypatch, delay_of)
    result = sweep.characterise(unfooted(), corner("tt"), UNFOOTED_SCHEMATIC, tmp_path / "run", workers=2)
    sides = chosen_sides(result)
    assert sides["B1"] == slow_data
    assert sides["CLK2"] == slow_precharge


def test_unfooted_result_carries_the_when(monkeypatch, tmp_path):
    stand_in_sweep(monkeypatch, lambda arc, side: 1e-10)
    result = sweep.characterise(unfooted(), corner("tt"), UNFOOTED_SCHEMATIC, tmp_path / "run", workers=1)
    whens = {arc["pin"]: arc.get("when") for arc in result["arcs"]}
    assert whens == {"CLK": "!CLK2&!(B1|A1&A2)", "CLK2": "!CLK&!(B1|A1&A2)", "A1": None, "A2": None, "B1": None}
    assert len(result["leakage"]) == 27


def test_unfooted_sweep_simulates_only_legal_states(monkeypatch, tmp_path):
    simulated = stand_in_sweep(monkeypatch, lambda arc, side: 1e-10)
    definition = unfooted()
    sweep.characterise(definition, corner("tt"), UNFOOTED_SCHEMATIC, tmp_path / "run", workers=1)

    # 21 screens and 5 full grids
    assert len(simulated) == 26
    for arc, side in simulated:
        for levels in deck.stages(definition, arc, side):
            assert definition.is_legal(levels), (arc.name, levels)


def test_rule_sweep_runs_each_point_at_its_own_step(monkeypatch, tmp_path):
    steps = []
    stand_in_sweep(monkeypatch, lambda arc, side: 1e-10, steps)
    result = sweep.characterise(read_definition(DOMBUF), corner("tt"), SCHEMATIC, tmp_path / "run", workers=1)
    assert result["step"] == "per point"
    assert steps == [None] * 3


def test_fixed_sweep_runs_every_point_at_its_step(monkeypatch, tmp_path):
    steps = []
    stand_in_sweep(monkeypatch, lambda arc, side: 1e-10, steps)
    result = sweep.characterise(unfooted(), corner("tt"), UNFOOTED_SCHEMATIC, tmp_path / "run", workers=1,
                                fixed_step=1e-12)
    assert result["step"] == "fixed 1 ps"

    # 21 screens of one point and 5 full grids
    assert sorted(map(len, steps)) == [1] * 21 + [49] * 5
    assert all(step == 1e-12 for run in steps for step in run)


@pytest.mark.parametrize("step", [0.0, -1e-12, float("inf")])
def test_fixed_sweep_refuses_a_step_that_is_no_time(monkeypatch, tmp_path, step):
    simulated = stand_in_sweep(monkeypatch, lambda arc, side: 1e-10)
    with pytest.raises(ArcError, match="fixed step: steps .* are not all positive times"):
        sweep.characterise(read_definition(DOMBUF), corner("tt"), SCHEMATIC, tmp_path / "run", workers=1,
                           fixed_step=step)
    assert simulated == []


@pytest.mark.parametrize("fixed_step, passes", [(None, False), (1e-12, True)])
def test_fast_edge_stops_only_a_rule_sweep(monkeypatch, tmp_path, fixed_step, passes):
    # 20 ps edges, below the 580 ps that the rule assumes at 300 fF
    stand_in_sweep(monkeypatch, lambda arc, side: 1e-10, edge=20e-12)
    run = lambda: sweep.characterise(read_definition(DOMBUF), corner("tt"), SCHEMATIC, tmp_path / "run",
                                     workers=1, fixed_step=fixed_step)
    if passes:
        run()
    else:
        with pytest.raises(SimulationError, match="faster than"):
            run()


def test_fast_edge_in_a_screen_stops_a_rule_sweep(monkeypatch, tmp_path):
    # 100 ps edges pass the grid stand-in only below 64.8 fF, the screen's load
    stand_in_sweep(monkeypatch, lambda arc, side: 1e-10, edge=100e-12)
    monkeypatch.setattr(sweep, "grid_points", lambda: [deck.Point(0.0186, 0.001)])
    with pytest.raises(SimulationError, match="screen 0 point 0: output edge 100.00 ps"):
        sweep.characterise(unfooted(), corner("tt"), UNFOOTED_SCHEMATIC, tmp_path / "run", workers=1)


@pytest.mark.parametrize("arguments, step", [([], None), (["--fixed-step-ps", "1"], 1e-12),
                                             (["--fixed-step-ps", "2.5"], 2.5e-12)])
def test_command_passes_the_fixed_step_in_seconds(monkeypatch, tmp_path, arguments, step):
    seen = []

    def characterise(definition, chosen, netlist, run_dir, workers, fixed_step):
        seen.append(fixed_step)
        return {"seconds": 1.0}

    monkeypatch.setattr("pindo.characterise.__main__.characterise", characterise)
    monkeypatch.setattr("pindo.characterise.__main__.write_result", lambda result, path: path)
    assert main(["pindo_dombuf_1", "--corner", "tt", "--build", str(tmp_path), "--cells", str(CELLS),
                 "--workers", "1", *arguments]) == 0
    assert seen == [step]
    assert step is None or seen[0] == pytest.approx(step)


def test_footed_result_has_no_when(monkeypatch, tmp_path):
    stand_in_sweep(monkeypatch, lambda arc, side: 1e-10)
    result = sweep.characterise(read_definition(DOMBUF), corner("tt"), SCHEMATIC, tmp_path / "run", workers=1)
    assert all("when" not in arc for arc in result["arcs"])


# ---------------------------------------------------------------------------
# ngspice runs, with a stand-in ngspice
# ---------------------------------------------------------------------------

def test_clean_run_returns_its_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "threads $OMP_NUM_THREADS"\necho "point 0 1 2"\n')
    output = run_deck("* title\n.end\n", tmp_path / "run")
    assert "threads 1" in output
    assert "point 0 1 2" in output
    assert (tmp_path / "run" / "deck.sp").read_text() == "* title\n.end\n"
    assert (tmp_path / "run" / "deck.log").read_text() == output
    assert (tmp_path / "run" / ".spiceinit").is_file()


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: measure  tout  when(WHEN) : out of interval'\n", "out of interval"),
    ("echo 'ERROR: fatal error in ngspice, exit(1)'\n", "fatal error"),
    ("echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-09'\n", "Timestep too small"),
    ("echo 'tran simulation(s) aborted'\n", r"simulation\(s\) aborted"),
    ("echo 'point 0 1 2'\nexit 2\n", "exit status 2"),
])
def test_failed_run_is_reported(tmp_path, monkeypatch, script, message):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(SimulationError, match=message):
        run_deck("* title\n.end\n", tmp_path / "run")
    assert (tmp_path / "run" / "deck.log").is_file()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        run_deck("* title\n.end\n", tmp_path / "run")


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tech, "ngspice_dir", lambda kit=tech.KIT: tmp_path / "empty")
    with pytest.raises(SimulationError, match=r"\.spiceinit not found"):
        run_deck("* title\n.end\n", tmp_path / "run")


# ---------------------------------------------------------------------------
# ngspice runs on case netlists
# ---------------------------------------------------------------------------

def arc_of(name):
    definition = read_definition(DOMBUF)
    return definition, by_name(footed_arcs(definition))[name]


def test_single_point_deck_runs(ngspice, tmp_path):
    # One point is what the side-state screen of every multi-candidate arc runs.
    definition, arc = arc_of("CLK_rise_X_rise")
    rows = sweep.run_arc(definition, arc, arc.candidates[0], corner("tt"), SCHEMATIC,
                        [deck.Point(0.0186, 0.0234)], tmp_path / "run")
    assert len(rows) == 1
    assert set(rows[0]) == set(MEASURES)
    assert 0 < rows[0]["tout"] - rows[0]["tin"] < 1e-9
    assert rows[0]["vend"] == pytest.approx(1.2, abs=0.06)


def test_load_charge_is_c_vdd(ngspice, tmp_path):
    # Second method for the direct internal energy: at 1 ps the load's
    # charge is C·VDD, so the old energy (supply less C·VDD²) agrees.
    definition, arc = arc_of("CLK_rise_X_rise")
    point = deck.Point(0.0186, 0.0648)
    row = sweep.run_arc(definition, arc, arc.candidates[0], corner("tt"), SCHEMATIC, [point],
                        tmp_path / "run", [1e-12])[0]
    assert row["qload"] == pytest.approx(point.load * 1.2, rel=1e-3)
    energy = sweep.arc_figures(arc, point, row, 1.2, (80.0, 100.0), "case")["energy"]
    formula = -row["charge"] * 1.2 - 90e-12 * (deck.arc_stop(arc, point) - deck.arc_start(arc, point)) \
        - point.load * 1.2 ** 2
    assert energy * 1e-12 == pytest.approx(formula, rel=0.01)


def test_schematic_arc_gives_figures(ngspice, tmp_path):
    definition, arc = arc_of("CLK_fall_X_fall")
    points = [deck.Point(0.0186, 0.001), deck.Point(0.0186, 0.0234)]
    rows = sweep.run_arc(definition, arc, arc.candidates[0], corner("tt"), SCHEMATIC, points,
                        tmp_path / "run")
    figures = [sweep.arc_figures(arc, point, row, 1.2, (80.0, 100.0), f"point {index}")
               for index, (point, row) in enumerate(zip(points, rows))]
    assert all(0 < figure["delay"] < 1.0 for figure in figures)
    assert figures[1]["delay"] > figures[0]["delay"]
    assert figures[1]["transition"] > figures[0]["transition"]


@pytest.mark.parametrize("name", ["CLK_rise_X_rise", "CLK_fall_X_fall", "A_rise_X_rise"])
def test_stuck_output_fails_its_measure(ngspice, tmp_path, name):
    # Two points keep this test clear of the single-point failure above.
    definition, arc = arc_of(name)
    points = [deck.Point(0.0186, 0.001), deck.Point(0.0186, 0.0234)]
    with pytest.raises(SimulationError, match=r"measure\s+tout"):
        sweep.run_arc(definition, arc, arc.candidates[0], corner("tt"), STUCK, points, tmp_path / "run")


def test_characterise_stuck_output_fails(ngspice, tmp_path, monkeypatch):
    # Leakage is stood in so that the failed arc measure is what surfaces.
    points = [deck.Point(0.0186, 0.001), deck.Point(0.0186, 0.0234)]
    monkeypatch.setattr(sweep, "grid_points", lambda: points)
    monkeypatch.setattr(sweep, "run_leakage", lambda *arguments: STATES)
    with pytest.raises(SimulationError, match=r"measure\s+tout"):
        sweep.characterise(read_definition(DOMBUF), corner("tt"), STUCK, tmp_path / "run", workers=2)


def test_characterise_stuck_output_returns_nothing(ngspice, tmp_path, monkeypatch):
    points = [deck.Point(0.0186, 0.001), deck.Point(0.0186, 0.0234)]
    monkeypatch.setattr(sweep, "grid_points", lambda: points)
    with pytest.raises(SimulationError):
        sweep.characterise(read_definition(DOMBUF), corner("tt"), STUCK, tmp_path / "run", workers=2)


def test_run_arc_on_missing_netlist_fails(ngspice, tmp_path):
    definition, arc = arc_of("A_rise_X_rise")
    points = [deck.Point(0.0186, 0.001), deck.Point(0.0186, 0.0234)]
    with pytest.raises(SimulationError, match="Could not find include file"):
        sweep.run_arc(definition, arc, arc.candidates[0], corner("tt"), tmp_path / "nothing.spice",
                     points, tmp_path / "run")


@pytest.mark.parametrize("name, levels", [
    ("CLK2_fall_X_fall", dict(A1=1, A2=0, B1=0, CLK=0)),
    ("CLK_fall_X_fall",  dict(A1=0, A2=0, B1=0, CLK2=0)),
])
def test_unfooted_precharge_point_runs(ngspice, tmp_path, name, levels):
    # X is set by the input pulse, so a falling X proves the set-up worked
    rows = sweep.run_arc(unfooted(), unfooted_arc(name), side(**levels), corner("tt"), UNFOOTED_SCHEMATIC,
                         [deck.Point(0.0186, 0.0234)], tmp_path / "run")
    assert 0 < rows[0]["tout"] - rows[0]["tin"] < 1e-9
    assert rows[0]["vend"] == pytest.approx(0.0, abs=0.06)


def test_unfooted_data_point_runs_in_the_hold_state(ngspice, tmp_path):
    arc = unfooted_arc("B1_rise_X_rise")
    rows = sweep.run_arc(unfooted(), arc, side(A1=0, A2=0, CLK=0, CLK2=1), corner("tt"), UNFOOTED_SCHEMATIC,
                         [deck.Point(0.0186, 0.0234)], tmp_path / "run")
    assert 0 < rows[0]["tout"] - rows[0]["tin"] < 1e-9
    assert rows[0]["vend"] == pytest.approx(1.2, abs=0.06)


@pytest.mark.parametrize("name", ["CLK2_fall_X_fall", "B1_rise_X_rise"])
def test_unfooted_stuck_output_fails_its_measure(ngspice, tmp_path, name):
    arc = unfooted_arc(name)
    points = [deck.Point(0.0186, 0.001), deck.Point(0.0186, 0.0234)]
    with pytest.raises(SimulationError, match=r"measure\s+tout"):
        sweep.run_arc(unfooted(), arc, arc.candidates[0], corner("tt"), UNFOOTED_STUCK, points,
                      tmp_path / "run")


def test_unfooted_capacitance_of_b1_runs(ngspice, tmp_path):
    capacitance = sweep.run_capacitance(unfooted(), "B1", corner("tt"), UNFOOTED_SCHEMATIC, tmp_path)

    # dyn falls on the rise only, so the rise carries its Miller charge
    assert 0 < capacitance["fall"] < capacitance["rise"] < 0.01


def test_unfooted_leakage_runs(ngspice, tmp_path):
    states = sweep.run_leakage(unfooted(), corner("tt"), UNFOOTED_SCHEMATIC, tmp_path)
    assert len(states) == 27
    assert all(state["power"] > 0 for state in states)


def test_characterise_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="extracted netlist .* not found"):
        sweep.characterise(read_definition(DOMBUF), corner("tt"), tmp_path / "nothing.spice",
                          tmp_path / "run", workers=1)
    assert not (tmp_path / "run").exists()


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def command(tmp_path, *options):
    return main(["pindo_dombuf_1", "--build", str(tmp_path / "build"), "--cells", str(CELLS), *options])


def written_results(tmp_path):
    return sorted((tmp_path / "build").rglob("*.json"))


def test_cli_unknown_corner_fails(tmp_path, capsys):
    assert command(tmp_path, "--corner", "zz") == 1
    assert "unknown corner 'zz'" in capsys.readouterr().err
    assert written_results(tmp_path) == []


def test_cli_missing_netlist_fails(tmp_path, capsys):
    assert command(tmp_path, "--corner", "tt") == 1
    error = capsys.readouterr().err
    assert error.startswith("error: pindo_dombuf_1: extracted netlist")
    assert "pindo_dombuf_1.spice not found" in error
    assert written_results(tmp_path) == []


def test_cli_unknown_cell_fails(tmp_path, capsys):
    assert main(["pindo_nothing_1", "--corner", "tt", "--build", str(tmp_path / "build"),
                 "--cells", str(CELLS)]) == 1
    assert "definition file not found" in capsys.readouterr().err
    assert written_results(tmp_path) == []


def test_cli_stuck_netlist_fails(ngspice, tmp_path, capsys, monkeypatch):
    points = [deck.Point(0.0186, 0.001), deck.Point(0.0186, 0.0234)]
    monkeypatch.setattr(sweep, "grid_points", lambda: points)
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    shutil.copyfile(STUCK, extracted / "pindo_dombuf_1.spice")
    assert command(tmp_path, "--corner", "tt", "--workers", "2") == 1
    assert "pindo_dombuf_1 leakage: X at 0.000 V" in capsys.readouterr().err
    assert written_results(tmp_path) == []


@pytest.mark.parametrize("workers", ["0", "-1"])
def test_cli_refuses_no_workers(tmp_path, capsys, workers):
    assert command(tmp_path, "--corner", "tt", "--workers", workers) == 1
    assert "--workers must be at least 1" in capsys.readouterr().err
    assert written_results(tmp_path) == []
