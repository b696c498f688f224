# ---------------------------------------------------------------------------
# test_kit_table.py  kit table, plain deck runs and the kit-delay check
# ---------------------------------------------------------------------------

import bisect
import json
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from definitions import FOOTED, write_definition
from pindo import tech
from pindo.benches import kit_table, plain, setting
from pindo.benches.kit_table import read_figures, render, table_rows
from pindo.benches.setting import BenchError, Setting
from pindo.views.liberty import read_library, table_values

REPOSITORY = Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases" / "benches"
REPORT     = CASES / "report.json"
KIT_OR2    = REPOSITORY / "benches" / "kit_or2.sp"
OR2_SPICE  = REPOSITORY / "build" / "extracted" / "sg13g2_or2_1.spice"
DOMOR2     = REPOSITORY / "build" / "extracted" / "pindo_domor2_1.spice"
KIT_A22OI  = REPOSITORY / "benches" / "kit_a22oi.sp"
A22OI_SPICE = REPOSITORY / "build" / "extracted" / "sg13g2_a22oi_1.spice"
DOMAO22    = REPOSITORY / "build" / "extracted" / "pindo_domao22_1.spice"
KIT_TYP    = "sg13g2_stdcell_typ_1p20V_25C.lib"

SLEW_NS    = 0.04
LOAD_PF    = 0.01
TOLERANCE  = 0.15


def built_cells(tmp_path, *names, drawn=True):
    for name in names:
        folder = tmp_path / "cells" / name
        folder.mkdir(parents=True)
        write_definition(folder, FOOTED, name=name)
        if drawn:
            (folder / f"{name}.py").write_text("# placement recipe\n")
    return tmp_path / "cells"


# ---------------------------------------------------------------------------
# signoff report
# ---------------------------------------------------------------------------

def test_read_figures_keeps_spec_rows():
    figures = read_figures(REPORT)
    assert figures["kit_or2_rise_tt"] == 87.033
    assert figures["kit_or2_fall_tt"] == 121.133
    assert figures["fmax_dombuf_tt"] == 1.8499
    assert "drc.pindo_dombuf_1" not in figures
    assert len(figures) == 26


@pytest.mark.parametrize("case, message", [
    ("nothing.json", "nothing.json not found \\(signoff run writes it\\)"),
    ("truncated.json", "truncated.json: not valid JSON"),
    ("no_figures.json", "no_figures.json: no figures section"),
    ("figures_list.json", "figures_list.json: no figures section"),
    ("string_figure.json", "figure spec.kit_or2_rise_tt is '87.033', not a number"),
    ("nan_figure.json", "figure spec.kit_or2_rise_tt is nan, not a number"),
])
def test_bad_report_fails(case, message):
    with pytest.raises(BenchError, match=message):
        read_figures(CASES / case)


@pytest.mark.parametrize("text, message", [
    ("[]", "no figures section"),
    ('{"figures": {"spec.kit_or2_rise_tt": true}}', "is True, not a number"),
    ('{"figures": {"spec.kit_or2_rise_tt": null}}', "is None, not a number"),
    ('{"figures": {"spec.kit_or2_rise_tt": Infinity}}', "is inf, not a number"),
])
def test_report_of_the_wrong_shape_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_figures(path)


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------

def test_table_of_the_built_buffer():
    lines = table_rows(read_figures(REPORT), {"pindo_dombuf_1"})
    assert lines[0] == ["sg13g2_buf_1", "tt", "82.0", "81.9", "pindo_dombuf_1", "113.2", "184.1", "1.850"]
    assert lines[1] == ["sg13g2_buf_1", "ss", "122.1", "122.5", "pindo_dombuf_1", "172.8", "297.3", "1.127"]
    assert lines[2] == ["sg13g2_or2_1", "tt", "87.0", "121.1", "pindo_domor2_1", "not built", "", ""]
    assert lines[3] == ["sg13g2_or2_1", "ss", "130.3", "187.1", "pindo_domor2_1", "not built", "", ""]
    assert lines[4] == ["sg13g2_and2_1", "tt", "102.0", "88.8", "pindo_domand2_1", "not built", "", ""]
    assert lines[5] == ["sg13g2_and2_1", "ss", "157.1", "133.0", "pindo_domand2_1", "not built", "", ""]
    assert [line[4] for line in lines[6:10]] == ["pindo_domao21_1", "pindo_domao21u_1"] * 2
    assert lines[10] == ["sg13g2_a22oi_1", "tt", "113.7", "88.8", "pindo_domao22_1", "not built", "", ""]
    assert lines[11] == ["sg13g2_a22oi_1", "ss", "171.6", "138.4", "pindo_domao22_1", "not built", "", ""]
    assert [line[5] for line in lines[6:]] == ["not built"] * 6


# figures of the stand-in runs of the carry merges, in the order of their rows
CARRY_MERGE = {
    "evaluate_delay_domao21_tt":   92.4,  "evaluate_delay_domao21_ss":   137.5,
    "precharge_delay_domao21_tt":  158.8, "precharge_delay_domao21_ss":  243.2,
    "fmax_domao21_tt":             2.43,  "fmax_domao21_ss":             1.5623,
    "evaluate_delay_domao21u_tt":  100.4, "evaluate_delay_domao21u_ss":  154.1,
    "precharge_delay_domao21u_tt": 130.7, "precharge_delay_domao21u_ss": 199.5,
    "fmax_domao21u_tt":            1.4269, "fmax_domao21u_ss":           0.9145,
}


def report_with(tmp_path, figures, drop=()):
    report = json.loads(REPORT.read_text())
    report["figures"].update({f"spec.{name}": value for name, value in figures.items() if name not in drop})
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_table_prints_both_carry_merges_once_their_figures_exist(tmp_path):
    built = {"pindo_dombuf_1", "pindo_domao21_1", "pindo_domao21u_1"}
    lines = table_rows(read_figures(report_with(tmp_path, CARRY_MERGE)), built)
    assert lines[6:10] == [
        ["sg13g2_a21o_1", "tt", "111.5", "119.5", "pindo_domao21_1", "92.4", "158.8", "2.430"],
        ["sg13g2_a21o_1", "tt", "111.5", "119.5", "pindo_domao21u_1", "100.4", "130.7", "1.427"],
        ["sg13g2_a21o_1", "ss", "172.6", "183.8", "pindo_domao21_1", "137.5", "243.2", "1.562"],
        ["sg13g2_a21o_1", "ss", "172.6", "183.8", "pindo_domao21u_1", "154.1", "199.5", "0.914"],
    ]
    assert [line[4] for line in lines[:6]] == ["pindo_dombuf_1"] * 2 + ["pindo_domor2_1"] * 2 + ["pindo_domand2_1"] * 2


def test_one_carry_merge_built_prints_the_other_as_not_built(tmp_path):
    figures = {name: value for name, value in CARRY_MERGE.items() if "domao21u" not in name}
    lines = table_rows(read_figures(report_with(tmp_path, figures)), {"pindo_dombuf_1", "pindo_domao21_1"})
    assert lines[6] == ["sg13g2_a21o_1", "tt", "111.5", "119.5", "pindo_domao21_1", "92.4", "158.8", "2.430"]
    assert lines[7] == ["sg13g2_a21o_1", "tt", "111.5", "119.5", "pindo_domao21u_1", "not built", "", ""]
    with pytest.raises(BenchError, match="no figure for row evaluate_delay_domao21u_tt"):
        table_rows(read_figures(report_with(tmp_path, figures)), {"pindo_dombuf_1", "pindo_domao21_1",
                                                                   "pindo_domao21u_1"})


@pytest.mark.parametrize("missing", ["precharge_delay_domao21u_ss", "fmax_domao21_tt", "evaluate_delay_domao21_ss"])
def test_carry_merge_missing_one_figure_fails(tmp_path, missing):
    path = report_with(tmp_path, CARRY_MERGE, drop=(missing,))
    with pytest.raises(BenchError, match=f"no figure for row {missing}$"):
        table_rows(read_figures(path), {"pindo_dombuf_1", "pindo_domao21_1", "pindo_domao21u_1"})


def test_kit_table_command_prints_the_carry_merges(tmp_path, capsys):
    cells = built_cells(tmp_path, "pindo_dombuf_1", "pindo_domao21_1", "pindo_domao21u_1")
    assert kit_table.main([str(report_with(tmp_path, CARRY_MERGE)), "--cells", str(cells)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[11].split() == ["sg13g2_a21o_1", "ss", "172.6", "183.8", "pindo_domao21u_1", "154.1", "199.5",
                                  "0.914"]


def test_built_cell_without_its_figure_fails():
    with pytest.raises(BenchError, match="the report has no figure for row evaluate_delay_domor2_tt"):
        table_rows(read_figures(REPORT), {"pindo_dombuf_1", "pindo_domor2_1"})


def test_missing_kit_figure_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(REPORT.read_text().replace('"spec.kit_or2_fall_ss"', '"spec.kit_or2_fall_ff"'))
    with pytest.raises(BenchError, match="no figure for row kit_or2_fall_ss"):
        table_rows(read_figures(path), {"pindo_dombuf_1"})


def test_render_aligns_columns():
    text = render([["sg13g2_or2_1", "tt", "87.0", "121.1", "pindo_domor2_1", "not built", "", ""]])
    heading, rule, line = text.splitlines()
    assert heading.startswith("Kit cell      Corner  Rise ps  Fall ps  pindo cell      ")
    assert rule.startswith("------------  ------  ")
    assert line == "sg13g2_or2_1  tt      87.0     121.1    pindo_domor2_1  not built"


# ---------------------------------------------------------------------------
# kit table command
# ---------------------------------------------------------------------------

def test_kit_table_command_prints_the_table(tmp_path, capsys):
    cells = built_cells(tmp_path, "pindo_dombuf_1")
    assert kit_table.main([str(REPORT), "--cells", str(cells)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[0].startswith("Kit cell")
    assert output[2].split() == ["sg13g2_buf_1", "tt", "82.0", "81.9", "pindo_dombuf_1", "113.2", "184.1", "1.850"]


def test_kit_table_command_on_a_missing_report_fails(tmp_path):
    missing = tmp_path / "signoff" / "pindo" / "report.json"
    environment = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    result = subprocess.run([sys.executable, "-m", "pindo.benches.kit_table", str(missing)],
                            cwd=REPOSITORY, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"error: kit table: {missing} not found" in result.stderr


def test_kit_table_command_with_a_missing_figure_fails(tmp_path, capsys):
    cells = built_cells(tmp_path, "pindo_dombuf_1", "pindo_domor2_1")
    assert kit_table.main([str(REPORT), "--cells", str(cells)]) == 1
    assert "no figure for row evaluate_delay_domor2_tt" in capsys.readouterr().err


def test_kit_table_command_without_cells_fails(tmp_path):
    assert kit_table.main([str(REPORT), "--cells", str(tmp_path / "nothing")]) != 0


def test_defined_cells_count_as_built_once_drawn(tmp_path):
    cells = built_cells(tmp_path, "pindo_dombuf_1")
    built_cells(tmp_path, "pindo_domao21_1", "pindo_domao21u_1", drawn=False)
    assert kit_table.drawn_cells(cells) == {"pindo_dombuf_1"}
    (cells / "pindo_domao21_1" / "pindo_domao21_1.py").write_text("# placement recipe\n")
    assert kit_table.drawn_cells(cells) == {"pindo_dombuf_1", "pindo_domao21_1"}


def test_kit_table_command_prints_defined_cells_as_not_built(tmp_path, capsys):
    cells = built_cells(tmp_path, "pindo_dombuf_1")
    built_cells(tmp_path, "pindo_domao21_1", "pindo_domao21u_1", drawn=False)
    assert kit_table.main([str(REPORT), "--cells", str(cells)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[11].split() == ["sg13g2_a21o_1", "ss", "172.6", "183.8", "pindo_domao21u_1", "not", "built"]


# figures of the first runs of pindo_domao22_1 at tt and ss, on the extracted cell
AO22 = {
    "evaluate_delay_domao22_tt":   110.9, "evaluate_delay_domao22_ss":   171.4,
    "precharge_delay_domao22_tt":  141.3, "precharge_delay_domao22_ss":  219.0,
    "fmax_domao22_tt":             2.633, "fmax_domao22_ss":             1.6735,
}


def test_table_prints_the_ao22_beside_the_inverting_kit_cell(tmp_path, capsys):
    cells = built_cells(tmp_path, "pindo_dombuf_1", "pindo_domao22_1")
    assert kit_table.main([str(report_with(tmp_path, AO22)), "--cells", str(cells)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[12].split() == ["sg13g2_a22oi_1", "tt", "113.7", "88.8", "pindo_domao22_1", "110.9", "141.3",
                                  "2.633"]
    assert output[13].split() == ["sg13g2_a22oi_1", "ss", "171.6", "138.4", "pindo_domao22_1", "171.4", "219.0",
                                  "1.673"]
    assert output[-2:] == ["", kit_table.KIT_NOTES["sg13g2_a22oi_1"]]
    assert "inverts" in output[-1]


def test_notes_follow_only_the_kit_cells_printed():
    line = ["sg13g2_or2_1", "tt", "87.0", "121.1", "pindo_domor2_1", "not built", "", ""]
    assert "inverts" not in render([line])
    assert render([["sg13g2_a22oi_1", *line[1:]]]).endswith(kit_table.KIT_NOTES["sg13g2_a22oi_1"])


def test_ao22_built_without_its_figures_fails(tmp_path):
    figures = {name: value for name, value in AO22.items() if name != "fmax_domao22_ss"}
    with pytest.raises(BenchError, match="no figure for row fmax_domao22_ss$"):
        table_rows(read_figures(report_with(tmp_path, figures)), {"pindo_dombuf_1", "pindo_domao22_1"})


def test_missing_a22oi_figure_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(REPORT.read_text().replace('"spec.kit_a22oi_rise_ss"', '"spec.kit_a22oi_rise_ff"'))
    with pytest.raises(BenchError, match="no figure for row kit_a22oi_rise_ss"):
        table_rows(read_figures(path), {"pindo_dombuf_1"})


def test_kit_table_command_without_a_drawn_cell_fails(tmp_path, capsys):
    cells = built_cells(tmp_path, "pindo_dombuf_1", drawn=False)
    assert kit_table.main([str(REPORT), "--cells", str(cells)]) == 1
    assert f"no drawn cell in {cells}" in capsys.readouterr().err


def test_repository_cells_are_drawn_or_defined():
    drawn = kit_table.drawn_cells(REPOSITORY / "cells")
    defined = {path.parent.name for path in (REPOSITORY / "cells").glob("*/definition.toml")}
    assert {"pindo_dombuf_1", "pindo_domor2_1", "pindo_domand2_1"} <= drawn <= defined


# ---------------------------------------------------------------------------
# plain decks
# ---------------------------------------------------------------------------

def plain_setting(tmp_path):
    header = (".lib cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2")
    return Setting("tt", 1.2, header, tmp_path / "unused.spice", tmp_path / "run")


def test_plain_deck_order(tmp_path):
    netlist = tmp_path / "sg13g2_or2_1.spice"
    netlist.write_text(".subckt sg13g2_or2_1 X A B VDD VSS\n.ends\n")
    lines = plain.plain_deck(KIT_OR2, plain_setting(tmp_path), [netlist]).splitlines()
    title = KIT_OR2.read_text().splitlines()
    assert lines[0] == title[0]
    assert lines[1:4] == list(plain_setting(tmp_path).header)
    assert lines[4] == f".include {netlist.resolve()}"
    assert lines[5:] == title[1:]


@pytest.mark.parametrize("text, message", [
    ("", "the first line is not a title"),
    (".tran 1p 9n\n.end\n", "the first line is not a title"),
])
def test_plain_deck_without_a_title_fails(tmp_path, text, message):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        plain.plain_deck(path, plain_setting(tmp_path), [])


def test_plain_deck_with_missing_files_fails(tmp_path):
    with pytest.raises(BenchError, match="nothing.sp not found"):
        plain.plain_deck(tmp_path / "nothing.sp", plain_setting(tmp_path), [])
    with pytest.raises(BenchError, match="nothing.spice not found"):
        plain.plain_deck(KIT_OR2, plain_setting(tmp_path), [tmp_path / "nothing.spice"])


def test_measured_values():
    output = "Circuit: * kit_or2\nrise_ps             =  8.703300e+01\n  fall_ps = 1.211330e+02 \nb_rise_s = 8.8e-11\n"
    assert plain.measured(output, ["rise_ps", "fall_ps"], "kit_or2") == {"rise_ps": 87.033, "fall_ps": 121.133}


@pytest.mark.parametrize("output, error, message", [
    ("rise_ps = 87\n", BenchError, "kit_or2: fall_ps not printed"),
    ("", BenchError, "rise_ps, fall_ps not printed"),
    ("rise_ps = 87\nfall_ps = 121\nrise_ps = 88\n", BenchError, "rise_ps printed twice"),
    ("rise_ps = 87\nfall_ps = failed\n", BenchError, "kit_or2, fall_ps: 'failed' is not a number"),
    ("rise_ps = nan\nfall_ps = 121\n", BenchError, "'nan' is not finite"),
])
def test_bad_measures_fail(output, error, message):
    with pytest.raises(error, match=message):
        plain.measured(output, ["rise_ps", "fall_ps"], "kit_or2")


# ---------------------------------------------------------------------------
# kit delays against the kit's own Liberty
# ---------------------------------------------------------------------------

def bilinear(index_1, index_2, rows, first, second):
    i = min(max(bisect.bisect_left(index_1, first), 1), len(index_1) - 1)
    j = min(max(bisect.bisect_left(index_2, second), 1), len(index_2) - 1)
    u = (first - index_1[i - 1]) / (index_1[i] - index_1[i - 1])
    v = (second - index_2[j - 1]) / (index_2[j] - index_2[j - 1])
    near = rows[i - 1][j - 1] + v * (rows[i - 1][j] - rows[i - 1][j - 1])
    far = rows[i][j - 1] + v * (rows[i][j] - rows[i][j - 1])
    return near + u * (far - near)


def test_bilinear_on_a_plane():
    rows = [[1.0 + 2.0 * a + 3.0 * b for b in (0.0, 1.0, 4.0)] for a in (0.0, 2.0, 3.0)]
    assert bilinear([0.0, 2.0, 3.0], [0.0, 1.0, 4.0], rows, 0.0, 0.0) == pytest.approx(1.0)
    assert bilinear([0.0, 2.0, 3.0], [0.0, 1.0, 4.0], rows, 2.5, 3.0) == pytest.approx(1.0 + 5.0 + 9.0)
    assert bilinear([0.0, 2.0, 3.0], [0.0, 1.0, 4.0], rows, 0.5, 0.25) == pytest.approx(1.0 + 1.0 + 0.75)


def liberty_delays_ps(cell="sg13g2_or2_1", output="X", inputs=("A", "B")):
    """The kit's own rise and fall delays of the output at 40 ps and 10 fF,
    each the largest over the inputs and their side states."""
    library = read_library(tech.stdcell_liberty(KIT_TYP).read_text())
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["capacitive_load_unit"] == ["1", "pf"]
    pin = library.one("cell", cell).one("pin", output)
    delays = {"rise": [], "fall": []}
    related = set()
    for timing in pin.find("timing"):
        related.add(timing.attributes["related_pin"])
        for edge in delays:
            table = table_values(timing.one(f"cell_{edge}"), f"{cell} cell_{edge}")
            delays[edge].append(1000 * bilinear(*table, SLEW_NS, LOAD_PF))
    assert related == set(inputs)
    return {edge: max(values) for edge, values in delays.items()}


def agrees(deck_ps, liberty_ps):
    return abs(deck_ps - liberty_ps) <= TOLERANCE * liberty_ps


def test_kit_or2_deck_agrees_with_the_kit_liberty(ngspice, tmp_path):
    for netlist in (OR2_SPICE, DOMOR2):
        if not netlist.is_file():
            pytest.fail(f"{netlist} not found; run make build, which extracts it with signoff extract")
    typical = replace(setting.own("tt", "sg13g2_or2_1", "kit_or2", REPOSITORY / "build"), folder=tmp_path / "run")
    deck = plain.run_plain(KIT_OR2, typical, [typical.netlist, DOMOR2], ["rise_ps", "fall_ps"])
    liberty = liberty_delays_ps()
    numbers = (f"deck rise {deck['rise_ps']:.1f} ps and fall {deck['fall_ps']:.1f} ps, kit Liberty rise "
               f"{liberty['rise']:.1f} ps and fall {liberty['fall']:.1f} ps, tolerance {TOLERANCE:.0%}")

    assert agrees(deck["rise_ps"], liberty["rise"]), numbers
    assert agrees(deck["fall_ps"], liberty["fall"]), numbers
    assert not agrees(deck["rise_ps"], liberty["fall"]) or not agrees(deck["fall_ps"], liberty["rise"]), \
        f"a swapped rise and fall would pass: {numbers}"
    assert not agrees(2 * deck["rise_ps"], liberty["rise"]), f"twice the rise delay would pass: {numbers}"
    assert not agrees(deck["fall_ps"] / 2, liberty["fall"]), f"half the fall delay would pass: {numbers}"
    assert (tmp_path / "run" / "kit_or2.log").is_file()


def test_kit_a22oi_deck_agrees_with_the_kit_liberty(ngspice, tmp_path):
    # The inverting cell's rise and fall delays lie within 3% of each other,
    # too close to tell a swap apart.  An input edge matched to the wrong
    # output edge lands a pulse width (2 ns) away and fails the tolerance.
    for netlist in (A22OI_SPICE, DOMAO22):
        if not netlist.is_file():
            pytest.fail(f"{netlist} not found; run make build, which extracts it with signoff extract")
    typical = replace(setting.own("tt", "sg13g2_a22oi_1", "kit_a22oi", REPOSITORY / "build"),
                      folder=tmp_path / "run")
    deck = plain.run_plain(KIT_A22OI, typical, [typical.netlist, DOMAO22], ["rise_ps", "fall_ps"])
    liberty = liberty_delays_ps("sg13g2_a22oi_1", "Y", ("A1", "A2", "B1", "B2"))
    numbers = (f"deck rise {deck['rise_ps']:.1f} ps and fall {deck['fall_ps']:.1f} ps, kit Liberty rise "
               f"{liberty['rise']:.1f} ps and fall {liberty['fall']:.1f} ps, tolerance {TOLERANCE:.0%}")

    assert agrees(deck["rise_ps"], liberty["rise"]), numbers
    assert agrees(deck["fall_ps"], liberty["fall"]), numbers
    assert not agrees(2 * deck["rise_ps"], liberty["rise"]), f"twice the rise delay would pass: {numbers}"
    assert not agrees(deck["fall_ps"] / 2, liberty["fall"]), f"half the fall delay would pass: {numbers}"

