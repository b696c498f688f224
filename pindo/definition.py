# ---------------------------------------------------------------------------
# definition.py  cell definition reader
# ---------------------------------------------------------------------------

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

SUPPLIES = ("VDD", "VSS")

STRING_KEYS   = ("name", "description", "function", "output", "precharge", "nearest_kit")
LIST_KEYS     = ("inputs", "clocks", "ports")
BOOLEAN_KEYS  = ("footed",)
KEYS          = ("name", "description", "function", "output", "inputs", "clocks",
                 "precharge", "footed", "nearest_kit", "ports")
OPTIONAL_KEYS = ("legal",)

# Pins are upper case like the kit's, so they never collide with Verilog
# keywords or with the lower-case names used inside the generated models.
PIN_NAME    = re.compile(r"[A-Z][A-Z0-9_]*\Z")
MODULE_NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


class DefinitionError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Liberty-style boolean expressions
# ---------------------------------------------------------------------------

# Trees are tuples: ("pin", name), ("not", node), ("and", nodes), ("or", nodes).

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\S))")


def parse_expression(text):
    tokens = []
    for match in TOKEN.finditer(text.rstrip()):
        name, symbol = match.groups()
        if symbol is not None and symbol not in "!&|()":
            raise ValueError(f"unexpected {symbol!r} in {text!r}")
        tokens.append(name if name is not None else symbol)
    if not tokens:
        raise ValueError("empty expression")

    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        if token is None:
            raise ValueError(f"{text!r} ends early")
        position += 1
        return token

    def sum_of_terms():
        terms = [product()]
        while peek() == "|":
            take()
            terms.append(product())
        return terms[0] if len(terms) == 1 else ("or", tuple(terms))

    def product():
        factors = [factor()]
        while peek() == "&":
            take()
            factors.append(factor())
        return factors[0] if len(factors) == 1 else ("and", tuple(factors))

    def factor():
        token = take()
        if token == "!":
            return ("not", factor())
        if token == "(":
            node = sum_of_terms()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {text!r}")
            return node
        if token in ("&", "|", ")"):
            raise ValueError(f"unexpected {token!r} in {text!r}")
        return ("pin", token)

    tree = sum_of_terms()
    if position != len(tokens):
        raise ValueError(f"unexpected {tokens[position]!r} in {text!r}")
    return tree


def expression_pins(tree):
    kind, operand = tree
    if kind == "pin":
        return {operand}
    if kind == "not":
        return expression_pins(operand)
    return set().union(*(expression_pins(node) for node in operand))


PRECEDENCE = {"or": 1, "and": 2, "not": 3, "pin": 4}


def expression_text(tree, compact=False, context=0):
    """Liberty text of a tree; compact drops the spaces, as in a when."""
    kind, operand = tree
    if kind == "pin":
        return operand
    if kind == "not":
        return "!" + expression_text(operand, compact, PRECEDENCE["not"])
    symbol = "|" if kind == "or" else "&"
    joiner = symbol if compact else f" {symbol} "
    text = joiner.join(expression_text(node, compact, PRECEDENCE[kind]) for node in operand)
    return f"({text})" if context > PRECEDENCE[kind] else text


def negation(tree):
    """The complement of a tree, with the not pushed down to the pins."""
    kind, operand = tree
    if kind == "pin":
        return ("not", tree)
    if kind == "not":
        return operand
    flipped = "and" if kind == "or" else "or"
    return (flipped, tuple(negation(node) for node in operand))


def truth(tree, levels):
    """Value of an expression tree for levels, a dict of pin to 0 or 1."""
    kind, operand = tree
    if kind == "pin":
        if operand not in levels:
            raise ValueError(f"no level for pin {operand}")
        return bool(levels[operand])
    if kind == "not":
        return not truth(operand, levels)
    if kind == "and":
        return all(truth(node, levels) for node in operand)
    return any(truth(node, levels) for node in operand)


# ---------------------------------------------------------------------------
# definition
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Definition:
    name: str
    description: str
    function: str
    output: str
    inputs: tuple
    clocks: tuple
    precharge: str
    footed: bool
    nearest_kit: str
    ports: tuple
    path: Path
    legal: str = ""      # allowed input and clock levels; empty allows every state

    @property
    def signal_ports(self):
        return tuple(port for port in self.ports if port not in SUPPLIES)

    @property
    def function_tree(self):
        return parse_expression(self.function)

    @property
    def precharge_tree(self):
        return parse_expression(self.precharge)

    @property
    def legal_tree(self):
        return parse_expression(self.legal) if self.legal else None

    def precharging(self, levels):
        return truth(self.precharge_tree, levels)

    def is_legal(self, levels):
        return not self.legal or truth(self.legal_tree, levels)

    def clock_states(self, precharging):
        """Every level of the clocks, as dicts, that precharges or not."""
        states = []
        for bits in itertools.product((0, 1), repeat=len(self.clocks)):
            levels = dict(zip(self.clocks, bits))
            if self.precharging(levels) == precharging:
                states.append(levels)
        return states


def read_definition(path):
    path = Path(path)
    if not path.is_file():
        raise DefinitionError(f"{path}: definition file not found")
    try:
        with path.open("rb") as stream:
            table = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DefinitionError(f"{path}: not valid TOML ({error})") from None

    def fail(message):
        raise DefinitionError(f"{path}: {message}")

    # keys and types
    unknown = sorted(set(table) - set(KEYS) - set(OPTIONAL_KEYS))
    if unknown:
        fail(f"unknown key {', '.join(unknown)}")
    missing = [key for key in KEYS if key not in table]
    if missing:
        fail(f"missing key {', '.join(missing)}")
    for key in STRING_KEYS:
        if not isinstance(table[key], str) or not table[key].strip():
            fail(f"{key} must be a non-empty string")
    for key in LIST_KEYS:
        value = table[key]
        if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
            fail(f"{key} must be a non-empty list of strings")
    for key in BOOLEAN_KEYS:
        if not isinstance(table[key], bool):
            fail(f"{key} must be true or false")

    # names
    if not MODULE_NAME.match(table["name"]):
        fail(f"name {table['name']!r} is not a lower-case identifier")
    if not MODULE_NAME.match(table["nearest_kit"]):
        fail(f"nearest_kit {table['nearest_kit']!r} is not a lower-case identifier")
    output, inputs, clocks, ports = table["output"], table["inputs"], table["clocks"], table["ports"]
    for pin in [output, *inputs, *clocks, *ports]:
        if not PIN_NAME.match(pin):
            fail(f"pin name {pin!r} is not an upper-case identifier")
    signals = [output, *inputs, *clocks]
    for pin in signals:
        if signals.count(pin) > 1:
            fail(f"pin {pin} is named more than once in output, inputs and clocks")
        if pin in SUPPLIES:
            fail(f"supply {pin} cannot be a signal pin")

    # port list
    for pin in ports:
        if ports.count(pin) > 1:
            fail(f"ports name {pin} more than once")
    for pin in [*signals, *SUPPLIES]:
        if pin not in ports:
            fail(f"ports lack {pin}")
    for pin in ports:
        if pin not in signals and pin not in SUPPLIES:
            fail(f"ports name {pin}, which is not the output, an input, a clock or a supply")
    if ports[0] != output or tuple(ports[-2:]) != SUPPLIES:
        fail(f"ports must start with the output {output} and end with {' '.join(SUPPLIES)}")

    if "legal" in table and (not isinstance(table["legal"], str) or not table["legal"].strip()):
        fail("legal must be a non-empty string")

    # function, precharge and legal states
    for key, allowed, kind in (("function", inputs, "an input"), ("precharge", clocks, "a clock")):
        try:
            named = expression_pins(parse_expression(table[key]))
        except ValueError as error:
            fail(f"{key}: {error}")
        for pin in sorted(named - set(allowed)):
            fail(f"{key} names {pin}, which is not {kind}")
        for pin in allowed:
            if pin not in named:
                fail(f"{pin} does not appear in {key}")
    if "legal" in table:
        try:
            named = expression_pins(parse_expression(table["legal"]))
        except ValueError as error:
            fail(f"legal: {error}")
        for pin in sorted(named - set(inputs) - set(clocks)):
            fail(f"legal names {pin}, which is not an input or a clock")

    return Definition(
        name=table["name"],
        description=table["description"],
        function=table["function"],
        output=output,
        inputs=tuple(inputs),
        clocks=tuple(clocks),
        precharge=table["precharge"],
        footed=table["footed"],
        nearest_kit=table["nearest_kit"],
        ports=tuple(ports),
        path=path,
        legal=table.get("legal", ""),
    )
