# ---------------------------------------------------------------------------
# test_benches_fmax.py  fmax search, clock windows and wrdata waveforms
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from definitions import FOOTED, UNFOOTED, write_definition
from pindo.benches import fmax
from pindo.benches.fmax import Trial, Window, bisect, clock_windows, delays, judge_windows, lowest, reached
from pindo.benches.judge import printed_figures
from pindo.benches.setting import BenchError, Setting
from pindo.benches.waves import Waves, crossings, extreme, read_waves, value_at
from pindo.definition import read_definition

REPOSITORY = Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases" / "benches"

VDD        = 1.2
STEP_GHZ   = 9.9 / 4096
VECTORS    = ["CLK", "X", "xdut.dyn"]
HEADER     = " time           v(CLK)         v(X)           v(xdut.dyn)"

# Synthetic waves are drawn in whole picoseconds so that every breakpoint is
# also a sample. CLK has 20 ps edges and a 1 ns period, X and dyn swing rail
# to rail in 100 ps.
EDGE_PS    = 20
RAMP_PS    = 100
GRID_PS    = 5
END_PS     = 3600
EVALUATE   = [(510, 1010), (1510, 2010), (2510, 3010)]
PRECHARGE  = [(1010, 1510), (2010, 2510), (3010, 3510)]


# ---------------------------------------------------------------------------
# synthetic waves
# ---------------------------------------------------------------------------

def level_at(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low if stop == start else low + (high - low) * (time - start) / (stop - start)
    return points[-1][1]


def waves_of(**waves):
    """Waves sampled on a 5 ps grid and at every breakpoint, from
    (picoseconds, volts) breakpoints by vector name."""
    stamps = set(range(0, END_PS + 1, GRID_PS))
    for points in waves.values():
        stamps.update(time for time, _ in points)
    stamps = sorted(stamps)
    values = {name: tuple(level_at(points, stamp) for stamp in stamps) for name, points in waves.items()}
    return Waves(tuple(waves), tuple(stamp * 1e-12 for stamp in stamps), values)


def clock_points(cycles=3):
    points = [(0, 0.0)]
    for k in range(cycles):
        rise, fall = 500 + 1000 * k, 1000 + 1000 * k
        points += [(rise, 0.0), (rise + EDGE_PS, VDD), (fall, VDD), (fall + EDGE_PS, 0.0)]
    last = 500 + 1000 * cycles
    return points + [(last, 0.0), (last + EDGE_PS, VDD), (END_PS, VDD)]


def x_points(rise=(200, 200, 200), fall=(150, 150, 150)):
    """X reaches 90% rise[k] ps into evaluate window k and 10% fall[k] ps
    into precharge window k."""
    points = [(0, 0.0)]
    for k in range(3):
        begin = EVALUATE[k][0] + rise[k] - 90
        points += [(begin, 0.0), (begin + RAMP_PS, VDD)]
        begin = PRECHARGE[k][0] + fall[k] - 90
        points += [(begin, VDD), (begin + RAMP_PS, 0.0)]
    return points + [(END_PS, 0.0)]


def dyn_points(rise=(100, 100, 100)):
    points = [(0, VDD)]
    for k in range(3):
        begin = EVALUATE[k][0] + 20
        points += [(begin, VDD), (begin + RAMP_PS, 0.0)]
        begin = PRECHARGE[k][0] + rise[k] - 90
        points += [(begin, 0.0), (begin + RAMP_PS, VDD)]
    return points + [(END_PS, VDD)]


def dombuf_waves(x=None, dyn=None, clock=None):
    return waves_of(**{"CLK": clock or clock_points(), "X": x or x_points(), "xdut.dyn": dyn or dyn_points()})


def windows_of(waves):
    return judge_windows(waves, "CLK", "X", VDD)


def window(kind, index, **used):
    return Window(kind, index, 0.0, 1e-9, used)


def wrdata(*rows):
    return "\n".join([HEADER, *rows, ""])


# ---------------------------------------------------------------------------
# wrdata text
# ---------------------------------------------------------------------------

def test_read_waves_by_column():
    text = wrdata(" 0.0000000e+00  0.0000000e+00  1.2992882e-07  1.2000000e+00 ",
                  " 1.0000000e-14  6.0000000e-01  2.0000000e-03  1.1900000e+00 ",
                  " 2.0000000e-14  1.2000000e+00  4.0000000e-03  1.1800000e+00 ")
    waves = read_waves(text, VECTORS, "case")
    assert waves.names == tuple(VECTORS)
    assert waves.times == pytest.approx((0.0, 1e-14, 2e-14))
    assert waves["CLK"] == pytest.approx((0.0, 0.6, 1.2))
    assert waves["X"] == pytest.approx((1.2992882e-07, 2e-3, 4e-3))
    assert waves["xdut.dyn"] == pytest.approx((1.2, 1.19, 1.18))


def test_header_case_is_ignored():
    text = "time v(clk) v(x) v(XDUT.DYN)\n0 0 0 1.2\n1e-12 0 0 1.2\n"
    assert read_waves(text, VECTORS, "case").times == pytest.approx((0.0, 1e-12))


@pytest.mark.parametrize("text, message", [
    ("", "no waveform written"),
    ("\n  \n", "no waveform written"),
    ("time v(CLK) v(X)\n0 0 0\n1e-12 0 0\n", "header 'time v\\(CLK\\) v\\(X\\)'"),
    ("time v(X) v(CLK) v(xdut.dyn)\n0 0 0 0\n1e-12 0 0 0\n", "expected 'time v\\(clk\\) v\\(x\\) v\\(xdut.dyn\\)'"),
    ("v(CLK) v(X) v(xdut.dyn)\n0 0 1.2\n1e-12 0 1.2\n", "header"),
    ("0 0 0 1.2\n1e-12 0 0 1.2\n", "header"),
    (wrdata("0 0 0 1.2", "1e-12 0 0"), "line 3 has 3 columns, 4 expected"),
    (wrdata("0 0 0 1.2", "1e-12 0 0 1.2 7"), "line 3 has 5 columns"),
    (wrdata("0 0 0 1.2", "1e-12 0 abc 1.2"), "line 3 is not numeric"),
    (wrdata("0 0 0 1.2", "1e-12 0 nan 1.2"), "line 3 holds a value that is not finite"),
    (wrdata("0 0 0 1.2", "1e-12 0 0 inf"), "not finite"),
    (wrdata("0 0 0 1.2", "2e-12 0 0 1.2", "1e-12 0 0 1.2"), "time falls at line 4"),
    (wrdata("0 0 0 1.2"), "1 data rows, at least 2 needed"),
])
def test_garbled_wrdata_fails(text, message):
    with pytest.raises(BenchError, match=message):
        read_waves(text, VECTORS, "case")


@pytest.mark.parametrize("case, message", [
    ("header_only.txt", "0 data rows"),
    ("short_row.txt", "line 3 has 3 columns"),
])
def test_garbled_wrdata_file_fails(case, message):
    path = CASES / case
    with pytest.raises(BenchError, match=f"^{path}: {message}"):
        read_waves(path.read_text(), VECTORS, str(path))


def test_missing_vector_fails():
    with pytest.raises(BenchError, match="no waveform 'A' \\(have CLK, X, xdut.dyn\\)"):
        dombuf_waves()["A"]


# ---------------------------------------------------------------------------
# crossings, values and extremes
# ---------------------------------------------------------------------------

TIMES  = (0.0, 1.0, 2.0, 3.0, 4.0)
VALUES = (0.0, 1.0, 0.2, 0.8, 0.0)


def test_crossings_interpolate_each_sense():
    assert crossings(TIMES, VALUES, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert crossings(TIMES, VALUES, 0.5, "fall") == pytest.approx([1.625, 3.375])
    assert crossings(TIMES, VALUES, 1.5, "rise") == []


def test_unknown_sense_fails():
    with pytest.raises(BenchError, match="sense 'up' is neither rise nor fall"):
        crossings(TIMES, VALUES, 0.5, "up")


def test_value_at_interpolates():
    assert value_at(TIMES, VALUES, 0.0) == pytest.approx(0.0)
    assert value_at(TIMES, VALUES, 1.5) == pytest.approx(0.6)
    assert value_at(TIMES, VALUES, 4.0) == pytest.approx(0.0)


@pytest.mark.parametrize("when", [-0.1, 4.1])
def test_value_outside_the_run_fails(when):
    with pytest.raises(BenchError, match="outside the run"):
        value_at(TIMES, VALUES, when)


def test_extreme_counts_the_window_ends():
    assert extreme(TIMES, VALUES, 1.5, 3.5, greatest=True) == pytest.approx(0.8)
    assert extreme(TIMES, VALUES, 1.5, 3.5, greatest=False) == pytest.approx(0.2)
    assert extreme(TIMES, VALUES, 1.25, 1.75, greatest=True) == pytest.approx(0.8)
    assert extreme(TIMES, VALUES, 1.25, 1.75, greatest=False) == pytest.approx(0.4)


# ---------------------------------------------------------------------------
# clock windows
# ---------------------------------------------------------------------------

def test_clock_windows_at_half_vdd():
    evaluate, precharge = clock_windows(dombuf_waves(), "CLK", VDD)
    assert [time * 1e12 for window in evaluate for time in window] == pytest.approx(sum(EVALUATE, ()))
    assert [time * 1e12 for window in precharge for time in window] == pytest.approx(sum(PRECHARGE, ()))


@pytest.mark.parametrize("clock, message", [
    (clock_points(cycles=2), "^CLK crosses VDD/2 3 times rising and 2 times falling, 4 and 3 expected$"),
    (clock_points(cycles=3)[:-2], "crosses VDD/2 3 times rising and 3 times falling"),
    (clock_points(cycles=3)[:-1] + [(3550, VDD), (3570, 0.0), (END_PS, 0.0)], "4 times rising and 4 times falling"),
    ([(0, 0.0), (END_PS, 0.0)], "crosses VDD/2 0 times rising and 0 times falling"),
    ([(0, VDD), (END_PS, VDD)], "0 times rising"),
])
def test_wrong_count_of_clock_edges_fails(clock, message):
    with pytest.raises(BenchError, match=message):
        clock_windows(dombuf_waves(clock=clock), "CLK", VDD)


def test_wrong_clock_edges_fail_the_windows():
    with pytest.raises(BenchError, match="CLK crosses VDD/2 3 times rising and 2 times falling"):
        windows_of(dombuf_waves(clock=clock_points(cycles=2)))


# ---------------------------------------------------------------------------
# evaluate and precharge windows
# ---------------------------------------------------------------------------

def test_clean_cycles_pass_every_window():
    windows = windows_of(dombuf_waves())
    assert [(window.kind, window.index) for window in windows] == [
        ("evaluate", 0), ("evaluate", 1), ("evaluate", 2),
        ("precharge", 0), ("precharge", 1), ("precharge", 2),
    ]
    assert all(window.passed for window in windows)
    assert windows[0].used["X"] == pytest.approx(200e-12)
    assert windows[3].used["dyn"] == pytest.approx(100e-12)
    assert windows[3].used["X"] == pytest.approx(150e-12)


@pytest.mark.parametrize("offset, passed", [(499, True), (501, False)])
def test_evaluate_just_inside_and_just_past_its_end(offset, passed):
    windows = windows_of(dombuf_waves(x=x_points(rise=(200, offset, 200))))
    late = windows[1]
    assert (late.kind, late.index) == ("evaluate", 1)
    assert late.passed is passed
    assert Trial(1.0, windows).passed is passed
    if passed:
        assert late.used["X"] == pytest.approx(499e-12)
    else:
        assert late.worst == ("X", None)
        assert Trial(1.0, windows).failed_kinds() == ["evaluate (X)"]


def test_x_falling_back_before_the_end_fails():
    glitch = [(0, 0.0), (520, 0.0), (620, VDD), (700, VDD), (720, 0.5 * VDD), (1100, 0.5 * VDD), (1150, 0.0)]
    windows = windows_of(dombuf_waves(x=glitch + x_points()[5:]))
    assert not windows[0].passed
    assert windows[0].used == {"X": None}
    assert all(window.passed for window in windows[1:])
    assert Trial(1.0, windows).failed_kinds() == ["evaluate (X)"]


@pytest.mark.parametrize("offset, passed", [(499, True), (501, False)])
def test_precharge_x_just_inside_and_just_past_its_end(offset, passed):
    windows = windows_of(dombuf_waves(x=x_points(fall=(150, offset, 150))))
    late = windows[4]
    assert (late.kind, late.index) == ("precharge", 1)
    assert late.passed is passed
    assert late.used["dyn"] == pytest.approx(100e-12)


def test_precharge_missing_x_names_x():
    windows = windows_of(dombuf_waves(x=x_points(fall=(150, 501, 150))))
    trial = Trial(1.0, windows)
    chosen, what, seconds = trial.worst("precharge")
    assert (chosen.kind, chosen.index, what, seconds) == ("precharge", 1, "X", None)
    assert chosen.used["dyn"] is not None
    assert trial.failed_kinds() == ["precharge (X)"]


def test_precharge_missing_dyn_names_dyn():
    windows = windows_of(dombuf_waves(dyn=dyn_points(rise=(100, 100, 505))))
    trial = Trial(1.0, windows)
    assert trial.worst("precharge")[1:] == ("dyn", None)
    assert trial.failed_kinds() == ["precharge (dyn)"]


def test_reached_needs_the_level_held_at_the_end():
    times, values = (0.0, 1.0, 2.0, 3.0), (0.0, 1.0, 1.0, 0.0)
    assert reached(times, values, 0.9, "rise", 0.0, 2.0) == pytest.approx(0.9)
    assert reached(times, values, 0.9, "rise", 0.0, 3.0) is None
    assert reached(times, values, 0.9, "rise", 1.0, 2.0) is None


def test_reached_times_the_last_crossing():
    times, values = (0.0, 1.0, 2.0, 3.0, 4.0), (0.0, 1.0, 0.5, 1.0, 1.0)
    assert reached(times, values, 0.9, "rise", 0.0, 4.0) == pytest.approx(2.8)


# ---------------------------------------------------------------------------
# 50% delays
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [
    ((200, 260, 230), (150, 150, 210)),
    ((260, 200, 230), (210, 150, 150)),
    ((230, 200, 260), (150, 210, 150)),
])
def test_delays_take_the_slowest_cycle(rise, fall):
    found = delays(dombuf_waves(x=x_points(rise=rise, fall=fall)), "CLK", "X", VDD)
    assert found["evaluate"] == pytest.approx(220e-12)
    assert found["precharge"] == pytest.approx(170e-12)


def test_delay_without_a_crossing_fails():
    flat = [(0, 0.0), (END_PS, 0.0)]
    with pytest.raises(BenchError, match="X does not cross VDD/2 in the evaluate window"):
        delays(dombuf_waves(x=flat), "CLK", "X", VDD)


# ---------------------------------------------------------------------------
# trials
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_trial_worst_takes_the_slower_evaluate(order):
    pair = [window("evaluate", 0, X=80e-12), window("evaluate", 1, X=150e-12)]
    trial = Trial(1.0, [pair[order[0]], pair[order[1]]])
    chosen, what, seconds = trial.worst("evaluate")
    assert (chosen.index, what, seconds) == (1, "X", 150e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_trial_worst_takes_the_slower_part_of_precharge(order):
    pair = [window("precharge", 0, dyn=30e-12, X=60e-12), window("precharge", 1, dyn=90e-12, X=20e-12)]
    trial = Trial(1.0, [pair[order[0]], pair[order[1]]])
    chosen, what, seconds = trial.worst("precharge")
    assert (chosen.index, what, seconds) == (1, "dyn", 90e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_trial_worst_takes_a_failed_window_first(order):
    pair = [window("precharge", 0, dyn=400e-12, X=450e-12), window("precharge", 1, dyn=20e-12, X=None)]
    trial = Trial(1.0, [pair[order[0]], pair[order[1]]])
    chosen, what, seconds = trial.worst("precharge")
    assert (chosen.index, what, seconds) == (1, "X", None)
    assert not trial.passed


def test_trial_worst_of_a_missing_kind_fails():
    with pytest.raises(BenchError, match="no evaluate window judged"):
        Trial(2.5, [window("precharge", 0, dyn=1e-11, X=1e-11)]).worst("evaluate")


def test_trial_with_a_note_or_no_windows_fails():
    assert not Trial(2.0).passed
    assert not Trial(2.0, [window("evaluate", 0, X=1e-11)], note="no run").passed
    assert Trial(2.0, [window("evaluate", 0, X=1e-11)]).passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_takes_the_slower_vector(order):
    pair = [{"vector": {"A": 1}, "passing": Trial(2.4)}, {"vector": {"B": 1}, "passing": Trial(1.85)}]
    chosen = lowest([pair[order[0]], pair[order[1]]])
    assert chosen["vector"] == {"B": 1}


# ---------------------------------------------------------------------------
# bisection
# ---------------------------------------------------------------------------

def passing_window():
    return window("evaluate", 0, X=1e-11)


def failing_window():
    return window("evaluate", 0, X=None)


def judge_up_to(limit, calls):
    def judge(ghz):
        calls.append(ghz)
        return Trial(ghz, [passing_window() if ghz <= limit else failing_window()])
    return judge


def test_search_constants():
    assert (fmax.LOW_GHZ, fmax.HIGH_GHZ, fmax.STEPS) == (0.1, 10.0, 12)


@pytest.mark.parametrize("limit", [5.05, 5.05 - 1e-9, 0.1 + STEP_GHZ, 2.0, 3.3, 7.49, 9.99])
def test_bisect_lands_within_one_step_below_the_limit(limit):
    calls = []
    first, passing, failing = bisect(judge_up_to(limit, calls))
    assert len(calls) == 13
    assert calls[0] == 0.1
    assert first.ghz == 0.1
    assert limit - STEP_GHZ < passing.ghz <= limit
    assert failing.ghz > limit
    assert failing.ghz - passing.ghz == pytest.approx(STEP_GHZ)


def test_bisect_of_a_cell_that_never_fails():
    calls = []
    first, passing, failing = bisect(judge_up_to(100.0, calls))
    assert len(calls) == 13
    assert failing is None
    assert passing.ghz == pytest.approx(10.0 - STEP_GHZ)


def test_bisect_counts_a_note_as_a_failure():
    def judge(ghz):
        if ghz > 7.5:
            return Trial(ghz, note="a half period is shorter than the clock's edge")
        return Trial(ghz, [passing_window()])
    _, passing, failing = bisect(judge)
    assert 7.5 - STEP_GHZ < passing.ghz <= 7.5
    assert failing.note


def test_cell_failing_at_the_bottom_fails():
    calls = []
    with pytest.raises(BenchError, match="the cell fails at 0.1 GHz, the bottom of the search \\(evaluate \\(X\\)\\)"):
        bisect(judge_up_to(0.05, calls))
    assert calls == [0.1]


@pytest.mark.parametrize("low, high", [(5.0, 5.0), (5.0, 1.0), (0.0, 10.0), (-0.1, 10.0), (float("nan"), 10.0)])
def test_bounds_not_increasing_fail(low, high):
    calls = []
    with pytest.raises(BenchError, match="are not increasing and positive"):
        bisect(judge_up_to(3.0, calls), low, high)
    assert calls == []


# ---------------------------------------------------------------------------
# vectors, decks and report
# ---------------------------------------------------------------------------

def two_input(folder, name, function, inputs):
    path = write_definition(folder, FOOTED, name=name, function=function, inputs=inputs,
                            ports=["X", *inputs, "CLK", "VDD", "VSS"])
    return read_definition(path)


@pytest.mark.parametrize("name, function, inputs, expected", [
    ("pindo_dombuf_1", "A", ["A"], [{"A": 1}]),
    ("pindo_domor2_1", "A | B", ["A", "B"], [{"A": 0, "B": 1}, {"A": 1, "B": 0}]),
    ("pindo_domand2_1", "A & B", ["A", "B"], [{"A": 1, "B": 1}]),
    ("pindo_domao21_1", "B1 | A1 & A2", ["A1", "A2", "B1"],
     [{"A1": 0, "A2": 0, "B1": 1}, {"A1": 1, "A2": 1, "B1": 0}]),
    ("pindo_domao22_1", "A1 & A2 | B1 & B2", ["A1", "A2", "B1", "B2"],
     [{"A1": 0, "A2": 0, "B1": 1, "B2": 1}, {"A1": 1, "A2": 1, "B1": 0, "B2": 0}]),
])
def test_least_true_vectors(tmp_path, name, function, inputs, expected):
    assert fmax.least_true_vectors(two_input(tmp_path, name, function, inputs)) == expected


def test_function_never_true_fails(tmp_path):
    definition = two_input(tmp_path, "pindo_domnever_1", "A & !A", ["A"])
    with pytest.raises(BenchError, match="pindo_domnever_1: the function A & !A is never true"):
        fmax.least_true_vectors(definition)


def setting_in(tmp_path):
    header = (".lib cornerMOSlv.lib mos_tt", ".temp 25", ".option method=gear", ".param vdd=1.2")
    return Setting("tt", VDD, header, tmp_path / "pindo_dombuf_1.spice", tmp_path / "run")


def test_fmax_deck(tmp_path):
    definition = read_definition(write_definition(tmp_path, FOOTED))
    lines = fmax.fmax_deck(definition, setting_in(tmp_path), 2.0, {"A": 1}, "falling").splitlines()
    assert lines[0] == "* pindo_dombuf_1 fmax at tt, 2 GHz, falling case, high A"
    assert lines[1:5] == list(setting_in(tmp_path).header)
    assert lines[5] == f".include {tmp_path / 'pindo_dombuf_1.spice'}"
    assert "VCLK CLK 0 PULSE(0 {vdd} 2.5e-10 6.66667e-11 6.66667e-11 1.83333e-10 5e-10)" in lines
    assert "VA A 0 PULSE(0 {vdd} 2.5e-10 6.66667e-11 6.66667e-11 1.83333e-10 5e-10)" in lines
    assert "CLOAD X 0 1e-14" in lines
    assert "set num_threads=1" in lines
    assert "tran 1e-12 1.81667e-09 0 1e-12" in lines
    assert "wrdata waves.txt v(CLK) v(X) v(xdut.dyn)" in lines


def test_held_deck_rises_with_the_first_clock_edge_and_stays_high(tmp_path):
    # CLK's first edge runs from 2.5e-10 to 2.5e-10 + 6.66667e-11 s
    definition = read_definition(write_definition(tmp_path, FOOTED))
    lines = fmax.fmax_deck(definition, setting_in(tmp_path), 2.0, {"A": 1}, "held").splitlines()
    assert lines[0] == "* pindo_dombuf_1 fmax at tt, 2 GHz, held case, high A"
    assert "VCLK CLK 0 PULSE(0 {vdd} 2.5e-10 6.66667e-11 6.66667e-11 1.83333e-10 5e-10)" in lines
    assert "VA A 0 PWL(0 0 2.5e-10 0 3.16667e-10 {vdd})" in lines
    assert "tran 1e-12 1.81667e-09 0 1e-12" in lines


@pytest.mark.parametrize("case, wave", [
    ("falling", "PULSE(0 {vdd} 5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)"),
    ("held",    "PWL(0 0 5e-10 0 5.66667e-10 {vdd})"),
])
def test_only_the_vectors_high_inputs_move(tmp_path, case, wave):
    definition = two_input(tmp_path, "pindo_domor2_1", "A | B", ["A", "B"])
    lines = fmax.fmax_deck(definition, setting_in(tmp_path), 1.0, {"A": 0, "B": 1}, case).splitlines()
    assert lines[0] == f"* pindo_domor2_1 fmax at tt, 1 GHz, {case} case, high B"
    assert "VA A 0 0" in lines
    assert f"VB B 0 {wave}" in lines


@pytest.mark.parametrize("case", ["rising", "Held", "", None])
def test_unknown_case_fails(tmp_path, case):
    definition = read_definition(write_definition(tmp_path, FOOTED))
    setting = setting_in(tmp_path)
    with pytest.raises(BenchError, match="unknown fmax case .*, expected falling or held"):
        fmax.fmax_deck(definition, setting, 2.0, {"A": 1}, case)
    with pytest.raises(BenchError, match="unknown fmax case"):
        fmax.run_trial(definition, setting, 2.0, {"A": 1}, case)
    assert not setting.folder.exists()


def test_each_case_runs_in_its_own_folder(tmp_path):
    definition = two_input(tmp_path, "pindo_domor2_1", "A | B", ["A", "B"])
    setting = setting_in(tmp_path)
    names = {fmax.run_folder(setting, definition, vector, case, 2.5).name
             for vector in ({"A": 1, "B": 0}, {"A": 0, "B": 1}) for case in fmax.CASES}
    assert names == {"falling_A_2.500000GHz", "held_A_2.500000GHz",
                     "falling_B_2.500000GHz", "held_B_2.500000GHz"}


@pytest.mark.parametrize("case", ["falling", "held"])
def test_rate_past_the_clock_edge_fails_without_a_run(tmp_path, case):
    definition = read_definition(write_definition(tmp_path, FOOTED))
    setting = setting_in(tmp_path)
    trial = fmax.run_trial(definition, setting, 8.0, {"A": 1}, case)
    assert not trial.passed
    assert "a half period is shorter than the clock's edge" in trial.note
    assert not setting.folder.exists()


@pytest.mark.parametrize("fields, changes", [
    (UNFOOTED, {"clocks": ["CLK"], "precharge": "!CLK", "ports": ["X", "A1", "A2", "B1", "CLK", "VDD", "VSS"]}),
    (UNFOOTED, {"precharge": "!CLK | !CLK2"}),
    (FOOTED, {"clocks": ["CLK", "CLK2"], "precharge": "!CLK & !CLK2", "ports": ["X", "A", "CLK", "CLK2", "VDD", "VSS"]}),
    (FOOTED, {"precharge": "CLK"}),
])
def test_cell_of_another_clocking_has_no_fmax_bench(tmp_path, fields, changes):
    definition = read_definition(write_definition(tmp_path, fields, **changes))
    with pytest.raises(BenchError, match="defined for footed cells with one clock and unfooted cells with two"):
        fmax.run(definition, setting_in(tmp_path))
    assert not setting_in(tmp_path).folder.exists()


def test_run_searches_every_vector_in_both_cases(tmp_path, monkeypatch):
    searched = []

    def search(definition, setting, vector, case):
        searched.append((fmax.high_pins(definition, vector), case))
        return Trial(0.1), Trial(2.0), None

    monkeypatch.setattr(fmax, "search", search)
    monkeypatch.setattr(fmax, "delays", lambda *_: {"evaluate": 80e-12, "precharge": 120e-12})
    definition = two_input(tmp_path, "pindo_domor2_1", "A | B", ["A", "B"])
    results = fmax.run(definition, setting_in(tmp_path))
    expected = [("B", "falling"), ("B", "held"), ("A", "falling"), ("A", "held")]
    assert searched == expected
    assert [(fmax.high_pins(definition, result["vector"]), result["case"]) for result in results] == expected


# ---------------------------------------------------------------------------
# figures over vectors and cases
# ---------------------------------------------------------------------------

A_HIGH = {"A": 1, "B": 0}
B_HIGH = {"A": 0, "B": 1}


def result(vector, ghz, evaluate_s=150e-12, case="falling", dyn_s=90e-12, x_s=140e-12,
           evaluate_delay_s=80e-12, precharge_delay_s=184.1e-12):
    passing = Trial(ghz, [window("evaluate", 0, X=evaluate_s),
                          window("precharge", 0, dyn=dyn_s, X=x_s)])
    failing = Trial(ghz + STEP_GHZ, [window("evaluate", 0, X=None)])
    return {"case": case, "vector": vector, "first": Trial(0.1), "passing": passing, "failing": failing,
            "delays": {"evaluate": evaluate_delay_s, "precharge": precharge_delay_s}}


def domor2(tmp_path):
    return two_input(tmp_path, "pindo_domor2_1", "A | B", ["A", "B"])


def dombuf(tmp_path):
    return read_definition(write_definition(tmp_path, FOOTED))


def ordered(items, order):
    return [items[index] for index in order]


def figures_of(lines):
    return printed_figures("\n".join(lines), "fmax")


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_report_prints_the_lowest_vector(tmp_path, order):
    searches = [result(A_HIGH, 2.4, 150e-12, "falling"),
                result(A_HIGH, 2.45, 150e-12, "held"),
                result(B_HIGH, 1.85, 210e-12, "falling", evaluate_delay_s=113.2e-12),
                result(B_HIGH, 2.1, 150e-12, "held")]
    lines = fmax.report(domor2(tmp_path), ordered(searches, order))
    assert printed_figures("\n".join(lines), "fmax_domor2") == {
        "ghz":                1.85,
        "evaluate_ps":        210.0,
        "precharge_dyn_ps":   90.0,
        "precharge_x_ps":     140.0,
        "evaluate_delay_ps":  113.2,
        "precharge_delay_ps": 184.1,
        "step_ghz":           0.0024,
    }
    text = [line for line in lines if line.startswith("#")]
    assert len(text) == 5
    assert sum(line.startswith("# falling case, high B: fmax 1.8500 GHz; the evaluate (X) window fails")
               for line in text) == 1
    assert sum(line.startswith("# held case, high A: fmax 2.4500 GHz") for line in text) == 1
    assert text[-1] == "# fmax set by the falling case, high B"


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_report_takes_each_delay_from_the_slower_vector(tmp_path, order):
    # A sets neither fmax nor the precharge delay, but has the longer evaluate delay
    searches = [result(A_HIGH, 2.4, case="falling", evaluate_delay_s=120e-12, precharge_delay_s=150e-12),
                result(A_HIGH, 2.4, case="held", evaluate_delay_s=119e-12, precharge_delay_s=151e-12),
                result(B_HIGH, 1.85, case="falling", evaluate_delay_s=100e-12, precharge_delay_s=190e-12),
                result(B_HIGH, 1.9, case="held", evaluate_delay_s=101e-12, precharge_delay_s=189e-12)]
    figures = figures_of(fmax.report(domor2(tmp_path), ordered(searches, order)))
    assert figures["ghz"] == 1.85
    assert figures["evaluate_delay_ps"] == 120.0
    assert figures["precharge_delay_ps"] == 190.0


# The two cases cross: the one that sets fmax has the shorter delays and its
# own window times, which the other case must not leak into the figures.
@pytest.mark.parametrize("slow", ["falling", "held"])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_crossing_cases_give_the_lower_rate_and_the_longer_delays(tmp_path, slow, order):
    fast = "held" if slow == "falling" else "falling"
    pair = [result({"A": 1}, 1.9, 230e-12, slow, dyn_s=95e-12, x_s=262e-12,
                   evaluate_delay_s=78.7e-12, precharge_delay_s=123.2e-12),
            result({"A": 1}, 2.9, 160e-12, fast, dyn_s=70e-12, x_s=170e-12,
                   evaluate_delay_s=79.4e-12, precharge_delay_s=134.7e-12)]
    lines = fmax.report(dombuf(tmp_path), ordered(pair, order))
    assert figures_of(lines) == {
        "ghz":                1.9,
        "evaluate_ps":        230.0,
        "precharge_dyn_ps":   95.0,
        "precharge_x_ps":     262.0,
        "evaluate_delay_ps":  79.4,
        "precharge_delay_ps": 134.7,
        "step_ghz":           0.0024,
    }
    assert lines[-1] == f"# fmax set by the {slow} case, high A"
    assert sum(line.startswith(f"# {fast} case, high A: fmax 2.9000 GHz") for line in lines) == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cases_split_the_two_delays(tmp_path, order):
    # held has the longer precharge delay, falling the longer evaluate delay
    pair = [result({"A": 1}, 2.9, case="falling", evaluate_delay_s=81e-12, precharge_delay_s=120e-12),
            result({"A": 1}, 2.8, case="held", evaluate_delay_s=78e-12, precharge_delay_s=135e-12)]
    figures = figures_of(fmax.report(dombuf(tmp_path), ordered(pair, order)))
    assert (figures["ghz"], figures["evaluate_delay_ps"], figures["precharge_delay_ps"]) == (2.8, 81.0, 135.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("slow", ["falling", "held"])
def test_one_step_lower_sets_fmax(tmp_path, slow, order):
    fast = "held" if slow == "falling" else "falling"
    pair = [result({"A": 1}, 2.4 - STEP_GHZ, 210e-12, slow), result({"A": 1}, 2.4, 150e-12, fast)]
    lines = fmax.report(dombuf(tmp_path), ordered(pair, order))
    assert figures_of(lines)["ghz"] == round(2.4 - STEP_GHZ, 4)
    assert figures_of(lines)["evaluate_ps"] == 210.0
    assert lines[-1] == f"# fmax set by the {slow} case, high A"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_delay_a_tenth_of_a_picosecond_longer_is_taken(tmp_path, order):
    pair = [result({"A": 1}, 2.4, case="falling", evaluate_delay_s=80.0e-12, precharge_delay_s=134.6e-12),
            result({"A": 1}, 2.5, case="held", evaluate_delay_s=80.1e-12, precharge_delay_s=134.7e-12)]
    figures = figures_of(fmax.report(dombuf(tmp_path), ordered(pair, order)))
    assert (figures["evaluate_delay_ps"], figures["precharge_delay_ps"]) == (80.1, 134.7)


@pytest.mark.parametrize("order, case, evaluate_ps", [((0, 1), "falling", 150.0), ((1, 0), "held", 210.0)])
def test_equal_rates_keep_the_first_search(tmp_path, order, case, evaluate_ps):
    pair = [result({"A": 1}, 2.4, 150e-12, "falling"), result({"A": 1}, 2.4, 210e-12, "held")]
    lines = fmax.report(dombuf(tmp_path), ordered(pair, order))
    assert figures_of(lines)["evaluate_ps"] == evaluate_ps
    assert lines[-1] == f"# fmax set by the {case} case, high A"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lowest_takes_the_slower_case(order):
    pair = [{"case": "falling", "passing": Trial(2.93)}, {"case": "held", "passing": Trial(2.71)}]
    assert lowest(ordered(pair, order))["case"] == "held"


@pytest.mark.parametrize("searches, message", [
    ([], "the falling case of high A is not searched"),
    ([result({"A": 1}, 2.4, case="falling")], "the held case of high A is not searched"),
    ([result({"A": 1}, 2.4, case="held")], "the falling case of high A is not searched"),
    ([result({"A": 1}, 2.4, case="falling"), result({"A": 1}, 2.4, case="held"),
      result({"A": 1}, 2.5, case="held")], "the held case of high A is searched twice"),
    ([result({"A": 1}, 2.4, case="falling"), result({"A": 1}, 2.4, case="rising")],
     "unknown fmax case 'rising'"),
    ([result({"A": 1}, 2.4, case="falling"), result({"A": 1}, 2.4, case=None)], "unknown fmax case None"),
    ([result({"A": 1}, 2.4, case="falling"), result({"A": 0}, 2.4, case="held")],
     "high none is not a least true vector"),
])
def test_missing_or_garbled_searches_fail(tmp_path, searches, message):
    with pytest.raises(BenchError, match=f"^pindo_dombuf_1: {message}"):
        fmax.report(dombuf(tmp_path), searches)


def test_other_vector_fails_the_report(tmp_path):
    searches = [result(A_HIGH, 2.4, case=case) for case in fmax.CASES]
    searches += [result(B_HIGH, 2.4, case=case) for case in fmax.CASES]
    searches.append(result({"A": 1, "B": 1}, 2.4, case="held"))
    with pytest.raises(BenchError, match="^pindo_domor2_1: high A, B is not a least true vector"):
        fmax.report(domor2(tmp_path), searches)


def test_search_missing_from_its_key_fails(tmp_path):
    searches = [result({"A": 1}, 2.4, case=case) for case in fmax.CASES]
    del searches[1]["case"]
    with pytest.raises(BenchError, match="unknown fmax case None"):
        fmax.report(dombuf(tmp_path), searches)


@pytest.mark.parametrize("choose", [lowest, fmax.slowest_delays])
def test_nothing_to_choose_from_fails(choose):
    with pytest.raises(BenchError, match="no fmax search"):
        choose([])
