# ---------------------------------------------------------------------------
# test_benches_droop.py  droop pattern, switch point and their judging
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from definitions import FOOTED, write_definition
from test_benches_fmax import level_at, waves_of
from test_benches_second_method import assert_same_stimulus, bench_figures, extracted, own_setting
from pindo.benches import __main__ as command
from pindo.benches import droop, fmax, plain, switch_point
from pindo.benches.droop import Droop, StackNode, judge_waves, pattern_of, stack_nodes
from pindo.benches.judge import judge, printed_figures, read_rows
from pindo.benches.setting import BenchError, Setting
from pindo.benches.waves import Waves, read_waves
from pindo.cdl import read_cdl
from pindo.definition import read_definition

REPOSITORY  = Path(__file__).resolve().parents[1]
CELLS       = REPOSITORY / "cells"
CASES       = REPOSITORY / "tests" / "cases" / "benches"
LIMITS      = REPOSITORY / "signoff" / "pindo.limits.toml"
ROWS        = CASES / "droop_rows.toml"
BUILD       = REPOSITORY / "build"

AND2        = "pindo_domand2_1"
AND2_SPICE  = BUILD / "extracted" / f"{AND2}.spice"
DROOP_DECK  = CASES / "droop_domand2_2ghz.sp"
SWITCH_DECK = CASES / "switch_point_domand2.sp"

VDD         = 1.2
RAMP_PS     = 1e12 * fmax.ramp_s()

AND2_FIELDS = {**FOOTED, "name": AND2, "function": "A & B", "inputs": ["A", "B"],
               "nearest_kit": "sg13g2_and2_1", "ports": ["X", "A", "B", "CLK", "VDD", "VSS"]}

# Synthetic waves in whole picoseconds: a 1 ns clock with 20 ps edges, two
# evaluate windows from 510 to 1010 and 1510 to 2010 ps (50% points).
EDGE_PS     = 20


def cdl_definition(tmp_path, cdl, fields=FOOTED, **changes):
    """A definition beside a copy of a CDL, as a cell folder holds them."""
    path = write_definition(tmp_path, fields, **changes)
    name = changes.get("name", fields["name"])
    shutil.copyfile(cdl, tmp_path / f"{name}.cdl")
    return read_definition(path)


def cell_definition(cell):
    return read_definition(CELLS / cell / "definition.toml")


def setting_in(tmp_path, corner="tt", vdd=VDD):
    header = (".lib cornerMOSlv.lib mos_tt", ".temp 25", ".option method=gear", f".param vdd={vdd}")
    return Setting(corner, vdd, header, tmp_path / "cell.spice", tmp_path / "run")


# ---------------------------------------------------------------------------
# stack nodes from the CDL
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, nodes", [
    ("pindo_domand2_1",  (StackNode("n1", ("A",), ("B",)),)),
    ("pindo_domao21_1",  (StackNode("n1", ("A1",), ("A2",)),)),
    ("pindo_domao21u_1", (StackNode("n1", ("A1",), ("A2",)),)),
    ("pindo_domao22_1",  (StackNode("n1", ("A1",), ("A2",)), StackNode("n2", ("B1",), ("B2",)))),
])
def test_stack_nodes_of_the_cells(cell, nodes):
    assert droop.read_stack_nodes(cell_definition(cell)) == nodes


@pytest.mark.parametrize("cell", ["pindo_dombuf_1", "pindo_domor2_1"])
def test_cell_without_a_stack_node_fails(cell):
    with pytest.raises(BenchError, match="has no stack node"):
        droop.read_stack_nodes(cell_definition(cell))


def test_written_cdl_without_a_stack_node_fails(tmp_path):
    fields = {**AND2_FIELDS, "name": "pindo_domor2_1", "function": "A | B"}
    definition = cdl_definition(tmp_path, CASES / "droop_no_stack_node.cdl", fields, name="pindo_domor2_1")
    with pytest.raises(BenchError, match="pindo_domor2_1 has no stack node"):
        droop.read_stack_nodes(definition)


@pytest.mark.parametrize("case, message", [
    ("droop_node_off_dyn.cdl",  "stack node n1 has no NMOS to dyn"),
    ("droop_node_off_foot.cdl", "stack node n1 has no NMOS to foot or VSS"),
    ("droop_garbled.cdl",       "MN0 needs drain, gate, source, bulk and model"),
])
def test_stack_node_without_both_devices_fails(tmp_path, case, message):
    definition = cdl_definition(tmp_path, CASES / case, AND2_FIELDS)
    with pytest.raises(BenchError, match=message):
        droop.read_stack_nodes(definition)


def test_missing_cdl_fails(tmp_path):
    definition = read_definition(write_definition(tmp_path, AND2_FIELDS))
    with pytest.raises(BenchError, match="does not exist"):
        droop.read_stack_nodes(definition)


def test_cdl_of_another_cell_fails(tmp_path):
    definition = cdl_definition(tmp_path, CELLS / "pindo_domao21_1" / "pindo_domao21_1.cdl", AND2_FIELDS)
    with pytest.raises(BenchError, match="holds pindo_domao21_1, not pindo_domand2_1"):
        droop.read_stack_nodes(definition)


def test_stack_nodes_in_number_order():
    subckt = read_cdl(CELLS / "pindo_domao22_1" / "pindo_domao22_1.cdl")
    for device in subckt.devices:
        for end in ("drain", "source"):
            if getattr(device, end) == "n1":
                setattr(device, end, "n10")
    assert [node.name for node in stack_nodes(subckt)] == ["n2", "n10"]


# ---------------------------------------------------------------------------
# pattern and rated clock
# ---------------------------------------------------------------------------

def test_pattern_of_the_ao22():
    definition = cell_definition("pindo_domao22_1")
    pattern = pattern_of(definition, droop.read_stack_nodes(definition))
    assert pattern.discharge == {"A1": 0, "A2": 1, "B1": 0, "B2": 1}
    assert pattern.share == {"A1": 1, "A2": 0, "B1": 1, "B2": 0}
    assert (pattern.upper, pattern.lower) == (("A1", "B1"), ("A2", "B2"))


def test_pattern_that_evaluates_fails(tmp_path):
    definition = cdl_definition(tmp_path, CELLS / AND2 / f"{AND2}.cdl", AND2_FIELDS, function="A | B")
    with pytest.raises(BenchError, match="cycle 1 with high B makes A | B true"):
        pattern_of(definition, droop.read_stack_nodes(definition))


def test_stack_gate_that_is_no_input_fails():
    definition = cell_definition(AND2)
    with pytest.raises(BenchError, match="stack gate C is not a data input"):
        pattern_of(definition, (StackNode("n1", ("C",), ("B",)),))


def test_gate_on_both_levels_fails():
    definition = cell_definition("pindo_domao22_1")
    nodes = (StackNode("n1", ("A1",), ("A2",)), StackNode("n2", ("A2",), ("B2",)))
    with pytest.raises(BenchError, match="A2 drives both an upper and a lower stack device"):
        pattern_of(definition, nodes)


@pytest.mark.parametrize("cell, corner, ghz", [
    ("pindo_domao22_1",  "tt", 2.0),
    ("pindo_domao22_1",  "ss", 1.0),
    ("pindo_domao21u_1", "tt", 1.0),
    ("pindo_domao21u_1", "ss", 0.5),
])
def test_rated_clock(cell, corner, ghz):
    assert droop.rated_ghz(cell_definition(cell), corner) == ghz


@pytest.mark.parametrize("corner", ["fh", "ff", "nokit"])
def test_corner_without_a_rated_clock_fails(corner):
    with pytest.raises(BenchError, match=f"no rated clock for footed cells at corner '{corner}'"):
        droop.rated_ghz(cell_definition(AND2), corner)


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def test_data_pulse_has_the_clock_edges():
    # the clock's PULSE: delay T/2, edges of one ramp, width T/2 less a ramp
    period = 0.5e-9
    assert fmax.clock_wave(period) == "PULSE(0 {vdd} 2.5e-10 6.66667e-11 6.66667e-11 1.83333e-10 5e-10)"
    assert droop.data_pulse(period, 0) == "PWL(0 0 2.5e-10 0 3.16667e-10 {vdd} 5e-10 {vdd} 5.66667e-10 0)"
    assert droop.data_pulse(period, 1) == "PWL(0 0 7.5e-10 0 8.16667e-10 {vdd} 1e-09 {vdd} 1.06667e-09 0)"


def test_footed_deck(tmp_path):
    definition = cell_definition("pindo_domao22_1")
    pattern = pattern_of(definition, droop.read_stack_nodes(definition))
    lines = droop.droop_deck(definition, setting_in(tmp_path), pattern, 2.0).splitlines()
    assert lines[0] == "* pindo_domao22_1 droop at tt, 2 GHz, cycle 1 high A2, B2, cycle 2 high A1, B1"
    assert "VCLK CLK 0 PULSE(0 {vdd} 2.5e-10 6.66667e-11 6.66667e-11 1.83333e-10 5e-10)" in lines
    assert "VA2 A2 0 PWL(0 0 2.5e-10 0 3.16667e-10 {vdd} 5e-10 {vdd} 5.66667e-10 0)" in lines
    assert "VB1 B1 0 PWL(0 0 7.5e-10 0 8.16667e-10 {vdd} 1e-09 {vdd} 1.06667e-09 0)" in lines
    assert "CLOAD X 0 1e-14" in lines
    assert "set num_threads=1" in lines
    assert "tran 1e-12 1.25e-09 0 1e-12" in lines
    assert "wrdata waves.txt v(CLK) v(X) v(xdut.dyn)" in lines


def test_unfooted_deck(tmp_path):
    definition = cell_definition("pindo_domao21u_1")
    pattern = pattern_of(definition, droop.read_stack_nodes(definition))
    lines = droop.droop_deck(definition, setting_in(tmp_path), pattern, 1.0).splitlines()
    assert "VCLK2 CLK2 0 PULSE(0 {vdd} 7.5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)" in lines
    assert "VA2 A2 0 PWL(0 0 5e-10 0 5.66667e-10 {vdd} 1e-09 {vdd} 1.06667e-09 0)" in lines
    assert "VA1 A1 0 PWL(0 0 1.5e-09 0 1.56667e-09 {vdd} 2e-09 {vdd} 2.06667e-09 0)" in lines
    assert "VB1 B1 0 0" in lines
    assert "wrdata waves.txt v(CLK) v(CLK2) v(X) v(xdut.dyn)" in lines


def test_pattern_states_are_legal_for_the_unfooted_cell():
    definition = cell_definition("pindo_domao21u_1")
    pattern = pattern_of(definition, droop.read_stack_nodes(definition))
    fmax.check_legal(definition, droop.visited(definition, pattern), "the droop pattern")


# ---------------------------------------------------------------------------
# windows and the lowest dyn
# ---------------------------------------------------------------------------

def clock(cycles=2, end_ps=2600):
    points = [(0, 0.0)]
    for k in range(cycles):
        rise, fall = 500 + 1000 * k, 1000 + 1000 * k
        points += [(rise, 0.0), (rise + EDGE_PS, VDD), (fall, VDD), (fall + EDGE_PS, 0.0)]
    return points + [(end_ps, 0.0)]


def dips(*pairs):
    """dyn at VDD with a 20 ps wide dip to each (picoseconds, volts)."""
    points = [(0, VDD)]
    for at, low in sorted(pairs):
        points += [(at - 10, VDD), (at, low), (at + 10, VDD)]
    return points + [(2600, VDD)]


def and2():
    return cell_definition(AND2)


def judged(dyn, x=None, clock_points=None):
    waves = waves_of(**{"CLK": clock_points or clock(), "X": x or [(0, 0.0), (2600, 0.0)], "xdut.dyn": dyn})
    return judge_waves(waves, and2(), VDD)


def test_window_is_the_second_evaluate():
    found = judged(dips((1600, 1.1)))
    assert found["start"] == pytest.approx(1510e-12)
    assert found["stop"] == pytest.approx(2010e-12)
    assert found["dyn_min"] == pytest.approx(1.1)
    assert found["dyn_at"] == pytest.approx(1600e-12)


def test_first_cycle_and_precharge_are_left_out():
    # deeper dips in cycle 1 and in the precharge between the cycles
    found = judged(dips((700, 0.5), (1250, 0.7), (1600, 1.1)))
    assert found["dyn_min"] == pytest.approx(1.1)


@pytest.mark.parametrize("first, second", [(1.05, 1.15), (1.15, 1.05)])
def test_lowest_of_two_dips_in_cycle_2(first, second):
    found = judged(dips((1600, first), (1800, second)))
    assert found["dyn_min"] == pytest.approx(1.05)
    assert found["dyn_at"] == pytest.approx((1600 if first < second else 1800) * 1e-12)


@pytest.mark.parametrize("first, second", [(0.02, 0.09), (0.09, 0.02)])
def test_highest_x_in_cycle_2(first, second):
    x = [(0, 0.0), (1590, 0.0), (1600, first), (1610, 0.0), (1790, 0.0), (1800, second), (1810, 0.0), (2600, 0.0)]
    assert judged(dips((1600, 1.1)), x)["x_peak"] == pytest.approx(0.09)


def test_dip_while_the_clock_falls():
    # The clock starts to fall half an edge before its 50% point at 2010 ps.
    # The bench's edge is 66.7 ps, so its half is 33.3 ps.
    found = judged(dips((1700, 1.15), (2000, 1.0)))
    assert found["dyn_min"] == pytest.approx(1.15)
    assert found["dyn_at"] == pytest.approx(1700e-12)
    assert found["edge_min"] == pytest.approx(1.0)
    assert found["edge_at"] == pytest.approx(2000e-12)


@pytest.mark.parametrize("at_ps, counted", [(2010 - RAMP_PS / 2 - 1, True), (2010 - RAMP_PS / 2 + 1, False)])
def test_droop_window_ends_where_the_clock_starts_to_fall(at_ps, counted):
    points = [(0, VDD), (at_ps - 0.5, VDD), (at_ps, 1.0), (at_ps + 0.5, VDD), (2600, VDD)]
    found = judge_waves(finely_sampled(points), and2(), VDD)
    assert found["edge_min"] == pytest.approx(1.0)
    assert (found["dyn_min"] == pytest.approx(1.0)) is counted


@pytest.mark.parametrize("at_ps, counted", [(2010 - 1, True), (2010 + 1, False)])
def test_edge_window_ends_at_the_clock_50_percent_point(at_ps, counted):
    points = [(0, VDD), (at_ps - 0.5, VDD), (at_ps, 1.0), (at_ps + 0.5, VDD), (2600, VDD)]
    found = judge_waves(finely_sampled(points), and2(), VDD)
    assert (found["edge_min"] == pytest.approx(1.0)) is counted


def finely_sampled(dyn):
    """Waves on a 0.5 ps grid, so that a dip 1 ps either side of a boundary
    is sampled exactly."""
    stamps = sorted({k * 0.5 for k in range(0, 5201)} | {time for time, _ in dyn})
    values = {"CLK": tuple(level_at(clock(), stamp) for stamp in stamps),
              "X": tuple(0.0 for _ in stamps),
              "xdut.dyn": tuple(level_at(dyn, stamp) for stamp in stamps)}
    return Waves(("CLK", "X", "xdut.dyn"), tuple(stamp * 1e-12 for stamp in stamps), values)


def test_clock_with_a_third_rise_fails():
    with pytest.raises(BenchError, match="CLK crosses VDD/2 3 times rising and 3 times falling, 2 and 2 expected"):
        judged(dips((1600, 1.1)), clock_points=clock(cycles=3, end_ps=3600))


def test_clock_starting_high_fails():
    points = [(0, VDD), (200, VDD), (220, 0.0), (500, 0.0), (520, VDD), (1000, VDD), (1020, 0.0),
              (1500, 0.0), (1520, VDD), (2600, VDD)]
    with pytest.raises(BenchError, match="CLK edges out of order in cycle 0"):
        judged(dips((1600, 1.1)), clock_points=points)


# ---------------------------------------------------------------------------
# figures and the specification's rows
# ---------------------------------------------------------------------------

def result(dyn_min, vm=0.6535, edge_min=None, corner="tt", at=1600e-12, edge_at=1600e-12):
    figures = Droop(corner, 2.0, VDD, vm, 1510e-12, 2010e-12, dyn_min, at,
                    dyn_min if edge_min is None else edge_min, edge_at, 0.005)
    definition = cell_definition("pindo_domao22_1")
    return definition, (pattern_of(definition, droop.read_stack_nodes(definition)), figures)


def figures_of(*arguments, **keywords):
    definition, found = result(*arguments, **keywords)
    return printed_figures("\n".join(droop.report(definition, found)), "droop_domao22")


def test_report_figures():
    figures = figures_of(1.13, vm=0.6535, edge_min=1.1067)
    assert figures == {"droop_mv": pytest.approx(70.0), "dyn_min_v": 1.13, "vm_v": 0.6535,
                       "margin_v": pytest.approx(0.4532), "edge_droop_mv": pytest.approx(93.3),
                       "x_peak_mv": 5.0, "ghz": 2.0}


@pytest.mark.parametrize("dyn_min, edge_min", [(1.13, 1.10), (1.10, 1.13)])
def test_margin_from_the_lower_of_both_windows(dyn_min, edge_min):
    # The edge window holds the clock-high one, so a lower clock-high dip
    # cannot occur on a real run, but the margin must not rely on it.
    assert figures_of(dyn_min, vm=0.6, edge_min=edge_min)["margin_v"] == pytest.approx(0.50)


def test_report_names_the_pattern():
    definition, found = result(1.15)
    text = "\n".join(droop.report(definition, found))
    assert "# stack nodes: n1 (A1 above, A2 below); n2 (B1 above, B2 below)" in text
    assert "# cycle 1 evaluates with A2, B2 high and every other input low" in text
    assert "# cycle 2 evaluates with A1, B1 high and every other input low" in text
    assert ("# lowest dyn while CLK is high at 1600.0 ps, and through its falling edge at 1600.0 ps, "
            "in the window 1510.0 to 2010.0 ps") in text


def test_report_names_both_dips():
    definition, found = result(1.15, edge_min=1.05, edge_at=2000e-12)
    text = "\n".join(droop.report(definition, found))
    assert "# lowest dyn while CLK is high at 1600.0 ps, and through its falling edge at 2000.0 ps" in text


def verdicts(rows, dyn_min, vm=0.6535, corner="tt"):
    figures = figures_of(dyn_min, vm=vm, corner=corner)
    return {row.name: passed for row, _, passed in judge(read_rows(rows), "droop_domao22", figures, corner)}


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("dyn_min, passed", [(VDD - 0.050, True), (VDD - 0.0501, False)])
def test_droop_row_just_past_its_limit(corner, dyn_min, passed):
    assert verdicts(LIMITS, dyn_min, corner=corner) == {"droop_domao22": passed}


@pytest.mark.parametrize("vm, passed", [(1.17 - 0.30, True), (1.17 - 0.2999, False)])
def test_margin_row_just_past_its_limit(vm, passed):
    assert verdicts(ROWS, 1.17, vm=vm)["margin_domao22"] is passed


# ---------------------------------------------------------------------------
# waveform files
# ---------------------------------------------------------------------------

def fake_run(text):
    """run_deck that writes text as the waveform instead of simulating."""
    def run(deck, folder, name="deck"):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if text is not None:
            (Path(folder) / droop.WAVE_FILE).write_text(text)
        return ""
    return run


def run_with(monkeypatch, tmp_path, text):
    monkeypatch.setattr(droop, "run_deck", fake_run(text))
    definition = and2()
    pattern = pattern_of(definition, droop.read_stack_nodes(definition))
    return droop.run_pattern(definition, setting_in(tmp_path), pattern, 2.0, tmp_path / "pattern")


def test_missing_waveform_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no waveform"):
        run_with(monkeypatch, tmp_path, None)


def test_garbled_waveform_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="line 4 is not numeric"):
        run_with(monkeypatch, tmp_path, (CASES / "droop_garbled_waves.txt").read_text())


def test_empty_waveform_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="no waveform written"):
        run_with(monkeypatch, tmp_path, "")


# ---------------------------------------------------------------------------
# switch point
# ---------------------------------------------------------------------------

def sweep(x_of, top=VDD, step=0.01):
    levels = [round(k * step, 6) for k in range(int(round(top / step)) + 1)]
    return Waves(("X", "xdut.dyn"), tuple(levels),
                 {"X": tuple(x_of(level) for level in levels), "xdut.dyn": tuple(levels)})


def inverter(vm, gain=20.0):
    return lambda level: min(VDD, max(0.0, vm - gain * (level - vm)))


def test_switch_point_of_an_inverter():
    assert switch_point.crossing(sweep(inverter(0.65)), "X", VDD) == pytest.approx(0.65, abs=1e-6)


def test_switch_point_sweep_not_reaching_vdd_fails():
    with pytest.raises(BenchError, match="not 0 to 1.2 V"):
        switch_point.crossing(sweep(inverter(0.65), top=1.19), "X", VDD)


@pytest.mark.parametrize("x_low, fails", [(0.1 * VDD, False), (0.1 * VDD + 1e-4, True)])
def test_switch_point_x_must_fall_to_10_pct(x_low, fails):
    levels = sweep(lambda level: max(x_low, inverter(0.65)(level)))
    if fails:
        with pytest.raises(BenchError, match="so it does not switch"):
            switch_point.crossing(levels, "X", VDD)
    else:
        switch_point.crossing(levels, "X", VDD)


def test_switch_point_of_a_source_that_missed_dyn_fails():
    # a new top-level node: dyn follows the sweep and X stays low
    with pytest.raises(BenchError, match="X goes from 0 to 0 V over the sweep"):
        switch_point.crossing(sweep(lambda level: 0.0), "X", VDD)


def test_switch_point_crossing_twice_fails():
    def bumpy(level):
        return VDD if level < 0.3 else 0.2 if level < 0.5 else 0.9 if level < 0.7 else 0.0
    with pytest.raises(BenchError, match="X falls through dyn 2 times over the sweep, once expected"):
        switch_point.crossing(sweep(bumpy), "X", VDD)


def test_switch_point_sweep_header():
    text = " v-sweep        v(X)           v(xdut.dyn)\n 0 1.2 0\n 1.2 0 1.2\n"
    assert read_waves(text, ["X", "xdut.dyn"], "sweep", axis="v-sweep").times == (0.0, 1.2)
    with pytest.raises(BenchError, match="header"):
        read_waves(text.replace("v-sweep", "time"), ["X", "xdut.dyn"], "sweep", axis="v-sweep")


def test_switch_point_deck(tmp_path):
    lines = switch_point.sweep_deck(cell_definition("pindo_domao21u_1"), setting_in(tmp_path)).splitlines()
    assert lines[0] == "* pindo_domao21u_1 switch point at tt, dyn swept with CLK=1 CLK2=1 A1=0 A2=0 B1=0"
    assert {"VCLK CLK 0 {vdd}", "VCLK2 CLK2 0 {vdd}", "VA1 A1 0 0", "VDYN xdut.dyn 0 0"} <= set(lines)
    assert "dc VDYN 0 1.2 0.001" in lines
    assert "wrdata sweep.txt v(X) v(xdut.dyn)" in lines


def test_switch_point_table():
    values = {("pindo_dombuf_1", "tt"): 0.6535, ("pindo_dombuf_1", "ss"): 0.58794}
    assert switch_point.table(["pindo_dombuf_1"], ("tt", "ss"), values).splitlines() == [
        "Cell             V_M tt V   V_M ss V",
        "--------------  ---------  ---------",
        "pindo_dombuf_1      0.653      0.588"]


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def run_command(tmp_path, *arguments):
    environment = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    return subprocess.run([sys.executable, "-m", "pindo.benches", "droop", *arguments,
                           "--build", str(tmp_path / "build"), "--cells", str(CELLS)],
                          cwd=REPOSITORY, env=environment, capture_output=True, text=True)


def test_cli_unknown_corner_fails(tmp_path):
    result = run_command(tmp_path, "pindo_domao22_1", "--corner", "nokit")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error: droop pindo_domao22_1: unknown corner 'nokit'" in result.stderr
    assert not (tmp_path / "build").exists()


def test_cli_corner_without_rated_clock_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(command, "own", lambda *arguments: setting_in(tmp_path, corner="fh", vdd=1.32))
    assert command.main(["droop", AND2, "--corner", "fh", "--cells", str(CELLS)]) == 1
    assert "no rated clock for footed cells at corner 'fh'" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_cli_cell_without_stack_node_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(command, "own", lambda *arguments: setting_in(tmp_path))
    assert command.main(["droop", "pindo_dombuf_1", "--corner", "tt", "--cells", str(CELLS)]) == 1
    assert "pindo_dombuf_1 has no stack node" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_cli_not_under_signoff_fails(tmp_path, monkeypatch, capsys):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert command.main(["droop", "pindo_domao22_1", "--cells", str(CELLS)]) == 1
    assert "not run by signoff" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# second method: the lowest dyn and V_M by .meas on the same stimulus
# ---------------------------------------------------------------------------

def test_droop_matches_meas(ngspice, tmp_path):
    # Tight enough for a droop of about 90 mV to show a factor of 2 or a
    # swapped sense: both give tens of millivolts of difference.
    extracted(AND2_SPICE)
    definition = and2()
    typical = own_setting("tt", AND2, "droop", tmp_path / "plain")
    pattern = pattern_of(definition, droop.read_stack_nodes(definition))
    assert_same_stimulus(DROOP_DECK, droop.droop_deck(definition, typical, pattern, 2.0))

    figures, text = bench_figures(tmp_path, "droop", "tt", AND2, AND2_SPICE)
    deck = plain.run_plain(DROOP_DECK, typical, [AND2_SPICE], ["dyn_min_v", "droop_mv", "edge_droop_mv"])
    numbers = (f"bench dyn_min_v {figures['dyn_min_v']:.4f}, droop_mv {figures['droop_mv']:.2f} and "
               f"edge_droop_mv {figures['edge_droop_mv']:.2f}, .meas {deck['dyn_min_v']:.4f}, "
               f"{deck['droop_mv']:.2f} and {deck['edge_droop_mv']:.2f}")
    assert abs(figures["dyn_min_v"] - deck["dyn_min_v"]) <= 0.5e-3, numbers
    assert abs(figures["droop_mv"] - deck["droop_mv"]) <= 0.5, numbers
    assert abs(figures["edge_droop_mv"] - deck["edge_droop_mv"]) <= 0.5, numbers
    lowest = min(figures["dyn_min_v"], VDD - figures["edge_droop_mv"] / 1e3)
    assert figures["margin_v"] == pytest.approx(lowest - figures["vm_v"], abs=2e-4)


def test_switch_point_matches_meas(ngspice, tmp_path):
    extracted(AND2_SPICE)
    typical = own_setting("tt", AND2, "switch_point", tmp_path / "bench")
    sweep_text = switch_point.sweep_deck(and2(), typical)
    bench_lines = {line.lstrip(".") for line in sweep_text.splitlines()}
    for line in SWITCH_DECK.read_text().splitlines():
        if line.startswith(("V", "X", ".dc")):
            assert line.lstrip(".") in bench_lines, f"{line!r} is not in the bench's sweep"

    bench = switch_point.switch_point(and2(), typical, typical.folder)
    deck = plain.run_plain(SWITCH_DECK, replace(typical, folder=tmp_path / "plain"), [AND2_SPICE], ["vm_v"])
    assert abs(bench - deck["vm_v"]) <= 0.5e-3, f"bench V_M {bench:.4f} V, .meas {deck['vm_v']:.4f} V"
