# ---------------------------------------------------------------------------
# test_step_study.py  per-point step against a fixed 1 ps step
# ---------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import pytest

from pindo import tech
from pindo.characterise import step_study
from pindo.characterise.corners import corner
from pindo.characterise.step_study import StudyError, bound, compare, largest, main
from pindo.definition import read_definition

REPOSITORY = Path(__file__).resolve().parents[1]
CELLS      = REPOSITORY / "cells"
ROWS       = len(tech.GRID_SLEWS_NS)
COLUMNS    = len(tech.GRID_LOADS_PF)
ARC        = "CLK_rise_X_rise"

# ---------------------------------------------------------------------------
# results made up for the tests, delays and transitions in ns, energy in pJ
# ---------------------------------------------------------------------------

def flat(value):
    return [[value] * COLUMNS for _ in range(ROWS)]


def arc(pin="CLK", pin_edge="rise", edge="rise", delay=0.1, transition=0.05, energy=0.02, side=None):
    return {"kind": "evaluate", "pin": pin, "pin_edge": pin_edge, "output": "X", "output_edge": edge,
            "side": {"A": 1} if side is None else side, "seconds": 1.0,
            "delay": flat(delay), "transition": flat(transition), "energy": flat(energy)}


def result(step="per point", arcs=None):
    return {"cell": "pindo_dombuf_1", "corner": "ss", "vdd": 1.08, "temp": 125.0, "netlist": "x.spice",
            "step": step, "slews": list(tech.GRID_SLEWS_NS), "loads": list(tech.GRID_LOADS_PF),
            "arcs": [arc()] if arcs is None else arcs,
            "capacitance": {"A": {"rise": 0.002, "fall": 0.002}, "CLK": {"rise": 0.004, "fall": 0.004}},
            "leakage": [{"levels": {"A": 0, "CLK": 0}, "output": 0, "power": 100.0}], "seconds": 1.0}


def moved(figure, row, column, value, base=None):
    changed = copy.deepcopy(base or result())
    changed["arcs"][0][figure][row][column] = value
    return changed


def only(entries, figure):
    return next(entry for entry in entries if entry.figure == figure)


# ---------------------------------------------------------------------------
# bounds
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("figure, reference, expected", [
    ("delay",      0.1,    0.001),      # 1% of 100 ps
    ("delay",      0.02,   0.0005),     # 1% is 0.2 ps, so the 0.5 ps floor holds
    ("delay",      0.05,   0.0005),     # both exactly 0.5 ps
    ("transition", 1.2,    0.012),
    ("energy",     0.02,   0.0004),     # 2%, no floor
    ("energy",     -0.01,  0.0002),
])
def test_bound_by_hand(figure, reference, expected):
    assert bound(figure, reference) == pytest.approx(expected)


@pytest.mark.parametrize("figure, reference, difference, passes", [
    ("delay",      0.1,  +0.00101, False),
    ("delay",      0.1,  -0.00101, False),
    ("delay",      0.1,  +0.00099, True),
    ("delay",      0.1,  -0.00099, True),
    ("delay",      0.02, +0.00051, False),
    ("delay",      0.02, -0.00051, False),
    ("delay",      0.02, +0.00049, True),
    ("transition", 0.5,  +0.00501, False),
    ("transition", 0.5,  -0.00501, False),
    ("transition", 0.5,  -0.00499, True),
    ("energy",     0.02, +0.000401, False),
    ("energy",     0.02, -0.000401, False),
    ("energy",     0.02, +0.000399, True),
    ("energy",     0.02, -0.000399, True),
])
def test_entry_just_past_each_bound(figure, reference, difference, passes):
    base = result(arcs=[arc(**{figure: reference})])
    rule = moved(figure, 3, 4, reference + difference, base)
    entry = only(compare(rule, base, [ARC]), figure)
    assert entry.passes is passes
    assert entry.difference == pytest.approx(difference)
    assert (entry.slew_ns, entry.load_pf) == (tech.GRID_SLEWS_NS[3], tech.GRID_LOADS_PF[4])


def test_difference_exactly_at_its_bound_passes():
    entry = step_study.Largest(ARC, "delay", 0.0186, 0.001, 0.1, 0.001, 0.001)
    assert entry.passes is True
    assert step_study.Largest(ARC, "delay", 0.0186, 0.001, 0.1, -0.001, 0.001).passes is True


def test_equal_tables_pass():
    entries = compare(result(), result(), [ARC])
    assert [entry.figure for entry in entries] == ["delay", "transition", "energy"]
    assert all(entry.passes and entry.difference == 0 for entry in entries)


def test_zero_reference_energy_fails_on_any_difference():
    base = result(arcs=[arc(energy=0.0)])
    assert only(compare(moved("energy", 0, 0, 1e-9, base), base, [ARC]), "energy").passes is False


# ---------------------------------------------------------------------------
# the largest difference, in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, picked", [
    (0.1006, 0.1009, (6, 6)),
    (0.1009, 0.1006, (0, 0)),
    (0.0994, 0.1003, (0, 0)),         # -0.6 ps against +0.3 ps, by size
])
def test_largest_is_picked_in_either_order(first, second, picked):
    rule = moved("delay", 0, 0, first)
    rule = moved("delay", 6, 6, second, rule)
    entry = only(compare(rule, result(), [ARC]), "delay")
    assert (entry.slew_ns, entry.load_pf) == (tech.GRID_SLEWS_NS[picked[0]], tech.GRID_LOADS_PF[picked[1]])


@pytest.mark.parametrize("small, picked, passes", [
    # 0.6 ps on 20 ps uses 1.2 of its 0.5 ps floor, more than 0.9 ps uses of a 1 ps bound on 100 ps
    (0.0206, (0, 0), False),
    # 0.4 ps on 20 ps is 2% of its value but only 0.8 of its floor, so 0.9 ps on 100 ps is kept
    (0.0204, (6, 6), True),
])
def test_largest_goes_by_the_share_of_its_bound(small, picked, passes):
    reference = result()
    reference["arcs"][0]["delay"][0][0] = 0.02
    rule = moved("delay", 0, 0, small, reference)
    rule = moved("delay", 6, 6, 0.1009, rule)
    entry = only(compare(rule, reference, [ARC]), "delay")
    assert (entry.slew_ns, entry.load_pf) == (tech.GRID_SLEWS_NS[picked[0]], tech.GRID_LOADS_PF[picked[1]])
    assert entry.passes is passes


def test_first_of_two_equal_differences_is_kept():
    rule = moved("delay", 0, 0, 0.1006)
    rule = moved("delay", 6, 6, 0.1006, rule)
    entry = only(compare(rule, result(), [ARC]), "delay")
    assert (entry.slew_ns, entry.load_pf) == (tech.GRID_SLEWS_NS[0], tech.GRID_LOADS_PF[0])


def test_largest_of_two_arcs_is_kept_per_arc():
    base = result(arcs=[arc(), arc(pin="CLK", pin_edge="fall", edge="fall")])
    rule = copy.deepcopy(base)
    rule["arcs"][1]["transition"][2][2] = 0.06
    entries = compare(rule, base, ["CLK_rise_X_rise", "CLK_fall_X_fall"])
    assert [(entry.arc, entry.figure, entry.passes) for entry in entries] == [
        ("CLK_rise_X_rise", "delay", True), ("CLK_rise_X_rise", "transition", True),
        ("CLK_rise_X_rise", "energy", True), ("CLK_fall_X_fall", "delay", True),
        ("CLK_fall_X_fall", "transition", False), ("CLK_fall_X_fall", "energy", True)]


# ---------------------------------------------------------------------------
# missing and garbled tables
# ---------------------------------------------------------------------------

def without(figure):
    broken = result()
    del broken["arcs"][0][figure]
    return broken


def short_table():
    broken = result()
    broken["arcs"][0]["delay"] = broken["arcs"][0]["delay"][:6]
    return broken


def short_row():
    broken = result()
    broken["arcs"][0]["energy"][2] = broken["arcs"][0]["energy"][2][:6]
    return broken


@pytest.mark.parametrize("rule, reference, names, message", [
    (without("energy"), result(), [ARC], "no energy table"),
    (result(), without("delay"), [ARC], "no delay table"),
    (short_table(), result(), [ARC], "table is not 7 by 7"),
    (result(), short_row(), [ARC], "table is not 7 by 7"),
    (moved("delay", 1, 1, "0.1"), result(), [ARC], "entry '0.1' is not a number"),
    (moved("delay", 1, 1, float("nan")), result(), [ARC], "entry nan is not a number"),
    (result(), moved("transition", 1, 1, None), [ARC], "entry None is not a number"),
    (moved("energy", 1, 1, True), result(), [ARC], "entry True is not a number"),
    (result(), result(), ["A_rise_X_rise"], "no arc A_rise_X_rise"),
    (result(), result(), [], "no arc to compare"),
    (result(arcs=[arc(side={"A": 0})]), result(), [ARC], "side states .* differ"),
    ({**result(), "loads": [0.001] * 7}, result(), [ARC], "the loads of the two results differ"),
    (result(), {**result(), "cell": "pindo_domor2_1"}, [ARC], "the cell of the two results differ"),
    (result(), {**result(), "corner": "tt"}, [ARC], "the corner of the two results differ"),
    (result(), result(), [ARC, ARC], "arc CLK_rise_X_rise named twice"),
])
def test_bad_results_fail(rule, reference, names, message):
    with pytest.raises(StudyError, match=message):
        compare(rule, reference, names)


def test_largest_refuses_a_table_that_is_not_a_list():
    with pytest.raises(StudyError, match="not 7 by 7"):
        largest(ARC, "delay", 0.1, flat(0.1), tech.GRID_SLEWS_NS, tech.GRID_LOADS_PF)


# ---------------------------------------------------------------------------
# report and command
# ---------------------------------------------------------------------------

def test_report_by_hand():
    rule = moved("delay", 0, 1, 0.1006)
    rule = moved("energy", 5, 6, 0.0205, rule)
    text = step_study.report("pindo_dombuf_1", "ss", compare(rule, result(), [ARC]))
    lines = text.splitlines()
    assert "+0.60 ps (+0.60%)" in lines[2] and "18.6 ps, 23.4 fF" in lines[2] and lines[2].endswith("pass")
    assert "+0.00 ps (+0.00%)" in lines[3]
    assert "+0.500 fJ (+2.50%)" in lines[4] and "1263 ps, 300 fF" in lines[4] and lines[4].endswith("FAIL")
    assert lines[5].startswith("2 passed, 1 failed")


def write_results(tmp_path, rule, reference=None):
    folder = tmp_path / "build" / "char" / "ss"
    folder.mkdir(parents=True)
    (folder / "pindo_dombuf_1.json").write_text(json.dumps(rule))
    if reference is None:
        return []
    path = tmp_path / "reference.json"
    path.write_text(json.dumps(reference))
    return ["--reference", str(path)]


def run_main(tmp_path, extra, arcs=ARC):
    return main(["pindo_dombuf_1", "--corner", "ss", "--arcs", arcs, "--build", str(tmp_path / "build"),
                 "--cells", str(CELLS), *extra])


def test_command_passes_equal_results(tmp_path, capsys):
    extra = write_results(tmp_path, result(), result(step="fixed 1 ps"))
    assert run_main(tmp_path, extra) == 0
    assert "3 passed, 0 failed" in capsys.readouterr().out


def test_command_fails_on_a_difference_past_its_bound(tmp_path, capsys):
    extra = write_results(tmp_path, moved("delay", 2, 2, 0.1011), result(step="fixed 1 ps"))
    assert run_main(tmp_path, extra) == 1
    assert "2 passed, 1 failed" in capsys.readouterr().out


def test_command_takes_every_arc(tmp_path, capsys):
    arcs = [arc(), arc(pin="CLK", pin_edge="fall", edge="fall")]
    extra = write_results(tmp_path, result(arcs=arcs), result(step="fixed 1 ps", arcs=arcs))
    assert run_main(tmp_path, extra, "all") == 0
    assert "6 passed, 0 failed" in capsys.readouterr().out


@pytest.mark.parametrize("rule, reference, message", [
    (None, result(step="fixed 1 ps"), "characterisation result not found"),
    ("{", result(step="fixed 1 ps"), "not valid JSON"),
    (result(step="fixed 1 ps"), result(step="fixed 1 ps"), "was run at step 'fixed 1 ps'"),
    ({**result(), "step": None}, result(step="fixed 1 ps"), "was run at step None"),
    ({**result(), "corner": "tt"}, result(step="fixed 1 ps"), "holds pindo_dombuf_1 at tt"),
    (result(), result(), "was run at step 'per point', not 1 ps"),
    (result(), result(step="fixed 2 ps"), "not 1 ps"),
    (result(), {**result(step="fixed 1 ps"), "corner": "tt"}, "the corner of the two results differ"),
])
def test_command_fails_on_bad_input(tmp_path, capsys, rule, reference, message):
    folder = tmp_path / "build" / "char" / "ss"
    folder.mkdir(parents=True)
    if rule is not None:
        text = rule if isinstance(rule, str) else json.dumps(rule)
        (folder / "pindo_dombuf_1.json").write_text(text)
    path = tmp_path / "reference.json"
    path.write_text(json.dumps(reference))
    assert run_main(tmp_path, ["--reference", str(path)]) == 1
    assert message in capsys.readouterr().err


def test_command_fails_without_a_netlist(tmp_path, capsys):
    write_results(tmp_path, result())
    assert run_main(tmp_path, ["--workers", "1"]) == 1
    assert "pindo_dombuf_1.spice not found" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# the reference run, with a stand-in simulation
# ---------------------------------------------------------------------------

def stand_in_reference(monkeypatch, calls):
    def run_arc(definition, arc_, side, chosen, netlist, points, folder, steps=None):
        calls.append((arc_.name, side, steps))
        rising = arc_.output_edge == "rise"
        return [{"tin": 1e-9, "tout": 1.1e-9, "tfirst": 1.05e-9, "tsecond": 1.1e-9, "charge": -2e-14,
                 "qload": point.load * 1.08 if rising else -point.load * 1.08, "vend": 1.08 if rising else 0.0}
                for point in points]

    monkeypatch.setattr(step_study, "run_arc", run_arc)


def stand_in_netlist(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("* stand-in\n")
    return netlist


def test_reference_runs_the_sides_of_the_result_at_1_ps(tmp_path, monkeypatch):
    calls = []
    stand_in_reference(monkeypatch, calls)
    definition = read_definition(CELLS / "pindo_dombuf_1" / "definition.toml")
    rule = result(arcs=[arc(), arc(pin="CLK", pin_edge="fall", edge="fall")])
    rule["leakage"] = [{"levels": {"A": 1, "CLK": 0}, "output": 0, "power": 100.0},
                       {"levels": {"A": 1, "CLK": 1}, "output": 1, "power": 300.0}]
    reference = step_study.reference_result(definition, corner("ss"), stand_in_netlist(tmp_path), rule,
                                            ["CLK_fall_X_fall"], tmp_path / "run", 1)
    assert calls == [("CLK_fall_X_fall", (("A", 1),), [1e-12] * ROWS * COLUMNS)]
    table = reference["arcs"][0]
    assert table["side"] == {"A": 1}
    assert table["delay"][0][0] == pytest.approx(0.1)
    assert table["transition"][0][0] == pytest.approx(0.05)

    # supply 21.6 fJ, no load term on a falling X, 200 pW over the window
    window = 0.0186e-9 / 0.6 + 2e-9 + 20e-9 * 0.001
    assert table["energy"][0][0] == pytest.approx(0.0216 - 200e-12 * window * 1e12)


def test_reference_takes_the_side_from_the_result_not_the_arc(tmp_path, monkeypatch):
    # the evaluate arc of pindo_domao21_1 has five candidates; the result holds the fourth
    calls = []
    stand_in_reference(monkeypatch, calls)
    definition = read_definition(CELLS / "pindo_domao21_1" / "definition.toml")
    side = {"A1": 1, "A2": 1, "B1": 0}
    rule = result(arcs=[arc(side=side)])
    rule["leakage"] = [{"levels": {**side, "CLK": clock}, "output": clock, "power": 100.0} for clock in (0, 1)]
    step_study.reference_result(definition, corner("ss"), stand_in_netlist(tmp_path), rule,
                                ["CLK_rise_X_rise"], tmp_path / "run", 1)
    assert calls[0][1] == tuple(sorted(side.items()))


@pytest.mark.parametrize("names, message", [
    (["CLK_fall_X_fall", "B_rise_X_rise"], "has no arc B_rise_X_rise"),
    (["CLK_fall_X_fall", "CLK_fall_X_fall"], "named twice"),
    ([], "no arc to compare"),
])
def test_reference_refuses_bad_names_before_any_run(tmp_path, monkeypatch, names, message):
    calls = []
    stand_in_reference(monkeypatch, calls)
    definition = read_definition(CELLS / "pindo_dombuf_1" / "definition.toml")
    rule = result(arcs=[arc(), arc(pin="CLK", pin_edge="fall", edge="fall")])
    with pytest.raises(StudyError, match=message):
        step_study.reference_result(definition, corner("ss"), stand_in_netlist(tmp_path), rule, names,
                                    tmp_path / "run", 1)
    assert calls == []
