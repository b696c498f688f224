# ---------------------------------------------------------------------------
# verilog.py  Verilog models of the domino cells
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from pindo.definition import Definition, DefinitionError, expression_pins, parse_expression, read_definition
from pindo.views.liberty import LibertyError, read_library, table_values

REPOSITORY = Path(__file__).resolve().parents[2]
COMMAND    = "python3 -m pindo.views.verilog"
TIMESCALE  = "1ns/10ps"
EDGES      = ("posedge", "negedge", None)

PRECEDENCE = {"or": 1, "and": 2, "not": 3, "pin": 4}


# ---------------------------------------------------------------------------
# expressions
# ---------------------------------------------------------------------------

def verilog_expression(tree, context=0):
    kind, operand = tree
    if kind == "pin":
        return operand
    if kind == "not":
        return "~" + verilog_expression(operand, PRECEDENCE["not"])
    joiner = " | " if kind == "or" else " & "
    text = joiner.join(verilog_expression(node, PRECEDENCE[kind]) for node in operand)
    return f"({text})" if context > PRECEDENCE[kind] else text


def comparison_operand(tree):
    # Binary & and | bind more loosely than === in Verilog.
    return verilog_expression(tree, PRECEDENCE["not"])


# ---------------------------------------------------------------------------
# specify block
# ---------------------------------------------------------------------------

def specify_lines(definition, delays):
    signals = definition.inputs + definition.clocks
    function = verilog_expression(definition.function_tree)
    arcs = []
    for key, value in delays.items():
        if not isinstance(key, tuple) or len(key) not in (3, 4):
            raise ValueError(f"arc {key!r} must be (pin, edge, output) or (pin, edge, output, condition)")
        pin, edge, output = key[:3]
        condition = key[3] if len(key) == 4 else None
        if pin not in signals:
            raise ValueError(f"arc {key!r}: {pin!r} is not an input or clock of {definition.name}")
        if edge not in EDGES:
            raise ValueError(f"arc {key!r}: edge must be posedge, negedge or None")
        if output != definition.output:
            raise ValueError(f"arc {key!r}: {output!r} is not the output of {definition.name}")
        if condition is not None:
            if not isinstance(condition, str):
                raise ValueError(f"arc {key!r}: condition must be a string")
            try:
                named = expression_pins(parse_expression(condition))
            except ValueError as error:
                raise ValueError(f"arc {key!r}: condition {error}") from None
            unknown = sorted(named - set(signals))
            if unknown:
                raise ValueError(f"arc {key!r}: condition names {', '.join(unknown)}, not an input or clock")
        single = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not single and (not isinstance(value, (tuple, list)) or len(value) != 2):
            raise ValueError(f"arc {key!r}: delay must be (rise, fall) or one number")
        for number in ((value,) if single else value):
            numeric = isinstance(number, (int, float)) and not isinstance(number, bool)
            if not numeric or not math.isfinite(number) or number < 0:
                raise ValueError(f"arc {key!r}: delay {number!r} is not a non-negative number of ns")
        order = (definition.ports.index(pin), EDGES.index(edge), condition or "")
        arcs.append((order, pin, edge, condition, value))

    lines = []
    for _, pin, edge, condition, value in sorted(arcs, key=lambda arc: arc[0]):
        if edge is None:
            path = f"({pin} => {definition.output})"
        else:
            source = function if pin in definition.clocks else pin
            path = f"({edge} {pin} => ({definition.output} : {source}))"
        if condition is not None:
            path = f"if ({verilog_expression(parse_expression(condition))}) {path}"
        if isinstance(value, (tuple, list)):
            lines.append(f"    {path} = ({value[0]:.3f}, {value[1]:.3f});")
        else:
            lines.append(f"    {path} = {value:.3f};")
    return ["  specify", *lines, "  endspecify", ""]


# ---------------------------------------------------------------------------
# delays from Liberty
# ---------------------------------------------------------------------------

SPECIFY_SLEW_INDEX = 0       # first slew of the grid
SPECIFY_LOAD_PF    = 0.010   # the load index nearest to this


def nearest_index(values, target):
    if not values:
        raise ValueError("empty index")
    best = 0
    for index, value in enumerate(values):
        if abs(value - target) < abs(values[best] - target):
            best = index
    return best


def table_entry(group, where):
    slews, loads, rows = table_values(group, where)
    return rows[SPECIFY_SLEW_INDEX][nearest_index(loads, SPECIFY_LOAD_PF)]


def liberty_delays(definition, library):
    """Path delays of one cell from a library read by pindo.views.liberty:
    (rise, fall) where both tables exist, else the one table's number."""
    cell = library.one("cell", definition.name)
    output = cell.one("pin", definition.output)
    delays = {}
    for timing in output.find("timing"):
        pin = timing.attributes.get("related_pin")
        where = f"{definition.name} {pin} to {definition.output}"
        if pin is None:
            raise LibertyError(f"{definition.name}: timing group without related_pin")
        rise = [table_entry(group, where) for group in timing.find("cell_rise")]
        fall = [table_entry(group, where) for group in timing.find("cell_fall")]
        if len(rise) > 1 or len(fall) > 1 or (pin, None, definition.output) in delays:
            raise LibertyError(f"{where}: more than one delay table per edge")
        if rise and fall:
            delays[(pin, None, definition.output)] = (rise[0], fall[0])
        elif rise or fall:
            delays[(pin, None, definition.output)] = (rise or fall)[0]
        else:
            raise LibertyError(f"{where}: no cell_rise or cell_fall table")
    if not delays:
        raise LibertyError(f"{definition.name}: no timing arcs in Liberty")
    return delays


# ---------------------------------------------------------------------------
# model
# ---------------------------------------------------------------------------

def render_verilog(definition, delays=None, command=None):
    if command is None:
        command = f"pindo.views.verilog from {display_path(definition.path)}"
    ports = definition.signal_ports
    precharge = verilog_expression(definition.precharge_tree)
    function = comparison_operand(definition.function_tree)
    events = " or ".join(port for port in ports if port != definition.output)

    lines = [
        f"// Generated by {command}; do not edit.",
        f"// {definition.name}  {definition.description}",
        "",
        f"`timescale {TIMESCALE}",
        "`celldefine",
        f"module {definition.name} ({', '.join(ports)});",
        "",
    ]
    for port in ports:
        direction = "output" if port == definition.output else "input"
        lines.append(f"  {direction} {port};")
    lines += [
        "",
        "  reg state;",
        "",
        "  // Precharge clears the state and the function sets it. Falling inputs",
        "  // never clear it, because an evaluated dyn floats low (the half keeper",
        "  // holds only a high dyn). The cell keeps that state for a limited time",
        "  // only (pindo library, section 2), and this model keeps it for ever.",
        "  // Unknown clocks or inputs give x unless every resolution leaves the",
        "  // state alone.",
        f"  always @({events})",
        f"    case ({precharge})",
        "      1'b1:",
        "        state = 1'b0;",
        "      1'b0:",
        f"        if ({function} === 1'b1)",
        "          state = 1'b1;",
        f"        else if ({function} !== 1'b0 && state !== 1'b1)",
        "          state = 1'bx;",
        "      default:",
        f"        if (state !== 1'b0 || {function} !== 1'b0)",
        "          state = 1'bx;",
        "    endcase",
        "",
        f"  buf ({definition.output}, state);",
        "",
    ]
    if delays is not None:
        lines += specify_lines(definition, delays)
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def display_path(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(REPOSITORY).as_posix()
    except ValueError:
        return path.as_posix()


def write_verilog(definition, out_path, delays=None, command=None):
    if not isinstance(definition, Definition):
        definition = read_definition(definition)
    out_path = Path(out_path)
    if command is None and delays is None:
        command = f"{COMMAND} from {display_path(definition.path)}"
    text = render_verilog(definition, delays, command)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    with out_path.open("w", newline="\n") as stream:
        stream.write(text)
    return out_path


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the Verilog model of a cell.")
    parser.add_argument("definition", help="cells/NAME/definition.toml")
    parser.add_argument("out", help="Verilog file to write")
    parser.add_argument("--liberty", help="typical-corner library that gives the specify delays")
    arguments = parser.parse_args(argv)
    try:
        definition = read_definition(arguments.definition)
        if arguments.liberty:
            library = read_library(Path(arguments.liberty).read_text())
            delays = liberty_delays(definition, library)
            command = (f"{COMMAND} --liberty {display_path(arguments.liberty)} "
                       f"from {display_path(definition.path)}")
            write_verilog(definition, arguments.out, delays, command)
        else:
            write_verilog(definition, arguments.out)
    except (DefinitionError, LibertyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
