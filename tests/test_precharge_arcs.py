# ---------------------------------------------------------------------------
# test_precharge_arcs.py  re-check of the unfooted precharge arcs
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pindo.benches import precharge_arcs as arcs
from pindo.benches.setting import BenchError
from pindo.characterise.corners import corner
from pindo.definition import read_definition
from pindo.views.liberty import LibertyError

REPOSITORY = Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases" / "precharge_arcs"
CELL       = "pindo_domao21u_1"
EXTRACTED  = REPOSITORY / "build" / "extracted" / f"{CELL}.spice"
TYPICAL    = REPOSITORY / "lib" / "pindo_tt_1p20V_25C.lib"
SMALL      = CASES / "two_by_two.lib"

THRESHOLDS = arcs.Thresholds(input_pct=50, output_pct=50, lower_pct=20, upper_pct=80)
WHENS      = {"CLK": "!CLK2&!(B1|A1&A2)", "CLK2": "!CLK&!(B1|A1&A2)"}
DATA_LOW   = ({"A1": 0, "A2": 0, "B1": 0}, {"A1": 0, "A2": 1, "B1": 0}, {"A1": 1, "A2": 0, "B1": 0})
OTHER      = {"CLK": "CLK2", "CLK2": "CLK"}

PLANTED    = 1.06
RESULT     = re.compile(r"^(pass|FAIL) (\S+) +fall +slew (\S+) +ns +load (\S+) +pF +(\S+) +"
                        r"liberty (\S+) \S+ +ngspice (\S+) ")


def definition():
    return read_definition(REPOSITORY / "cells" / CELL / "definition.toml")


def screen_run(clock="CLK2"):
    sides = arcs.side_states(definition(), clock, WHENS[clock])
    return arcs.plan(definition(), clock, sides, 0.3294, 0.0648, THRESHOLDS)


# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("liberty, passes", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_timing_within_five_percent(liberty, passes):
    assert arcs.timing_passes(liberty, 1.0) is passes


@pytest.mark.parametrize("liberty, passes", [(0.0219, True), (0.0221, False), (0.0181, True), (0.0179, False)])
def test_timing_within_two_ps_where_five_percent_is_less(liberty, passes):
    assert arcs.timing_passes(liberty, 0.020) is passes


@pytest.mark.parametrize("liberty, passes", [
    (0.02 * 1.349, True), (0.02 * 1.351, False), (0.02 / 1.349, True), (0.02 / 1.351, False),
    (0.0, False), (-0.02, False),
])
def test_energy_within_the_factor(liberty, passes):
    assert arcs.energy_passes(liberty, 0.02) is passes


def test_negative_simulated_energy_fails():
    assert not arcs.energy_passes(0.02, -0.02)


def test_printed_line_holds_both_values_and_the_verdict():
    side = {"A1": 1, "A2": 0, "B1": 0, "CLK": 0}
    missed = arcs.Comparison("CLK2", 0.3294, 0.0648, side, "delay", 0.421, 0.40)
    kept = arcs.Comparison("CLK2", 0.3294, 0.0648, side, "energy", 0.0195, 0.0194)
    assert missed.line().startswith("FAIL CLK2 fall")
    assert "liberty 0.42100 ns  ngspice 0.40000 ns  +5.2% +21.0 ps" in missed.line()
    assert kept.line().startswith("pass CLK2 fall")
    assert "liberty 0.01950 pJ  ngspice 0.01940 pJ  ratio 1.005" in kept.line()


# ---------------------------------------------------------------------------
# slowest side state
# ---------------------------------------------------------------------------

def figures(*delays):
    return [{"delay": delay, "transition": 0.1 + index, "energy": 0.01 * (index + 1)}
            for index, delay in enumerate(delays)]


@pytest.mark.parametrize("delays, expected", [
    ((0.30, 0.35, 0.32), 1), ((0.35, 0.30, 0.32), 0), ((0.30, 0.32, 0.35), 2), ((0.32, 0.32, 0.30), 0),
])
def test_slowest_side_state_in_every_order(delays, expected):
    assert arcs.slowest(figures(*delays)) == expected


def test_no_side_state_fails():
    with pytest.raises(BenchError, match="no side state"):
        arcs.slowest([])


@pytest.mark.parametrize("delays", [(0.36, 0.38, 0.37), (0.38, 0.36, 0.37)])
def test_every_figure_is_taken_from_the_slowest_side_state(delays):
    run = screen_run()
    tables = arcs.ArcTables("CLK2", WHENS["CLK2"], (0.3294,), (0.0648,),
                            {"delay": [[0.379]], "transition": [[0.285]], "energy": [[0.0195]]})
    result = arcs.compare(tables, 0, 0, run, figures(*delays))
    slowest = delays.index(max(delays))
    assert [item.name for item in result] == ["delay", "transition", "energy"]
    assert all(item.side == run.sides[slowest] for item in result)
    assert [item.ngspice for item in result] == [max(delays), 0.1 + slowest, 0.01 * (slowest + 1)]


# ---------------------------------------------------------------------------
# side states from the when
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("clock", ["CLK", "CLK2"])
def test_side_states_are_every_data_low_state(clock):
    sides = arcs.side_states(definition(), clock, WHENS[clock])
    assert sides == [{**levels, OTHER[clock]: 0} for levels in DATA_LOW]


@pytest.mark.parametrize("when, message", [
    ("!CLK",                      "where the function is true"),
    ("!CLK&!(B1|A1&A2)&!CLK2",    "names the arc's own clock"),
    ("!CLK&CLK&!B1",              "allows no state"),
    ("!CLK&!(B1|A1&A2)&!EN",      "names EN"),
    ("!CLK&!(B1|",                "ends early"),
])
def test_side_state_refusals(when, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        arcs.side_states(definition(), "CLK2", when)


def test_a_when_that_allows_an_illegal_state_fails(tmp_path):
    text = (REPOSITORY / "cells" / CELL / "definition.toml").read_text()
    stricter = text.replace('legal       = "CLK | CLK2 | !(B1 | A1 & A2)"', 'legal       = "CLK | CLK2 | !A1"')
    assert stricter != text
    (tmp_path / "definition.toml").write_text(stricter)
    with pytest.raises(BenchError, match="which is not legal"):
        arcs.side_states(read_definition(tmp_path / "definition.toml"), "CLK2", WHENS["CLK2"])


def test_pulse_input_serves_every_side_state():
    sides = arcs.side_states(definition(), "CLK2", WHENS["CLK2"])
    assert arcs.pulse_pin(definition(), sides) == "B1"
    with pytest.raises(BenchError, match="no input makes the function true"):
        arcs.pulse_pin(definition(), [{**side, "B1": 1} for side in sides])


# ---------------------------------------------------------------------------
# stimulus
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("clock", ["CLK", "CLK2"])
def test_every_stimulus_state_is_legal(clock):
    cell = definition()
    count = 0
    for side in arcs.side_states(cell, clock, WHENS[clock]):
        steps = arcs.events(cell, clock, side, "B1", 0.549e-9)
        states = arcs.check_stimulus(cell, clock, side, arcs.start_levels(cell, side, "B1"), steps)
        for levels in states:
            assert cell.is_legal(levels), levels
            count += 1
        assert cell.precharging(states[0]) and cell.precharging(states[-1])
        assert states[-2] == {**side, clock: 1}
        assert any(not cell.precharging(levels) and levels["B1"] for levels in states)
    assert count == 3 * 7


def test_a_pulse_falling_after_the_measured_clock_is_refused():
    cell = definition()
    side = {"A1": 0, "A2": 0, "B1": 0, "CLK": 0}
    steps = arcs.events(cell, "CLK2", side, "B1", 0.549e-9)
    (pulse_at, *pulse), (clock_at, *clock) = steps[-2], steps[-1]
    swapped = steps[:-2] + [(pulse_at, *clock), (clock_at + 1e-9, *pulse)]
    with pytest.raises(BenchError, match="B1=1 CLK=0 CLK2=0, which is not legal"):
        arcs.check_stimulus(cell, "CLK2", side, arcs.start_levels(cell, side, "B1"), swapped)


def test_overlapping_edges_are_refused():
    cell = definition()
    side = {"A1": 0, "A2": 0, "B1": 0, "CLK": 0}
    steps = arcs.events(cell, "CLK2", side, "B1", 0.549e-9)
    at, pin, level, _ = steps[0]
    with pytest.raises(BenchError, match="overlaps the next one"):
        arcs.check_stimulus(cell, "CLK2", side, arcs.start_levels(cell, side, "B1"),
                            [(at, pin, level, 1e-9), *steps[1:]])


def source_levels(text, vdd):
    """Level of every source node at every time, from the deck's DC and
    PWL sources: {node: [(time, volts), ...]}."""
    def volts(word):
        return vdd if word == "{vdd}" else float(word)

    waves = {}
    for line in text.splitlines():
        match = re.match(r"^V\w+ (\w+) 0 (.*)$", line)
        if not match or match.group(1) == "VSS" or match.group(1).startswith("VDD"):
            continue
        node, value = match.groups()
        if value.startswith("PWL("):
            words = value[4:-1].split()
            waves[node] = [(float(words[index]), volts(words[index + 1])) for index in range(0, len(words), 2)]
        else:
            waves[node] = [(0.0, volts(value))]
    return waves


def level_at(wave, at):
    value = wave[0][1]
    for (start, low), (end, high) in zip(wave, wave[1:]):
        if start <= at <= end:
            return low + (high - low) * (at - start) / (end - start) if end > start else high
        if at > end:
            value = high
    return value


@pytest.mark.parametrize("clock", ["CLK", "CLK2"])
def test_deck_sources_pass_only_through_legal_states(clock, tmp_path):
    cell = definition()
    typical = corner("tt")
    run = screen_run(clock)
    text = arcs.run_deck_text(cell, typical, tmp_path / "cell.spice", run, THRESHOLDS)
    waves = source_levels(text, typical.vdd)
    assert set(waves) == {"CLK", "CLK2"} | {f"{pin}_{index}" for pin in cell.inputs for index in range(3)}
    times = sorted({at for wave in waves.values() for at, _ in wave} | {run.stop})
    samples = [(start + end) / 2 for start, end in zip(times, times[1:])]
    for index, side in enumerate(run.sides):
        seen = []
        for at in samples:
            levels = {pin: int(level_at(waves[pin if pin in cell.clocks else f"{pin}_{index}"], at) > typical.vdd / 2)
                      for pin in [*cell.inputs, *cell.clocks]}
            assert cell.is_legal(levels), (at, levels)
            if not seen or seen[-1] != levels:
                seen.append(levels)
        assert seen[-2] == {**side, clock: 1} and seen[-1] == {**side, clock: 0}


# ---------------------------------------------------------------------------
# measures
# ---------------------------------------------------------------------------

def test_measures_give_the_figures_of_every_side_state():
    run = screen_run()
    result = arcs.side_figures((CASES / "measures.txt").read_text(), run, 1.2, "measures.txt")
    assert [round(item["delay"], 6) for item in result] == [0.366169, 0.366651, 0.378268]
    window = run.stop - run.edge
    energy = (1.62242e-14 * 1.2 - 1.819164e-10 * 1.2 * window) * 1e12
    assert result[2]["energy"] == pytest.approx(energy, rel=1e-9)
    assert arcs.slowest(result) == 2


def test_garbled_measure_line_fails():
    with pytest.raises(BenchError, match="'3.78268e-1O' is not a number"):
        arcs.side_figures((CASES / "garbled.txt").read_text(), screen_run(), 1.2, "garbled.txt")


def test_missing_measure_fails():
    text = "\n".join(line for line in (CASES / "measures.txt").read_text().splitlines()
                     if not line.startswith("transition_1"))
    with pytest.raises(BenchError, match="transition_1 not printed"):
        arcs.side_figures(text, screen_run(), 1.2, "measures.txt")


@pytest.mark.parametrize("name, value, message", [
    ("held_1", "1.070000e+00", "fell to 1.070 V before the edge"),
    ("end_0", "6.100000e-02", "ended at 0.061 V, not low"),
])
def test_output_levels_outside_their_window_fail(name, value, message):
    text = re.sub(rf"^({name} += +)\S+", rf"\g<1>{value}", (CASES / "measures.txt").read_text(), flags=re.M)
    with pytest.raises(BenchError, match=message):
        arcs.side_figures(text, screen_run(), 1.2, "measures.txt")


# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

def test_small_liberty_tables():
    thresholds, tables = arcs.read_arcs(SMALL, definition(), ("CLK", "CLK2"))
    assert thresholds == THRESHOLDS
    assert [table.clock for table in tables] == ["CLK", "CLK2"]
    assert tables[1].when == WHENS["CLK2"]
    assert tables[1].slews == (0.3294, 2.5074) and tables[1].loads == (0.001, 0.0648)
    assert tables[1].values["delay"][0][1] == 0.37875
    assert tables[1].values["energy"][1][0] == 0.01946


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : combinational_fall;", "timing_type : combinational;", "not combinational_fall"),
    ('when : "!CLK&!(B1|A1&A2)";\n          fall_power', 'when : "!CLK";\n          fall_power', "differs"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ('slew_upper_threshold_pct_fall : 80;', '', "no slew_upper_threshold_pct_fall"),
    ('index_1 ("0.3294, 2.5074");\n            index_2 ("0.001, 0.0648");\n'
     '            values ( \\\n              "0.0195',
     'index_1 ("0.3294, 2.5");\n            index_2 ("0.001, 0.0648");\n'
     '            values ( \\\n              "0.0195', "different indices"),
])
def test_liberty_refusals(tmp_path, old, new, message):
    text = SMALL.read_text()
    assert old in text
    (tmp_path / "case.lib").write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=re.escape(message)):
        arcs.read_arcs(tmp_path / "case.lib", definition(), ("CLK", "CLK2"))


def test_point_outside_the_table_fails():
    _, tables = arcs.read_arcs(SMALL, definition(), ("CLK2",))
    assert arcs.grid_point(tables[0], 1, 1) == (2.5074, 0.0648)
    with pytest.raises(BenchError, match="outside the 2 by 2 table"):
        arcs.grid_point(tables[0], 3, 3)


# ---------------------------------------------------------------------------
# missing inputs on the command line
# ---------------------------------------------------------------------------

def dummy_build(tmp_path):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / f"{CELL}.spice").write_text(f".subckt {CELL} X A1 A2 B1 CLK CLK2 VDD VSS\n.ends\n")
    return build


def run_main(capsys, *words):
    status = arcs.main([CELL, "--corner", "tt", "--cells", str(REPOSITORY / "cells"), *words])
    return status, capsys.readouterr()


def test_missing_netlist_fails(tmp_path, capsys):
    status, printed = run_main(capsys, "--build", str(tmp_path / "build"), "--liberty", str(SMALL))
    assert status == 1
    assert f"{CELL}.spice not found" in printed.err and printed.out == ""


@pytest.mark.parametrize("case, message", [
    ("no_cell.lib",       "0 groups cell (pindo_domao21u_1)"),
    ("no_transition.lib", "pindo_domao21u_1 CLK2 to X: 0 fall_transition tables"),
    ("absent.lib",        "absent.lib: Liberty not found"),
])
def test_missing_liberty_cell_table_or_file_fails(tmp_path, capsys, case, message):
    status, printed = run_main(capsys, "--build", str(dummy_build(tmp_path)), "--liberty", str(CASES / case))
    assert status == 1
    assert message in printed.err and printed.out == ""


def test_footed_cell_is_refused(tmp_path, capsys):
    status = arcs.main(["pindo_domao21_1", "--corner", "tt", "--cells", str(REPOSITORY / "cells"),
                        "--build", str(dummy_build(tmp_path)), "--liberty", str(SMALL)])
    assert status == 1
    assert "unfooted cells" in capsys.readouterr().err


def test_unknown_corner_and_bad_workers_fail(tmp_path, capsys):
    build = str(dummy_build(tmp_path))
    assert run_main(capsys, "--build", build, "--liberty", str(SMALL), "--workers", "0")[0] == 1
    status = arcs.main([CELL, "--corner", "nocorner", "--build", build, "--liberty", str(SMALL)])
    assert status == 1 and "unknown corner" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# the real re-check on the extracted netlist
# ---------------------------------------------------------------------------

def recheck(tmp_path, liberty):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} not found; make build writes it with signoff extract")
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    shutil.copyfile(EXTRACTED, build / "extracted" / EXTRACTED.name)
    result = subprocess.run([sys.executable, "-m", "pindo.benches.precharge_arcs", CELL, "--corner", "tt",
                             "--point", "3,3", "--build", str(build), "--liberty", str(liberty), "--workers", "2"],
                            cwd=REPOSITORY, capture_output=True, text=True)
    rows = [RESULT.match(line) for line in result.stdout.splitlines() if RESULT.match(line)]
    return result, {(row[2], row[5]): (row[1], float(row[6]), float(row[7])) for row in rows}


@pytest.fixture(scope="module")
def typical(ngspice, tmp_path_factory):
    return recheck(tmp_path_factory.mktemp("typical"), TYPICAL)


def test_committed_liberty_passes_at_the_screen_point(typical):
    result, rows = typical
    assert result.returncode == 0, result.stdout + result.stderr
    assert set(rows) == {(clock, name) for clock in ("CLK", "CLK2") for name in arcs.FIGURES}
    assert all(verdict == "pass" for verdict, _, _ in rows.values())


def planted_copy(source, target, factor):
    """The Liberty with the CLK2 cell_fall of the cell at slew index 3 and
    load index 3 multiplied by factor."""
    text = source.read_text()
    cell = text.index(f"cell ({CELL})")
    clock = text.index('related_pin : "CLK2";', cell)
    table = text.index("cell_fall (", clock)
    rows = text.index("values (", table)
    quotes = [match.start() for match in re.finditer('"', text[rows:])][:8]
    start, end = rows + quotes[6] + 1, rows + quotes[7]
    values = text[start:end].split(", ")
    values[3] = f"{float(values[3]) * factor:.6g}"
    header = ("/* deliberate test bug: CLK2 cell_fall of pindo_domao21u_1 at slew index 3 and load index 3 "
              f"multiplied by {factor:g} */\n")
    target.write_text(header + text[:start] + ", ".join(values) + text[end:])


def test_planted_six_percent_error_fails(typical, tmp_path):
    _, rows = typical
    _, liberty, ngspice = rows[("CLK2", "delay")]
    # away from the simulated value, so that the planted error adds to the
    # one already there instead of cancelling it
    factor = PLANTED if liberty >= ngspice else 2 - PLANTED
    planted = tmp_path / "planted.lib"
    planted_copy(TYPICAL, planted, factor)
    _, tables = arcs.read_arcs(planted, definition(), ("CLK2",))
    assert tables[0].values["delay"][3][3] == pytest.approx(liberty * factor, rel=1e-5)

    result, planted_rows = recheck(tmp_path, planted)
    assert result.returncode == 1, result.stdout + result.stderr
    misses = {key for key, (verdict, _, _) in planted_rows.items() if verdict == "FAIL"}
    assert misses == {("CLK2", "delay")}, result.stdout
