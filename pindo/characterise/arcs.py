# ---------------------------------------------------------------------------
# arcs.py  timing arcs and side states of a domino cell
# ---------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

from pindo.definition import expression_text, truth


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
    when: str = ""       # Liberty condition of the arc, empty for none
    footed: bool = True  # an unfooted arc's side states carry the clock levels

    @property
    def name(self):
        return f"{self.pin}_{self.pin_edge}_{self.output}_{self.output_edge}"


def evaluate(tree, levels):
    try:
        return truth(tree, levels)
    except ValueError as error:
        raise ArcError(str(error)) from None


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


# ---------------------------------------------------------------------------
# unfooted cells
# ---------------------------------------------------------------------------

def unfooted_arcs(definition):
    if definition.footed or len(definition.clocks) < 2:
        raise ArcError(f"{definition.name}: unfooted arcs need an unfooted cell with two or more clocks")
    function = definition.function_tree
    inputs = definition.inputs
    clocks = definition.clocks
    output = definition.output
    evaluating = definition.clock_states(False)

    # precharge: each clock falls with the other clocks low and the data low
    arcs = []
    data_low = [levels for levels in input_vectors(inputs) if not evaluate(function, levels)]
    if not data_low:
        raise ArcError(f"{definition.name}: the function is never false")
    for clock in clocks:
        low_clocks = {other: 0 for other in clocks if other != clock}
        before, after = {**low_clocks, clock: 1}, {**low_clocks, clock: 0}
        if definition.precharging(before) or not definition.precharging(after):
            raise ArcError(f"{definition.name}: {clock} falling with the other clocks low does not precharge")
        candidates = tuple(frozen({**levels, **low_clocks}) for levels in data_low
                           if definition.is_legal({**levels, **before}) and definition.is_legal({**levels, **after}))
        if not candidates:
            raise ArcError(f"{definition.name}: no legal side state for {clock} falling")
        data_false = expression_text(("not", function), compact=True)
        when = "&".join([*(f"!{other}" for other in low_clocks), data_false])
        arcs.append(Arc("precharge", clock, "fall", output, "fall", candidates, when, footed=False))

    # data rise: inputs that let the pin decide X, in every clock state that evaluates
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        candidates = []
        for levels in input_vectors(others):
            if evaluate(function, {**levels, pin: 1}) and not evaluate(function, {**levels, pin: 0}):
                candidates += [frozen({**levels, **state}) for state in evaluating
                               if definition.is_legal({**levels, **state, pin: 0})
                               and definition.is_legal({**levels, **state, pin: 1})]
        if not candidates:
            raise ArcError(f"{definition.name}: input {pin} never decides the output")
        arcs.append(Arc("data", pin, "rise", output, "rise", tuple(candidates), footed=False))
    return arcs


def cell_arcs(definition):
    return footed_arcs(definition) if definition.footed else unfooted_arcs(definition)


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
    if not arc.footed:
        rising = int(arc.pin_edge == "rise")
        return {**side, arc.pin: 1 - rising}, {**side, arc.pin: rising}
    if arc.kind == "evaluate":
        return {**side, clock: 0}, {**side, clock: 1}
    if arc.kind == "precharge":
        return {**side, clock: 1}, {**side, clock: 0}
    return {**side, arc.pin: 0, clock: 1}, {**side, arc.pin: 1, clock: 1}
