# ---------------------------------------------------------------------------
# test_benches_sharing.py  charge-sharing equations and their capacitances
# ---------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import pytest

from test_benches_droop import cell_definition, setting_in
from test_benches_fmax import waves_of
from test_benches_second_method import extracted, own_setting
from pindo.benches import droop, sharing
from pindo.benches.droop import Droop, StackNode
from pindo.benches.judge import printed_figures
from pindo.benches.setting import BenchError
from pindo.cdl import read_cdl
from pindo.characterise.deck import number
from pindo.characterise.ngspice import printed_rows, run_deck

REPOSITORY = Path(__file__).resolve().parents[1]
CELLS      = REPOSITORY / "cells"
BUILD      = REPOSITORY / "build"

VDD        = 1.2
AO22       = "pindo_domao22_1"

# small-signal capacitance against charge over swing
AC_HZ      = 10e6
AC_LEVELS  = 11            # DC levels across the swing, averaged by trapezoid
AC_SHARE   = 0.25


# ---------------------------------------------------------------------------
# the thesis's equations by hand
# ---------------------------------------------------------------------------

def test_equations_against_a_hand_calculation():
    # VDD 1.2 V, C_Int 2 fF, C_Dyn 8 fF, Vtn 0.4 V:
    # (2.5) 1.2 - (2 / 8)(1.2 - 0.4) = 1.2 - 0.25 * 0.8 = 1.0 V
    # (2.6) 1.2 * 8 / (8 + 2) = 0.96 V
    assert sharing.equation_25(1.2, 2e-15, 8e-15, 0.4) == pytest.approx(1.0)
    assert sharing.equation_26(1.2, 2e-15, 8e-15) == pytest.approx(0.96)


def test_equations_with_the_capacitances_swapped():
    # (2.5) 1.2 - (8 / 2)(0.8) = -2.0 V, past the range in which the thesis
    # uses it; (2.6) 1.2 * 2 / 10 = 0.24 V
    assert sharing.equation_25(1.2, 8e-15, 2e-15, 0.4) == pytest.approx(-2.0)
    assert sharing.equation_26(1.2, 8e-15, 2e-15) == pytest.approx(0.24)


@pytest.mark.parametrize("vtn, fails", [(VDD - 1e-9, False), (VDD, True), (1e-9, False), (0.0, True)])
def test_equation_25_vtn_just_past_its_range(vtn, fails):
    if fails:
        with pytest.raises(BenchError, match="not between 0 and VDD"):
            sharing.equation_25(VDD, 2e-15, 8e-15, vtn)
    else:
        sharing.equation_25(VDD, 2e-15, 8e-15, vtn)


@pytest.mark.parametrize("c_int, c_dyn, name", [(0.0, 8e-15, "C_Int"), (2e-15, -1e-18, "C_Dyn")])
def test_equations_need_positive_capacitances(c_int, c_dyn, name):
    with pytest.raises(BenchError, match=f"{name} .* is not positive"):
        sharing.equation_26(VDD, c_int, c_dyn)
    with pytest.raises(BenchError, match=f"{name} .* is not positive"):
        sharing.equation_25(VDD, c_int, c_dyn, 0.4)


# ---------------------------------------------------------------------------
# charge over swing
# ---------------------------------------------------------------------------

def test_capacitance_from_charge():
    # 3 fC delivered into the node (the source integral is -3 fC) over 0.75 V
    assert sharing.capacitance({"n1": -2e-15, "n2": -1e-15}, 0.0, 0.75) == pytest.approx(4e-15)
    # dyn falls: the node gives up 2 fC over -0.5 V
    assert sharing.capacitance({"dyn": 2e-15}, 1.2, 0.7) == pytest.approx(4e-15)


def test_capacitance_of_the_wrong_sign_fails():
    with pytest.raises(BenchError, match="not a positive capacitance"):
        sharing.capacitance({"n1": 1e-15}, 0.0, 0.75)


@pytest.mark.parametrize("swing, fails", [(1e-3, False), (0.999e-3, True)])
def test_capacitance_swing_just_past_its_least(swing, fails):
    if fails:
        with pytest.raises(BenchError, match="too small"):
            sharing.capacitance({"n1": -1e-18}, 0.0, swing)
    else:
        assert sharing.capacitance({"n1": -1e-18}, 0.0, swing) == pytest.approx(1e-15)


def test_charge_not_printed_fails(tmp_path, monkeypatch):
    definition = cell_definition(AO22)
    nodes = droop.read_stack_nodes(definition)
    monkeypatch.setattr(sharing, "run_deck", lambda text, folder, name: "q_n1 = -2e-15\n")
    with pytest.raises(BenchError, match="q_n2 not printed"):
        sharing.measure_capacitance(definition, setting_in(tmp_path), nodes, ("n1", "n2"), 0.0, 0.7, tmp_path)


def test_charge_garbled_fails(tmp_path, monkeypatch):
    definition = cell_definition(AO22)
    nodes = droop.read_stack_nodes(definition)
    monkeypatch.setattr(sharing, "run_deck", lambda text, folder, name: "q_dyn = failed\n")
    with pytest.raises(BenchError, match="'failed' is not a number"):
        sharing.measure_capacitance(definition, setting_in(tmp_path), nodes, ("dyn",), 1.2, 0.7, tmp_path)


# ---------------------------------------------------------------------------
# Vtn
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"n1": 0.49, "n2": 0.47}, {"n2": 0.47, "n1": 0.49}])
def test_lowest_threshold_of_two_nodes(values):
    assert sharing.lowest_threshold(values) == ("n2", 0.47)


def test_lowest_threshold_of_none_fails():
    with pytest.raises(BenchError, match="no Vtn"):
        sharing.lowest_threshold({})


def test_squares_of_the_upper_nmos():
    subckt = read_cdl(CELLS / AO22 / f"{AO22}.cdl")
    assert sharing.squares(subckt, StackNode("n1", ("A1",), ("A2",))) == pytest.approx(1.4 / 0.13)


def test_upper_nmos_of_unequal_lengths_fails():
    subckt = read_cdl(CELLS / AO22 / f"{AO22}.cdl")
    subckt.devices.append(replace(subckt.device("MN0"), name="MN9", length=0.26))
    with pytest.raises(BenchError, match="unequal lengths"):
        sharing.squares(subckt, StackNode("n1", ("A1",), ("A2",)))


def test_threshold_not_printed_fails(tmp_path, monkeypatch):
    definition = cell_definition(AO22)
    subckt = read_cdl(CELLS / AO22 / f"{AO22}.cdl")
    monkeypatch.setattr(sharing, "run_deck", lambda text, folder, name: "n1_v = 7.1e-01\n")
    with pytest.raises(BenchError, match="n2_v not printed"):
        sharing.thresholds(definition, setting_in(tmp_path), subckt, droop.stack_nodes(subckt), tmp_path)


# ---------------------------------------------------------------------------
# biases and decks
# ---------------------------------------------------------------------------

def ao22_nodes():
    return droop.read_stack_nodes(cell_definition(AO22))


def test_bias_of_c_int():
    held = sharing.held_levels(cell_definition(AO22), ao22_nodes(), ("n1", "n2"))
    assert held == {"CLK": 1, "A1": 0, "A2": 0, "B1": 0, "B2": 0, "X": 1, "xdut.dyn": 1}


def test_bias_of_c_dyn():
    held = sharing.held_levels(cell_definition(AO22), ao22_nodes(), ("dyn",))
    assert held == {"CLK": 1, "A1": 0, "A2": 0, "B1": 0, "B2": 0, "X": 1, "xdut.n1": 0, "xdut.n2": 0}
    assert sharing.bias_lines(held)[2:] == ["VCLK CLK 0 {vdd}", "VA1 A1 0 0", "VA2 A2 0 0", "VB1 B1 0 0",
                                            "VB2 B2 0 0", "VX X 0 {vdd}", "VN1 xdut.n1 0 0", "VN2 xdut.n2 0 0"]


def test_charge_deck(tmp_path):
    text, _ = sharing.charge_deck(cell_definition(AO22), setting_in(tmp_path), ao22_nodes(), ("n1", "n2"), 0.0, 0.7)
    lines = text.splitlines()
    assert "VN1 xdut.n1 0 PWL(0 0 1e-10 0 1.1e-09 0.7)" in lines
    assert "VDYN xdut.dyn 0 {vdd}" in lines
    assert "meas tran q_n2 integ i(VN2) from=0 to=2.1e-09" in lines
    assert "set num_threads=1" in lines


def test_threshold_deck(tmp_path):
    subckt = read_cdl(CELLS / AO22 / f"{AO22}.cdl")
    text, held = sharing.threshold_deck(cell_definition(AO22), setting_in(tmp_path), subckt, ao22_nodes())
    lines = text.splitlines()
    assert held == {"CLK": 1, "A1": 1, "A2": 0, "B1": 1, "B2": 0, "X": 1, "xdut.dyn": 1}
    assert f"IN1 xdut.n1 0 {number(100e-9 * 1.4 / 0.13)}" in lines
    assert "print n2_v" in lines


def test_discharged_deck(tmp_path):
    definition = cell_definition(AO22)
    pattern = droop.pattern_of(definition, ao22_nodes())
    lines = sharing.discharged_deck(definition, setting_in(tmp_path), pattern, 2.0).splitlines()
    assert "VCLK CLK 0 PWL(0 {vdd} 2.5e-10 {vdd} 3.16667e-10 0)" in lines
    assert "VA1 A1 0 PWL(0 0 6.66667e-11 {vdd} 2.5e-10 {vdd} 3.16667e-10 0)" in lines
    assert "VA2 A2 0 0" in lines
    assert ".ic v(xdut.dyn)=1.2 v(xdut.n1)=0 v(xdut.n2)=0" in lines


def test_discharged_deck_of_the_unfooted_cell(tmp_path):
    definition = cell_definition("pindo_domao21u_1")
    pattern = droop.pattern_of(definition, droop.read_stack_nodes(definition))
    lines = sharing.discharged_deck(definition, setting_in(tmp_path), pattern, 1.0).splitlines()
    assert "VCLK2 CLK2 0 PWL(0 0 2.5e-10 0 3.16667e-10 {vdd})" in lines


# ---------------------------------------------------------------------------
# the discharged run
# ---------------------------------------------------------------------------

def discharged_waves(dyn, upper=None, clock=None):
    clock = clock or [(0, VDD), (1000, VDD), (1020, 0.0), (1200, 0.0)]
    upper = upper or [(0, 0.0), (20, VDD), (1000, VDD), (1020, 0.0), (1200, 0.0)]
    return waves_of(**{"CLK": clock, "A1": upper, "X": [(0, 0.0)], "xdut.dyn": dyn})


def ao22_pattern():
    definition = cell_definition(AO22)
    return definition, droop.pattern_of(definition, ao22_nodes())


@pytest.mark.parametrize("first, second", [(1.05, 1.15), (1.15, 1.05)])
def test_discharged_lowest_of_two_dips(first, second):
    dyn = [(0, VDD), (190, VDD), (200, first), (210, VDD), (590, VDD), (600, second), (610, VDD), (1200, VDD)]
    definition, pattern = ao22_pattern()
    assert sharing.judge_discharged(discharged_waves(dyn), definition, pattern, VDD) == pytest.approx((1.05, 1.05))


def test_discharged_dip_as_the_clock_falls():
    dyn = [(0, VDD), (590, VDD), (600, 1.15), (610, VDD), (995, VDD), (1005, 1.0), (1015, VDD), (1200, VDD)]
    definition, pattern = ao22_pattern()
    assert sharing.judge_discharged(discharged_waves(dyn), definition, pattern, VDD) == pytest.approx((1.15, 1.0))


def test_discharged_clock_falling_first_fails():
    definition, pattern = ao22_pattern()
    upper = [(0, 0.0), (1100, 0.0), (1120, VDD), (1200, VDD)]
    with pytest.raises(BenchError, match="CLK falls before A1 rises"):
        sharing.judge_discharged(discharged_waves([(0, VDD)], upper=upper), definition, pattern, VDD)


def test_discharged_input_never_rising_fails():
    definition, pattern = ao22_pattern()
    with pytest.raises(BenchError, match="A1 crosses 0.6 V 0 times rising"):
        sharing.judge_discharged(discharged_waves([(0, VDD)], upper=[(0, 0.0)]), definition, pattern, VDD)


def test_discharged_missing_waveform_fails(tmp_path, monkeypatch):
    definition, pattern = ao22_pattern()
    monkeypatch.setattr(sharing, "run_deck", lambda text, folder: "")
    with pytest.raises(BenchError, match="ngspice wrote no waveform"):
        sharing.run_discharged(definition, setting_in(tmp_path), pattern, 2.0, tmp_path)


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def study():
    built = Droop("tt", 2.0, VDD, 0.6535, 783e-12, 1033e-12, 1.2023, 850e-12, 1.0789, 1033e-12, 0.005)
    return sharing.Sharing("tt", VDD, ao22_nodes(), 0.4, "n1", 2e-15, 8e-15, built, (1.0741, 1.0667),
                           {"Vtn": {"CLK": 1}, "C_Int": {"xdut.dyn": 1}, "C_Dyn": {"xdut.n1": 0}})


def test_report_figures():
    figures = printed_figures("\n".join(sharing.report(cell_definition(AO22), study())), "sharing")
    assert figures == {"c_int_ff": 2.0, "c_dyn_ff": 8.0, "vtn_v": 0.4, "eq25_dyn_v": 1.0, "eq26_dyn_v": 0.96,
                       "eq25_droop_mv": 200.0, "eq26_droop_mv": 240.0, "built_droop_mv": pytest.approx(-2.3),
                       "discharged_droop_mv": pytest.approx(125.9)}


def test_report_table():
    lines = sharing.report(cell_definition(AO22), study())
    assert "# equation (2.5), no keeper               1.0000      200.0" in lines
    assert "# simulated, as built                     1.2023       -2.3         121.1" in lines
    assert "# simulated, stack nodes started at 0 V   1.0741      125.9         133.3" in lines
    assert "# C_Dyn: dyn from VDD to VDD - Vtn, with n1 at 0 V" in lines


def test_cli_unknown_corner_fails(tmp_path, capsys):
    assert sharing.main([AO22, "--corner", "nokit", "--build", str(tmp_path), "--cells", str(CELLS)]) == 1
    assert "error: sharing pindo_domao22_1: unknown corner 'nokit'" in capsys.readouterr().err


def test_cli_cell_without_stack_node_fails(tmp_path, capsys):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "pindo_dombuf_1.spice").write_text("* empty\n")
    assert sharing.main(["pindo_dombuf_1", "--corner", "tt", "--build", str(tmp_path), "--cells", str(CELLS)]) == 1
    assert "pindo_dombuf_1 has no stack node" in capsys.readouterr().err
    assert not (tmp_path / "bench").exists()


def test_cli_corner_without_rated_clock_fails(tmp_path, capsys):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{AO22}.spice").write_text("* empty\n")
    assert sharing.main([AO22, "--corner", "fh", "--build", str(tmp_path), "--cells", str(CELLS)]) == 1
    assert "no rated clock for footed cells at corner 'fh'" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# second method: small-signal capacitance at the same bias
# ---------------------------------------------------------------------------

def ac_deck(definition, setting, nodes, driven, levels):
    """The charge deck's bias with the driven nodes at each DC level in
    turn and an AC source of 1 V on each; C = -Im(I)/(2 pi f V), summed
    over the driven nodes."""
    held = sharing.held_levels(definition, nodes, driven)
    lines = setting.deck_head(f"{definition.name} small-signal capacitance of {', '.join(driven)}")
    lines += sharing.bias_lines(held)
    lines += [".param level=0"]
    lines += [f"{sharing.source_name(net)} {sharing.internal(net)} 0 DC {{level}} AC 1" for net in driven]
    lines += [f"XDUT {' '.join(definition.ports)} {definition.name}"]
    current = " + ".join(f"imag(i({sharing.source_name(net)}))" for net in driven)
    lines += [".control", "set num_threads=1",
              "compose levels values " + " ".join(number(level) for level in [*levels, 0.0]),
              "let k = 0", f"while k < {len(levels)}",
              "    let value = levels[k]", "    alterparam level = $&value", "    reset",
              f"    ac lin 1 {number(AC_HZ)} {number(AC_HZ)}",
              f"    let c = -({current}) / (2 * pi * {number(AC_HZ)})",
              "    echo small $&k $&c",
              "    destroy all", "    let k = k + 1", "end", ".endc", ".end", ""]
    return "\n".join(lines)


def small_signal(definition, setting, nodes, driven, start_v, stop_v, folder):
    levels = [start_v + (stop_v - start_v) * k / (AC_LEVELS - 1) for k in range(AC_LEVELS)]
    output = run_deck(ac_deck(definition, setting, nodes, driven, levels), folder, "ac")
    values = [row["c"] for row in printed_rows(output, "small", ["c"], AC_LEVELS, str(folder))]
    return (sum(values) - (values[0] + values[-1]) / 2) / (AC_LEVELS - 1)


def test_netlist_without_the_stack_node_fails(ngspice, tmp_path):
    # A source on a node the netlist lacks makes a new top-level node, which
    # draws no charge.
    netlist = BUILD / "extracted" / "pindo_domand2_1.spice"
    extracted(netlist)
    renamed = tmp_path / "pindo_domand2_1.spice"
    renamed.write_text(netlist.read_text().replace(" n1 ", " int1 "))
    definition = cell_definition("pindo_domand2_1")
    typical = replace(own_setting("tt", "pindo_domand2_1", "sharing", tmp_path / "run"), netlist=renamed)
    nodes = droop.read_stack_nodes(definition)
    with pytest.raises(BenchError, match="not a positive capacitance"):
        sharing.measure_capacitance(definition, typical, nodes, ("n1",), 0.0, 0.7, tmp_path / "c_int")


@pytest.mark.parametrize("cell", ["pindo_domand2_1", AO22])
def test_capacitances_match_small_signal(ngspice, tmp_path, cell):
    netlist = BUILD / "extracted" / f"{cell}.spice"
    extracted(netlist)
    definition = cell_definition(cell)
    typical = own_setting("tt", cell, "sharing", tmp_path)
    subckt = read_cdl(CELLS / cell / f"{cell}.cdl")
    nodes = droop.stack_nodes(subckt)
    vtn = sharing.lowest_threshold(sharing.thresholds(definition, typical, subckt, nodes, tmp_path / "vtn")[0])[1]
    stack = tuple(node.name for node in nodes)

    found = []
    for name, driven, start, stop in (("C_Int", stack, 0.0, typical.vdd - vtn),
                                      ("C_Dyn", ("dyn",), typical.vdd, typical.vdd - vtn)):
        large, _ = sharing.measure_capacitance(definition, typical, nodes, driven, start, stop, tmp_path / name)
        small = small_signal(definition, typical, nodes, driven, start, stop, tmp_path / f"{name}_ac")
        found.append(f"{name} {large * 1e15:.3f} fF by charge, {small * 1e15:.3f} fF small-signal")
        assert math.isfinite(small) and small > 0, found[-1]
        assert abs(large - small) <= AC_SHARE * small, "; ".join(found)
