# ---------------------------------------------------------------------------
# deck.py  ngspice decks for arcs, capacitance and leakage
# ---------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

from pindo import tech
from pindo.characterise.arcs import ArcError, evaluate, input_vectors
from pindo.characterise.corners import MODEL_LIBRARY

# ---------------------------------------------------------------------------
# timing of a run, seconds
# ---------------------------------------------------------------------------

SETUP_EDGE      = 20e-12    # edges that only set up the state
SETUP_AT        = 0.1e-9
ARC_START       = 1.0e-9    # measured edge of evaluate and data arcs
SETTLE_BASE     = 2.0e-9
SETTLE_PER_PF   = 20e-9
PULSE_AT        = SETUP_AT + SETUP_EDGE    # input pulse that evaluates an unfooted cell
HOLD_GAP        = 0.1e-9    # X held high after the pulse, before the measured edge
QUIET_WINDOW    = 0.2e-9    # settled output checked this long before the stop

CAP_WINDOW      = 1.0e-9

SUPPLY          = "VVDD"
LOAD_SOURCE     = "VLOAD"

# ---------------------------------------------------------------------------
# maximum time step of a grid point
# ---------------------------------------------------------------------------

# Fastest 20 to 80% output edge that a load allows, a lower bound of every
# rising and falling transition of the six cells at tt and ss in the 1 ps
# Liberty of run CI-13 (14.0 ps at 1 fF, 627 ps at 300 fF, both rising at tt).
EDGE_BASE       = 10e-12
EDGE_OHMS       = 1.9e3

STEPS_PER_EDGE  = 12
MIN_STEP        = 1e-12

# ngspice's default chgtol (10 fC) is about the whole charge of dyn, so its
# truncation-error control never shortened a step on the inner nodes. With
# 0.01 fC it resolves their fast edges under a long maximum step.
STEP_CHARGE     = 1e-17

# Trapezoidal integration stalls on some ramp corners with the PSP models
# (timestep too small), so every deck and signoff's [spice] use Gear.
OPTIONS         = "method=gear"


@dataclass(frozen=True)
class Point:
    slew_ns: float
    load_pf: float

    @property
    def ramp(self):
        # 20 to 80% of a straight ramp is 0.6 of the whole edge
        return self.slew_ns * 1e-9 * 100 / (tech.SLEW_HIGH_PCT - tech.SLEW_LOW_PCT)

    @property
    def load(self):
        return self.load_pf * 1e-12


def fastest_edge(point):
    return EDGE_BASE + EDGE_OHMS * point.load


def max_step(point):
    """Maximum step of a grid point: a twelfth of the fastest output edge
    that its load allows, so 1 ps at the smallest load. A slow input ramp
    alone sets no step, because a light load still switches fast under it."""
    return max(MIN_STEP, fastest_edge(point) / STEPS_PER_EDGE)


def check_steps(steps, where):
    if any(not (math.isfinite(step) and step > 0) for step in steps):
        raise ArcError(f"{where}: steps {steps} are not all positive times")


def settle_time(load_pf):
    return SETTLE_BASE + SETTLE_PER_PF * load_pf


def arc_start(arc, point):
    # a precharge arc first lets X settle high after the set-up edge
    if arc.kind == "precharge" and not arc.footed:
        return PULSE_AT + SETUP_EDGE + settle_time(point.load_pf) + SETUP_EDGE + HOLD_GAP
    if arc.kind == "precharge":
        return SETUP_AT + SETUP_EDGE + settle_time(point.load_pf)
    return ARC_START


def arc_stop(arc, point):
    return arc_start(arc, point) + point.ramp + settle_time(point.load_pf)


LOOP_END = ["    destroy all", "    let k = k + 1", "end", ".endc", ".end", ""]


def number(value):
    return f"{value:.6g}"


# ---------------------------------------------------------------------------
# common parts
# ---------------------------------------------------------------------------

def corner_lines(corner):
    return [
        f".lib {MODEL_LIBRARY} {corner.section}",
        f".temp {number(corner.temp)}",
        f".option {OPTIONS}",
        f".param vdd={number(corner.vdd)}",
    ]


def header(title, corner, netlist):
    return [f"* {title}", *corner_lines(corner), f".include {netlist}", f"{SUPPLY} VDD 0 {{vdd}}", "VVSS VSS 0 0"]


def instance(definition):
    return [f"XDUT {' '.join(definition.ports)} {definition.name}"]


def pwl(points):
    times = (time if isinstance(time, str) else number(time) for time, _ in points)
    text = " ".join(f"{time} {level}" for time, (_, level) in zip(times, points))
    return f"PWL({text})"


def level(bit):
    return "{vdd}" if bit else "0"


# ---------------------------------------------------------------------------
# arc deck: one run per grid point, swept in the control loop
# ---------------------------------------------------------------------------

def source_lines(definition, arc, side):
    if not arc.footed:
        return unfooted_source_lines(definition, arc, side)
    clock = definition.clocks[0]
    start = "{start}"
    setup_clock = [(0, "0"), (SETUP_AT, "0"), (SETUP_AT + SETUP_EDGE, "{vdd}")]
    rising = [(0, "0"), (start, "0"), ("{start+ramp}", "{vdd}")]
    falling = setup_clock + [(start, "{vdd}"), ("{start+ramp}", "0")]
    lines = []
    for pin in definition.inputs + definition.clocks:
        if pin == arc.pin:
            wave = pwl(falling if arc.pin_edge == "fall" else rising)
        elif pin == clock:
            wave = pwl(setup_clock)
        else:
            wave = level(side[pin])
        lines.append(f"V{pin} {pin} 0 {wave}")
    return lines


def unfooted_source_lines(definition, arc, side):
    """Every run starts precharged with all clocks low and raises the clocks
    of its side state at the set-up edge. A precharge arc raises its own
    clock there and pulses one input to evaluate, because with no foot the
    clocks alone never bring X high."""
    start = "{start}"
    setup_clock = [(0, "0"), (SETUP_AT, "0"), (SETUP_AT + SETUP_EDGE, "{vdd}")]
    rising = [(0, "0"), (start, "0"), ("{start+ramp}", "{vdd}")]
    falling = setup_clock + [(start, "{vdd}"), ("{start+ramp}", "0")]
    pulse = pulse_pin(definition, side) if arc.kind == "precharge" else None
    lines = []
    for pin in definition.inputs + definition.clocks:
        if pin == arc.pin:
            wave = pwl(falling if arc.pin_edge == "fall" else rising)
        elif pin == pulse:
            # held until X has settled, since the keeper restores dyn while X is low
            wave = pwl([(0, "0"), (PULSE_AT, "0"), (PULSE_AT + SETUP_EDGE, "{vdd}"),
                        (f"{{start-{number(HOLD_GAP + SETUP_EDGE)}}}", "{vdd}"),
                        (f"{{start-{number(HOLD_GAP)}}}", "0")])
        elif pin in definition.clocks and side[pin]:
            wave = pwl(setup_clock)
        else:
            wave = level(side[pin])
        lines.append(f"V{pin} {pin} 0 {wave}")
    return lines


def pulse_pin(definition, side):
    """First input that makes the function true from a data-low side state."""
    data = {pin: side[pin] for pin in definition.inputs}
    for pin in definition.inputs:
        if not data[pin] and evaluate(definition.function_tree, {**data, pin: 1}):
            return pin
    raise ArcError(f"{definition.name}: no input makes the function true from {data}")


def stages(definition, arc, side):
    """The settled input and clock levels that an arc deck passes through."""
    side = dict(side)
    if arc.footed:
        clock = definition.clocks[0]
        if arc.kind == "evaluate":
            return [{**side, clock: 0}, {**side, clock: 1}]
        if arc.kind == "precharge":
            return [{**side, clock: 0}, {**side, clock: 1}, {**side, clock: 0}]
        return [{**side, arc.pin: 0, clock: 0}, {**side, arc.pin: 0, clock: 1}, {**side, arc.pin: 1, clock: 1}]
    clocks_low = {clock: 0 for clock in definition.clocks}
    if arc.kind == "precharge":
        evaluating = {**side, arc.pin: 1}
        return [{**side, **clocks_low}, evaluating, {**evaluating, pulse_pin(definition, side): 1},
                evaluating, {**side, arc.pin: 0}]
    return [{**side, arc.pin: 0, **clocks_low}, {**side, arc.pin: 0}, {**side, arc.pin: 1}]


def check_stages(definition, arc, side):
    for levels in stages(definition, arc, side):
        if not definition.is_legal(levels):
            raise ArcError(f"{definition.name} {arc.name}: illegal state {levels} in the deck")


def measure_lines(arc, vdd):
    rising = arc.output_edge == "rise"
    pin_sense = "rise" if arc.pin_edge == "rise" else "fall"
    out_sense = "rise" if rising else "fall"
    low = vdd * tech.SLEW_LOW_PCT / 100
    high = vdd * tech.SLEW_HIGH_PCT / 100
    half = vdd * tech.DELAY_PCT / 100
    td = "td=$&tstart"
    first, second = (low, high) if rising else (high, low)
    return [
        f"    meas tran tin when v({arc.pin})={number(half)} {pin_sense}=1 {td}",
        f"    meas tran tout when v({arc.output})={number(half)} {out_sense}=1 {td}",
        f"    meas tran tfirst when v({arc.output})={number(first)} {out_sense}=1 {td}",
        f"    meas tran tsecond when v({arc.output})={number(second)} {out_sense}=1 {td}",
        f"    meas tran charge integ i({SUPPLY}) from=$&tstart to=$&tstop",
        f"    meas tran qload integ i({LOAD_SOURCE}) from=$&tstart to=$&tstop",
        f"    meas tran vend find v({arc.output}) at=$&tlast",
    ]


MEASURES = ("tin", "tout", "tfirst", "tsecond", "charge", "qload", "vend")


def sweep_values(values):
    # ngspice makes a one-value vector a scalar, which cannot be indexed, so
    # every sweep vector carries one unused value at its end
    return " ".join(number(value) for value in [*values, 0.0])


def arc_deck(definition, arc, side, corner, netlist, points, steps=None):
    """One deck for the points of an arc. steps holds a maximum step for
    each point, by default max_step of the point."""
    steps = [max_step(point) for point in points] if steps is None else list(steps)
    if len(steps) != len(points):
        raise ArcError(f"{definition.name} {arc.name}: {len(steps)} steps for {len(points)} points")
    check_steps(steps, f"{definition.name} {arc.name}")
    starts = sweep_values(arc_start(arc, point) for point in points)
    ramps = sweep_values(point.ramp for point in points)
    loads = sweep_values(point.load for point in points)
    stops = sweep_values(arc_stop(arc, point) for point in points)
    step_values = sweep_values(steps)
    check_stages(definition, arc, side)
    side_text = " ".join(f"{pin}={bit}" for pin, bit in sorted(side.items())) or "none"
    title = f"{definition.name} {arc.name} at {corner.name}, side {side_text}"
    lines = header(title, corner, netlist)
    lines += [f".option chgtol={number(STEP_CHARGE)}"]
    first = points[0]
    lines += [f".param start={number(arc_start(arc, first))} ramp={number(first.ramp)} cload={number(first.load)}"]
    lines += source_lines(definition, arc, side)
    # the load's own 0 V source gives its charge, so that the internal energy
    # never carries the step error of C·VDD² (design review, D3)
    lines += [f"{LOAD_SOURCE} {arc.output} load 0", "CLOAD load 0 {cload}"]
    lines += instance(definition)
    lines += [
        ".control",
        "set num_threads=1",
        f"compose ramps values {ramps}",
        f"compose loads values {loads}",
        f"compose starts values {starts}",
        f"compose stops values {stops}",
        f"compose steps values {step_values}",
        "let k = 0",
        f"while k < {len(points)}",
        "    let tstart = starts[k]",
        "    let ramp = ramps[k]",
        "    let cload = loads[k]",
        "    let tstop = stops[k]",
        "    let hmax = steps[k]",
        f"    let tlast = tstop - {number(QUIET_WINDOW)}",
        "    alterparam start = $&tstart",
        "    alterparam ramp = $&ramp",
        "    alterparam cload = $&cload",
        "    reset",
        "    tran $&hmax $&tstop 0 $&hmax",
    ]
    lines += measure_lines(arc, corner.vdd)
    lines += ["    echo point $&k " + " ".join(f"$&{name}" for name in MEASURES)]
    lines += LOOP_END
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# capacitance deck: every input rises and falls
# ---------------------------------------------------------------------------

def capacitance_state(definition, pin):
    """Levels of the other pins while the pin swings, and the level of X
    after the rise. Every other pin is low where that is legal, so that X
    stays low. A pin that decides X alone (B1 of pindo_domao21u_1) cannot
    rise with all clocks low without fighting the precharge PMOS. It swings
    with the clocks of the first state that evaluates (CLK low, CLK2 high)
    and the other inputs still low, so X evaluates on the rise and the rise
    carries the Miller charge of dyn, as any legal swing of that pin with
    the other inputs low does."""
    pins = definition.inputs + definition.clocks
    low = {other: 0 for other in pins if other != pin}
    choices = [low] + [{**low, **{clock: bit for clock, bit in state.items() if clock != pin}}
                       for state in definition.clock_states(False)]
    for levels in choices:
        swing = [{**low, pin: 0}, {**levels, pin: 0}, {**levels, pin: 1}]
        if all(definition.is_legal(state) for state in swing):
            high = {**levels, pin: 1}
            output = int(not definition.precharging(high) and evaluate(definition.function_tree, high))
            return levels, output
    raise ArcError(f"{definition.name}: {pin} has no legal state to swing in")


def capacitance_deck(definition, pin, corner, netlist):
    """The pin rises then falls in the state that capacitance_state picks.
    Raised clocks rise at the set-up edge, after a precharge."""
    levels, _ = capacitance_state(definition, pin)
    ramp = Point(tech.GRID_SLEWS_NS[0], 0.0).ramp
    rise_at = ARC_START
    fall_at = rise_at + CAP_WINDOW + ramp
    lines = header(f"{definition.name} capacitance of {pin} at {corner.name}", corner, netlist)
    for other in definition.inputs + definition.clocks:
        if other == pin:
            wave = pwl([(0, "0"), (rise_at, "0"), (rise_at + ramp, "{vdd}"),
                        (fall_at, "{vdd}"), (fall_at + ramp, "0")])
        elif levels[other]:
            wave = pwl([(0, "0"), (SETUP_AT, "0"), (SETUP_AT + SETUP_EDGE, "{vdd}")])
        else:
            wave = "0"
        lines.append(f"V{other} {other} 0 {wave}")
    lines += instance(definition)
    stop = fall_at + ramp + CAP_WINDOW
    # no load on X, so the rule's 1 ps floor
    step = max_step(Point(tech.GRID_SLEWS_NS[0], 0.0))
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {number(step)} {number(stop)} 0 {number(step)}",
        f"meas tran qrise integ i(V{pin}) from={number(rise_at)} to={number(rise_at + ramp + CAP_WINDOW)}",
        f"meas tran qfall integ i(V{pin}) from={number(fall_at)} to={number(stop)}",
        f"meas tran xhigh max v({definition.output}) from=0 to={number(stop)}",
        "echo capacitance 0 $&qrise $&qfall $&xhigh",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# leakage deck: operating point of every legal state
# ---------------------------------------------------------------------------

def leakage_states(definition):
    """Every legal state of inputs and clocks, with the level of X."""
    clocks = definition.clocks
    states = []
    for levels in input_vectors(definition.inputs):
        for bits in itertools.product((0, 1), repeat=len(clocks)):
            state = {**levels, **dict(zip(clocks, bits))}
            if not definition.is_legal(state):
                continue
            evaluating = not definition.precharging(state)
            output = int(evaluating and evaluate(definition.function_tree, state))
            states.append((state, output))
    return states


def leakage_deck(definition, corner, netlist):
    """Power is drawn from every source, inputs included. A nodeset on X
    picks the held state where the half keeper leaves two operating points
    (evaluating a false function)."""
    states = leakage_states(definition)
    pins = definition.inputs + definition.clocks
    lines = header(f"{definition.name} leakage at {corner.name}", corner, netlist)
    lines.append(".param " + " ".join(f"level_{pin}=0" for pin in pins) + " xset=0")
    lines += [f"V{pin} {pin} 0 {{level_{pin}}}" for pin in pins]
    lines += instance(definition)
    lines.append(f".nodeset v({definition.output})={{xset}}")
    lines += [".control", "set num_threads=1"]
    for pin in pins:
        levels = " ".join(number(state[pin] * corner.vdd) for state, _ in states)
        lines.append(f"compose levels_{pin} values {levels}")
    lines.append("compose xsets values " + " ".join(number(output * corner.vdd) for _, output in states))
    lines += ["let k = 0", f"while k < {len(states)}"]
    for pin in pins:
        lines += [f"    let value = levels_{pin}[k]", f"    alterparam level_{pin} = $&value"]
    lines += [
        "    let value = xsets[k]",
        "    alterparam xset = $&value",
        "    reset",
        "    op",
        "    let power = -v(VDD) * i(VVDD)" + "".join(f" - v({pin}) * i(V{pin})" for pin in pins),
        f"    echo leakage $&k $&power $&v({definition.output})",
    ]
    lines += LOOP_END
    return "\n".join(lines), states
