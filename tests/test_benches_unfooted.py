# ---------------------------------------------------------------------------
# test_benches_unfooted.py  fmax and hold of the unfooted carry merge
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from definitions import FOOTED, UNFOOTED, write_definition
from pindo.benches import fmax, hold
from pindo.benches.fmax import Trial, Window, clock_windows, delays, judge_windows
from pindo.benches.hold import Part, judge_high, judge_low
from pindo.benches.judge import judge, printed_figures, read_rows
from pindo.benches.setting import BenchError, Setting
from pindo.benches.waves import Waves
from pindo.definition import read_definition

REPOSITORY = Path(__file__).resolve().parents[1]
CELLS      = REPOSITORY / "cells"
LIMITS     = REPOSITORY / "signoff" / "pindo.limits.toml"

VDD        = 1.2
STEP_GHZ   = 9.9 / 4096

# Synthetic waves in whole picoseconds, as in test_benches_fmax.py: CLK has
# 20 ps edges and a 1 ns period, CLK2 lags it by 250 ps, X and dyn swing
# rail to rail in 100 ps.
EDGE_PS    = 20
RAMP_PS    = 100
GRID_PS    = 5
END_PS     = 3600
EVALUATE   = [(510, 1010), (1510, 2010), (2510, 3010)]
PRECHARGE  = [(1260, 1510), (2260, 2510), (3260, 3510)]

B1_HIGH    = {"A1": 0, "A2": 0, "B1": 1}
A_HIGH     = {"A1": 1, "A2": 1, "B1": 0}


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
    stamps = set(range(0, END_PS + 1, GRID_PS))
    for points in waves.values():
        stamps.update(time for time, _ in points)
    stamps = sorted(stamps)
    values = {name: tuple(level_at(points, stamp) for stamp in stamps) for name, points in waves.items()}
    return Waves(tuple(waves), tuple(stamp * 1e-12 for stamp in stamps), values)


def clock_points(lag=0, cycles=3, end_high=True):
    points = [(0, 0.0)]
    for k in range(cycles):
        rise, fall = 500 + lag + 1000 * k, 1000 + lag + 1000 * k
        points += [(rise, 0.0), (rise + EDGE_PS, VDD), (fall, VDD), (fall + EDGE_PS, 0.0)]
    if not end_high:
        return points + [(END_PS, 0.0)]
    last = 500 + lag + 1000 * cycles
    return points + [(last, 0.0), (last + EDGE_PS, VDD), (END_PS, VDD)]


def later_points(lag=250, cycles=3):
    return clock_points(lag, cycles, end_high=False)


def x_points(rise=(200, 200, 200), fall=(150, 150, 150)):
    """X reaches 90% rise[k] ps into evaluate window k, holds through the
    quarter period in which CLK is low and CLK2 high, and reaches 10%
    fall[k] ps after CLK2 falls."""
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


def unfooted_waves(x=None, dyn=None, clock=None, later=None):
    return waves_of(**{"CLK": clock or clock_points(), "CLK2": later or later_points(),
                       "X": x or x_points(), "xdut.dyn": dyn or dyn_points()})


def windows_of(waves):
    return judge_windows(waves, "CLK", "X", VDD, "CLK2")


def cell(name="pindo_domao21u_1"):
    return read_definition(CELLS / name / "definition.toml")


def setting_in(tmp_path, corner="tt", vdd=VDD):
    header = (".lib cornerMOSlv.lib mos_tt", ".temp 25", ".option method=gear", f".param vdd={vdd}")
    return Setting(corner, vdd, header, tmp_path / "pindo_domao21u_1.spice", tmp_path / "run")


# ---------------------------------------------------------------------------
# kinds of cell
# ---------------------------------------------------------------------------

def test_clocking_of_the_carry_merges():
    assert fmax.clocking(cell("pindo_domao21_1")) == "footed"
    assert fmax.clocking(cell()) == "unfooted"
    assert fmax.next_clock(cell("pindo_domao21_1")) is None
    assert fmax.next_clock(cell()) == "CLK2"
    assert fmax.cases(cell("pindo_domao21_1")) == ("falling", "held")
    assert fmax.cases(cell()) == ("falling",)


def test_held_case_of_the_unfooted_cell_fails_without_a_run(tmp_path):
    setting = setting_in(tmp_path)
    with pytest.raises(BenchError, match="^pindo_domao21u_1: the held case is defined for footed cells only$"):
        fmax.fmax_deck(cell(), setting, 1.0, B1_HIGH, "held")
    with pytest.raises(BenchError, match="the held case is defined for footed cells only"):
        fmax.run_trial(cell(), setting, 1.0, B1_HIGH, "held")
    assert not setting.folder.exists()


def test_falling_case_passes_only_legal_states():
    states = fmax.visited_states(cell(), A_HIGH, "falling")
    assert states == [
        {"CLK": 0, "CLK2": 0, "A1": 0, "A2": 0, "B1": 0},
        {"CLK": 1, "CLK2": 0, "A1": 1, "A2": 1, "B1": 0},
        {"CLK": 1, "CLK2": 1, "A1": 1, "A2": 1, "B1": 0},
        {"CLK": 0, "CLK2": 1, "A1": 0, "A2": 0, "B1": 0},
    ]
    assert all(cell().is_legal(levels) for levels in states)


def test_held_data_with_both_clocks_low_is_illegal():
    held = {"CLK": 0, "CLK2": 0, **B1_HIGH}
    assert not cell().is_legal(held)
    with pytest.raises(BenchError, match="^pindo_domao21u_1: a test passes through the illegal state "
                                         "CLK=0 CLK2=0 A1=0 A2=0 B1=1$"):
        fmax.check_legal(cell(), [held], "a test")


def test_illegal_stimulus_fails_before_any_search(tmp_path, monkeypatch):
    # a cell that would refuse data while CLK2 is still low
    definition = read_definition(write_definition(tmp_path, UNFOOTED, legal="CLK2 | !(B1 | A1 & A2)"))
    monkeypatch.setattr(fmax, "search", lambda *_: pytest.fail("searched an illegal stimulus"))
    with pytest.raises(BenchError, match="the falling case of high B1 passes through the illegal state "
                                         "CLK=1 CLK2=0 A1=0 A2=0 B1=1"):
        fmax.run(definition, setting_in(tmp_path))


# ---------------------------------------------------------------------------
# fmax deck
# ---------------------------------------------------------------------------

def test_unfooted_fmax_deck(tmp_path):
    lines = fmax.fmax_deck(cell(), setting_in(tmp_path), 1.0, A_HIGH, "falling").splitlines()
    assert lines[0] == "* pindo_domao21u_1 fmax at tt, 1 GHz, falling case, high A1, A2"
    assert "VCLK CLK 0 PULSE(0 {vdd} 5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)" in lines
    assert "VCLK2 CLK2 0 PULSE(0 {vdd} 7.5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)" in lines
    assert "VA1 A1 0 PULSE(0 {vdd} 5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)" in lines
    assert "VA2 A2 0 PULSE(0 {vdd} 5e-10 6.66667e-11 6.66667e-11 4.33333e-10 1e-09)" in lines
    assert "VB1 B1 0 0" in lines
    assert "XDUT X A1 A2 B1 CLK CLK2 VDD VSS pindo_domao21u_1" in lines
    assert "tran 1e-12 3.56667e-09 0 1e-12" in lines
    assert "wrdata waves.txt v(CLK) v(CLK2) v(X) v(xdut.dyn)" in lines


@pytest.mark.parametrize("ghz, runs", [(3.7499, True), (3.7501, False)])
def test_quarter_period_just_longer_and_just_shorter_than_an_edge(ghz, runs):
    if runs:
        assert set(fmax.clock_waves(cell(), ghz)) == {"CLK", "CLK2"}
    else:
        with pytest.raises(BenchError, match="a quarter period is shorter than the clock's edge"):
            fmax.clock_waves(cell(), ghz)


def test_footed_cell_keeps_its_one_clock():
    assert set(fmax.clock_waves(cell("pindo_domao21_1"), 3.7501)) == {"CLK"}


def test_rate_past_the_quarter_period_fails_without_a_run(tmp_path):
    setting = setting_in(tmp_path)
    trial = fmax.run_trial(cell(), setting, 3.8, B1_HIGH, "falling")
    assert not trial.passed
    assert "a quarter period is shorter than the clock's edge" in trial.note
    assert not setting.folder.exists()


# ---------------------------------------------------------------------------
# windows
# ---------------------------------------------------------------------------

def test_precharge_windows_open_at_the_fall_of_clk2():
    evaluate, precharge = clock_windows(unfooted_waves(), "CLK", VDD, "CLK2")
    assert [time * 1e12 for window in evaluate for time in window] == pytest.approx(sum(EVALUATE, ()))
    assert [time * 1e12 for window in precharge for time in window] == pytest.approx(sum(PRECHARGE, ()))


def test_clean_cycles_pass_every_unfooted_window():
    windows = windows_of(unfooted_waves())
    assert [(window.kind, window.index) for window in windows] == [
        ("evaluate", 0), ("evaluate", 1), ("evaluate", 2),
        ("precharge", 0), ("precharge", 1), ("precharge", 2),
    ]
    assert all(window.passed for window in windows)
    assert windows[0].used["X"] == pytest.approx(200e-12)
    assert windows[3].used["dyn"] == pytest.approx(100e-12)
    assert windows[3].used["X"] == pytest.approx(150e-12)


@pytest.mark.parametrize("offset, passed", [(249, True), (251, False)])
def test_precharge_x_just_inside_and_just_past_the_quarter_period(offset, passed):
    windows = windows_of(unfooted_waves(x=x_points(fall=(150, offset, 150))))
    late = windows[4]
    assert (late.kind, late.index) == ("precharge", 1)
    assert late.passed is passed
    assert late.used["X"] == (pytest.approx(offset * 1e-12) if passed else None)


@pytest.mark.parametrize("offset, passed", [(249, True), (251, False)])
def test_precharge_dyn_just_inside_and_just_past_the_quarter_period(offset, passed):
    windows = windows_of(unfooted_waves(dyn=dyn_points(rise=(100, 100, offset))))
    assert windows[5].passed is passed
    assert Trial(1.0, windows).failed_kinds() == ([] if passed else ["precharge (dyn)"])


@pytest.mark.parametrize("offset, passed", [(499, True), (501, False)])
def test_evaluate_just_inside_and_just_past_the_fall_of_clk(offset, passed):
    windows = windows_of(unfooted_waves(x=x_points(rise=(200, 200, offset))))
    assert windows[2].passed is passed


def test_precharge_counted_from_clk_would_fail_the_footed_reading():
    # X falls 200 ps after CLK2 falls: in time for the unfooted window, but
    # 450 ps after CLK falls, which a window opened by CLK would count
    waves = unfooted_waves(x=x_points(fall=(200, 200, 200)))
    unfooted = windows_of(waves)
    footed = judge_windows(waves, "CLK", "X", VDD)
    assert all(window.passed for window in unfooted)
    assert [window.used["X"] for window in unfooted if window.kind == "precharge"] == pytest.approx([200e-12] * 3)
    assert [window.used["X"] for window in footed if window.kind == "precharge"] == pytest.approx([450e-12] * 3)


def test_x_lost_while_clk_is_low_and_clk2_high_fails_the_precharge_window():
    # X falls 100 ps after CLK falls, before CLK2 does
    x = [(0, 0.0), (620, 0.0), (720, VDD), (1060, VDD), (1160, 0.0)] + x_points()[5:]
    windows = windows_of(unfooted_waves(x=x))
    assert windows[0].passed
    assert windows[3].used["X"] is None
    assert Trial(1.0, windows).failed_kinds() == ["precharge (X)"]


@pytest.mark.parametrize("later, message", [
    (later_points(cycles=2), "^CLK2 crosses VDD/2 2 times rising and 2 times falling, 3 and 3 expected$"),
    (later_points(lag=0), "^CLK2 edges out of order against CLK in cycle 0$"),
    (later_points(lag=-250), "CLK2 edges out of order against CLK in cycle 0"),
    (later_points(lag=520), "CLK2 edges out of order against CLK in cycle 0"),
    ([(0, 0.0), (END_PS, 0.0)], "CLK2 crosses VDD/2 0 times rising and 0 times falling"),
])
def test_wrong_clk2_edges_fail(later, message):
    with pytest.raises(BenchError, match=message):
        windows_of(unfooted_waves(later=later))


def test_missing_clk2_wave_fails():
    waves = waves_of(**{"CLK": clock_points(), "X": x_points(), "xdut.dyn": dyn_points()})
    with pytest.raises(BenchError, match="no waveform 'CLK2'"):
        windows_of(waves)


# ---------------------------------------------------------------------------
# 50% delays
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [
    ((200, 260, 230), (150, 150, 210)),
    ((260, 200, 230), (210, 150, 150)),
    ((230, 200, 260), (150, 210, 150)),
])
def test_delays_from_clk_rising_and_clk2_falling(rise, fall):
    # 50% of X lies 40 ps before its 90% (rising) or 10% (falling) point
    found = delays(unfooted_waves(x=x_points(rise=rise, fall=fall)), "CLK", "X", VDD, "CLK2")
    assert found["evaluate"] == pytest.approx(220e-12)
    assert found["precharge"] == pytest.approx(170e-12)


# ---------------------------------------------------------------------------
# run and figures
# ---------------------------------------------------------------------------

def test_run_searches_each_vector_in_the_falling_case_only(tmp_path, monkeypatch):
    searched, clocks = [], []

    def search(definition, setting, vector, case):
        searched.append((fmax.high_pins(definition, vector), case))
        return Trial(0.1), Trial(1.4), None

    def settled(waves, clock, output, vdd, later=None):
        clocks.append((clock, later))
        return {"evaluate": 100e-12, "precharge": 130e-12}

    monkeypatch.setattr(fmax, "search", search)
    monkeypatch.setattr(fmax, "delays", settled)
    results = fmax.run(cell(), setting_in(tmp_path))
    assert searched == [("B1", "falling"), ("A1, A2", "falling")]
    assert clocks == [("CLK", "CLK2")] * 2
    assert [result["case"] for result in results] == ["falling", "falling"]


def result(vector, ghz, evaluate_s=128e-12, case="falling", dyn_s=99e-12, x_s=175e-12,
           evaluate_delay_s=100e-12, precharge_delay_s=130e-12):
    passing = Trial(ghz, [Window("evaluate", 0, 0.0, 1e-9, {"X": evaluate_s}),
                          Window("precharge", 0, 0.0, 1e-9, {"dyn": dyn_s, "X": x_s})])
    failing = Trial(ghz + STEP_GHZ, [Window("precharge", 0, 0.0, 1e-9, {"dyn": dyn_s, "X": None})])
    return {"case": case, "vector": vector, "first": Trial(0.1), "passing": passing, "failing": failing,
            "delays": {"evaluate": evaluate_delay_s, "precharge": precharge_delay_s}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_takes_the_lower_vector_and_the_longer_delays(order):
    # B1 sets fmax, A1 and A2 have the longer evaluate delay
    pair = [result(B1_HIGH, 1.4535, 97e-12, x_s=172e-12, evaluate_delay_s=72e-12, precharge_delay_s=131e-12),
            result(A_HIGH, 1.4559, 128e-12, x_s=171e-12, evaluate_delay_s=100.4e-12, precharge_delay_s=127e-12)]
    lines = fmax.report(cell(), [pair[index] for index in order])
    assert printed_figures("\n".join(lines), "fmax_domao21u") == {
        "ghz":                1.4535,
        "evaluate_ps":        97.0,
        "precharge_dyn_ps":   99.0,
        "precharge_x_ps":     172.0,
        "evaluate_delay_ps":  100.4,
        "precharge_delay_ps": 131.0,
        "step_ghz":           0.0024,
    }
    assert lines[-1] == "# fmax set by the falling case, high B1"
    assert sum(line.startswith("# falling case, high A1, A2: fmax 1.4559 GHz; the precharge (X) window fails")
               for line in lines) == 1


@pytest.mark.parametrize("searches, message", [
    ([result(B1_HIGH, 1.4)], "the falling case of high A1, A2 is not searched"),
    ([result(B1_HIGH, 1.4), result(A_HIGH, 1.4), result(A_HIGH, 1.4, case="held")],
     "the held case is defined for footed cells only"),
    ([result(B1_HIGH, 1.4), result(A_HIGH, 1.4), result(B1_HIGH, 1.5)],
     "the falling case of high B1 is searched twice"),
    ([result(B1_HIGH, 1.4), result(A_HIGH, 1.4), result({"A1": 1, "A2": 0, "B1": 0}, 1.4)],
     "high A1 is not a least true vector"),
    ([result(B1_HIGH, 1.4), result(A_HIGH, 1.4, case="rising")], "unknown fmax case 'rising'"),
])
def test_unfooted_searches_missing_or_garbled_fail(searches, message):
    with pytest.raises(BenchError, match=f"^pindo_domao21u_1: {message}"):
        fmax.report(cell(), searches)


def test_footed_carry_merge_expects_both_cases():
    footed = cell("pindo_domao21_1")
    searches = [result(B1_HIGH, 2.4), result(A_HIGH, 2.4)]
    with pytest.raises(BenchError, match="^pindo_domao21_1: the held case of high B1 is not searched"):
        fmax.report(footed, searches)
    searches += [result(B1_HIGH, 2.5, case="held"), result(A_HIGH, 2.3, case="held")]
    assert printed_figures("\n".join(fmax.report(footed, searches)), "fmax_domao21")["ghz"] == 2.3


# ---------------------------------------------------------------------------
# fmax rows of the carry merges
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench, corner, ghz, passed", [
    ("fmax_domao21u", "tt", 1.0,        True),
    ("fmax_domao21u", "tt", 1.0 - 1e-4, False),
    ("fmax_domao21u", "ss", 0.5,        True),
    ("fmax_domao21u", "ss", 0.5 - 1e-4, False),
    ("fmax_domao21",  "tt", 2.0,        True),
    ("fmax_domao21",  "tt", 2.0 - 1e-4, False),
    ("fmax_domao21",  "ss", 1.0,        True),
    ("fmax_domao21",  "ss", 1.0 - 1e-4, False),
])
def test_fmax_rows_just_at_and_just_past_their_limits(bench, corner, ghz, passed):
    results = judge(read_rows(LIMITS), bench, {"ghz": ghz}, corner)
    assert [(row.name, ok) for row, _, ok in results] == [(f"{bench}_{corner}", passed)]


# ---------------------------------------------------------------------------
# hold decks
# ---------------------------------------------------------------------------

def test_unfooted_low_deck_holds_both_clocks_high(tmp_path):
    lines = hold.hold_deck(cell(), setting_in(tmp_path), "low").splitlines()
    assert lines[0] == "* pindo_domao21u_1 hold low at tt, inputs at 0.3 V"
    assert "VCLK CLK 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd})" in lines
    assert "VCLK2 CLK2 0 PWL(0 0 1.5e-09 0 1.56667e-09 {vdd})" in lines
    assert ["VA1 A1 0 0.3", "VA2 A2 0 0.3", "VB1 B1 0 0.3"] == [line for line in lines if line.startswith("V") and
                                                              line.split()[1] in ("A1", "A2", "B1")]
    assert "tran 1e-12 1.00157e-06 0 5e-11" in lines
    assert "wrdata waves.txt v(CLK) v(CLK2) v(A1) v(A2) v(B1) v(X)" in lines


def test_unfooted_high_deck(tmp_path):
    lines = hold.hold_deck(cell(), setting_in(tmp_path), "high", B1_HIGH).splitlines()
    assert lines[0] == "* pindo_domao21u_1 hold high at tt, high B1"
    assert "VCLK CLK 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd})" in lines
    assert "VCLK2 CLK2 0 PWL(0 0 1.5e-09 0 1.56667e-09 {vdd})" in lines
    assert "VB1 B1 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd} 3e-09 {vdd} 3.06667e-09 0)" in lines
    assert "VA1 A1 0 0" in lines
    assert "tran 1e-12 2.30667e-08 0 5e-12" in lines


def test_hold_state_deck_drops_clk_with_the_data(tmp_path):
    lines = hold.hold_deck(cell(), setting_in(tmp_path), "state", A_HIGH).splitlines()
    assert lines[0] == "* pindo_domao21u_1 hold state at tt, high A1_A2, CLK falls with the data"
    assert "VCLK CLK 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd} 3e-09 {vdd} 3.06667e-09 0)" in lines
    assert "VCLK2 CLK2 0 PWL(0 0 1.5e-09 0 1.56667e-09 {vdd})" in lines
    assert "VA1 A1 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd} 3e-09 {vdd} 3.06667e-09 0)" in lines
    assert "VA2 A2 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd} 3e-09 {vdd} 3.06667e-09 0)" in lines
    assert "VB1 B1 0 0" in lines
    assert "tran 1e-12 2.30667e-08 0 5e-12" in lines


def test_hold_state_of_a_footed_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="^pindo_dombuf_1: the hold state part is defined for unfooted cells only$"):
        hold.hold_deck(read_definition(write_definition(tmp_path, FOOTED)), setting_in(tmp_path), "state", {"A": 1})


def test_every_hold_state_is_legal():
    for part, vector in (("low", None), ("high", B1_HIGH), ("high", A_HIGH), ("state", B1_HIGH), ("state", A_HIGH)):
        assert all(cell().is_legal(levels) for levels in hold.visited_states(cell(), part, vector)), part
    assert hold.visited_states(cell(), "state", A_HIGH)[-1] == {"CLK": 0, "CLK2": 1, "A1": 0, "A2": 0, "B1": 0}


def test_illegal_hold_state_fails_without_a_run(tmp_path):
    definition = read_definition(write_definition(tmp_path, UNFOOTED, legal="CLK | !CLK2"))
    setting = setting_in(tmp_path)
    with pytest.raises(BenchError, match="hold part high B1, CLK low passes through the illegal state "
                                         "CLK=0 CLK2=1 A1=0 A2=0 B1=0"):
        hold.run_part(definition, setting, "state", B1_HIGH)
    assert not setting.folder.exists()


# ---------------------------------------------------------------------------
# hold judging
# ---------------------------------------------------------------------------

def hold_waves(points, stop):
    stamps = sorted({0.0, stop, *(time for wave in points.values() for time, _ in wave)})
    values = {name: tuple(level_at(wave, stamp) for stamp in stamps) for name, wave in points.items()}
    return Waves(tuple(points), tuple(stamps), values)


def step(at, edge=50e-12):
    return [(0.0, 0.0), (at, 0.0), (at + edge, VDD)]


def test_low_hold_runs_from_clk_to_one_microsecond_after_clk2():
    # the bumps before CLK2 rises and more than 1 us after CLK rises are
    # counted, the one past the hold is not
    x = [(0.0, 0.0), (1.2e-9, 0.0), (1.3e-9, 0.03), (1.4e-9, 0.0),
         (1.0012e-6, 0.0), (1.00125e-6, 0.06), (1.0013e-6, 0.0),
         (1.0016e-6, 0.0), (1.0017e-6, 0.6), (1.0018e-6, 0.0)]
    waves = hold_waves({"CLK": step(1e-9), "CLK2": step(1.5e-9), "X": x}, 1.002e-6)
    part = judge_low(waves, "CLK", "X", VDD, "CLK2")
    assert part.start == pytest.approx(1.025e-9)
    assert part.stop == pytest.approx(1.525e-9 + 1e-6)
    assert part.x_pct == pytest.approx(5.0)
    assert part.passed


def test_low_hold_past_the_limit_before_clk2_rises_fails():
    x = [(0.0, 0.0), (1.2e-9, 0.0), (1.3e-9, 0.12 + 1e-6), (1.4e-9, 0.0)]
    waves = hold_waves({"CLK": step(1e-9), "CLK2": step(1.5e-9), "X": x}, 1.002e-6)
    assert not judge_low(waves, "CLK", "X", VDD, "CLK2").passed


@pytest.mark.parametrize("later, stop, message", [
    (step(0.5e-9), 1.002e-6, "CLK2 rises before CLK"),
    ([(0.0, 0.0), (1.5e-9, 0.0), (1.55e-9, VDD), (2e-9, VDD), (2.05e-9, 0.0)], 1.002e-6,
     "CLK2 crosses 0.6 V 1 times falling, never expected"),
    ([(0.0, 0.0)], 1.002e-6, "CLK2 crosses 0.6 V 0 times rising, once expected"),
    (step(1.5e-9), 1.001e-6, "before the hold ends"),
])
def test_low_hold_with_a_wrong_clk2_fails(later, stop, message):
    waves = hold_waves({"CLK": step(1e-9), "CLK2": later, "X": [(0.0, 0.0)]}, stop)
    with pytest.raises(BenchError, match=message):
        judge_low(waves, "CLK", "X", VDD, "CLK2")


def falling(at, rise_at=1e-9):
    return [(0.0, 0.0), (rise_at, 0.0), (rise_at + 50e-12, VDD), (at, VDD), (at + 50e-12, 0.0)]


@pytest.mark.parametrize("clock_falls, data_falls, start", [(3e-9, 3.2e-9, 3.225e-9), (3.2e-9, 3e-9, 3.225e-9)])
def test_hold_state_runs_from_the_later_of_clk_and_data(clock_falls, data_falls, start):
    # the dip at 3.1 ns comes before the later of the two has fallen
    x = [(0.0, 0.0), (1.1e-9, 0.0), (1.2e-9, VDD), (3.05e-9, VDD), (3.1e-9, 0.3), (3.15e-9, VDD),
         (10e-9, VDD), (10.5e-9, 1.09), (11e-9, VDD)]
    waves = hold_waves({"CLK": falling(clock_falls), "B1": falling(data_falls), "X": x}, 24e-9)
    part = judge_high(waves, ["B1", "CLK"], "X", VDD, "B1", "high B1, CLK low")
    assert (part.kind, part.name) == ("high", "high B1, CLK low")
    assert part.start == pytest.approx(start)
    assert part.x_pct == pytest.approx(100 * 1.09 / VDD)
    assert part.passed


@pytest.mark.parametrize("least, passed", [(0.9 * VDD, True), (0.9 * VDD - 1e-6, False)])
def test_hold_state_just_at_and_just_past_its_limit(least, passed):
    x = [(0.0, VDD), (10e-9, VDD), (10.5e-9, least), (11e-9, VDD)]
    waves = hold_waves({"CLK": falling(3e-9), "B1": falling(3e-9), "X": x}, 24e-9)
    assert judge_high(waves, ["B1", "CLK"], "X", VDD, "B1", "high B1, CLK low").passed is passed


# ---------------------------------------------------------------------------
# hold run and figures
# ---------------------------------------------------------------------------

def test_unfooted_hold_runs_low_high_and_the_hold_state(tmp_path, monkeypatch):
    run = []

    def part(definition, setting, kind, vector=None):
        run.append(hold.part_name(definition, kind, vector))
        return Part("low" if kind == "low" else "high", run[-1], 0.0, 1e-6, 0.5 if kind == "low" else 99.0)

    monkeypatch.setattr(hold, "run_part", part)
    hold.run(cell(), setting_in(tmp_path))
    assert run == ["low", "high B1", "high A1_A2", "high B1, CLK low", "high A1_A2, CLK low"]


def unfooted_parts(state_pct=(99.0, 99.0), high_pct=(99.5, 99.5), low_pct=0.3):
    return [Part("low", "low", 0.0, 1e-6, low_pct),
            Part("high", "high B1", 0.0, 2e-8, high_pct[0]),
            Part("high", "high A1_A2", 0.0, 2e-8, high_pct[1]),
            Part("high", "high B1, CLK low", 0.0, 2e-8, state_pct[0]),
            Part("high", "high A1_A2, CLK low", 0.0, 2e-8, state_pct[1])]


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4), (4, 3, 2, 1, 0)])
def test_hold_state_below_the_high_parts_sets_x_min(order):
    parts = unfooted_parts(state_pct=(97.25, 98.5), high_pct=(99.6, 99.4))
    lines = hold.report(cell(), [parts[index] for index in order])
    assert printed_figures("\n".join(lines), "hold_domao21u") == {"x_peak_pct": 0.3, "x_min_pct": 97.25}
    assert "# high B1, CLK low: X at 97.2500% of VDD, holds" in lines


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4), (4, 3, 2, 1, 0)])
def test_high_part_below_the_hold_state_sets_x_min(order):
    parts = unfooted_parts(state_pct=(99.1, 98.9), high_pct=(99.6, 96.0))
    lines = hold.report(cell(), [parts[index] for index in order])
    assert printed_figures("\n".join(lines), "hold_domao21u")["x_min_pct"] == 96.0


@pytest.mark.parametrize("parts, message", [
    (unfooted_parts()[:4], "hold part 'high A1_A2, CLK low' is not run"),
    (unfooted_parts()[1:], "hold part 'low' is not run"),
    (unfooted_parts() + [Part("high", "high B1, CLK low", 0.0, 2e-8, 99.0)],
     "hold part 'high B1, CLK low' is run twice"),
    (unfooted_parts() + [Part("high", "high A1", 0.0, 2e-8, 99.0)], "hold part 'high A1' is not one the cell runs"),
])
def test_unfooted_hold_parts_missing_or_garbled_fail(parts, message):
    with pytest.raises(BenchError, match=f"^pindo_domao21u_1: {message}$"):
        hold.report(cell(), parts)


def test_footed_hold_with_a_hold_state_part_fails():
    parts = [Part("low", "low", 0.0, 1e-6, 0.2), Part("high", "high B1", 0.0, 2e-8, 99.0),
             Part("high", "high A1_A2", 0.0, 2e-8, 99.0), Part("high", "high B1, CLK low", 0.0, 2e-8, 99.0)]
    with pytest.raises(BenchError, match="'high B1, CLK low' is not one the cell runs"):
        hold.report(cell("pindo_domao21_1"), parts)
    assert printed_figures("\n".join(hold.report(cell("pindo_domao21_1"), parts[:3])), "hold_domao21") == {
        "x_peak_pct": 0.2, "x_min_pct": 99.0}


@pytest.mark.parametrize("low, state, verdicts", [
    (10.0, 90.0, {"hold_low_domao21u": True, "hold_high_domao21u": True}),
    (10.0001, 90.0, {"hold_low_domao21u": False, "hold_high_domao21u": True}),
    (10.0, 89.9999, {"hold_low_domao21u": True, "hold_high_domao21u": False}),
])
def test_unfooted_hold_rows_just_past_their_limits(low, state, verdicts):
    parts = unfooted_parts(state_pct=(99.0, state), low_pct=low)
    figures = printed_figures("\n".join(hold.report(cell(), parts)), "hold_domao21u")
    found = {row.name: passed for row, _, passed in judge(read_rows(LIMITS), "hold_domao21u", figures, "fh")}
    assert found == verdicts
