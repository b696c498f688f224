# ---------------------------------------------------------------------------
# test_cdl.py  schematic reader and device script writer
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from fakes import fake_tool
from pindo.cdl import CdlError, parse_cdl, read_cdl
from pindo.layout import devices

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cdl"
DOMBUF = ROOT / "cells" / "pindo_dombuf_1" / "pindo_dombuf_1.cdl"


# ---------------------------------------------------------------------------
# reader
# ---------------------------------------------------------------------------

def test_dombuf_schematic():
    subckt = read_cdl(DOMBUF)
    assert subckt.name == "pindo_dombuf_1"
    assert subckt.ports == ["X", "A", "CLK", "VDD", "VSS"]
    keeper = subckt.device("MP1")
    assert (keeper.drain, keeper.gate, keeper.source) == ("dyn", "X", "VDD")
    assert keeper.width == pytest.approx(0.30)
    assert keeper.length == pytest.approx(0.13)
    assert "dyn" in subckt.nets() and "foot" in subckt.nets()


def test_continuation_and_fingers():
    subckt = read_cdl(CASES / "continuation.cdl")
    nmos = subckt.device("MN0")
    assert nmos.width == pytest.approx(0.40)
    assert nmos.fingers == 2
    assert nmos.finger_width == pytest.approx(0.20)
    assert subckt.device("MP0").width == pytest.approx(1.2)
    assert subckt.pininfo["Y"] == "O"


@pytest.mark.parametrize("case, message", [
    ("unknown_device.cdl", "unknown device 'sg13_hv_nmos'"),
    ("missing_w.cdl", "MN0 has no W"),
    ("multiplier.cdl", "m=2"),
    ("no_ends.cdl", "has no .ENDS"),
    ("off_grid.cdl", "off the 10 nm grid"),
])
def test_garbled_schematic_fails(case, message):
    with pytest.raises(CdlError, match=message.replace(".", r"\.").replace("(", r"\(")):
        read_cdl(CASES / case)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(CdlError, match="does not exist"):
        read_cdl(tmp_path / "nothing.cdl")


@pytest.mark.parametrize("text, message", [
    ("", "no .SUBCKT"),
    (".SUBCKT lone\n.ENDS\n", "needs a name and ports"),
    (".SUBCKT empty A VSS\n.ENDS\n", "has no devices"),
    ("MN0 a b c d sg13_lv_nmos w=1u l=0.13u\n", "device outside"),
    (".SUBCKT two A\nMN0 A A A A sg13_lv_nmos w=1u l=0.13u\nMN0 A A A A sg13_lv_nmos w=1u l=0.13u\n.ENDS\n",
     "names repeat"),
    (".SUBCKT junk A\nMN0 A A A A sg13_lv_nmos w=1u l=0.13u\nR1 A B 1k\n.ENDS\n", "cannot read line"),
    (".SUBCKT bad A\nMN0 A A A A sg13_lv_nmos w=wide l=0.13u\n.ENDS\n", "cannot read size"),
    (".SUBCKT short A\nMN0 A A A sg13_lv_nmos\n.ENDS\n", "needs drain"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(CdlError, match=message):
        parse_cdl(text)


def test_size_units():
    subckt = parse_cdl(".SUBCKT units A\n"
                       "MN0 A A A A sg13_lv_nmos w=0.5e-6 l=130n\n"
                       "MN1 A A A A sg13_lv_nmos w=0.7 l=0.13\n.ENDS\n")
    assert subckt.device("MN0").width == pytest.approx(0.5)
    assert subckt.device("MN0").length == pytest.approx(0.13)
    assert subckt.device("MN1").width == pytest.approx(0.7)


# ---------------------------------------------------------------------------
# device script
# ---------------------------------------------------------------------------

def test_magic_script_has_every_device(tmp_path):
    subckt = read_cdl(DOMBUF)
    script = devices.magic_tcl(subckt, tmp_path)
    for device in subckt.devices:
        assert f"magic::gencell sg13g2::{device.model} {device.name}_dev {{*}}$params" in script
        assert f"gds write {tmp_path / (device.name + '.gds')}" in script
    assert "dict set params w 0.300" in script
    assert script.count("dict set params topc 0") == len(subckt.devices)
    assert script.count("dict set params viagate 0") == len(subckt.devices)
    assert script.rstrip().endswith("quit -noprompt")


def test_magic_script_splits_fingers(tmp_path):
    script = devices.magic_tcl(read_cdl(CASES / "continuation.cdl"), tmp_path)
    assert "dict set params w 0.200" in script
    assert "dict set params nf 2" in script
    assert "dict set params w 0.600" in script


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(devices.DeviceError, match="magic is not on PATH"):
        devices.generate(read_cdl(DOMBUF), tmp_path / "run")


def fake_magic(tmp_path, monkeypatch, script):
    fake_tool(tmp_path, monkeypatch, "magic", script)


def test_magic_that_writes_nothing_fails(tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(devices.DeviceError, match="wrote no layout for MP0"):
        devices.generate(read_cdl(DOMBUF), tmp_path / "run")


def test_magic_that_fails_is_reported(tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "echo broken\nexit 3\n")
    with pytest.raises(devices.DeviceError, match="magic exited 3"):
        devices.generate(read_cdl(DOMBUF), tmp_path / "run")
    assert "broken" in (tmp_path / "run" / "magic.log").read_text()


def test_wrong_kit_fails(tmp_path):
    from pindo import tech
    with pytest.raises(tech.KitError, match="nokit"):
        devices.generate(read_cdl(DOMBUF), tmp_path / "run", kit="nokit")
