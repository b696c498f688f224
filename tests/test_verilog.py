# ---------------------------------------------------------------------------
# test_verilog.py  cell definitions and Verilog models
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from definitions import FOOTED, UNFOOTED, write_definition
from pindo.definition import DefinitionError, parse_expression, read_definition
from pindo.views.verilog import COMMAND, render_verilog, verilog_expression, write_verilog

REPOSITORY = Path(__file__).resolve().parents[1]
DOMBUF     = REPOSITORY / "cells" / "pindo_dombuf_1" / "definition.toml"
DOMBUF_V   = REPOSITORY / "cells" / "pindo_dombuf_1" / "pindo_dombuf_1.v"
TYPICAL    = REPOSITORY / "lib" / "pindo_tt_1p20V_25C.lib"

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH; the model tests need Icarus Verilog")


def simulate(folder, model, definition, steps, specify=False):
    """Drive the model through steps of (label, pin values, expected X) and
    return the failed checks. Every step waits 1 ns before its check."""
    regs = [port for port in definition.signal_ports if port != definition.output]
    connections = ", ".join(f".{port}({port})" for port in definition.signal_ports)
    lines = [
        "`timescale 1ns/10ps",
        "module testbench;",
        f"  reg {', '.join(regs)};",
        f"  wire {definition.output};",
        f"  {definition.name} dut ({connections});",
        "  initial begin",
    ]
    for label, values, expected in steps:
        for pin, value in values.items():
            lines.append(f"    {pin} = 1'b{value};")
        lines.append("    #1;")
        lines.append(
            f"    if ({definition.output} !== 1'b{expected}) "
            f"$display(\"FAIL {label}: X=%b, expected {expected}\", {definition.output}); "
            f"else $display(\"PASS {label}\");"
        )
    lines += ["    $finish;", "  end", "endmodule", ""]
    testbench = Path(folder) / "testbench.v"
    testbench.write_text("\n".join(lines))

    binary = Path(folder) / "testbench.vvp"
    flags = ["-gspecify"] if specify else []
    compiled = subprocess.run(
        ["iverilog", "-g2005", *flags, "-o", str(binary), str(model), str(testbench)],
        capture_output=True, text=True, timeout=60,
    )
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    results = [line for line in run.stdout.splitlines() if line.startswith(("PASS ", "FAIL "))]
    assert len(results) == len(steps), run.stdout
    return [line for line in results if line.startswith("FAIL ")]


def model_for(folder, fields):
    definition = read_definition(write_definition(folder, fields))
    model = write_verilog(definition, Path(folder) / f"{definition.name}.v")
    return definition, model


# ---------------------------------------------------------------------------
# footed cell
# ---------------------------------------------------------------------------

PRECHARGE = ("precharge", {"CLK": 0, "A": 0}, 0)


def test_precharge_clears(tmp_path, icarus):
    definition, model = model_for(tmp_path, FOOTED)
    steps = [
        ("evaluate with A high", {"CLK": 1, "A": 1}, 1),
        ("precharge with A high", {"CLK": 0}, 0),
        ("precharge with A low", {"A": 0}, 0),
    ]
    assert simulate(tmp_path, model, definition, steps) == []


def test_evaluate_sets(tmp_path, icarus):
    definition, model = model_for(tmp_path, FOOTED)
    steps = [
        PRECHARGE,
        ("clock rises with A high", {"CLK": 1, "A": 1}, 1),
        PRECHARGE,
        ("clock rises with A low", {"CLK": 1}, 0),
        ("A rises during evaluate", {"A": 1}, 1),
    ]
    assert simulate(tmp_path, model, definition, steps) == []


def test_falling_input_keeps_output(tmp_path, icarus):
    definition, model = model_for(tmp_path, FOOTED)
    steps = [
        PRECHARGE,
        ("evaluate", {"CLK": 1, "A": 1}, 1),
        ("A falls with CLK high", {"A": 0}, 1),
        ("held later", {}, 1),
        ("A pulses high", {"A": 1}, 1),
        ("A falls again", {"A": 0}, 1),
        ("next precharge", {"CLK": 0}, 0),
    ]
    assert simulate(tmp_path, model, definition, steps) == []


def test_low_input_keeps_output_low(tmp_path, icarus):
    definition, model = model_for(tmp_path, FOOTED)
    steps = [
        PRECHARGE,
        ("evaluate with A low", {"CLK": 1}, 0),
        ("still low", {}, 0),
    ]
    assert simulate(tmp_path, model, definition, steps) == []


def test_unknown_clock_gives_x_unless_state_is_settled(tmp_path, icarus):
    definition, model = model_for(tmp_path, FOOTED)
    steps = [
        ("clock unknown with A high", {"CLK": "x", "A": 1}, "x"),
        PRECHARGE,
        ("clock unknown with A low after precharge", {"CLK": "x"}, 0),
        ("evaluate", {"CLK": 1, "A": 1}, 1),
        ("clock unknown after evaluate", {"CLK": "x"}, "x"),
    ]
    assert simulate(tmp_path, model, definition, steps) == []


def test_unknown_input_gives_x_unless_evaluated(tmp_path, icarus):
    definition, model = model_for(tmp_path, FOOTED)
    steps = [
        PRECHARGE,
        ("input unknown in evaluate", {"CLK": 1, "A": "x"}, "x"),
        PRECHARGE,
        ("evaluate", {"CLK": 1, "A": 1}, 1),
        ("input unknown after evaluate", {"A": "x"}, 1),
    ]
    assert simulate(tmp_path, model, definition, steps) == []


def test_testbench_catches_a_combinational_model(tmp_path, icarus):
    definition = read_definition(write_definition(tmp_path, FOOTED))
    model = tmp_path / "combinational.v"
    model.write_text(
        "module pindo_dombuf_1 (X, A, CLK);\n"
        "  output X;\n  input A;\n  input CLK;\n"
        "  and (X, A, CLK);\n"
        "endmodule\n"
    )
    steps = [
        PRECHARGE,
        ("evaluate", {"CLK": 1, "A": 1}, 1),
        ("A falls with CLK high", {"A": 0}, 1),
    ]
    failures = simulate(tmp_path, model, definition, steps)
    assert failures == ["FAIL A falls with CLK high: X=0, expected 1"]


# ---------------------------------------------------------------------------
# unfooted cell with two clocks
# ---------------------------------------------------------------------------

BOTH_LOW = ("both clocks low", {"CLK": 0, "CLK2": 0, "A1": 0, "A2": 0, "B1": 0}, 0)


def test_two_clock_function(tmp_path, icarus):
    definition, model = model_for(tmp_path, UNFOOTED)
    steps = [
        BOTH_LOW,
        ("A1 alone", {"CLK": 1, "A1": 1}, 0),
        ("A1 and A2", {"A2": 1}, 1),
        BOTH_LOW,
        ("B1 alone", {"CLK": 1, "B1": 1}, 1),
        ("precharge wins over a high input", {"CLK": 0}, 0),
    ]
    assert simulate(tmp_path, model, definition, steps) == []


def test_two_clock_hold_and_clear(tmp_path, icarus):
    definition, model = model_for(tmp_path, UNFOOTED)
    steps = [
        BOTH_LOW,
        ("evaluate", {"CLK": 1, "B1": 1}, 1),
        ("inputs fall with CLK high", {"B1": 0}, 1),
        ("CLK2 rises", {"CLK2": 1}, 1),
        ("CLK low and CLK2 high holds", {"CLK": 0}, 1),
        ("still held", {}, 1),
        ("cleared with both low", {"CLK2": 0}, 0),
        ("CLK low and CLK2 high holds low", {"CLK2": 1}, 0),
    ]
    assert simulate(tmp_path, model, definition, steps) == []


def test_two_clock_clears_only_with_both_low(tmp_path, icarus):
    definition, model = model_for(tmp_path, UNFOOTED)
    steps = [
        BOTH_LOW,
        ("evaluate", {"CLK": 1, "B1": 1}, 1),
        ("inputs fall", {"B1": 0}, 1),
        ("both high", {"CLK2": 1}, 1),
        ("CLK high, CLK2 low", {"CLK2": 0}, 1),
        ("CLK low, CLK2 high", {"CLK": 0, "CLK2": 1}, 1),
        ("both low", {"CLK2": 0}, 0),
    ]
    assert simulate(tmp_path, model, definition, steps) == []


def test_two_clock_evaluates_in_the_hold_state(tmp_path, icarus):
    # no foot, so a rising input discharges dyn whichever clock is high
    definition, model = model_for(tmp_path, UNFOOTED)
    steps = [
        BOTH_LOW,
        ("CLK2 alone rises", {"CLK2": 1}, 0),
        ("B1 rises with CLK low", {"B1": 1}, 1),
        ("B1 falls", {"B1": 0}, 1),
        ("cleared with both low", {"CLK2": 0}, 0),
    ]
    assert simulate(tmp_path, model, definition, steps) == []


def test_two_clock_model_text(tmp_path):
    definition = read_definition(write_definition(tmp_path, UNFOOTED))
    text = render_verilog(definition)
    assert text.startswith(f"// Generated by pindo.views.verilog from {tmp_path.as_posix()}/definition.toml;")
    assert "module pindo_domao21u_1 (X, A1, A2, B1, CLK, CLK2);" in text
    assert "always @(A1 or A2 or B1 or CLK or CLK2)" in text
    assert "case (~CLK & ~CLK2)" in text
    assert "if ((B1 | A1 & A2) === 1'b1)" in text


# ---------------------------------------------------------------------------
# generated file
# ---------------------------------------------------------------------------

def test_model_layout():
    lines = DOMBUF_V.read_text().splitlines()
    assert lines[0] == (
        "// Generated by python3 -m pindo.views.verilog --liberty build/lib/pindo_tt_1p20V_25C.lib"
        " from cells/pindo_dombuf_1/definition.toml; do not edit."
    )
    assert "`timescale 1ns/10ps" in lines
    assert lines.index("`celldefine") < lines.index("module pindo_dombuf_1 (X, A, CLK);")
    assert lines.index("  specify") < lines.index("  endspecify") < lines.index("endmodule")
    assert lines[-1] == "`endcelldefine"
    assert not any("VDD" in line or "VSS" in line for line in lines)


def test_committed_model_simulates(tmp_path, icarus):
    steps = [
        PRECHARGE,
        ("evaluate", {"CLK": 1, "A": 1}, 1),
        ("A falls with CLK high", {"A": 0}, 1),
        ("precharge", {"CLK": 0}, 0),
    ]
    assert simulate(tmp_path, DOMBUF_V, read_definition(DOMBUF), steps) == []


def test_command_line_is_deterministic(tmp_path):
    outputs = []
    for attempt in ("first", "second"):
        out = tmp_path / attempt / "pindo_dombuf_1.v"
        run = subprocess.run(
            [sys.executable, "-m", "pindo.views.verilog", str(DOMBUF), str(out),
             "--liberty", str(TYPICAL)],
            cwd=REPOSITORY, capture_output=True, text=True, timeout=60,
        )
        assert run.returncode == 0, run.stderr
        outputs.append(out.read_text().split("\n", 1)[1])
    assert outputs[0] == outputs[1]
    assert outputs[0] == DOMBUF_V.read_text().split("\n", 1)[1]


def test_command_line_reports_missing_definition(tmp_path):
    run = subprocess.run(
        [sys.executable, "-m", "pindo.views.verilog", str(tmp_path / "none.toml"), str(tmp_path / "out.v")],
        cwd=REPOSITORY, capture_output=True, text=True, timeout=60,
    )
    assert run.returncode == 1
    assert "definition file not found" in run.stderr
    assert not (tmp_path / "out.v").exists()


# ---------------------------------------------------------------------------
# specify block
# ---------------------------------------------------------------------------

DELAYS = {
    ("CLK", "negedge", "X"): (0.25, 0.3),
    ("A", "posedge", "X"):   (0.1, 0.12),
    ("CLK", "posedge", "X"): (0.2, 0.22),
}


def test_specify_block_text(tmp_path):
    text = render_verilog(read_definition(DOMBUF), delays=DELAYS)
    block = text[text.index("  specify"):text.index("  endspecify")].splitlines()
    assert block == [
        "  specify",
        "    (posedge A => (X : A)) = (0.100, 0.120);",
        "    (posedge CLK => (X : A)) = (0.200, 0.220);",
        "    (negedge CLK => (X : A)) = (0.250, 0.300);",
    ]
    assert render_verilog(read_definition(DOMBUF), delays=dict(reversed(DELAYS.items()))) == text


def test_specify_conditions_and_level_paths(tmp_path, icarus):
    definition = read_definition(write_definition(tmp_path, UNFOOTED))
    delays = {
        ("CLK2", "negedge", "X", "!CLK & !(B1 | A1 & A2)"): (0.3, 0.3),
        ("B1", None, "X"):                                   (0.1, 0.1),
    }
    text = render_verilog(definition, delays=delays)
    assert "    (B1 => X) = (0.100, 0.100);" in text
    assert "    if (~CLK & ~(B1 | A1 & A2)) (negedge CLK2 => (X : B1 | A1 & A2)) = (0.300, 0.300);" in text
    model = tmp_path / "model.v"
    model.write_text(text)
    compiled = subprocess.run(
        ["iverilog", "-gspecify", "-o", str(tmp_path / "model.vvp"), str(model)],
        capture_output=True, text=True, timeout=60,
    )
    assert compiled.returncode == 0, compiled.stderr


def test_specify_delays_apply(tmp_path, icarus):
    definition = read_definition(DOMBUF)
    model = write_verilog(definition, tmp_path / "pindo_dombuf_1.v", delays={
        ("CLK", "posedge", "X"): (0.4, 0.4),
        ("CLK", "negedge", "X"): (0.7, 0.7),
    })
    # sampled 0.1 ns either side of each path delay
    testbench = tmp_path / "testbench.v"
    testbench.write_text(
        "`timescale 1ns/10ps\n"
        "module testbench;\n"
        "  reg A, CLK;\n  wire X;\n"
        "  pindo_dombuf_1 dut (.X(X), .A(A), .CLK(CLK));\n"
        "  initial begin\n"
        "    A = 1'b1; CLK = 1'b0; #2;\n"
        "    CLK = 1'b1; #0.3 $display(\"rise early %b\", X); #0.2 $display(\"rise late %b\", X); #2;\n"
        "    CLK = 1'b0; #0.6 $display(\"fall early %b\", X); #0.2 $display(\"fall late %b\", X);\n"
        "    $finish;\n"
        "  end\n"
        "endmodule\n"
    )
    binary = tmp_path / "testbench.vvp"
    compiled = subprocess.run(
        ["iverilog", "-gspecify", "-o", str(binary), str(model), str(testbench)],
        capture_output=True, text=True, timeout=60,
    )
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert run.stdout.splitlines()[:4] == ["rise early 0", "rise late 1", "fall early 1", "fall late 0"]


def test_fall_only_delays_are_single_numbers(tmp_path):
    definition = read_definition(write_definition(tmp_path, UNFOOTED))
    text = render_verilog(definition, delays={
        ("CLK2", None, "X"): 0.3,
        ("B1", None, "X"):   0.1,
        ("CLK", None, "X"):  0.25,
    })
    block = text[text.index("  specify"):text.index("  endspecify")].splitlines()
    assert block == [
        "  specify",
        "    (B1 => X) = 0.100;",
        "    (CLK => X) = 0.250;",
        "    (CLK2 => X) = 0.300;",
    ]


def test_fall_only_delay_applies(tmp_path, icarus):
    definition = read_definition(write_definition(tmp_path, UNFOOTED))
    model = write_verilog(definition, tmp_path / "pindo_domao21u_1.v", delays={
        ("B1", None, "X"):   0.2,
        ("CLK", None, "X"):  0.5,
        ("CLK2", None, "X"): 0.7,
    })
    # sampled 0.1 ns either side of the CLK2 path delay
    testbench = tmp_path / "testbench.v"
    testbench.write_text(
        "`timescale 1ns/10ps\n"
        "module testbench;\n"
        "  reg A1, A2, B1, CLK, CLK2;\n  wire X;\n"
        "  pindo_domao21u_1 dut (.X(X), .A1(A1), .A2(A2), .B1(B1), .CLK(CLK), .CLK2(CLK2));\n"
        "  initial begin\n"
        "    A1 = 1'b0; A2 = 1'b0; B1 = 1'b0; CLK = 1'b0; CLK2 = 1'b0; #2;\n"
        "    CLK = 1'b1; #1 B1 = 1'b1; #1 B1 = 1'b0; #1 CLK2 = 1'b1; #1 CLK = 1'b0; #2;\n"
        "    $display(\"held %b\", X);\n"
        "    CLK2 = 1'b0; #0.6 $display(\"fall early %b\", X); #0.2 $display(\"fall late %b\", X);\n"
        "    $finish;\n"
        "  end\n"
        "endmodule\n"
    )
    binary = tmp_path / "testbench.vvp"
    compiled = subprocess.run(
        ["iverilog", "-gspecify", "-o", str(binary), str(model), str(testbench)],
        capture_output=True, text=True, timeout=60,
    )
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert run.stdout.splitlines()[:3] == ["held 1", "fall early 1", "fall late 0"]


@pytest.mark.parametrize("delays, message", [
    ({("B", "posedge", "X"): (0.1, 0.1)},             "not an input or clock"),
    ({("CLK", "rising", "X"): (0.1, 0.1)},            "edge must be"),
    ({("CLK", "posedge", "Y"): (0.1, 0.1)},           "not the output"),
    ({("CLK", "posedge", "X"): (-0.01, 0.1)},         "non-negative"),
    ({("CLK", "posedge", "X"): (0.1, float("nan"))},  "non-negative"),
    ({("CLK", "posedge", "X"): (0.1,)},               "rise, fall"),
    ({("CLK", "posedge", "X"): (True, 0.1)},          "non-negative"),
    ({("CLK", "posedge"): (0.1, 0.1)},                "must be (pin, edge, output)"),
    ({("CLK", "posedge", "X", "A & Q"): (0.1, 0.1)},  "condition names Q"),
    ({("CLK", "posedge", "X", "A &"): (0.1, 0.1)},    "condition"),
    ({("CLK", "posedge", "X", 1): (0.1, 0.1)},        "condition must be a string"),
])
def test_specify_rejects_bad_arcs(delays, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        render_verilog(read_definition(DOMBUF), delays=delays)


# ---------------------------------------------------------------------------
# expressions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("liberty, verilog", [
    ("A", "A"),
    ("!CLK & !CLK2", "~CLK & ~CLK2"),
    ("B1 | A1 & A2", "B1 | A1 & A2"),
    ("(B1 | A1) & A2", "(B1 | A1) & A2"),
    ("!(B1 | A1 & A2)", "~(B1 | A1 & A2)"),
    ("((A))", "A"),
    ("!!A", "~~A"),
])
def test_expression_translation(liberty, verilog):
    assert verilog_expression(parse_expression(liberty)) == verilog


@pytest.mark.parametrize("text", ["", "A &", "& A", "(A | B", "A | B)", "A B", "A + B", "A'", "!"])
def test_expression_rejects_garbled_text(text):
    with pytest.raises(ValueError):
        parse_expression(text)


# ---------------------------------------------------------------------------
# definition errors
# ---------------------------------------------------------------------------

def test_reads_the_first_cell():
    definition = read_definition(DOMBUF)
    assert definition.name == "pindo_dombuf_1"
    assert definition.inputs == ("A",) and definition.clocks == ("CLK",)
    assert definition.footed is True
    assert definition.signal_ports == ("X", "A", "CLK")


def test_reads_the_two_clock_cell(tmp_path):
    definition = read_definition(write_definition(tmp_path, UNFOOTED))
    assert definition.clocks == ("CLK", "CLK2")
    assert definition.footed is False


def test_legal_states_of_the_two_clock_cell(tmp_path):
    definition = read_definition(write_definition(tmp_path, UNFOOTED, legal="CLK | CLK2 | !(B1 | A1 & A2)"))
    assert definition.clock_states(True) == [{"CLK": 0, "CLK2": 0}]
    assert definition.clock_states(False) == [{"CLK": 0, "CLK2": 1}, {"CLK": 1, "CLK2": 0}, {"CLK": 1, "CLK2": 1}]
    precharging = {"CLK": 0, "CLK2": 0}
    assert definition.is_legal({**precharging, "A1": 1, "A2": 0, "B1": 0})
    assert not definition.is_legal({**precharging, "A1": 1, "A2": 1, "B1": 0})
    assert not definition.is_legal({**precharging, "A1": 0, "A2": 0, "B1": 1})
    assert definition.is_legal({"CLK": 0, "CLK2": 1, "A1": 0, "A2": 0, "B1": 1})


def test_a_cell_without_legal_allows_every_state():
    definition = read_definition(DOMBUF)
    assert definition.legal == "" and definition.legal_tree is None
    assert definition.is_legal({"CLK": 0, "A": 1})
    assert definition.clock_states(False) == [{"CLK": 1}]


def test_missing_file(tmp_path):
    with pytest.raises(DefinitionError, match="definition file not found"):
        read_definition(tmp_path / "definition.toml")


def test_errors_are_value_errors():
    assert issubclass(DefinitionError, ValueError)


def test_garbled_toml(tmp_path):
    path = tmp_path / "definition.toml"
    path.write_text('name = "pindo_dombuf_1\n')
    with pytest.raises(DefinitionError, match="not valid TOML"):
        read_definition(path)


@pytest.mark.parametrize("drop, changes, message", [
    (("precharge",), {},                                     "missing key precharge"),
    (("footed", "ports"), {},                                "missing key footed, ports"),
    ((), {"legal": "CLK | D"},                               "legal names D, which is not"),
    ((), {"legal": "CLK |"},                                 "legal: "),
    ((), {"legal": " "},                                     "legal must be a non-empty string"),
    ((), {"legal": 1},                                       "legal must be a non-empty string"),
    ((), {"legality": "CLK"},                                "unknown key legality"),
    ((), {"function": "A & B"},                              "function names B, which is not an input"),
    ((), {"function": "A & CLK"},                            "function names CLK, which is not an input"),
    ((), {"function": "A &"},                                "function: .*ends early"),
    ((), {"function": "A + B"},                              "function: unexpected '\\+'"),
    ((), {"precharge": "!A"},                                "precharge names A, which is not a clock"),
    ((), {"inputs": ["A", "B"], "ports": ["X", "A", "B", "CLK", "VDD", "VSS"]}, "B does not appear in function"),
    ((), {"ports": ["X", "A", "CLK", "VSS"]},                "ports lack VDD"),
    ((), {"ports": ["X", "A", "CLK", "VDD"]},                "ports lack VSS"),
    ((), {"ports": ["X", "CLK", "VDD", "VSS"]},              "ports lack A"),
    ((), {"ports": ["X", "A", "VDD", "VSS"]},                "ports lack CLK"),
    ((), {"ports": ["A", "CLK", "VDD", "VSS"]},              "ports lack X"),
    ((), {"ports": ["X", "A", "B", "CLK", "VDD", "VSS"]},    "ports name B, which is not"),
    ((), {"ports": ["X", "A", "A", "CLK", "VDD", "VSS"]},    "ports name A more than once"),
    ((), {"ports": ["A", "X", "CLK", "VDD", "VSS"]},         "must start with the output X"),
    ((), {"ports": ["X", "A", "CLK", "VSS", "VDD"]},         "end with VDD VSS"),
    ((), {"inputs": ["A", "CLK"]},                           "CLK is named more than once"),
    ((), {"output": "VDD"},                                  "VDD is named more than once|supply VDD"),
    ((), {"inputs": ["a"]},                                  "'a' is not an upper-case identifier"),
    ((), {"name": "Pindo-dombuf"},                           "name 'Pindo-dombuf' is not"),
    ((), {"footed": "yes"},                                  "footed must be true or false"),
    ((), {"inputs": "A"},                                    "inputs must be a non-empty list"),
    ((), {"clocks": []},                                     "clocks must be a non-empty list"),
    ((), {"description": ""},                                "description must be a non-empty string"),
])
def test_definition_errors(tmp_path, drop, changes, message):
    path = write_definition(tmp_path, FOOTED, drop=drop, **changes)
    with pytest.raises(DefinitionError, match=message):
        read_definition(path)
