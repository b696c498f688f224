# ---------------------------------------------------------------------------
# precharge_arcs.py  unfooted precharge arcs against a second simulation
# ---------------------------------------------------------------------------

import argparse
import itertools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pindo.benches.fmax import state_text as label
from pindo.benches.plain import measured
from pindo.benches.setting import BenchError
from pindo.characterise import deck
from pindo.characterise.arcs import ArcError
from pindo.characterise.arcs import slowest as slowest_delay
from pindo.characterise.corners import CornerError, corner
from pindo.characterise.ngspice import SimulationError, run_deck
from pindo.definition import DefinitionError, expression_pins, parse_expression, read_definition, truth
from pindo.tech import KitError
from pindo.views.liberty import LibertyError, read_library, table_values

COMMAND = "python3 -m pindo.benches.precharge_arcs"

# ---------------------------------------------------------------------------
# limits of the pindo specification, section 7, and signoff's energy factor
# ---------------------------------------------------------------------------

TIMING_SHARE  = 0.05
TIMING_NS     = 0.002
ENERGY_FACTOR = 1.35

# grid points as (slew index, load index): the screen point and the corner
# of the grid with the slowest clock and the lightest load
POINTS = ((3, 3), (6, 0))

# ---------------------------------------------------------------------------
# stimulus, seconds
# ---------------------------------------------------------------------------

SETUP_EDGE     = 50e-12
CLOCKS_AT      = 0.5e-9      # clocks rise one after another
CLOCK_GAP      = 0.1e-9
PULSE_AT       = 1.0e-9
EVALUATE_S     = 3.0e-9      # X settles high before the side state is set
RELEASE_GAP    = 0.5e-9      # side clocks fall, then the pulse input
HOLD_S         = 1.5e-9      # X held by the floating dyn before the edge
SETTLE_S       = 3.0e-9      # after the ramp, plus SETTLE_PER_PF for the load
SETTLE_PER_PF  = 20e-9
QUIET_S        = 0.5e-9      # X checked low over this window before the stop
TIME_STEP      = 1e-12
MAX_STEP       = 1e-12

HELD_SHARE     = 0.90        # X at least this share of VDD before the edge
END_SHARE      = 0.05        # and at most this share at the end

FIGURES = ("delay", "transition", "energy")
UNITS   = {"delay": "ns", "transition": "ns", "energy": "pJ"}
TABLES  = {"delay": "cell_fall", "transition": "fall_transition", "energy": "fall_power"}


# ---------------------------------------------------------------------------
# Liberty tables
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    input_pct: float
    output_pct: float
    lower_pct: float
    upper_pct: float


@dataclass(frozen=True)
class ArcTables:
    clock: str
    when: str
    slews: tuple
    loads: tuple
    values: dict         # figure name to rows of the table


def library_number(library, name):
    if name not in library.attributes:
        raise LibertyError(f"library has no {name}")
    try:
        return float(library.attributes[name])
    except (TypeError, ValueError):
        raise LibertyError(f"library {name} {library.attributes[name]!r} is not a number") from None


def library_thresholds(library):
    """Falling-edge thresholds of the library in %, after checking that
    its units are those the comparison prints (ns, pF, V, so pJ)."""
    units = {"time_unit": "1ns", "voltage_unit": "1V"}
    for name, expected in units.items():
        if library.attributes.get(name) != expected:
            raise LibertyError(f"library {name} is {library.attributes.get(name)!r}, not {expected!r}")
    if library.attributes.get("capacitive_load_unit") != ["1", "pf"]:
        raise LibertyError(f"library capacitive_load_unit is {library.attributes.get('capacitive_load_unit')!r}")
    if library_number(library, "slew_derate_from_library") != 1:
        raise LibertyError("library slew_derate_from_library is not 1")
    thresholds = Thresholds(library_number(library, "input_threshold_pct_fall"),
                            library_number(library, "output_threshold_pct_fall"),
                            library_number(library, "slew_lower_threshold_pct_fall"),
                            library_number(library, "slew_upper_threshold_pct_fall"))
    if not 0 <= thresholds.lower_pct < thresholds.upper_pct <= 100:
        raise LibertyError(f"library slew thresholds {thresholds.lower_pct} and {thresholds.upper_pct}")
    return thresholds


def related(groups, clock, where):
    found = [group for group in groups if group.attributes.get("related_pin") == clock]
    if len(found) != 1:
        raise LibertyError(f"{where}: {len(found)} groups related to {clock}, one expected")
    return found[0]


def arc_tables(library, cell, output, clock):
    where = f"{cell} {clock} to {output}"
    pin = library.one("cell", cell).one("pin", output)
    timing = related(pin.find("timing"), clock, f"{where}, timing")
    power = related(pin.find("internal_power"), clock, f"{where}, internal_power")
    if timing.attributes.get("timing_type") != "combinational_fall":
        raise LibertyError(f"{where}: timing_type {timing.attributes.get('timing_type')!r}, "
                           "not combinational_fall")
    when = timing.attributes.get("when", "")
    if not when:
        raise LibertyError(f"{where}: the timing group has no when")
    try:
        same = parse_expression(power.attributes.get("when", "")) == parse_expression(when)
    except ValueError as error:
        raise LibertyError(f"{where}: when: {error}") from None
    if not same:
        raise LibertyError(f"{where}: internal_power when {power.attributes.get('when')!r} "
                           f"differs from the timing when {when!r}")

    values, indices = {}, set()
    for name, kind in TABLES.items():
        found = (power if name == "energy" else timing).find(kind)
        if len(found) != 1:
            raise LibertyError(f"{where}: {len(found)} {kind} tables, one expected")
        group = found[0]
        index_1, index_2, rows = table_values(group, f"{where}, {kind}")
        indices.add((tuple(index_1), tuple(index_2)))
        values[name] = rows
    if len(indices) != 1:
        raise LibertyError(f"{where}: the delay, transition and energy tables have different indices")
    slews, loads = indices.pop()
    return ArcTables(clock, when, slews, loads, values)


def read_arcs(path, definition, clocks):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty not found")
    try:
        library = read_library(path.read_text())
        thresholds = library_thresholds(library)
        return thresholds, [arc_tables(library, definition.name, definition.output, clock) for clock in clocks]
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


# ---------------------------------------------------------------------------
# side states and stimulus
# ---------------------------------------------------------------------------

def side_states(definition, clock, when):
    """Every level of the other pins that the arc's when allows, each
    checked to be a data-low state that is legal on both sides of the edge
    and precharges after it."""
    try:
        tree = parse_expression(when)
    except ValueError as error:
        raise BenchError(f"{definition.name} {clock}: when {when!r}: {error}") from None
    pins = [*definition.inputs, *definition.clocks]
    unknown = sorted(expression_pins(tree) - set(pins))
    if unknown:
        raise BenchError(f"{definition.name} {clock}: when {when!r} names {', '.join(unknown)}")
    if clock in expression_pins(tree):
        raise BenchError(f"{definition.name} {clock}: when {when!r} names the arc's own clock")

    others = [pin for pin in pins if pin != clock]
    sides = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if not truth(tree, {**side, clock: 0}):
            continue
        before, after = {**side, clock: 1}, {**side, clock: 0}
        if truth(definition.function_tree, side):
            raise BenchError(f"{definition.name} {clock}: when {when!r} allows {label(side)}, "
                             "where the function is true")
        if not (definition.is_legal(before) and definition.is_legal(after)):
            raise BenchError(f"{definition.name} {clock}: when {when!r} allows {label(side)}, "
                             "which is not legal")
        if definition.precharging(before) or not definition.precharging(after):
            raise BenchError(f"{definition.name} {clock}: falling in {label(side)} does not start a precharge")
        sides.append(side)
    if not sides:
        raise BenchError(f"{definition.name} {clock}: when {when!r} allows no state")
    return sides


def pulse_pin(definition, sides):
    """An input that makes the function true on its own from every side
    state, so that one stimulus serves them all."""
    for pin in definition.inputs:
        if all(not side[pin] and truth(definition.function_tree, {**side, pin: 1}) for side in sides):
            return pin
    raise BenchError(f"{definition.name}: no input makes the function true from every side state")


def events(definition, clock, side, pulse, ramp):
    """(time, pin, level, edge) of every switching pin, in time order. The
    run starts precharged, evaluates with every clock high, drops the
    clocks that the side state holds low while the pulse still holds dyn
    low, drops the pulse and then the measured clock."""
    steps = []
    at = CLOCKS_AT
    for pin in definition.clocks:
        steps.append((at, pin, 1, SETUP_EDGE))
        at += CLOCK_GAP
    steps.append((PULSE_AT, pulse, 1, SETUP_EDGE))
    at = PULSE_AT + EVALUATE_S
    for pin in definition.clocks:
        if pin != clock and not side[pin]:
            steps.append((at, pin, 0, SETUP_EDGE))
            at += CLOCK_GAP
    steps.append((at + RELEASE_GAP, pulse, 0, SETUP_EDGE))
    steps.append((at + RELEASE_GAP + HOLD_S, clock, 0, ramp))
    return steps


def start_levels(definition, side, pulse):
    return {**{pin: side[pin] for pin in definition.inputs}, pulse: 0, **{pin: 0 for pin in definition.clocks}}


def stimulus_states(start, steps):
    states = [dict(start)]
    for _, pin, level, _ in steps:
        states.append({**states[-1], pin: level})
    return states


def check_stimulus(definition, clock, side, start, steps):
    """Every state the stimulus passes through is legal, X is evaluated
    before the side state is set, and the measured edge leaves the side
    state into a precharge."""
    for (at, pin, _, edge), (following, *_) in zip(steps, steps[1:]):
        if at + edge > following:
            raise BenchError(f"{definition.name} {clock}: the {pin} edge at {at:.3e} s overlaps the next one")
    states = stimulus_states(start, steps)
    for levels in states:
        if not definition.is_legal(levels):
            raise BenchError(f"{definition.name} {clock}: the stimulus passes through {label(levels)}, "
                             "which is not legal")
    if not any(not definition.precharging(levels) and truth(definition.function_tree, levels)
               for levels in states):
        raise BenchError(f"{definition.name} {clock}: the stimulus never evaluates X high")
    if steps[-1][1] != clock or steps[-1][2] != 0:
        raise BenchError(f"{definition.name} {clock}: the stimulus does not end on {clock} falling")
    if states[-2] != {**side, clock: 1}:
        raise BenchError(f"{definition.name} {clock}: the measured edge starts from {label(states[-2])}, "
                         f"not from the side state {label(side)}")
    return states


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    clock: str
    slew_ns: float
    load_pf: float
    ramp: float
    edge: float
    stop: float
    sides: tuple
    pulse: str


def plan(definition, clock, sides, slew_ns, load_pf, thresholds):
    if slew_ns <= 0 or load_pf < 0:
        raise BenchError(f"{definition.name} {clock}: point {slew_ns} ns, {load_pf} pF")
    ramp = slew_ns * 1e-9 * 100 / (thresholds.upper_pct - thresholds.lower_pct)
    pulse = pulse_pin(definition, sides)
    shared = set()
    for side in sides:
        steps = events(definition, clock, side, pulse, ramp)
        check_stimulus(definition, clock, side, start_levels(definition, side, pulse), steps)
        shared.add(tuple(step for step in steps if step[1] in definition.clocks))
    if len(shared) != 1:
        raise BenchError(f"{definition.name} {clock}: the side states need different clock waves")
    edge = shared.pop()[-1][0]
    stop = edge + ramp + SETTLE_S + SETTLE_PER_PF * load_pf
    return Run(clock, slew_ns, load_pf, ramp, edge, stop, tuple(sides), pulse)


def wave(start_level, steps, pin):
    """PWL text of one pin from its start level and the steps that switch
    it."""
    points = [(0.0, start_level)]
    level = start_level
    for at, name, new, edge in steps:
        if name == pin:
            points += [(at, level), (at + edge, new)]
            level = new
    if len(points) == 1:
        return deck.level(start_level)
    return deck.pwl([(at, deck.level(bit)) for at, bit in points])


def node(pin, index, definition):
    if pin in definition.clocks or pin == "VSS":
        return pin
    return f"{pin}_{index}"


def run_deck_text(definition, chosen, netlist, run, thresholds):
    title = (f"* {definition.name} {run.clock} falling to {definition.output} at {chosen.name}, "
             f"{run.slew_ns:g} ns and {run.load_pf:g} pF, every side state of the when")
    lines = [title, *deck.corner_lines(chosen), f".include {netlist}", "VVSS VSS 0 0"]

    # clocks, the same for every side state
    steps = events(definition, run.clock, run.sides[0], run.pulse, run.ramp)
    start = start_levels(definition, run.sides[0], run.pulse)
    lines.append("* clocks")
    lines += [f"V{pin} {pin} 0 {wave(start[pin], steps, pin)}" for pin in definition.clocks]

    # one instance, supply and set of inputs per side state
    for index, side in enumerate(run.sides):
        steps = events(definition, run.clock, side, run.pulse, run.ramp)
        start = start_levels(definition, side, run.pulse)
        lines += [f"* side state {index}: {label(side)}", f"VVDD_{index} VDD_{index} 0 {{vdd}}"]
        lines += [f"V{pin}_{index} {pin}_{index} 0 {wave(start[pin], steps, pin)}" for pin in definition.inputs]
        ports = " ".join(node(port, index, definition) for port in definition.ports)
        lines += [f"XSIDE_{index} {ports} {definition.name}",
                  f"CLOAD_{index} {definition.output}_{index} 0 {deck.number(run.load_pf * 1e-12)}"]

    lines += [".control", "set num_threads=1", ".endc",
              f".tran {deck.number(TIME_STEP)} {deck.number(run.stop)} 0 {deck.number(MAX_STEP)}"]
    lines += measure_lines(definition, run, chosen.vdd, thresholds)
    lines += [".end", ""]
    return "\n".join(lines)


def measure_lines(definition, run, vdd, thresholds):
    clock_half = deck.number(vdd * thresholds.input_pct / 100)
    output_half = deck.number(vdd * thresholds.output_pct / 100)
    upper = deck.number(vdd * thresholds.upper_pct / 100)
    lower = deck.number(vdd * thresholds.lower_pct / 100)
    edge, stop = deck.number(run.edge), deck.number(run.stop)
    held_from = deck.number(PULSE_AT + EVALUATE_S)
    after = deck.number(run.stop - QUIET_S)
    lines = []
    for index in range(len(run.sides)):
        x = f"v({definition.output}_{index})"
        supply = f"i(VVDD_{index})"
        lines += [
            f".meas tran delay_{index} trig v({run.clock}) val={clock_half} td={edge} fall=1 "
            f"targ {x} val={output_half} td={edge} fall=1",
            f".meas tran transition_{index} trig {x} val={upper} td={edge} fall=1 "
            f"targ {x} val={lower} td={edge} fall=1",
            f".meas tran charge_{index} integ {supply} from={edge} to={stop}",
            f".meas tran static_{index} find {supply} at=0",
            f".meas tran held_{index} min {x} from={held_from} to={edge}",
            f".meas tran end_{index} max {x} from={after} to={stop}",
        ]
    return lines


MEASURES = ("delay", "transition", "charge", "static", "held", "end")


def side_figures(output, run, vdd, where):
    """Delay and transition in ns and energy in pJ of every side state.
    The energy is drawn from the side state's own supply from the edge to
    the stop, less the leakage over that window. X falls, so no load charge
    is taken off.

    The leakage is that of the operating point at time 0, which is the
    precharged state after the edge with the same pins. The state before
    the edge holds X on a floating dyn and has no operating point, and
    averaging the supply in a window is no substitute: the stack node of
    A1=1 still draws 2 to 25 nA 30 ns after the edge at tt."""
    names = [f"{name}_{index}" for index in range(len(run.sides)) for name in MEASURES]
    values = measured(output, names, where)
    window = run.stop - run.edge
    figures = []
    for index, side in enumerate(run.sides):
        value = {name: values[f"{name}_{index}"] for name in MEASURES}
        state = f"{where}, side state {label(side)}"
        if value["held"] < HELD_SHARE * vdd:
            raise BenchError(f"{state}: X fell to {value['held']:.3f} V before the edge")
        if value["end"] > END_SHARE * vdd:
            raise BenchError(f"{state}: X ended at {value['end']:.3f} V, not low")
        if value["delay"] <= 0 or value["transition"] <= 0:
            raise BenchError(f"{state}: delay {value['delay']:.3e} s, transition {value['transition']:.3e} s")
        leakage = -value["static"] * vdd * window
        energy = -value["charge"] * vdd - leakage
        figures.append({"delay": value["delay"] * 1e9, "transition": value["transition"] * 1e9,
                        "energy": energy * 1e12})
    return figures


def simulate(definition, chosen, netlist, run, thresholds, folder):
    text = run_deck_text(definition, chosen, netlist, run, thresholds)
    output = run_deck(text, folder, "precharge")
    return side_figures(output, run, chosen.vdd, str(Path(folder) / "precharge.log"))


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

def slowest(figures):
    """Index of the side state with the largest delay, the first of equals."""
    try:
        return slowest_delay([figure["delay"] for figure in figures])
    except ArcError as error:
        raise BenchError(str(error)) from None


def timing_passes(liberty, ngspice):
    return abs(liberty - ngspice) <= max(TIMING_SHARE * abs(ngspice), TIMING_NS)


def energy_passes(liberty, ngspice):
    if liberty <= 0 or ngspice <= 0:
        return False
    return 1 / ENERGY_FACTOR <= liberty / ngspice <= ENERGY_FACTOR


def verdict(name, liberty, ngspice):
    return energy_passes(liberty, ngspice) if name == "energy" else timing_passes(liberty, ngspice)


def difference(name, liberty, ngspice):
    if name == "energy":
        ratio = liberty / ngspice if ngspice else float("inf")
        return f"ratio {ratio:.3f} (limit {ENERGY_FACTOR:g})"
    share = (liberty - ngspice) / ngspice * 100 if ngspice else float("inf")
    return (f"{share:+.1f}% {(liberty - ngspice) * 1e3:+.1f} ps "
            f"(limit {TIMING_SHARE * 100:g}% or {TIMING_NS * 1e3:g} ps)")


@dataclass(frozen=True)
class Comparison:
    clock: str
    slew_ns: float
    load_pf: float
    side: dict
    name: str
    liberty: float
    ngspice: float

    @property
    def passed(self):
        return verdict(self.name, self.liberty, self.ngspice)

    def line(self):
        unit = UNITS[self.name]
        return (f"{'pass' if self.passed else 'FAIL'} {self.clock:<4} fall  slew {self.slew_ns:<6g} ns  "
                f"load {self.load_pf:<6g} pF  {self.name:<10}  liberty {self.liberty:.5f} {unit}  "
                f"ngspice {self.ngspice:.5f} {unit}  {difference(self.name, self.liberty, self.ngspice)}  "
                f"side {label(self.side)}")


def compare(tables, slew_index, load_index, run, figures):
    chosen = slowest(figures)
    return [Comparison(tables.clock, run.slew_ns, run.load_pf, run.sides[chosen], name,
                       tables.values[name][slew_index][load_index], figures[chosen][name])
            for name in FIGURES]


# ---------------------------------------------------------------------------
# whole check
# ---------------------------------------------------------------------------

def precharge_clocks(definition):
    if definition.footed or len(definition.clocks) < 2:
        raise BenchError(f"{definition.name}: the re-check is defined for unfooted cells with two or more clocks")
    return definition.clocks


def grid_point(tables, slew_index, load_index):
    if not (0 <= slew_index < len(tables.slews) and 0 <= load_index < len(tables.loads)):
        raise BenchError(f"point ({slew_index}, {load_index}) is outside the "
                         f"{len(tables.slews)} by {len(tables.loads)} table of {tables.clock}")
    return tables.slews[slew_index], tables.loads[load_index]


def check(definition, chosen, netlist, liberty, points, folder, workers=1):
    """Comparisons of every precharge arc at every point, and the printed
    side-state delays, in arc and point order."""
    clocks = precharge_clocks(definition)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist} not found (make build writes it with signoff extract)")
    netlist = netlist.resolve()
    if not points:
        raise BenchError("no grid point to check")
    thresholds, every_tables = read_arcs(liberty, definition, clocks)

    jobs = []
    for tables in every_tables:
        sides = side_states(definition, tables.clock, tables.when)
        for slew_index, load_index in points:
            slew_ns, load_pf = grid_point(tables, slew_index, load_index)
            run = plan(definition, tables.clock, sides, slew_ns, load_pf, thresholds)
            place = Path(folder) / f"{tables.clock}_{slew_index}_{load_index}"
            jobs.append((tables, slew_index, load_index, run, place))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, definition, chosen, netlist, run, thresholds, place)
                   for _, _, _, run, place in jobs]
        results = [future.result() for future in futures]

    comparisons, notes = [], []
    for (tables, slew_index, load_index, run, _), figures in zip(jobs, results):
        delays = ", ".join(f"{label(side)} {figure['delay']:.5f}" for side, figure in zip(run.sides, figures))
        notes.append(f"# {tables.clock} fall, slew {run.slew_ns:g} ns, load {run.load_pf:g} pF, "
                     f"delays of the side states in ns: {delays}")
        comparisons += compare(tables, slew_index, load_index, run, figures)
    return comparisons, notes


def point_argument(text):
    try:
        slew, load = (int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not SLEW,LOAD grid indices") from None
    return slew, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="Re-simulate the precharge arcs of an unfooted cell with a "
                                     "deck of its own and compare them with the committed Liberty.")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--liberty", help="Liberty file (default: lib/ of the corner)")
    parser.add_argument("--point", action="append", type=point_argument,
                        help="SLEW,LOAD grid indices, repeatable (default: 3,3 and 6,0)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--workers", type=int, default=1)
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if arguments.workers < 1:
            raise BenchError("--workers must be at least 1")
        workers = min(arguments.workers, len(os.sched_getaffinity(0)))
        chosen = corner(arguments.corner)
        liberty = Path(arguments.liberty) if arguments.liberty else Path("lib") / chosen.library_file
        definition = read_definition(Path(arguments.cells) / arguments.cell / "definition.toml")
        if definition.name != arguments.cell:
            raise DefinitionError(f"definition of {arguments.cell} names {definition.name}")
        build = Path(arguments.build)
        comparisons, notes = check(definition, chosen, build / "extracted" / f"{arguments.cell}.spice",
                                   liberty, tuple(arguments.point or POINTS),
                                   build / "bench" / "precharge_arcs" / chosen.name / arguments.cell,
                                   workers)
    except (BenchError, CornerError, DefinitionError, KitError, LibertyError, SimulationError, OSError) as error:
        print(f"error: precharge arcs {arguments.cell} at {arguments.corner}: {error}", file=sys.stderr)
        return 1

    print(f"# {arguments.cell} at {chosen.name}: {liberty} against a second simulation of "
          f"{build / 'extracted' / arguments.cell}.spice")
    print("\n".join(notes))
    for comparison in comparisons:
        print(comparison.line())
    misses = sum(not comparison.passed for comparison in comparisons)
    print(f"# {len(comparisons)} figures, {misses} missed, {time.monotonic() - started:.1f} s", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
