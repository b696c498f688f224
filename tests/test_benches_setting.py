# ---------------------------------------------------------------------------
# test_benches_setting.py  bench settings from signoff and the own corners
# ---------------------------------------------------------------------------

import pytest

from pindo.benches.setting import SIGNOFF_KEYS, BenchError, from_signoff, own

HEADER = [
    "* tt corner",
    ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
    "",
    ".temp 25",
    ".option method=gear",
    ".param vdd=1.2",
]


# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

def signoff_environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.sp", tmp_path / "pindo_dombuf_1.spice"
    header.write_text("\n".join(HEADER) + "\n")
    netlist.write_text(".subckt pindo_dombuf_1 X A CLK VDD VSS\n.ends\n")
    environment = {
        "SIGNOFF_CORNER":  "tt",
        "SIGNOFF_VDD":     "1.2",
        "SIGNOFF_HEADER":  str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR":     str(tmp_path / "run"),
    }
    return {**environment, **changes}


def extracted(build, cell="pindo_dombuf_1"):
    path = build / "extracted" / f"{cell}.spice"
    path.parent.mkdir(parents=True)
    path.write_text(f".subckt {cell} X A CLK VDD VSS\n.ends\n")
    return path


# ---------------------------------------------------------------------------
# signoff command benches
# ---------------------------------------------------------------------------

def test_setting_from_signoff(tmp_path):
    setting = from_signoff(signoff_environment(tmp_path))
    assert setting.corner == "tt"
    assert setting.vdd == 1.2
    assert setting.header == tuple(line for line in HEADER if line)
    assert setting.netlist == tmp_path / "pindo_dombuf_1.spice"
    assert setting.folder == tmp_path / "run"
    assert setting.deck_head("title") == ["* title", *setting.header, f".include {setting.netlist}"]


@pytest.mark.parametrize("key", SIGNOFF_KEYS)
def test_missing_signoff_variable_fails(tmp_path, key):
    environment = signoff_environment(tmp_path)
    del environment[key]
    with pytest.raises(BenchError, match=f"not run by signoff: {key} not set"):
        from_signoff(environment)


def test_empty_signoff_variable_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_CORNER not set"):
        from_signoff(signoff_environment(tmp_path, SIGNOFF_CORNER=""))


def test_every_missing_variable_is_named():
    with pytest.raises(BenchError, match=", ".join(SIGNOFF_KEYS)):
        from_signoff({})


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_signoff_file_fails(tmp_path, key):
    missing = tmp_path / "nothing.sp"
    with pytest.raises(BenchError, match=f"{missing} not found"):
        from_signoff(signoff_environment(tmp_path, **{key: str(missing)}))


@pytest.mark.parametrize("vdd, message", [
    ("high", "SIGNOFF_VDD 'high' is not a number"),
    ("1.2V", "SIGNOFF_VDD '1.2V' is not a number"),
    ("0", "SIGNOFF_VDD 0.0 V is out of range"),
    ("-1.2", "out of range"),
    ("12", "out of range"),
    ("nan", "out of range"),
])
def test_bad_signoff_vdd_fails(tmp_path, vdd, message):
    with pytest.raises(BenchError, match=message):
        from_signoff(signoff_environment(tmp_path, SIGNOFF_VDD=vdd))


def test_header_without_models_fails(tmp_path):
    environment = signoff_environment(tmp_path)
    header = tmp_path / "header.sp"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    with pytest.raises(BenchError, match=f"{header} names no model library"):
        from_signoff(environment)


# ---------------------------------------------------------------------------
# the project's own corners
# ---------------------------------------------------------------------------

def test_own_fast_hot_setting(tmp_path):
    netlist = extracted(tmp_path / "build")
    setting = own("fh", "pindo_dombuf_1", "hold", tmp_path / "build")
    assert setting.corner == "fh"
    assert setting.vdd == 1.32
    assert setting.header == (".lib cornerMOSlv.lib mos_ff", ".temp 125", ".option method=gear", ".param vdd=1.32")
    assert setting.netlist == netlist.resolve()
    assert setting.folder == tmp_path / "build" / "bench" / "hold" / "fh" / "pindo_dombuf_1"


def test_own_wrong_corner_fails(tmp_path):
    extracted(tmp_path / "build")
    with pytest.raises(BenchError, match="unknown corner 'nokit'"):
        own("nokit", "pindo_dombuf_1", "hold", tmp_path / "build")


def test_own_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="pindo_dombuf_1.spice not found \\(make build writes it"):
        own("fh", "pindo_dombuf_1", "hold", tmp_path / "build")
