# ---------------------------------------------------------------------------
# test_benches_hold.py  hold parts, their judging and the bench command
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from definitions import FOOTED, UNFOOTED, write_definition
from pindo.benches import __main__ as command
from pindo.benches import hold
from pindo.benches.hold import Part, judge_high, judge_low, worst
from pindo.benches.judge import judge, printed_figures, read_rows
from pindo.benches.setting import BenchError, Setting
from pindo.benches.waves import Waves
from pindo.definition import read_definition

REPOSITORY = Path(__file__).resolve().parents[1]
CELLS      = REPOSITORY / "cells"
LIMITS     = REPOSITORY / "signoff" / "pindo.limits.toml"

VDD        = 1.2


# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

def waves_of(points, stop):
    """Waves from (seconds, volts) breakpoints by name, sampled at every
    breakpoint of every wave and at both ends."""
    stamps = sorted({0.0, stop, *(time for wave in points.values() for time, _ in wave)})

    def level(wave, time):
        if time <= wave[0][0]:
            return wave[0][1]
        for (start, low), (end, high) in zip(wave, wave[1:]):
            if start <= time <= end:
                return low if end == start else low + (high - low) * (time - start) / (end - start)
        return wave[-1][1]

    values = {name: tuple(level(wave, stamp) for stamp in stamps) for name, wave in points.items()}
    return Waves(tuple(points), tuple(stamps), values)


def step(at, low=0.0, high=VDD, edge=50e-12):
    return [(0.0, low), (at, low), (at + edge, high)]


def bump(at, height, base=0.0, width=1e-9):
    return [(0.0, base), (at, base), (at + width / 2, height), (at + width, base)]


def setting_in(tmp_path, corner="fh"):
    header = (".lib cornerMOSlv.lib mos_ff", ".temp 125", ".option method=gear", ".param vdd=1.32")
    return Setting(corner, 1.32, header, tmp_path / "pindo_dombuf_1.spice", tmp_path / "run")


# ---------------------------------------------------------------------------
# limits of a part
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, x_pct, passed", [
    ("low",    10.0,            True),
    ("low",    10.0 + 1e-6,     False),
    ("low",    0.287,           True),
    ("low",    45.0,            False),
    ("high A", 90.0,            True),
    ("high A", 90.0 - 1e-6,     False),
    ("high A", 99.466,          True),
    ("high A", 12.0,            False),
])
def test_part_limits(name, x_pct, passed):
    assert Part(name.split()[0], name, 0.0, 1e-6, x_pct).passed is passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_low_is_the_greatest(order):
    pair = [Part("low", "low", 0.0, 1e-6, 0.287), Part("low", "low", 0.0, 1e-6, 4.5)]
    parts = [pair[order[0]], pair[order[1]], Part("high", "high A", 0.0, 1e-6, 50.0)]
    assert worst(parts, "low").x_pct == 4.5


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_high_is_the_least(order):
    pair = [Part("high", "high A", 0.0, 1e-6, 99.466), Part("high", "high B", 0.0, 1e-6, 93.1)]
    parts = [Part("low", "low", 0.0, 1e-6, 60.0), pair[order[0]], pair[order[1]]]
    assert worst(parts, "high").name == "high B"


def test_worst_of_a_part_not_run_fails():
    with pytest.raises(BenchError, match="no high part was run"):
        worst([Part("low", "low", 0.0, 1e-6, 0.3)], "high")


# ---------------------------------------------------------------------------
# part low
# ---------------------------------------------------------------------------

def test_low_peak_inside_the_hold():
    # bumps before CLK rises and after the hold ends are left out
    x = [(0.0, 0.0), (0.3e-9, 0.0), (0.5e-9, 0.9), (0.7e-9, 0.0),
         (500e-9, 0.0), (501e-9, 0.1), (502e-9, 0.0),
         (1.2e-6, 0.0), (1.201e-6, 0.6), (1.202e-6, 0.0)]
    waves = waves_of({"CLK": step(1e-9), "X": x}, 1.3e-6)
    part = judge_low(waves, "CLK", "X", VDD)
    assert part.name == "low"
    assert part.start == pytest.approx(1.025e-9)
    assert part.stop == pytest.approx(1.025e-9 + 1e-6)
    assert part.x_pct == pytest.approx(100 * 0.1 / VDD)
    assert part.passed


def test_low_run_ending_early_fails():
    waves = waves_of({"CLK": step(1e-9), "X": [(0.0, 0.0)]}, 0.9e-6)
    with pytest.raises(BenchError, match="before the hold ends"):
        judge_low(waves, "CLK", "X", VDD)


def test_low_clock_rising_twice_fails():
    clock = [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, VDD), (2e-9, VDD), (2.05e-9, 0.0), (3e-9, 0.0), (3.05e-9, VDD)]
    waves = waves_of({"CLK": clock, "X": [(0.0, 0.0)]}, 1.1e-6)
    with pytest.raises(BenchError, match="CLK crosses 0.6 V 2 times rising, once expected"):
        judge_low(waves, "CLK", "X", VDD)


def test_low_clock_never_rising_fails():
    waves = waves_of({"CLK": [(0.0, 0.0)], "X": [(0.0, 0.0)]}, 1.1e-6)
    with pytest.raises(BenchError, match="CLK crosses 0.6 V 0 times rising"):
        judge_low(waves, "CLK", "X", VDD)


# ---------------------------------------------------------------------------
# part high
# ---------------------------------------------------------------------------

def falling(at):
    return [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, VDD), (at, VDD), (at + 50e-12, 0.0)]


@pytest.mark.parametrize("a_falls, b_falls", [(3e-9, 3.5e-9), (3.5e-9, 3e-9)])
def test_high_holds_from_the_last_fall(a_falls, b_falls):
    # the dip at 3.2 ns comes before the later input has fallen
    x = [(0.0, 0.0), (1.1e-9, 0.0), (1.2e-9, VDD), (3.2e-9, VDD), (3.25e-9, 0.6), (3.3e-9, VDD),
         (10e-9, VDD), (10.5e-9, 1.1), (11e-9, VDD), (30e-9, VDD), (30.5e-9, 0.2)]
    waves = waves_of({"A1": falling(a_falls), "A2": falling(b_falls), "X": x}, 30.6e-9)
    part = judge_high(waves, ["A1", "A2"], "X", VDD, "A1_A2")
    assert part.name == "high A1_A2"
    assert part.start == pytest.approx(3.525e-9)
    assert part.x_pct == pytest.approx(100 * 1.1 / VDD)
    assert part.passed


def test_high_input_falling_twice_fails():
    pin = falling(3e-9) + [(4e-9, 0.0), (4.05e-9, VDD), (5e-9, VDD), (5.05e-9, 0.0)]
    waves = waves_of({"A": pin, "X": [(0.0, VDD)]}, 30e-9)
    with pytest.raises(BenchError, match="A crosses 0.6 V 2 times falling, once expected"):
        judge_high(waves, ["A"], "X", VDD, "A")


def test_high_run_ending_early_fails():
    waves = waves_of({"A": falling(3e-9), "X": [(0.0, VDD)]}, 20e-9)
    with pytest.raises(BenchError, match="before the hold ends"):
        judge_high(waves, ["A"], "X", VDD, "A")


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

def test_low_deck(tmp_path):
    definition = read_definition(write_definition(tmp_path, FOOTED))
    lines = hold.hold_deck(definition, setting_in(tmp_path), "low").splitlines()
    assert lines[0] == "* pindo_dombuf_1 hold low at fh, inputs at 0.3 V"
    assert "VA A 0 0.3" in lines
    assert "VCLK CLK 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd})" in lines
    assert "set num_threads=1" in lines
    assert "tran 1e-12 1.00107e-06 0 5e-11" in lines
    assert "wrdata waves.txt v(CLK) v(A) v(X)" in lines


def test_high_deck(tmp_path):
    definition = read_definition(write_definition(tmp_path, FOOTED))
    lines = hold.hold_deck(definition, setting_in(tmp_path), "high", {"A": 1}).splitlines()
    assert lines[0] == "* pindo_dombuf_1 hold high at fh, high A"
    assert "VA A 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd} 3e-09 {vdd} 3.06667e-09 0)" in lines
    assert "set num_threads=1" in lines
    assert "tran 1e-12 2.30667e-08 0 5e-12" in lines


def test_unknown_part_fails(tmp_path):
    definition = read_definition(write_definition(tmp_path, FOOTED))
    with pytest.raises(BenchError, match="unknown hold part 'middle'"):
        hold.hold_deck(definition, setting_in(tmp_path), "middle")


def test_cell_of_another_clocking_has_no_hold_bench(tmp_path):
    definition = read_definition(write_definition(tmp_path, UNFOOTED, precharge="!CLK | !CLK2"))
    with pytest.raises(BenchError, match="defined for footed cells with one clock and unfooted cells with two"):
        hold.run(definition, setting_in(tmp_path))
    assert not setting_in(tmp_path).folder.exists()


# ---------------------------------------------------------------------------
# report against the limits
# ---------------------------------------------------------------------------

def judged(parts):
    definition = read_definition(CELLS / "pindo_dombuf_1" / "definition.toml")
    figures = printed_figures("\n".join(hold.report(definition, parts)), "hold_dombuf")
    return figures, {row.name: passed for row, _, passed in judge(read_rows(LIMITS), "hold_dombuf", figures, "fh")}


def test_report_within_the_limits():
    figures, verdicts = judged([Part("low", "low", 0.0, 1e-6, 0.287), Part("high", "high A", 0.0, 1e-6, 99.466)])
    assert figures == {"x_peak_pct": 0.287, "x_min_pct": 99.466}
    assert verdicts == {"hold_low_dombuf": True, "hold_high_dombuf": True}


@pytest.mark.parametrize("low, high, verdicts", [
    (10.0001, 90.0, {"hold_low_dombuf": False, "hold_high_dombuf": True}),
    (10.0, 89.9999, {"hold_low_dombuf": True, "hold_high_dombuf": False}),
])
def test_report_just_past_the_limits(low, high, verdicts):
    assert judged([Part("low", "low", 0.0, 1e-6, low), Part("high", "high A", 0.0, 1e-6, high)])[1] == verdicts


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def test_cli_wrong_corner_fails(tmp_path):
    environment = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    result = subprocess.run([sys.executable, "-m", "pindo.benches", "hold", "pindo_dombuf_1", "--corner", "nokit",
                             "--build", str(tmp_path / "build"), "--cells", str(CELLS)],
                            cwd=REPOSITORY, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error: hold pindo_dombuf_1: unknown corner 'nokit'" in result.stderr
    assert not (tmp_path / "build").exists()


def run_hold_command(tmp_path, monkeypatch, parts):
    monkeypatch.setattr(command, "own", lambda *arguments: setting_in(tmp_path))
    monkeypatch.setattr(hold, "run", lambda definition, setting: parts)
    return command.main(["hold", "pindo_dombuf_1", "--corner", "fh", "--cells", str(CELLS),
                         "--build", str(tmp_path / "build"), "--limits", str(LIMITS)])


def test_cli_passes_within_the_limits(tmp_path, monkeypatch, capsys):
    parts = [Part("low", "low", 0.0, 1e-6, 0.287), Part("high", "high A", 0.0, 1e-6, 99.466)]
    assert run_hold_command(tmp_path, monkeypatch, parts) == 0
    output = capsys.readouterr().out
    assert "pass hold_low_dombuf at fh: 0.287 % of VDD (at most 10)" in output
    assert "pass hold_high_dombuf at fh: 99.466 % of VDD (at least 90)" in output


def test_cli_fails_past_a_limit(tmp_path, monkeypatch, capsys):
    parts = [Part("low", "low", 0.0, 1e-6, 12.5), Part("high", "high A", 0.0, 1e-6, 99.466)]
    assert run_hold_command(tmp_path, monkeypatch, parts) == 1
    assert "FAIL hold_low_dombuf at fh: 12.5 % of VDD (at most 10)" in capsys.readouterr().out
