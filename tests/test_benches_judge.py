# ---------------------------------------------------------------------------
# test_benches_judge.py  limit rows, printed figures and their judgement
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from pindo.benches.judge import Row, judge, limit_text, printed_figures, read_rows, short_name
from pindo.benches.setting import BenchError

REPOSITORY = Path(__file__).resolve().parents[1]
LIMITS     = REPOSITORY / "signoff" / "pindo.limits.toml"
CASES      = REPOSITORY / "tests" / "cases" / "benches"

MAX_ROW    = Row("hold_low_dombuf", "hold_dombuf.x_peak_pct", None, 10.0, "% of VDD", ())
MIN_ROW    = Row("hold_high_dombuf", "hold_dombuf.x_min_pct", 90.0, None, "% of VDD", ())
BOTH_ROW   = Row("window_dombuf", "hold_dombuf.x_peak_pct", 2.0, 4.0, "% of VDD", ())
FMAX_TT    = Row("fmax_dombuf_tt", "fmax_dombuf.ghz", 2.0, None, "GHz", ("tt",))


# ---------------------------------------------------------------------------
# cell names
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, short", [
    ("pindo_dombuf_1", "dombuf"),
    ("pindo_domao21u_1", "domao21u"),
    ("pindo_domao22_4", "domao22"),
])
def test_short_name(cell, short):
    assert short_name(cell) == short


@pytest.mark.parametrize("cell", ["sg13g2_or2_1", "pindo_dombuf", "pindo_DomBuf_1", "dombuf"])
def test_short_name_of_another_cell_fails(cell):
    with pytest.raises(BenchError, match="is not a pindo cell name"):
        short_name(cell)


# ---------------------------------------------------------------------------
# limit rows
# ---------------------------------------------------------------------------

def test_binding_rows_of_the_limits():
    rows = {row.name: row for row in read_rows(LIMITS)}
    assert rows["hold_low_dombuf"] == MAX_ROW
    assert rows["hold_high_dombuf"] == MIN_ROW
    assert rows["fmax_dombuf_tt"] == FMAX_TT
    assert rows["fmax_dombuf_ss"].low == 1.0
    assert all(row.low is not None or row.high is not None for row in rows.values())


def test_unbound_rows_are_left_out(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "kit_or2_rise_tt"\nfigure = "kit_or2.rise_ps"\nunit = "ps"\n'
                    '[[spec]]\nname = "stretch_row"\nfigure = "kit_or2.fall_ps"\nmax = 1\nstretch = true\n'
                    '[[spec]]\nname = "bound_row"\nfigure = "kit_or2.fall_ps"\nmax = 130\n')
    assert read_rows(path) == [Row("bound_row", "kit_or2.fall_ps", None, 130, "", ())]


@pytest.mark.parametrize("case, message", [
    ("nothing.toml", "nothing.toml not found"),
    ("unclosed.toml", "unclosed.toml: not valid TOML"),
    ("no_figure.toml", "no_figure.toml: a spec row lacks its name or figure"),
])
def test_bad_limits_file_fails(case, message):
    with pytest.raises(BenchError, match=message):
        read_rows(CASES / case)


def test_limit_that_is_not_a_number_fails():
    with pytest.raises(BenchError, match="not a number"):
        read_rows(CASES / "text_limit.toml")


# ---------------------------------------------------------------------------
# printed figures
# ---------------------------------------------------------------------------

def test_printed_figures_skip_text_lines():
    text = "\n".join([
        "x_peak_pct = 0.2870",
        "# low: X at 0.2870% of VDD, holds",
        "",
        "  x_min_pct = 99.4660  ",
        "# high A: X at 99.4660% of VDD, holds",
    ])
    assert printed_figures(text, "hold_dombuf") == {"x_peak_pct": 0.287, "x_min_pct": 99.466}


@pytest.mark.parametrize("text, message", [
    ("ghz = 1.85\nthe clock is fast\n", "unparsed line 'the clock is fast'"),
    ("ghz=1.85\n", "unparsed line 'ghz=1.85'"),
    ("ghz: 1.85\n", "unparsed line"),
    ("GHz = 1.85\n", "unparsed line"),
    ("ghz = 1.85 GHz\n", "unparsed line"),
    ("ghz = 1.85\nghz = 1.90\n", "ghz printed twice"),
    ("ghz = fast\n", "ghz = 'fast' is not a number"),
    ("ghz = 1.8.5\n", "ghz = '1.8.5' is not a number"),
    ("", "no figure printed"),
    ("# high A: fmax 1.85 GHz\n\n", "no figure printed"),
])
def test_bad_printed_figures_fail(text, message):
    with pytest.raises(BenchError, match=f"^fmax_dombuf: {message}"):
        printed_figures(text, "fmax_dombuf")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_figure_that_is_not_finite_fails(value):
    with pytest.raises(BenchError, match="not finite"):
        printed_figures(f"ghz = {value}\n", "fmax_dombuf")


# ---------------------------------------------------------------------------
# judgement
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("row, value, passed", [
    (MAX_ROW,  10.0,           True),
    (MAX_ROW,  10.0 + 1e-6,    False),
    (MAX_ROW,  -3.0,           True),
    (MIN_ROW,  90.0,           True),
    (MIN_ROW,  90.0 - 1e-6,    False),
    (MIN_ROW,  1000.0,         True),
    (BOTH_ROW, 2.0,            True),
    (BOTH_ROW, 4.0,            True),
    (BOTH_ROW, 2.0 - 1e-6,     False),
    (BOTH_ROW, 4.0 + 1e-6,     False),
])
def test_limits_are_inclusive(row, value, passed):
    name = row.figure.partition(".")[2]
    assert judge([row], "hold_dombuf", {name: value}, "ss") == [(row, value, passed)]


def test_judge_reads_only_its_own_bench():
    rows = [MAX_ROW, FMAX_TT, MIN_ROW]
    results = judge(rows, "hold_dombuf", {"x_peak_pct": 12.0, "x_min_pct": 99.0}, "fh")
    assert [(row.name, value, passed) for row, value, passed in results] == [
        ("hold_low_dombuf", 12.0, False),
        ("hold_high_dombuf", 99.0, True),
    ]


def test_figure_not_printed_fails():
    with pytest.raises(BenchError, match="row hold_high_dombuf: hold_dombuf printed no x_min_pct"):
        judge([MAX_ROW, MIN_ROW], "hold_dombuf", {"x_peak_pct": 0.3}, "ss")


def test_bench_without_rows_fails():
    with pytest.raises(BenchError, match="no binding row reads bench hold_nothing at ss"):
        judge(read_rows(LIMITS), "hold_nothing", {"x_peak_pct": 0.3}, "fh")


@pytest.mark.parametrize("corner, results", [
    ("tt", {"fmax_dombuf_tt": False}),
    ("ss", {"fmax_dombuf_ss": True}),
])
def test_real_rows_on_printed_fmax(corner, results):
    figures = printed_figures("ghz = 1.8499\nstep_ghz = 0.0024\n# high A: fmax 1.8499 GHz\n", "fmax_dombuf")
    found = {row.name: passed for row, _, passed in judge(read_rows(LIMITS), "fmax_dombuf", figures, corner)}
    assert found == results


@pytest.mark.parametrize("bench, corner", [("fmax_dombuf", "fh"), ("hold_dombuf", "ff"), ("hold_dombuf", "nokit")])
def test_own_corner_without_rows_fails(bench, corner):
    with pytest.raises(BenchError, match=f"no rows judge the {bench.split('_')[0]} bench at {corner}"):
        judge(read_rows(LIMITS), bench, {"ghz": 2.5, "x_peak_pct": 0.3, "x_min_pct": 99.0}, corner)


@pytest.mark.parametrize("row, text", [
    (MAX_ROW,  "at most 10"),
    (MIN_ROW,  "at least 90"),
    (BOTH_ROW, "at least 2 and at most 4"),
])
def test_limit_text(row, text):
    assert limit_text(row) == text


def test_corners_that_are_not_a_list_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "hold_low_dombuf"\nfigure = "hold_dombuf.x_peak_pct"\nmax = 10\ncorners = "ss"\n')
    with pytest.raises(BenchError, match="corners must be a list of names"):
        read_rows(path)


@pytest.mark.parametrize("corner, names", [
    ("fh", ["hold_low_ss"]),
    ("ss", ["hold_low_ss"]),
    ("tt", ["hold_low_tt"]),
])
def test_rows_held_at_other_corners_are_left_out(corner, names):
    rows = [Row("hold_low_tt", "hold_dombuf.x_peak_pct", None, 10.0, "% of VDD", ("tt",)),
            Row("hold_low_ss", "hold_dombuf.x_peak_pct", None, 10.0, "% of VDD", ("ss",))]
    results = judge(rows, "hold_dombuf", {"x_peak_pct": 0.3}, corner)
    assert [row.name for row, _, _ in results] == names
