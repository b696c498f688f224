# ---------------------------------------------------------------------------
# liberty.py  Liberty libraries from characterisation results
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

from pindo import tech
from pindo.definition import (DefinitionError, expression_pins, expression_text, negation,
                              parse_expression, read_definition)
from pindo.characterise.corners import CornerError, corner

COMMAND       = "python3 -m pindo.views.liberty"
POWER_TEMPLATE = "POWER_7x7ds1"
MAX_LOAD_PF   = tech.GRID_LOADS_PF[-1]
MAX_SLEW_NS   = tech.GRID_SLEWS_NS[-1]
LEF_SIZE      = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class LibertyError(ValueError):
    pass


# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------

def lef_area(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: LEF not found")
    sizes = LEF_SIZE.findall(path.read_text())
    if len(sizes) != 1:
        raise LibertyError(f"{path}: expected one SIZE statement, found {len(sizes)}")
    try:
        width, height = (float(text) for text in sizes[0])
    except ValueError:
        raise LibertyError(f"{path}: unreadable SIZE {' BY '.join(sizes[0])}") from None
    return width * height


def read_result(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: characterisation result not found")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not valid JSON ({error})") from None
    for key in ("cell", "corner", "vdd", "temp", "slews", "loads", "arcs", "capacitance", "leakage"):
        if key not in result:
            raise LibertyError(f"{path}: no {key!r}")
    if tuple(result["slews"]) != tech.GRID_SLEWS_NS or tuple(result["loads"]) != tech.GRID_LOADS_PF:
        raise LibertyError(f"{path}: index grid differs from {tech.GRID_TEMPLATE}")
    rows, columns = len(tech.GRID_SLEWS_NS), len(tech.GRID_LOADS_PF)
    if not isinstance(result["arcs"], list) or not result["arcs"]:
        raise LibertyError(f"{path}: no arcs")
    for arc in result["arcs"]:
        if not isinstance(arc, dict):
            raise LibertyError(f"{path}: arc {arc!r} is not a table")
        for key in ("pin", "output"):
            if not isinstance(arc.get(key), str) or not arc[key]:
                raise LibertyError(f"{path}: arc without {key!r}")
        for key in ("pin_edge", "output_edge"):
            if arc.get(key) not in ("rise", "fall"):
                raise LibertyError(f"{path}: arc from {arc['pin']} has {key} {arc.get(key)!r}")
        if "when" in arc:
            if not isinstance(arc["when"], str) or not arc["when"].strip():
                raise LibertyError(f"{path}: arc from {arc['pin']} has when {arc['when']!r}")
            try:
                parse_expression(arc["when"])
            except ValueError as error:
                raise LibertyError(f"{path}: arc from {arc['pin']}, when: {error}") from None
        for name in ("delay", "transition", "energy"):
            table = arc.get(name)
            if (not isinstance(table, list) or len(table) != rows
                    or any(not isinstance(row, list) or len(row) != columns for row in table)):
                raise LibertyError(f"{path}: {arc.get('pin')} {name} table is not {rows} by {columns}")
            for row in table:
                for value in row:
                    if not finite(value):
                        raise LibertyError(f"{path}: {arc.get('pin')} {name} holds {value!r}")
    capacitance = result["capacitance"]
    if not isinstance(capacitance, dict):
        raise LibertyError(f"{path}: capacitance is not a table")
    for pin, edges in capacitance.items():
        if not isinstance(edges, dict) or set(edges) != {"rise", "fall"}:
            raise LibertyError(f"{path}: capacitance of {pin} needs rise and fall")
        for edge, value in edges.items():
            if not finite(value) or value <= 0:
                raise LibertyError(f"{path}: {edge} capacitance of {pin} is {value!r}")
    if not isinstance(result["leakage"], list) or not result["leakage"]:
        raise LibertyError(f"{path}: no leakage states")
    for state in result["leakage"]:
        if not isinstance(state, dict) or not isinstance(state.get("levels"), dict) or not state["levels"]:
            raise LibertyError(f"{path}: leakage state {state!r} has no levels")
        if not finite(state.get("power")) or state["power"] <= 0:
            raise LibertyError(f"{path}: leakage power {state.get('power')!r} in {state['levels']}")
    return result


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ---------------------------------------------------------------------------
# text
# ---------------------------------------------------------------------------

def figure(value):
    return f"{value:.6g}"


def index_line(name, values):
    return f'{name} ("{", ".join(figure(value) for value in values)}");'


def table_lines(kind, template, values, indent):
    pad = " " * indent
    rows = [", ".join(figure(value) for value in row) for row in values]
    lines = [f"{pad}{kind} ({template}) {{",
             f"{pad}  {index_line('index_1', tech.GRID_SLEWS_NS)}",
             f"{pad}  {index_line('index_2', tech.GRID_LOADS_PF)}",
             f"{pad}  values ( \\"]
    for number, row in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{row}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def when_text(levels):
    return "&".join(pin if bit else f"!{pin}" for pin, bit in levels.items())


def cell_function(definition):
    """The domino abstraction: X follows the function while evaluating,
    that is while the precharge expression is false."""
    evaluating = negation(definition.precharge_tree)
    condition = expression_text(evaluating)
    if evaluating[0] == "or":
        condition = f"({condition})"
    function = definition.function.strip()
    if definition.function_tree[0] == "or":
        function = f"({function})"
    return f"{condition} & {function}"


def pin_condition(definition, pin, edges):
    """The when of a pin's timing and power groups, shared by its arcs."""
    conditions = {arc.get("when", "") for arc in edges.values()}
    if len(conditions) > 1:
        raise LibertyError(f"{definition.name}: arcs from {pin} differ in their when")
    condition = conditions.pop()
    if condition:
        try:
            named = expression_pins(parse_expression(condition))
        except ValueError as error:
            raise LibertyError(f"{definition.name}: when of {pin}: {error}") from None
        unknown = sorted(named - set(definition.inputs) - set(definition.clocks))
        if unknown:
            raise LibertyError(f"{definition.name}: when of {pin} names {', '.join(unknown)}")
    return condition


def header_lines(library, chosen):
    slews = tech.GRID_SLEWS_NS
    loads = tech.GRID_LOADS_PF
    return [
        f"library ({library}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {figure(MAX_LOAD_PF)};",
        "  default_max_fanout : 8;",
        f"  default_max_transition : {figure(MAX_SLEW_NS)};",
        "  default_output_pin_cap : 0;",
        f"  input_threshold_pct_fall : {tech.DELAY_PCT};",
        f"  input_threshold_pct_rise : {tech.DELAY_PCT};",
        "  nom_process : 1;",
        f"  nom_temperature : {figure(chosen.temp)};",
        f"  nom_voltage : {figure(chosen.vdd)};",
        f"  output_threshold_pct_fall : {tech.DELAY_PCT};",
        f"  output_threshold_pct_rise : {tech.DELAY_PCT};",
        "  slew_derate_from_library : 1;",
        f"  slew_lower_threshold_pct_fall : {tech.SLEW_LOW_PCT};",
        f"  slew_lower_threshold_pct_rise : {tech.SLEW_LOW_PCT};",
        f"  slew_upper_threshold_pct_fall : {tech.SLEW_HIGH_PCT};",
        f"  slew_upper_threshold_pct_rise : {tech.SLEW_HIGH_PCT};",
        f"  operating_conditions ({library}) {{",
        "    process : 1;",
        f"    temperature : {figure(chosen.temp)};",
        f"    voltage : {figure(chosen.vdd)};",
        "  }",
        f"  default_operating_conditions : {library};",
        f"  lu_table_template ({tech.GRID_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    {index_line('index_1', slews)}",
        f"    {index_line('index_2', loads)}",
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    {index_line('index_1', slews)}",
        f"    {index_line('index_2', loads)}",
        "  }",
    ]


# ---------------------------------------------------------------------------
# cells
# ---------------------------------------------------------------------------

def arcs_by_pin(result, output):
    grouped = {}
    for arc in result["arcs"]:
        if arc["output"] != output:
            raise LibertyError(f"{result['cell']}: arc to {arc['output']}, not to {output}")
        key = (arc["pin"], arc["pin_edge"])
        if key in grouped:
            raise LibertyError(f"{result['cell']}: two arcs from {arc['pin']} {arc['pin_edge']}")
        grouped[key] = arc
    pins = {}
    for (pin, _), arc in grouped.items():
        pins.setdefault(pin, {})[arc["output_edge"]] = arc
    return pins


def cell_lines(definition, result, area):
    name = definition.name
    if result["cell"] != name:
        raise LibertyError(f"result for {result['cell']} given for {name}")
    output = definition.output
    pins = arcs_by_pin(result, output)
    for pin in definition.inputs + definition.clocks:
        if pin not in pins:
            raise LibertyError(f"{name}: no arc from {pin}")
        if pin not in result["capacitance"]:
            raise LibertyError(f"{name}: no capacitance of {pin}")

    states = result["leakage"]
    if not states:
        raise LibertyError(f"{name}: no leakage states")
    for state in states:
        try:
            legal = definition.is_legal(state["levels"])
        except ValueError as error:
            raise LibertyError(f"{name}: leakage state {state['levels']}: {error}") from None
        if not legal:
            raise LibertyError(f"{name}: leakage state {state['levels']} is not legal")
    mean_leakage = sum(state["power"] for state in states) / len(states)

    # Clocked cells that a synthesis tool must never pick for static logic
    # (the abstraction CLK & A looks like an AND2 to it).
    lines = [f"  cell ({name}) {{",
             f"    area : {figure(area)};",
             "    dont_use : true;",
             f"    cell_leakage_power : {figure(mean_leakage)};"]
    for state in states:
        lines += ["    leakage_power () {",
                  f"      value : {figure(state['power'])};",
                  f'      when : "{when_text(state["levels"])}";',
                  "    }"]

    # output pin, arcs in port order
    lines += [f"    pin ({output}) {{",
              '      direction : "output";',
              f'      function : "{cell_function(definition)}";',
              f"      max_capacitance : {figure(MAX_LOAD_PF)};"]
    order = [pin for pin in definition.ports if pin in pins]
    conditions = {pin: pin_condition(definition, pin, pins[pin]) for pin in order}
    for pin in order:
        edges = pins[pin]
        if set(edges) == {"rise", "fall"}:
            timing_type = "combinational"
        elif set(edges) == {"rise"}:
            timing_type = "combinational_rise"
        else:
            timing_type = "combinational_fall"
        lines += ["      timing () {",
                  f'        related_pin : "{pin}";',
                  "        timing_sense : positive_unate;",
                  f"        timing_type : {timing_type};"]
        if conditions[pin]:
            lines.append(f'        when : "{conditions[pin]}";')
        for edge in ("rise", "fall"):
            if edge in edges:
                lines += table_lines(f"cell_{edge}", tech.GRID_TEMPLATE, edges[edge]["delay"], 8)
                lines += table_lines(f"{edge}_transition", tech.GRID_TEMPLATE, edges[edge]["transition"], 8)
        lines.append("      }")
    for pin in order:
        edges = pins[pin]
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        if conditions[pin]:
            lines.append(f'        when : "{conditions[pin]}";')
        for edge in ("rise", "fall"):
            if edge in edges:
                lines += table_lines(f"{edge}_power", POWER_TEMPLATE, edges[edge]["energy"], 8)
        lines.append("      }")
    lines.append("    }")

    # input pins
    for pin in definition.inputs + definition.clocks:
        capacitance = result["capacitance"][pin]
        rise, fall = capacitance["rise"], capacitance["fall"]
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";']
        if pin in definition.clocks:
            lines.append("      clock : true;")
        lines += [f"      max_transition : {figure(MAX_SLEW_NS)};",
                  f"      capacitance : {figure(0.5 * (rise + fall))};",
                  f"      rise_capacitance : {figure(rise)};",
                  f"      fall_capacitance : {figure(fall)};",
                  "    }"]
    lines.append("  }")
    return lines


def library_text(corner_name, entries, command=None):
    """entries: (definition, result, area) for each cell, in library order."""
    chosen = corner(corner_name)
    library = chosen.liberty
    if not library:
        raise LibertyError(f"corner {corner_name} carries no Liberty")
    if command is None:
        command = COMMAND
    lines = ["/*", f" Generated by {command}; do not edit.",
             f" pindo domino cells, {corner_name} corner, {figure(chosen.vdd)} V, {figure(chosen.temp)} C",
             "*/", ""]
    lines += header_lines(library, chosen)
    for definition, result, area in entries:
        if result["corner"] != corner_name:
            raise LibertyError(f"{result['cell']}: result of corner {result['corner']}, not {corner_name}")
        if abs(result["vdd"] - chosen.vdd) > 1e-9 or abs(result["temp"] - chosen.temp) > 1e-9:
            raise LibertyError(f"{result['cell']}: result at {result['vdd']} V, {result['temp']} C")
        lines += cell_lines(definition, result, area)
    lines += ["}", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# reader
# ---------------------------------------------------------------------------

LIBERTY_TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} {' '.join(self.arguments)}: {len(found)} groups {label}, one expected")
        return found[0]


def liberty_tokens(text):
    position = 0
    tokens = []
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"unreadable text at character {position}")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        tokens.append(token)
    return tokens


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def read_library(text):
    tokens = liberty_tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError("the file ends inside a statement")
        token = tokens[position]
        if expected is not None and token != expected:
            raise LibertyError(f"{expected!r} expected, {token!r} found")
        position += 1
        return token

    def arguments():
        values = []
        while True:
            token = take()
            if token == ")":
                return values
            if token != ",":
                values.append(unquote(token))

    def body(group):
        while True:
            token = take()
            if token == "}":
                return group
            if token == ":":
                raise LibertyError("attribute without a name")
            following = take()
            if following == ":":
                group.attributes[token] = unquote(take())
                take(";")
            elif following == "(":
                values = arguments()
                after = take()
                if after == "{":
                    group.groups.append(body(Group(token, values)))
                elif after == ";":
                    group.attributes[token] = values
                else:
                    raise LibertyError(f"'{{' or ';' expected after {token}, {after!r} found")
            else:
                raise LibertyError(f"':' or '(' expected after {token}, {following!r} found")

    if take() != "library":
        raise LibertyError("the file does not start with a library group")
    take("(")
    library = Group("library", arguments())
    take("{")
    body(library)
    if position != len(tokens):
        raise LibertyError(f"text after the library group: {tokens[position]!r}")
    return library


def numbers(text, where):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",")]
    except ValueError:
        raise LibertyError(f"{where}: unreadable numbers {text!r}") from None


def table_values(group, where):
    rows = [numbers(row, where) for row in group.attributes.get("values", [])]
    index_1 = numbers(group.attributes["index_1"][0], where) if "index_1" in group.attributes else None
    index_2 = numbers(group.attributes["index_2"][0], where) if "index_2" in group.attributes else None
    if not rows or index_1 is None or index_2 is None:
        raise LibertyError(f"{where}: table without values or indices")
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{where}: table is not {len(index_1)} by {len(index_2)}")
    return index_1, index_2, rows


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write a Liberty library for one corner.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", required=True)
    parser.add_argument("names", nargs="+", help="cells in library order")
    arguments = parser.parse_args(argv)

    build, cells = Path(arguments.build), Path(arguments.cells)
    try:
        entries = []
        for name in arguments.names:
            definition = read_definition(cells / name / "definition.toml")
            result = read_result(build / "char" / arguments.corner / f"{name}.json")
            area = lef_area(build / "lef" / f"{name}.lef")
            entries.append((definition, result, area))
        command = f"{COMMAND} --corner {arguments.corner} from {arguments.build}/char"
        text = library_text(arguments.corner, entries, command)
        out = Path(arguments.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (LibertyError, DefinitionError, CornerError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
