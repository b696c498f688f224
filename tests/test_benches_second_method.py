# ---------------------------------------------------------------------------
# test_benches_second_method.py  fmax and hold figures checked a second way
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from pindo.benches import fmax, hold, plain, schematic, setting
from pindo.benches.judge import printed_figures
from pindo.characterise import deck as decks
from pindo.characterise.corners import corner
from pindo.definition import read_definition

REPOSITORY  = Path(__file__).resolve().parents[1]
CASES       = REPOSITORY / "tests" / "cases" / "benches"
BUILD       = REPOSITORY / "build"
CELL        = "pindo_dombuf_1"
DEFINITION  = REPOSITORY / "cells" / CELL / "definition.toml"
EXTRACTED   = BUILD / "extracted" / f"{CELL}.spice"
KIT_SPICE   = BUILD / "extracted" / "sg13g2_buf_1.spice"
KIT_BUF     = REPOSITORY / "benches" / "kit_buf.sp"
OR2         = "pindo_domor2_1"
OR2_SPICE   = BUILD / "extracted" / f"{OR2}.spice"
KIT_OR2     = REPOSITORY / "benches" / "kit_or2.sp"
KIT_OR2_NET = BUILD / "extracted" / "sg13g2_or2_1.spice"
WINDOW_DECK = CASES / "fmax_window_1ghz.sp"
HELD_DECK   = CASES / "fmax_held_1ghz.sp"
HIGH_DECK   = CASES / "hold_high.sp"
LOW_DECK    = CASES / "hold_low.sp"
CELLS       = REPOSITORY / "cells"
AO21        = "pindo_domao21_1"
AO21U       = "pindo_domao21u_1"
AO21U_DECK  = CASES / "fmax_unfooted_window_1ghz.sp"
KIT_A21O    = REPOSITORY / "benches" / "kit_a21o.sp"
KIT_A21O_NET = BUILD / "extracted" / "sg13g2_a21o_1.spice"
B1_HIGH     = {"A1": 0, "A2": 0, "B1": 1}

STEP_GHZ    = 9.9 / 4096
WINDOW_GHZ  = 1.0
SLACK_PS    = 1.0
DELAY_PS    = 1.0
WINDOW_PS   = 1.0
HOLD_PCT    = 0.05

# CLK2 rises with CLK in kit_a21o and a quarter period later in the fmax
# bench, which moves the unfooted evaluate delay by 0.9 ps at tt.
UNFOOTED_PS = 2.0

# Printed figures are rounded to 0.1 ps and 0.0001 GHz, which can put a window
# time that fills its half period up to 0.053 ps past the printed half period.
ROUNDING_PS = 0.06


def extracted(*paths):
    for path in paths:
        if not path.is_file():
            pytest.fail(f"{path} not found; run make build, which extracts it with signoff extract")


def own_setting(corner, cell, bench, folder):
    return replace(setting.own(corner, cell, bench, BUILD), folder=folder)


# ---------------------------------------------------------------------------
# benches run as signoff runs them
# ---------------------------------------------------------------------------

def bench_figures(tmp_path, bench, corner, cell=CELL, netlist=EXTRACTED):
    """The bench command's printed figures, run with the signoff variables
    on the extracted netlist and the characteriser's header for the corner."""
    chosen = own_setting(corner, cell, bench, tmp_path / "bench")
    header = tmp_path / "header.sp"
    header.write_text("\n".join(chosen.header) + "\n")
    environment = {**os.environ,
                   "PDK_ROOT":        os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "SIGNOFF_CORNER":  chosen.corner,
                   "SIGNOFF_VDD":     str(chosen.vdd),
                   "SIGNOFF_HEADER":  str(header),
                   "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR":     str(chosen.folder)}
    result = subprocess.run([sys.executable, "-m", "pindo.benches", bench, cell],
                            cwd=REPOSITORY, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, f"{bench} {cell} at {corner} failed: {result.stderr.strip()}"
    return printed_figures(result.stdout, f"{bench} {cell}"), result.stdout


def assert_same_stimulus(deck, bench_text):
    """Every element and the transient line of the plain deck must appear
    in the bench's own deck."""
    bench_lines = {line.lstrip(".") for line in bench_text.splitlines()}
    for line in deck.read_text().splitlines():
        if line.startswith(("V", "C", "X", ".tran")):
            assert line.lstrip(".") in bench_lines, f"{deck.name}: {line!r} is not in the bench's deck"


# ---------------------------------------------------------------------------
# fmax rate against its window times
# ---------------------------------------------------------------------------

def test_fmax_half_period_holds_the_slowest_window(ngspice, tmp_path):
    extracted(EXTRACTED)
    figures, text = bench_figures(tmp_path, "fmax", "tt")
    ghz = figures["ghz"]
    slowest = max(figures["evaluate_ps"], figures["precharge_dyn_ps"], figures["precharge_x_ps"])
    half_ps = 500 / ghz
    change_ps = half_ps - 500 / (ghz + STEP_GHZ)
    numbers = (f"{ghz:.4f} GHz gives a half period of {half_ps:.2f} ps, slowest window {slowest:.1f} ps "
               f"(evaluate {figures['evaluate_ps']:.1f}, dyn {figures['precharge_dyn_ps']:.1f}, "
               f"X {figures['precharge_x_ps']:.1f}), one step changes the half period by {change_ps:.2f} ps")

    assert "window fails at" in text, f"the search found no failing rate above {ghz:.4f} GHz:\n{text}"
    assert half_ps + ROUNDING_PS >= slowest, f"a window outlasts its half period: {numbers}"
    assert half_ps <= slowest + change_ps + SLACK_PS, f"the search stopped short: {numbers}"


# ---------------------------------------------------------------------------
# evaluate delay against the kit_buf deck
# ---------------------------------------------------------------------------

def test_fmax_evaluate_delay_matches_the_kit_buf_deck(ngspice, tmp_path):
    extracted(EXTRACTED, KIT_SPICE)
    figures, _ = bench_figures(tmp_path, "fmax", "tt")

    typical = own_setting("tt", "sg13g2_buf_1", "kit_buf", tmp_path / "kit")
    deck = plain.run_plain(KIT_BUF, typical, [KIT_SPICE, EXTRACTED], ["evaluate_ps"])

    bench_ps, deck_ps = figures["evaluate_delay_ps"], deck["evaluate_ps"]
    assert abs(bench_ps - deck_ps) <= DELAY_PS, \
        f"fmax evaluate_delay_ps {bench_ps:.1f} against kit_buf evaluate_ps {deck_ps:.2f}, tolerance {DELAY_PS} ps"


def test_fmax_worst_input_matches_the_kit_or2_deck(ngspice, tmp_path):
    # The bench keeps the slower of its two vectors (A alone, B alone); the
    # deck measures each input on its own domino OR2 and takes the larger.
    extracted(OR2_SPICE, KIT_OR2_NET)
    figures, _ = bench_figures(tmp_path, "fmax", "tt", OR2, OR2_SPICE)

    typical = own_setting("tt", "sg13g2_or2_1", "kit_or2", tmp_path / "kit")
    deck = plain.run_plain(KIT_OR2, typical, [KIT_OR2_NET, OR2_SPICE],
                           ["a_evaluate_s", "b_evaluate_s", "evaluate_ps"])

    bench_ps, deck_ps = figures["evaluate_delay_ps"], deck["evaluate_ps"]
    numbers = (f"fmax evaluate_delay_ps {bench_ps:.1f} against kit_or2 evaluate_ps {deck_ps:.2f} "
               f"(A {deck['a_evaluate_s'] * 1e12:.2f}, B {deck['b_evaluate_s'] * 1e12:.2f}), tolerance {DELAY_PS} ps")
    assert abs(bench_ps - deck_ps) <= DELAY_PS, numbers


# ---------------------------------------------------------------------------
# precharge window at 1.0 GHz against .meas
# ---------------------------------------------------------------------------

def window_trial(tmp_path, deck, case):
    """The fmax bench's own run at 1.0 GHz with A high, after its deck is
    checked to hold every element of the plain deck."""
    extracted(EXTRACTED)
    definition = read_definition(DEFINITION)
    typical = own_setting("tt", CELL, "fmax", tmp_path / "bench")
    assert_same_stimulus(deck, fmax.fmax_deck(definition, typical, WINDOW_GHZ, {"A": 1}, case))
    return typical, fmax.run_trial(definition, typical, WINDOW_GHZ, {"A": 1}, case)


def test_precharge_window_matches_meas(ngspice, tmp_path):
    typical, trial = window_trial(tmp_path, WINDOW_DECK, "falling")
    second = [window for window in trial.windows if window.kind == "precharge" and window.index == 1]
    assert len(second) == 1, f"no single second precharge window in {trial.windows}"
    bench = {what: used * 1e12 for what, used in second[0].used.items() if used is not None}
    assert set(bench) == {"dyn", "X"}, f"the second precharge window was not completed: {second[0].used}"

    deck = plain.run_plain(WINDOW_DECK, replace(typical, folder=tmp_path / "plain"), [EXTRACTED],
                           ["precharge_x_ps", "precharge_dyn_ps"])
    numbers = (f"bench X {bench['X']:.2f} ps and dyn {bench['dyn']:.2f} ps, .meas X "
               f"{deck['precharge_x_ps']:.2f} ps and dyn {deck['precharge_dyn_ps']:.2f} ps")
    assert abs(bench["X"] - deck["precharge_x_ps"]) <= WINDOW_PS, numbers
    assert abs(bench["dyn"] - deck["precharge_dyn_ps"]) <= WINDOW_PS, numbers


# ---------------------------------------------------------------------------
# held case at 1.0 GHz against .meas
# ---------------------------------------------------------------------------

def test_held_windows_match_meas(ngspice, tmp_path):
    typical, trial = window_trial(tmp_path, HELD_DECK, "held")
    second = {window.kind: window for window in trial.windows if window.index == 1}
    assert set(second) == {"evaluate", "precharge"}, f"no second windows in {trial.windows}"
    assert second["evaluate"].passed and second["precharge"].passed, \
        f"the second windows were not completed: {second['evaluate'].used} {second['precharge'].used}"
    bench = {"evaluate_x_ps":    second["evaluate"].used["X"] * 1e12,
             "precharge_x_ps":   second["precharge"].used["X"] * 1e12,
             "precharge_dyn_ps": second["precharge"].used["dyn"] * 1e12}

    deck = plain.run_plain(HELD_DECK, replace(typical, folder=tmp_path / "plain"), [EXTRACTED], list(bench))
    numbers = ", ".join(f"{name} bench {bench[name]:.2f} and .meas {deck[name]:.2f}" for name in bench)
    for name in bench:
        assert abs(bench[name] - deck[name]) <= WINDOW_PS, f"{name} off by more than {WINDOW_PS} ps: {numbers}"


# ---------------------------------------------------------------------------
# hold at ss against .meas
# ---------------------------------------------------------------------------

def test_hold_figures_match_meas(ngspice, tmp_path):
    extracted(EXTRACTED)
    definition = read_definition(DEFINITION)
    slow = own_setting("ss", CELL, "hold", tmp_path / "plain")
    assert_same_stimulus(HIGH_DECK, hold.hold_deck(definition, slow, "high", {"A": 1}))
    assert_same_stimulus(LOW_DECK, hold.hold_deck(definition, slow, "low"))

    figures, _ = bench_figures(tmp_path, "hold", "ss")
    high = plain.run_plain(HIGH_DECK, slow, [EXTRACTED], ["x_min_pct"])
    low = plain.run_plain(LOW_DECK, slow, [EXTRACTED], ["x_peak_pct"])

    assert abs(figures["x_min_pct"] - high["x_min_pct"]) <= HOLD_PCT, \
        f"hold x_min_pct {figures['x_min_pct']:.4f} against .meas {high['x_min_pct']:.4f}, tolerance {HOLD_PCT}"
    assert abs(figures["x_peak_pct"] - low["x_peak_pct"]) <= HOLD_PCT, \
        f"hold x_peak_pct {figures['x_peak_pct']:.4f} against .meas {low['x_peak_pct']:.4f}, tolerance {HOLD_PCT}"


# ---------------------------------------------------------------------------
# unfooted precharge window at 1.0 GHz against .meas
# ---------------------------------------------------------------------------

def schematic_setting(tmp_path, *cells):
    """The typical corner on schematic netlists of the cells. Both methods
    simulate the same netlist, and what is compared is the measurement, so
    the schematic stands in for the layout."""
    for cell in cells:
        text = schematic.standin_text(CELLS, cell, "tests/test_benches_second_method.py")
        (tmp_path / f"{cell}.spice").write_text(text)
    typical = corner("tt")
    return setting.Setting("tt", typical.vdd, tuple(decks.corner_lines(typical)),
                           tmp_path / f"{cells[0]}.spice", tmp_path / "bench")


def test_unfooted_precharge_window_matches_meas(ngspice, tmp_path):
    definition = read_definition(CELLS / AO21U / "definition.toml")
    typical = schematic_setting(tmp_path, AO21U)
    assert_same_stimulus(AO21U_DECK, fmax.fmax_deck(definition, typical, WINDOW_GHZ, B1_HIGH, "falling"))
    trial = fmax.run_trial(definition, typical, WINDOW_GHZ, B1_HIGH, "falling")
    second = [window for window in trial.windows if window.kind == "precharge" and window.index == 1]
    assert len(second) == 1 and second[0].passed, f"no completed second precharge window in {trial.windows}"
    bench = {"precharge_x_ps":     second[0].used["X"] * 1e12,
             "precharge_dyn_ps":   second[0].used["dyn"] * 1e12,
             "precharge_delay_ps": fmax.delays(trial.waves, "CLK", "X", typical.vdd, "CLK2")["precharge"] * 1e12}

    deck = plain.run_plain(AO21U_DECK, replace(typical, folder=tmp_path / "plain"), [typical.netlist], list(bench))
    numbers = ", ".join(f"{name} bench {bench[name]:.2f} and .meas {deck[name]:.2f}" for name in bench)
    for name in bench:
        assert abs(bench[name] - deck[name]) <= WINDOW_PS, f"{name} off by more than {WINDOW_PS} ps: {numbers}"


# ---------------------------------------------------------------------------
# kit_a21o evaluate delays against the fmax bench
# ---------------------------------------------------------------------------

def test_kit_a21o_evaluate_matches_the_fmax_bench(ngspice, tmp_path):
    # B1 alone on the clock edge is the one input that both benches drive
    # the same way; the deck's A1 and A2 rows switch one pin with the other
    # held high, which no fmax vector does.
    extracted(KIT_A21O_NET)
    typical = schematic_setting(tmp_path, AO21, AO21U)
    names = ["rise_ps", "b1_evaluate_s", "a1_evaluate_s", "a2_evaluate_s", "b1_unfooted_s", "a1_unfooted_s",
             "a2_unfooted_s", "evaluate_ps", "evaluate_unfooted_ps", "lead_ps", "lead_unfooted_ps"]
    deck = plain.run_plain(KIT_A21O, replace(typical, folder=tmp_path / "kit"),
                           [KIT_A21O_NET, tmp_path / f"{AO21}.spice", tmp_path / f"{AO21U}.spice"], names)

    for cell, key, tolerance in ((AO21, "evaluate", DELAY_PS), (AO21U, "unfooted", UNFOOTED_PS)):
        definition = read_definition(CELLS / cell / "definition.toml")
        chosen = replace(typical, netlist=tmp_path / f"{cell}.spice", folder=tmp_path / cell)
        trial = fmax.run_trial(definition, chosen, WINDOW_GHZ, B1_HIGH, "falling")
        bench_ps = fmax.delays(trial.waves, "CLK", "X", chosen.vdd, fmax.next_clock(definition))["evaluate"] * 1e12
        deck_ps = deck[f"b1_{key}_s"] * 1e12
        assert abs(bench_ps - deck_ps) <= tolerance, \
            f"{cell} through B1: fmax bench {bench_ps:.2f} ps, kit_a21o {deck_ps:.2f} ps, tolerance {tolerance} ps"

        slowest = max(deck[f"{pin}_{key}_s"] for pin in ("b1", "a1", "a2")) * 1e12
        evaluate, lead = ("evaluate_ps", "lead_ps") if key == "evaluate" else ("evaluate_unfooted_ps", "lead_unfooted_ps")
        assert deck[evaluate] == pytest.approx(slowest, abs=0.01)
        assert deck[lead] == pytest.approx(deck["rise_ps"] - slowest, abs=0.01)
