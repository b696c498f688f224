# ---------------------------------------------------------------------------
# test_liberty.py  Liberty writer, reader and Verilog path delays
# ---------------------------------------------------------------------------

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from pindo import tech
from pindo.definition import read_definition
from pindo.characterise import deck
from pindo.characterise.corners import CornerError, corner
from pindo.views import liberty, verilog
from pindo.views.liberty import LibertyError, lef_area, library_text, read_library, read_result, table_values
from pindo.views.verilog import liberty_delays, nearest_index

REPOSITORY = Path(__file__).resolve().parents[1]
CELLS      = REPOSITORY / "cells"
DOMBUF     = REPOSITORY / "cells" / "pindo_dombuf_1" / "definition.toml"
DOMAO21U   = REPOSITORY / "cells" / "pindo_domao21u_1" / "definition.toml"
DOMBUF_LEF = REPOSITORY / "cells" / "pindo_dombuf_1" / "pindo_dombuf_1.lef"
DOMBUF_V   = REPOSITORY / "cells" / "pindo_dombuf_1" / "pindo_dombuf_1.v"
TYPICAL    = REPOSITORY / "lib" / "pindo_tt_1p20V_25C.lib"
SLOW       = REPOSITORY / "lib" / "pindo_ss_1p08V_125C.lib"
CASES      = REPOSITORY / "tests" / "cases" / "liberty"

SMALL_AREA = 2.40 * 3.78
LOAD_PF    = 0.010

RESULT_KEYS = ("cell", "corner", "vdd", "temp", "slews", "loads", "arcs", "capacitance", "leakage")


# ---------------------------------------------------------------------------
# hand-made results
# ---------------------------------------------------------------------------

def grid_table(base):
    rows, columns = len(tech.GRID_SLEWS_NS), len(tech.GRID_LOADS_PF)
    return [[round(base + 0.01 * row + 0.001 * column, 6) for column in range(columns)]
            for row in range(rows)]


def hand_arc(kind, pin, pin_edge, output_edge, side, base):
    return {
        "kind":        kind,
        "pin":         pin,
        "pin_edge":    pin_edge,
        "output":      "X",
        "output_edge": output_edge,
        "side":        side,
        "seconds":     1.0,
        "delay":       grid_table(base),
        "transition":  grid_table(base + 0.5),
        "energy":      grid_table(base + 1.0),
    }


def hand_result(definition, corner_name="tt"):
    chosen = corner(corner_name)
    arcs = [
        hand_arc("evaluate", "CLK", "rise", "rise", {pin: 1 for pin in definition.inputs}, 0.10),
        hand_arc("precharge", "CLK", "fall", "fall", {pin: 1 for pin in definition.inputs}, 0.20),
    ]
    for number, pin in enumerate(definition.inputs):
        arcs.append(hand_arc("data", pin, "rise", "rise", {}, 0.30 + 0.1 * number))

    capacitance = {"CLK": {"rise": 0.0028, "fall": 0.0026}}
    for pin in definition.inputs:
        capacitance[pin] = {"rise": 0.0015, "fall": 0.0017}

    leakage = []
    for index, levels in enumerate(({"A": 0, "CLK": 0}, {"A": 0, "CLK": 1},
                                    {"A": 1, "CLK": 0}, {"A": 1, "CLK": 1})):
        leakage.append({"levels": levels, "output": int(levels == {"A": 1, "CLK": 1}),
                        "power": (70.0, 100.0, 80.0, 90.0)[index]})
    return {
        "cell":        definition.name,
        "corner":      chosen.name,
        "vdd":         chosen.vdd,
        "temp":        chosen.temp,
        "netlist":     "extracted/pindo_dombuf_1.spice",
        "slews":       list(tech.GRID_SLEWS_NS),
        "loads":       list(tech.GRID_LOADS_PF),
        "arcs":        arcs,
        "capacitance": capacitance,
        "leakage":     leakage,
        "seconds":     3.0,
    }


def arc_for(result, pin, output_edge):
    return next(arc for arc in result["arcs"] if arc["pin"] == pin and arc["output_edge"] == output_edge)


def result_file(tmp_path, result):
    path = tmp_path / "pindo_dombuf_1.json"
    path.write_text(json.dumps(result))
    return path


@pytest.fixture
def dombuf():
    return read_definition(DOMBUF)


@pytest.fixture
def typical_library(dombuf):
    return read_library(library_text("tt", [(dombuf, hand_result(dombuf), SMALL_AREA)]))


def timing_of(pin_group, related):
    return next(group for group in pin_group.find("timing") if group.attributes["related_pin"] == related)


def power_of(pin_group, related):
    return next(group for group in pin_group.find("internal_power")
                if group.attributes["related_pin"] == related)


# ---------------------------------------------------------------------------
# writer and reader round trip
# ---------------------------------------------------------------------------

def test_library_header(typical_library):
    assert typical_library.arguments == ["pindo_tt_1p20V_25C"]
    assert float(typical_library.attributes["nom_voltage"]) == pytest.approx(1.2)
    assert float(typical_library.attributes["nom_temperature"]) == pytest.approx(25.0)
    assert typical_library.attributes["time_unit"] == "1ns"
    assert typical_library.attributes["capacitive_load_unit"] == ["1", "pf"]
    template = typical_library.one("lu_table_template", tech.GRID_TEMPLATE)
    assert template.attributes["variable_1"] == "input_net_transition"
    assert template.attributes["variable_2"] == "total_output_net_capacitance"


def test_cell_area_and_leakage(typical_library):
    cell = typical_library.one("cell", "pindo_dombuf_1")
    assert float(cell.attributes["area"]) == pytest.approx(SMALL_AREA)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(85.0)
    states = {(group.attributes["when"], float(group.attributes["value"]))
              for group in cell.find("leakage_power")}
    assert states == {("!A&!CLK", 70.0), ("!A&CLK", 100.0), ("A&!CLK", 80.0), ("A&CLK", 90.0)}


def test_timing_groups(typical_library):
    output = typical_library.one("cell", "pindo_dombuf_1").one("pin", "X")
    assert output.attributes["direction"] == "output"
    assert output.attributes["function"] == "CLK & A"
    assert [group.attributes["related_pin"] for group in output.find("timing")] == ["A", "CLK"]

    data = timing_of(output, "A")
    assert data.attributes["timing_type"] == "combinational_rise"
    assert data.attributes["timing_sense"] == "positive_unate"
    assert [group.kind for group in data.groups] == ["cell_rise", "rise_transition"]

    clock = timing_of(output, "CLK")
    assert clock.attributes["timing_type"] == "combinational"
    assert [group.kind for group in clock.groups] == ["cell_rise", "rise_transition",
                                                      "cell_fall", "fall_transition"]


@pytest.mark.parametrize("related, kind, edge, figure", [
    ("A",   "cell_rise",       "rise", "delay"),
    ("A",   "rise_transition", "rise", "transition"),
    ("CLK", "cell_rise",       "rise", "delay"),
    ("CLK", "rise_transition", "rise", "transition"),
    ("CLK", "cell_fall",       "fall", "delay"),
    ("CLK", "fall_transition", "fall", "transition"),
])
def test_timing_tables_round_trip(dombuf, typical_library, related, kind, edge, figure):
    output = typical_library.one("cell", "pindo_dombuf_1").one("pin", "X")
    group = timing_of(output, related).one(kind)
    assert group.arguments == [tech.GRID_TEMPLATE]
    slews, loads, rows = table_values(group, kind)
    assert slews == list(tech.GRID_SLEWS_NS)
    assert loads == list(tech.GRID_LOADS_PF)
    assert rows == arc_for(hand_result(dombuf), related, edge)[figure]


@pytest.mark.parametrize("related, kind, edge", [
    ("A",   "rise_power", "rise"),
    ("CLK", "rise_power", "rise"),
    ("CLK", "fall_power", "fall"),
])
def test_power_tables_round_trip(dombuf, typical_library, related, kind, edge):
    output = typical_library.one("cell", "pindo_dombuf_1").one("pin", "X")
    group = power_of(output, related).one(kind)
    assert group.arguments == [liberty.POWER_TEMPLATE]
    assert table_values(group, kind)[2] == arc_for(hand_result(dombuf), related, edge)["energy"]


def test_data_pin_has_no_fall_power(typical_library):
    output = typical_library.one("cell", "pindo_dombuf_1").one("pin", "X")
    assert power_of(output, "A").find("fall_power") == []


def test_input_pins(typical_library):
    cell = typical_library.one("cell", "pindo_dombuf_1")
    clock = cell.one("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    assert float(clock.attributes["rise_capacitance"]) == pytest.approx(0.0028)
    assert float(clock.attributes["fall_capacitance"]) == pytest.approx(0.0026)
    assert float(clock.attributes["capacitance"]) == pytest.approx(0.0027)

    data = cell.one("pin", "A")
    assert "clock" not in data.attributes
    assert data.attributes["direction"] == "input"
    assert float(data.attributes["capacitance"]) == pytest.approx(0.0016)


def test_slow_library_header(dombuf):
    library = read_library(library_text("ss", [(dombuf, hand_result(dombuf, "ss"), SMALL_AREA)]))
    assert library.arguments == ["pindo_ss_1p08V_125C"]
    assert float(library.attributes["nom_voltage"]) == pytest.approx(1.08)
    assert float(library.attributes["nom_temperature"]) == pytest.approx(125.0)


def test_or_function_is_bracketed(tmp_path):
    fields = DOMBUF.read_text()
    fields = fields.replace('"pindo_dombuf_1"', '"pindo_domor2_1"').replace('"A"', '"A | B"', 1)
    fields = fields.replace('["A"]', '["A", "B"]').replace('["X", "A",', '["X", "A", "B",')
    path = tmp_path / "definition.toml"
    path.write_text(fields)
    definition = read_definition(path)
    library = read_library(library_text("tt", [(definition, hand_result(definition), SMALL_AREA)]))
    output = library.one("cell", "pindo_domor2_1").one("pin", "X")
    assert output.attributes["function"] == "CLK & (A | B)"
    assert [group.attributes["related_pin"] for group in output.find("timing")] == ["A", "B", "CLK"]


# ---------------------------------------------------------------------------
# unfooted cell
# ---------------------------------------------------------------------------

PRECHARGE_WHEN = {"CLK": "!CLK2&!(B1|A1&A2)", "CLK2": "!CLK&!(B1|A1&A2)"}


def hand_unfooted_result(definition, corner_name="tt"):
    result = hand_result(definition, corner_name)
    arcs = []
    for number, clock in enumerate(definition.clocks):
        arc = hand_arc("precharge", clock, "fall", "fall", {"A1": 1, "A2": 0, "B1": 0}, 0.20 + 0.05 * number)
        arcs.append({**arc, "when": PRECHARGE_WHEN[clock]})
    for number, pin in enumerate(definition.inputs):
        arcs.append(hand_arc("data", pin, "rise", "rise", {"CLK": 0, "CLK2": 1}, 0.30 + 0.1 * number))
    result["arcs"] = arcs
    result["capacitance"] = {**result["capacitance"], "CLK2": {"rise": 0.0024, "fall": 0.0022}}
    result["leakage"] = [{"levels": levels, "output": output, "power": 50.0 + index}
                         for index, (levels, output) in enumerate(deck.leakage_states(definition))]
    return result


@pytest.fixture
def domao21u():
    return read_definition(DOMAO21U)


@pytest.fixture
def unfooted_library(domao21u):
    return read_library(library_text("tt", [(domao21u, hand_unfooted_result(domao21u), SMALL_AREA)]))


def unfooted_output(library):
    return library.one("cell", "pindo_domao21u_1").one("pin", "X")


def test_unfooted_function(unfooted_library):
    assert unfooted_output(unfooted_library).attributes["function"] == "(CLK | CLK2) & (B1 | A1 & A2)"


@pytest.mark.parametrize("name, function", [
    ("pindo_dombuf_1",  "CLK & A"),
    ("pindo_domor2_1",  "CLK & (A | B)"),
    ("pindo_domand2_1", "CLK & A & B"),
    ("pindo_domao21_1", "CLK & (B1 | A1 & A2)"),
])
def test_footed_functions(name, function):
    assert liberty.cell_function(read_definition(CELLS / name / "definition.toml")) == function


def test_committed_functions_are_unchanged():
    library = read_library(TYPICAL.read_text())
    for name in ("pindo_dombuf_1", "pindo_domor2_1", "pindo_domand2_1"):
        written = library.one("cell", name).one("pin", "X").attributes["function"]
        assert written == liberty.cell_function(read_definition(CELLS / name / "definition.toml"))


@pytest.mark.parametrize("clock", ["CLK", "CLK2"])
def test_unfooted_precharge_timing(unfooted_library, clock):
    timing = timing_of(unfooted_output(unfooted_library), clock)
    assert timing.attributes["timing_type"] == "combinational_fall"
    assert timing.attributes["timing_sense"] == "positive_unate"
    assert timing.attributes["when"] == PRECHARGE_WHEN[clock]
    assert [group.kind for group in timing.groups] == ["cell_fall", "fall_transition"]


@pytest.mark.parametrize("clock", ["CLK", "CLK2"])
def test_unfooted_precharge_power_carries_the_when(unfooted_library, clock):
    power = power_of(unfooted_output(unfooted_library), clock)
    assert power.attributes["when"] == PRECHARGE_WHEN[clock]
    assert [group.kind for group in power.groups] == ["fall_power"]


@pytest.mark.parametrize("pin", ["A1", "A2", "B1"])
def test_unfooted_data_timing(unfooted_library, pin):
    output = unfooted_output(unfooted_library)
    timing = timing_of(output, pin)
    assert timing.attributes["timing_type"] == "combinational_rise"
    assert "when" not in timing.attributes
    assert "when" not in power_of(output, pin).attributes


def test_unfooted_timing_order(unfooted_library):
    related = [group.attributes["related_pin"] for group in unfooted_output(unfooted_library).find("timing")]
    assert related == ["A1", "A2", "B1", "CLK", "CLK2"]


def test_unfooted_clock_pins(unfooted_library):
    cell = unfooted_library.one("cell", "pindo_domao21u_1")
    assert cell.one("pin", "CLK").attributes["clock"] == "true"
    assert cell.one("pin", "CLK2").attributes["clock"] == "true"
    assert "clock" not in cell.one("pin", "B1").attributes
    assert float(cell.one("pin", "CLK2").attributes["capacitance"]) == pytest.approx(0.0023)


def test_unfooted_leakage_states_are_the_legal_ones(unfooted_library):
    cell = unfooted_library.one("cell", "pindo_domao21u_1")
    whens = [group.attributes["when"] for group in cell.find("leakage_power")]
    assert len(whens) == 27
    assert "!A1&!A2&!B1&!CLK&!CLK2" in whens
    assert "A1&!A2&!B1&!CLK&!CLK2" in whens
    assert "!A1&!A2&B1&!CLK&CLK2" in whens
    assert "!A1&!A2&B1&!CLK&!CLK2" not in whens
    assert "A1&A2&!B1&!CLK&!CLK2" not in whens
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(50.0 + 13.0)


def test_footed_cell_text_beside_the_unfooted_one(dombuf, domao21u):
    alone = library_text("tt", [(dombuf, hand_result(dombuf), SMALL_AREA)])
    both = library_text("tt", [(dombuf, hand_result(dombuf), SMALL_AREA),
                               (domao21u, hand_unfooted_result(domao21u), SMALL_AREA)])
    cell = alone[alone.index("  cell (pindo_dombuf_1)"):alone.rindex("}")]
    assert cell in both
    assert "when : \"!CLK" not in cell


def test_illegal_leakage_state_fails(domao21u):
    result = hand_unfooted_result(domao21u)
    result["leakage"].append({"levels": {"A1": 0, "A2": 0, "B1": 1, "CLK": 0, "CLK2": 0},
                              "output": 0, "power": 90.0})
    with pytest.raises(LibertyError, match="is not legal"):
        library_text("tt", [(domao21u, result, SMALL_AREA)])


def test_leakage_state_without_a_clock_fails(domao21u):
    result = hand_unfooted_result(domao21u)
    del result["leakage"][0]["levels"]["CLK2"]
    with pytest.raises(LibertyError, match="no level for pin CLK2"):
        library_text("tt", [(domao21u, result, SMALL_AREA)])


def test_arcs_of_one_pin_with_different_whens_fail(domao21u):
    result = hand_unfooted_result(domao21u)
    result["arcs"].append({**hand_arc("evaluate", "CLK", "rise", "rise", {}, 0.1), "when": "CLK2"})
    with pytest.raises(LibertyError, match="arcs from CLK differ in their when"):
        library_text("tt", [(domao21u, result, SMALL_AREA)])


def test_when_naming_another_pin_fails(domao21u):
    result = hand_unfooted_result(domao21u)
    arc_for(result, "CLK2", "fall")["when"] = "!CLK&!Q"
    with pytest.raises(LibertyError, match="when of CLK2 names Q"):
        library_text("tt", [(domao21u, result, SMALL_AREA)])


def test_garbled_when_in_a_written_result_fails(domao21u):
    result = hand_unfooted_result(domao21u)
    arc_for(result, "CLK", "fall")["when"] = "!CLK2&(B1"
    with pytest.raises(LibertyError, match="when of CLK: .*ends early"):
        library_text("tt", [(domao21u, result, SMALL_AREA)])


@pytest.mark.parametrize("when, message", [
    ("!CLK&", "when: .*ends early"),
    ("!CLK+B1", r"when: unexpected '\+'"),
    ("", "has when ''"),
    (3, "has when 3"),
    (None, "has when None"),
])
def test_result_with_garbled_when_fails(tmp_path, domao21u, when, message):
    result = hand_unfooted_result(domao21u)
    arc_for(result, "CLK2", "fall")["when"] = when
    with pytest.raises(LibertyError, match=message):
        read_result(result_file(tmp_path, result))


def test_unfooted_result_file_reads_back(tmp_path, domao21u):
    result = hand_unfooted_result(domao21u)
    assert read_result(result_file(tmp_path, result)) == result


# ---------------------------------------------------------------------------
# writer refusals
# ---------------------------------------------------------------------------

def test_unknown_corner_fails(dombuf):
    with pytest.raises(CornerError, match="unknown corner 'zz'"):
        library_text("zz", [(dombuf, hand_result(dombuf), SMALL_AREA)])


@pytest.mark.parametrize("name", ["ff", "fh"])
def test_bench_corner_has_no_library(dombuf, name):
    with pytest.raises(LibertyError, match=f"corner {name} carries no Liberty"):
        library_text(name, [(dombuf, hand_result(dombuf, name), SMALL_AREA)])


def test_result_of_another_corner_fails(dombuf):
    with pytest.raises(LibertyError, match="result of corner ss, not tt"):
        library_text("tt", [(dombuf, hand_result(dombuf, "ss"), SMALL_AREA)])


def test_result_at_another_supply_fails(dombuf):
    result = {**hand_result(dombuf), "vdd": 1.08}
    with pytest.raises(LibertyError, match="result at 1.08 V"):
        library_text("tt", [(dombuf, result, SMALL_AREA)])


def test_result_of_another_cell_fails(dombuf):
    result = {**hand_result(dombuf), "cell": "pindo_domor2_1"}
    with pytest.raises(LibertyError, match="result for pindo_domor2_1 given for pindo_dombuf_1"):
        library_text("tt", [(dombuf, result, SMALL_AREA)])


def test_missing_arc_fails(dombuf):
    result = hand_result(dombuf)
    result["arcs"] = [arc for arc in result["arcs"] if arc["pin"] != "A"]
    with pytest.raises(LibertyError, match="no arc from A"):
        library_text("tt", [(dombuf, result, SMALL_AREA)])


def test_twice_named_arc_fails(dombuf):
    result = hand_result(dombuf)
    result["arcs"].append(arc_for(result, "A", "rise"))
    with pytest.raises(LibertyError, match="two arcs from A rise"):
        library_text("tt", [(dombuf, result, SMALL_AREA)])


def test_missing_capacitance_fails(dombuf):
    result = hand_result(dombuf)
    del result["capacitance"]["CLK"]
    with pytest.raises(LibertyError, match="no capacitance of CLK"):
        library_text("tt", [(dombuf, result, SMALL_AREA)])


def test_missing_leakage_fails(dombuf):
    result = {**hand_result(dombuf), "leakage": []}
    with pytest.raises(LibertyError, match="no leakage states"):
        library_text("tt", [(dombuf, result, SMALL_AREA)])


# ---------------------------------------------------------------------------
# result files
# ---------------------------------------------------------------------------

def test_result_file_reads_back(tmp_path, dombuf):
    assert read_result(result_file(tmp_path, hand_result(dombuf))) == hand_result(dombuf)


@pytest.mark.parametrize("key", RESULT_KEYS)
def test_result_without_key_fails(tmp_path, dombuf, key):
    result = hand_result(dombuf)
    del result[key]
    with pytest.raises(LibertyError, match=f"no '{key}'"):
        read_result(result_file(tmp_path, result))


@pytest.mark.parametrize("key", ["pin", "pin_edge", "output", "output_edge"])
def test_arc_without_key_fails(tmp_path, dombuf, key):
    result = hand_result(dombuf)
    del result["arcs"][0][key]
    with pytest.raises(LibertyError):
        read_result(result_file(tmp_path, result))


@pytest.mark.parametrize("key, values", [
    ("slews", [0.0186, 0.0966, 0.175, 0.3294, 0.6408, 1.263, 2.5074]),
    ("slews", list(tech.GRID_SLEWS_NS[:-1])),
    ("loads", list(reversed(tech.GRID_LOADS_PF))),
    ("loads", list(tech.GRID_LOADS_PF) + [0.5]),
])
def test_result_on_another_grid_fails(tmp_path, dombuf, key, values):
    result = {**hand_result(dombuf), key: values}
    with pytest.raises(LibertyError, match="index grid differs"):
        read_result(result_file(tmp_path, result))


def poison(result, place, value):
    if place == "delay":
        result["arcs"][0]["delay"][3][4] = value
    elif place == "energy":
        result["arcs"][2]["energy"][6][6] = value
    elif place == "capacitance":
        result["capacitance"]["A"]["rise"] = value
    else:
        result["leakage"][1]["power"] = value
    return result


@pytest.mark.parametrize("place", ["delay", "energy", "capacitance", "leakage"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_result_with_non_finite_value_fails(tmp_path, dombuf, place, value):
    result = poison(hand_result(dombuf), place, value)
    with pytest.raises(LibertyError):
        read_result(result_file(tmp_path, result))


def test_result_with_text_value_fails(tmp_path, dombuf):
    result = poison(hand_result(dombuf), "delay", "0.1")
    with pytest.raises(LibertyError, match="delay holds '0.1'"):
        read_result(result_file(tmp_path, result))


@pytest.mark.parametrize("figure, table", [
    ("delay", grid_table(0.1)[:6]),
    ("delay", grid_table(0.1) + [grid_table(0.1)[0]]),
    ("transition", [row + [1.0] for row in grid_table(0.1)]),
    ("transition", [row[:6] for row in grid_table(0.1)]),
    ("energy", 0.1),
    ("energy", [0.1] * 7),
    ("energy", None),
])
def test_result_with_wrong_table_shape_fails(tmp_path, dombuf, figure, table):
    result = hand_result(dombuf)
    result["arcs"][1][figure] = table
    with pytest.raises(LibertyError, match=f"CLK {figure} table is not 7 by 7"):
        read_result(result_file(tmp_path, result))


def test_result_of_bad_json_fails():
    with pytest.raises(LibertyError, match="not valid JSON"):
        read_result(CASES / "truncated.json")


def test_missing_result_fails(tmp_path):
    with pytest.raises(LibertyError, match="characterisation result not found"):
        read_result(tmp_path / "pindo_dombuf_1.json")


# ---------------------------------------------------------------------------
# cell area from LEF
# ---------------------------------------------------------------------------

def test_lef_area():
    assert lef_area(CASES / "small.lef") == pytest.approx(SMALL_AREA)


def test_committed_area_matches_lef():
    cell = read_library(TYPICAL.read_text()).one("cell", "pindo_dombuf_1")
    assert float(cell.attributes["area"]) == pytest.approx(lef_area(DOMBUF_LEF))


@pytest.mark.parametrize("case, message", [
    ("no_size.lef", "expected one SIZE statement, found 0"),
    ("two_sizes.lef", "expected one SIZE statement, found 2"),
    ("unreadable_size.lef", "unreadable SIZE wide BY 3.78"),
    ("nothing.lef", "LEF not found"),
])
def test_bad_lef_fails(case, message):
    with pytest.raises(LibertyError, match=message):
        lef_area(CASES / case)


# ---------------------------------------------------------------------------
# reader refusals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("unbalanced.lib", "the file ends inside a statement"),
    ("trailing.lib", "text after the library group: 'cell'"),
    ("no_semicolon.lib", "';' expected, 'cell_leakage_power' found"),
    ("open_arguments.lib", "the file ends inside"),
])
def test_garbled_library_fails(case, message):
    with pytest.raises(LibertyError, match=message):
        read_library((CASES / case).read_text())


@pytest.mark.parametrize("text, message", [
    ("", "the file ends inside a statement"),
    ("cell (pindo_dombuf_1) { }", "does not start with a library group"),
    ("library (x) { a : 1; } }", "text after the library group: '}'"),
    ("library (x) { a : 1 }", "';' expected, '}' found"),
    ("library (x) { a (1, 2) }", "'{' or ';' expected after a"),
    ("library (x) { a = 1; }", "':' or '\\(' expected after a"),
    ("library (x", "the file ends inside"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(LibertyError, match=message):
        read_library(text)


def test_committed_libraries_read():
    for path in (TYPICAL, SLOW):
        library = read_library(path.read_text())
        assert library.arguments == [path.stem]
        assert library.one("cell", "pindo_dombuf_1").one("pin", "CLK").attributes["clock"] == "true"


# ---------------------------------------------------------------------------
# Liberty command line
# ---------------------------------------------------------------------------

def liberty_build(tmp_path, dombuf):
    build = tmp_path / "build"
    (build / "char" / "tt").mkdir(parents=True)
    (build / "lef").mkdir()
    (build / "char" / "tt" / "pindo_dombuf_1.json").write_text(json.dumps(hand_result(dombuf)))
    shutil.copyfile(CASES / "small.lef", build / "lef" / "pindo_dombuf_1.lef")
    return build


def liberty_command(tmp_path, build, corner_name="tt"):
    return liberty.main(["--corner", corner_name, "--build", str(build),
                         "--cells", str(REPOSITORY / "cells"),
                         "--out", str(tmp_path / "out.lib"), "pindo_dombuf_1"])


def test_liberty_command_writes_library(tmp_path, dombuf):
    assert liberty_command(tmp_path, liberty_build(tmp_path, dombuf)) == 0
    cell = read_library((tmp_path / "out.lib").read_text()).one("cell", "pindo_dombuf_1")
    assert float(cell.attributes["area"]) == pytest.approx(SMALL_AREA)


def test_liberty_command_without_result_fails(tmp_path, dombuf, capsys):
    assert liberty_command(tmp_path, liberty_build(tmp_path, dombuf), "ss") == 1
    assert "characterisation result not found" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_liberty_command_without_lef_fails(tmp_path, dombuf, capsys):
    build = liberty_build(tmp_path, dombuf)
    (build / "lef" / "pindo_dombuf_1.lef").unlink()
    assert liberty_command(tmp_path, build) == 1
    assert "LEF not found" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


# ---------------------------------------------------------------------------
# Verilog path delays
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, target, index", [
    ([0.0, 1.0], 0.4, 0),
    ([0.0, 1.0], 0.6, 1),
    ([1.0, 0.0], 0.4, 1),
    ([1.0, 0.0], 0.6, 0),
    ([0.3, 0.05, 0.001], 0.010, 2),
    (list(tech.GRID_LOADS_PF), 0.010, 0),
    (list(tech.GRID_LOADS_PF), 0.020, 1),
])
def test_nearest_index(values, target, index):
    assert nearest_index(values, target) == index


def test_nearest_index_of_nothing_fails():
    with pytest.raises(ValueError, match="empty index"):
        nearest_index([], 0.010)


def test_delays_from_hand_library(dombuf, typical_library):
    result = hand_result(dombuf)
    delays = liberty_delays(dombuf, typical_library)
    assert delays == {
        ("A", None, "X"):   arc_for(result, "A", "rise")["delay"][0][0],
        ("CLK", None, "X"): (arc_for(result, "CLK", "rise")["delay"][0][0],
                             arc_for(result, "CLK", "fall")["delay"][0][0]),
    }


def test_fall_only_arcs_give_one_number(domao21u, unfooted_library):
    result = hand_unfooted_result(domao21u)
    delays = liberty_delays(domao21u, unfooted_library)
    assert delays[("CLK", None, "X")] == arc_for(result, "CLK", "fall")["delay"][0][0]
    assert delays[("CLK2", None, "X")] == arc_for(result, "CLK2", "fall")["delay"][0][0]
    assert delays[("B1", None, "X")] == arc_for(result, "B1", "rise")["delay"][0][0]
    assert delays[("CLK2", None, "X")] != delays[("CLK", None, "X")]


def test_timing_without_delay_tables_fails(domao21u):
    library = read_library('library (x) { cell (pindo_domao21u_1) { pin (X) { timing () {'
                           ' related_pin : "CLK2"; timing_type : combinational_fall; } } } }')
    with pytest.raises(LibertyError, match="no cell_rise or cell_fall table"):
        liberty_delays(domao21u, library)


SPECIFY_LINE = re.compile(r"^\s*\((\w+) => (\w+)\) = (?:\(([0-9.]+), ([0-9.]+)\)|([0-9.]+));\s*$")


def specify_delays(text):
    """Path delays of a model as {(pin, output): [numbers as written]}."""
    block = text.split("specify", 1)[1].split("endspecify", 1)[0]
    delays = {}
    for line in block.strip().splitlines():
        match = SPECIFY_LINE.match(line)
        assert match, f"unexpected specify line {line!r}"
        pin, output, rise, fall, single = match.groups()
        delays[(pin, output)] = [rise, fall] if single is None else [single]
    return delays


def committed_entry(group):
    """Delay at the first slew and the load nearest 10 fF, picked without
    the pindo.views.verilog code under test."""
    loads = [float(value) for value in group.attributes["index_2"][0].split(",")]
    column = min(range(len(loads)), key=lambda index: abs(loads[index] - LOAD_PF))
    first_row = group.attributes["values"][0]
    return float(first_row.split(",")[column])


def committed_liberty_delays():
    cell = read_library(TYPICAL.read_text()).one("cell", "pindo_dombuf_1")
    output = cell.one("pin", "X")
    delays = {}
    for timing in output.find("timing"):
        tables = [timing.one(kind) for kind in ("cell_rise", "cell_fall") if timing.find(kind)]
        delays[(timing.attributes["related_pin"], "X")] = [committed_entry(group) for group in tables]
    return delays


def test_committed_model_delays_match_liberty():
    written = specify_delays(DOMBUF_V.read_text())
    tabled = committed_liberty_delays()
    assert sorted(written) == sorted(tabled)
    for path, numbers in tabled.items():
        assert written[path] == [f"{number:.3f}" for number in numbers], path


def test_committed_model_edges():
    written = specify_delays(DOMBUF_V.read_text())
    assert len(written[("A", "X")]) == 1
    assert len(written[("CLK", "X")]) == 2


def test_verilog_command_reproduces_committed_delays(tmp_path):
    out = tmp_path / "pindo_dombuf_1.v"
    assert verilog.main([str(DOMBUF), str(out), "--liberty", str(TYPICAL)]) == 0
    assert specify_delays(out.read_text()) == specify_delays(DOMBUF_V.read_text())


def test_verilog_command_with_cell_missing_fails(tmp_path, capsys):
    other = tmp_path / "other.lib"
    other.write_text(TYPICAL.read_text().replace("cell (pindo_dombuf_1)", "cell (pindo_domor2_1)"))
    out = tmp_path / "pindo_dombuf_1.v"
    assert verilog.main([str(DOMBUF), str(out), "--liberty", str(other)]) == 1
    assert "0 groups cell (pindo_dombuf_1)" in capsys.readouterr().err
    assert not out.exists()


def test_verilog_command_with_missing_library_fails(tmp_path, capsys):
    out = tmp_path / "pindo_dombuf_1.v"
    assert verilog.main([str(DOMBUF), str(out), "--liberty", str(tmp_path / "nothing.lib")]) == 1
    assert "nothing.lib" in capsys.readouterr().err
    assert not out.exists()


def test_verilog_command_with_garbled_library_fails(tmp_path, capsys):
    out = tmp_path / "pindo_dombuf_1.v"
    assert verilog.main([str(DOMBUF), str(out), "--liberty", str(CASES / "open_arguments.lib")]) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not out.exists()
