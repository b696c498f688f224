# ---------------------------------------------------------------------------
# arcs.py  timing arcs and side states of a domino cell
# ---------------------------------------------------------------------------

import itertools
from dataclasses import dataclass


class ArcError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    kind: str            # evaluate, precharge or data
    pin: str
    pin_edge: str        # rise or fall
    output: str
    output_edge: str
    candidates: tuple    # side states, each a tuple of (pin, level) pairs

    @property
    def name(self):
        return f"{self.pin}_{self.pin_edge}_{self.output}_{self.output_edge}"


def evaluate(tree, levels):
    kind, operand = tree
    if kind == "pin":
        if operand not in levels:
            raise ArcError(f"no level for pin {operand}")
        return bool(levels[operand])
    if kind == "not":
        return not evaluate(operand, levels)
    if kind == "and":
        return all(evaluate(node, levels) for node in operand)
    return any(evaluate(node, levels) for node in operand)


def input_vectors(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def frozen(levels):
    return tuple(sorted(levels.items()))


# ---------------------------------------------------------------------------
# footed cells
# ---------------------------------------------------------------------------

def footed_arcs(definition):
    if not definition.footed or len(definition.clocks) != 1:
        raise ArcError(f"{definition.name}: arcs are defined for footed cells with one clock only")
    clock = definition.clocks[0]
    function = definition.function_tree
    inputs = definition.inputs
    output = definition.output

    # The clock edges switch X only where the function is true, so every
    # such input vector is a candidate and the slowest one is tabled.
    true_vectors = tuple(frozen(levels) for levels in input_vectors(inputs) if evaluate(function, levels))
    if not true_vectors:
        raise ArcError(f"{definition.name}: the function is never true")
    arcs = [
        Arc("evaluate", clock, "rise", output, "rise", true_vectors),
        Arc("precharge", clock, "fall", output, "fall", true_vectors),
    ]

    # data rise with the clock high, side inputs that make the pin decide X
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        deciding = []
        for levels in input_vectors(others):
            low = evaluate(function, {**levels, pin: 0})
            high = evaluate(function, {**levels, pin: 1})
            if high and not low:
                deciding.append(frozen(levels))
        if not deciding:
            raise ArcError(f"{definition.name}: input {pin} never decides the output")
        arcs.append(Arc("data", pin, "rise", output, "rise", tuple(deciding)))
    return arcs


def slowest(delays):
    """Index of the largest delay; delays are floats in candidate order."""
    if not delays:
        raise ArcError("no side state was simulated")
    best = 0
    for index, delay in enumerate(delays):
        if delay > delays[best]:
            best = index
    return best


def arc_states(arc, side, clock):
    """Input and clock levels before and after the arc's edge."""
    side = dict(side)
    if arc.kind == "evaluate":
        return {**side, clock: 0}, {**side, clock: 1}
    if arc.kind == "precharge":
        return {**side, clock: 1}, {**side, clock: 0}
    return {**side, arc.pin: 0, clock: 1}, {**side, arc.pin: 1, clock: 1}
