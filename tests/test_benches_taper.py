# ---------------------------------------------------------------------------
# test_benches_taper.py  taper study and schematic stand-in netlists
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from pindo.benches import schematic, taper
from pindo.benches.judge import printed_figures
from pindo.benches.setting import BenchError
from pindo.benches.waves import crossings, read_waves
from pindo.cdl import parse_cdl, read_cdl
from pindo.characterise.corners import corner
from pindo.definition import read_definition

REPOSITORY = Path(__file__).resolve().parents[1]
CELLS      = REPOSITORY / "cells"
CELL       = "pindo_domao21_1"
SCHEMATIC  = CELLS / CELL / f"{CELL}.cdl"

MEAS_PS    = 0.5

LOG = """
tapered_clock_s     =  8.941749e-11 targ=  1.122752e-09 trig=  1.033335e-09
tapered_precharge_s =  1.588266e-10 targ=  2.192162e-09 trig=  2.033335e-09
tapered_lower_s     =  8.461409e-11 targ=  3.617949e-09 trig=  3.533335e-09
untapered_clock_s   =  8.962146e-11 targ=  1.122956e-09 trig=  1.033335e-09
untapered_precharge_s=  1.602032e-10 targ=  2.193538e-09 trig=  2.033335e-09
untapered_lower_s   =  8.561099e-11 targ=  3.618946e-09 trig=  3.533335e-09
"""


def definition():
    return read_definition(CELLS / CELL / "definition.toml")


# ---------------------------------------------------------------------------
# stand-in netlists
# ---------------------------------------------------------------------------

def test_device_lines_keep_width_length_and_fingers():
    lines = schematic.subckt_lines(read_cdl(SCHEMATIC))
    assert lines[0] == ".subckt pindo_domao21_1 X A1 A2 B1 CLK VDD VSS"
    assert "XMN1 dyn A1 n1 VSS sg13_lv_nmos w=1.4u l=0.13u ng=2" in lines
    assert "XMN2 n1 A2 foot VSS sg13_lv_nmos w=1.92u l=0.13u ng=2" in lines
    assert "XMP1 dyn X VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1" in lines
    assert lines[-1] == ".ends pindo_domao21_1"
    assert len(lines) == 2 + len(read_cdl(SCHEMATIC).devices)


def test_standin_command_names_itself(tmp_path):
    out = tmp_path / "extracted" / "pindo_domao21u_1.spice"
    assert schematic.main(["pindo_domao21u_1", str(out), "--cells", str(CELLS)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "* pindo_domao21u_1, schematic stand-in for the extracted netlist, no wiring"
    assert lines[1] == f"* written by python3 -m pindo.benches.schematic pindo_domao21u_1 {out} --cells {CELLS}"
    assert "XMP0 dyn CLK p1 VDD sg13_lv_pmos w=1.36u l=0.13u ng=2" in lines


def test_standin_of_a_missing_or_misnamed_schematic_fails(tmp_path, capsys):
    assert schematic.main(["pindo_nothing_1", str(tmp_path / "out.spice"), "--cells", str(CELLS)]) == 1
    assert "does not exist" in capsys.readouterr().err
    folder = tmp_path / "cells" / "pindo_other_1"
    folder.mkdir(parents=True)
    (folder / "pindo_other_1.cdl").write_text(SCHEMATIC.read_text())
    with pytest.raises(BenchError, match="holds pindo_domao21_1, not pindo_other_1"):
        schematic.read_schematic(tmp_path / "cells", "pindo_other_1")
    assert not (tmp_path / "out.spice").exists()


# ---------------------------------------------------------------------------
# width rewrite
# ---------------------------------------------------------------------------

def test_untapered_stack_keeps_the_summed_width():
    tapered = read_cdl(SCHEMATIC)
    flat = taper.untapered(tapered)
    upper, lower = flat.device("MN1"), flat.device("MN2")
    assert flat.name == "pindo_domao21_1_untapered"
    assert upper.width == lower.width == pytest.approx(1.66)
    assert upper.width + lower.width == pytest.approx(tapered.device("MN1").width + tapered.device("MN2").width)
    assert (upper.fingers, lower.fingers) == (2, 2)
    for name in ("MP0", "MP1", "MN0", "MN3", "MP2", "MN4"):
        assert flat.device(name) == tapered.device(name)
    assert [(d.name, d.drain, d.gate, d.source) for d in flat.devices] == \
           [(d.name, d.drain, d.gate, d.source) for d in tapered.devices]
    assert tapered.device("MN1").width == pytest.approx(1.40)


STACK = """.SUBCKT cell X A1 A2 CLK VDD VSS
MN1 dyn A1 n1 VSS sg13_lv_nmos w={upper} l=130n ng=1
MN2 n1 A2 foot VSS sg13_lv_nmos w={lower} l=130n ng=1
{extra}.ENDS
"""


@pytest.mark.parametrize("upper, lower, extra, message", [
    ("1.00u", "1.00u", "", "A1 \\(1 um\\) is not narrower than A2 \\(1 um\\), so there is no taper"),
    ("1.20u", "1.00u", "", "A1 \\(1.2 um\\) is not narrower than A2"),
    ("1.00u", "1.20u", "MN3 n1 A2 foot VSS sg13_lv_nmos w=1.00u l=130n\n", "2 devices have their gate on A2"),
])
def test_stack_that_cannot_be_untapered_fails(upper, lower, extra, message):
    subckt = parse_cdl(STACK.format(upper=upper, lower=lower, extra=extra))
    with pytest.raises(BenchError, match=message):
        taper.untapered(subckt)


def test_stack_without_a1_fails():
    subckt = parse_cdl(STACK.format(upper="1.00u", lower="1.20u", extra="").replace(" A1 n1", " B1 n1"))
    with pytest.raises(BenchError, match="0 devices have their gate on A1, one expected"):
        taper.untapered(subckt)


# ---------------------------------------------------------------------------
# deck and parsing
# ---------------------------------------------------------------------------

def test_deck_holds_both_variants_in_one_run():
    tapered = read_cdl(SCHEMATIC)
    text = taper.taper_deck(definition(), corner("ss"), tapered, taper.untapered(tapered))
    lines = text.splitlines()
    assert lines[0] == "* pindo_domao21_1 taper study at ss, tapered and untapered stacks from the CDL"
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert "XTAPERED XT A1 A2 B1 CLK VDD VSS pindo_domao21_1" in lines
    assert "XUNTAPERED XU A1 A2 B1 CLK VDD VSS pindo_domao21_1_untapered" in lines
    assert "XMN1 dyn A1 n1 VSS sg13_lv_nmos w=1.66u l=0.13u ng=2" in lines
    assert "CXT XT 0 1e-14" in lines and "CXU XU 0 1e-14" in lines
    assert "VB1 B1 0 0" in lines
    assert "VCLK CLK 0 PWL(0 0 1e-09 0 1.06667e-09 {vdd} 2e-09 {vdd} 2.06667e-09 0 3e-09 0 3.06667e-09 {vdd})" in lines
    assert "VA2 A2 0 PWL(0 0 5e-10 0 5.66667e-10 {vdd} 2.5e-09 {vdd} 2.56667e-09 0 3.5e-09 0 3.56667e-09 {vdd})" \
        in lines
    assert "meas tran tapered_lower_s trig v(A2) val=0.54 rise=2 targ v(XT) val=0.54 rise=2" in lines
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert "set num_threads=1" in lines


def test_delays_of_each_variant():
    found = taper.delays_ps(LOG, "taper.log")
    assert found["tapered"] == pytest.approx({"clock": 89.41749, "lower": 84.61409, "precharge": 158.8266})
    assert found["untapered"] == pytest.approx({"clock": 89.62146, "lower": 85.61099, "precharge": 160.2032})


@pytest.mark.parametrize("log, message", [
    (LOG.replace("untapered_lower_s   =  8.561099e-11", "untapered_lower_s   =  failed"),
     "untapered_lower_s: 'failed' is not a number"),
    ("\n".join(line for line in LOG.splitlines() if "tapered_precharge" not in line or "untapered" in line),
     "tapered_precharge_s not printed"),
    (LOG + "tapered_clock_s = 9e-11\n", "tapered_clock_s printed twice"),
    (LOG.replace("8.941749e-11", "-8.941749e-11"), "tapered_clock_s = -8.94175e-11 is not a positive delay"),
    ("", "not printed"),
])
def test_garbled_or_missing_measures_fail(log, message):
    with pytest.raises(BenchError, match=message):
        taper.delays_ps(log, "taper.log")


def test_report_names_the_netlist_and_takes_the_differences():
    tapered = read_cdl(SCHEMATIC)
    lines = taper.report(definition(), "tt", "cells", tapered, taper.untapered(tapered), taper.delays_ps(LOG, "log"))
    assert lines[0].startswith("# pindo_domao21_1 at tt: both stacks are simulated from the CDL schematic "
                               "cells/pindo_domao21_1/pindo_domao21_1.cdl, without wiring")
    assert lines[1] == ("# tapered A1 1.40 um and A2 1.92 um, untapered both 1.66 um, "
                        "the same 3.32 um summed gate width")
    assert printed_figures("\n".join(lines), "taper") == {
        "evaluate_clock_tapered_ps":    89.4,
        "evaluate_clock_untapered_ps":  89.6,
        "evaluate_clock_difference_ps": 0.2,
        "evaluate_a2_tapered_ps":       84.6,
        "evaluate_a2_untapered_ps":     85.6,
        "evaluate_a2_difference_ps":    1.0,
        "precharge_tapered_ps":         158.8,
        "precharge_untapered_ps":       160.2,
        "precharge_difference_ps":      1.4,
    }


def test_unfooted_cell_has_no_taper_study(tmp_path):
    unfooted = read_definition(CELLS / "pindo_domao21u_1" / "definition.toml")
    with pytest.raises(BenchError, match="the taper study is defined for footed cells"):
        taper.run(unfooted, corner("tt"), CELLS, tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_command_with_a_wrong_corner_fails(tmp_path):
    environment = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    result = subprocess.run([sys.executable, "-m", "pindo.benches.taper", CELL, "--corner", "nokit",
                             "--build", str(tmp_path / "build")],
                            cwd=REPOSITORY, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error: taper pindo_domao21_1: unknown corner 'nokit'" in result.stderr
    assert not (tmp_path / "build").exists()


# ---------------------------------------------------------------------------
# measures against the run's own waveforms
# ---------------------------------------------------------------------------

def edge(waves, name, level, sense, count):
    found = crossings(waves.times, waves[name], level, sense)
    assert len(found) >= count, f"{name} crosses {level} V {len(found)} times {sense}"
    return found[count - 1]


def test_measures_agree_with_the_waveforms(ngspice, tmp_path, capsys):
    # The same run's waveforms, timed from 50% to 50% in Python: a measure
    # on the wrong edge or crossing is off by far more than the tolerance.
    assert taper.main([CELL, "--corner", "tt", "--build", str(tmp_path / "build"), "--cells", str(CELLS)]) == 0
    figures = printed_figures(capsys.readouterr().out, "taper")
    folder = tmp_path / "build" / "bench" / "taper" / "tt" / CELL
    waves = read_waves((folder / taper.WAVE_FILE).read_text(), ["CLK", "A2", "XT", "XU"], "taper waves")
    half = corner("tt").vdd / 2
    for variant, output in taper.OUTPUTS.items():
        expected = {
            "evaluate_clock": edge(waves, output, half, "rise", 1) - edge(waves, "CLK", half, "rise", 1),
            "precharge":      edge(waves, output, half, "fall", 1) - edge(waves, "CLK", half, "fall", 1),
            "evaluate_a2":    edge(waves, output, half, "rise", 2) - edge(waves, "A2", half, "rise", 2),
        }
        for name, seconds in expected.items():
            printed = figures[f"{name}_{variant}_ps"]
            assert abs(printed - seconds * 1e12) <= MEAS_PS, \
                f"{name} of the {variant} stack: printed {printed} ps, waveform {seconds * 1e12:.2f} ps"
    assert figures["evaluate_a2_difference_ps"] == pytest.approx(
        figures["evaluate_a2_untapered_ps"] - figures["evaluate_a2_tapered_ps"], abs=0.11)
