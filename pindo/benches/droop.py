# ---------------------------------------------------------------------------
# droop.py  dyn droop under the worst charge-sharing pattern
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from pindo.benches.fmax import (LOAD_F, MAX_STEP, SLEW_S, TIME_STEP, check_legal, clock_edges, clock_waves,
                                clocking, high_pins, ramp_s, visited_states)
from pindo.benches.schematic import read_cell_cdl
from pindo.benches.setting import BenchError
from pindo.benches.switch_point import held_levels, switch_point
from pindo.benches.waves import WRDATA_SETUP, extreme, read_waves, value_at, wrdata_command
from pindo.characterise.deck import number, pwl
from pindo.characterise.ngspice import run_deck
from pindo.definition import truth

# the pindo specification, section 7: each kind of cell runs at its fmax limit
RATED_GHZ = {"footed": {"tt": 2.0, "ss": 1.0}, "unfooted": {"tt": 1.0, "ss": 0.5}}

CYCLES     = 2            # discharge, then share
STACK_NODE = re.compile(r"n[0-9]+\Z")
BOTTOMS    = ("foot", "VSS")

WAVE_FILE  = "waves.txt"


# ---------------------------------------------------------------------------
# stack nodes and the pattern
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class StackNode:
    name: str
    upper: tuple         # gates of the NMOS between dyn and the node
    lower: tuple         # gates of the NMOS between the node and foot or VSS


@dataclass(frozen=True)
class Pattern:
    nodes: tuple
    discharge: dict      # cycle 1 levels: every lower input high
    share: dict          # cycle 2 levels: every upper input high

    @property
    def upper(self):
        return tuple(pin for node in self.nodes for pin in node.upper)

    @property
    def lower(self):
        return tuple(pin for node in self.nodes for pin in node.lower)


def read_subckt(definition):
    """The cell's CDL, beside its definition."""
    return read_cell_cdl(Path(definition.path).parent / f"{definition.name}.cdl", definition.name)


def devices_between(subckt, one, other):
    return [device for device in subckt.devices
            if device.kind == "nmos" and {device.drain, device.source} == {one, other}]


def gates_between(subckt, one, other):
    return tuple(device.gate for device in devices_between(subckt, one, other))


def stack_nodes(subckt):
    """Nets n1, n2, ... with the NMOS above them (to dyn) and below them (to
    foot or VSS). A net of that name that is not exactly one level below
    dyn fails, because the pattern is defined for two-level stacks."""
    found = []
    for net in sorted(subckt.nets(), key=lambda name: (len(name), name)):
        if not STACK_NODE.match(net):
            continue
        upper = gates_between(subckt, "dyn", net)
        lower = tuple(gate for bottom in BOTTOMS for gate in gates_between(subckt, net, bottom))
        if not upper:
            raise BenchError(f"{subckt.name}: stack node {net} has no NMOS to dyn")
        if not lower:
            raise BenchError(f"{subckt.name}: stack node {net} has no NMOS to {' or '.join(BOTTOMS)}")
        found.append(StackNode(net, tuple(sorted(set(upper))), tuple(sorted(set(lower)))))
    if not found:
        raise BenchError(f"{subckt.name} has no stack node (a net n1, n2, ...), so it cannot share charge")
    return tuple(found)


def read_stack_nodes(definition):
    return stack_nodes(read_subckt(definition))


def pattern_of(definition, nodes):
    """Cycle 1 raises every lower input and cycle 2 every upper one, every
    other input low. Neither may make the function true, because the
    cell would then evaluate instead of sharing charge."""
    upper = {pin for node in nodes for pin in node.upper}
    lower = {pin for node in nodes for pin in node.lower}
    for pin in sorted(upper | lower):
        if pin not in definition.inputs:
            raise BenchError(f"{definition.name}: stack gate {pin} is not a data input")
    both = sorted(upper & lower)
    if both:
        raise BenchError(f"{definition.name}: {', '.join(both)} drives both an upper and a lower stack device")
    discharge = {pin: int(pin in lower) for pin in definition.inputs}
    share = {pin: int(pin in upper) for pin in definition.inputs}
    for name, levels in (("cycle 1", discharge), ("cycle 2", share)):
        if truth(definition.function_tree, levels):
            raise BenchError(f"{definition.name}: {name} with high {high_pins(definition, levels)} makes "
                             f"{definition.function} true")
    return Pattern(tuple(nodes), discharge, share)


def rated_ghz(definition, corner):
    kind = clocking(definition)
    if corner not in RATED_GHZ[kind]:
        raise BenchError(f"no rated clock for {kind} cells at corner {corner!r} "
                         f"(known: {', '.join(RATED_GHZ[kind])})")
    return RATED_GHZ[kind][corner]


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def data_pulse(period, cycle):
    """High for the evaluate half period of one cycle, on the edges of the
    fmax bench's clock wave."""
    ramp = ramp_s()
    rise = period / 2 + cycle * period
    fall = rise + period / 2
    return pwl([(0, "0"), (rise, "0"), (rise + ramp, "{vdd}"), (fall, "{vdd}"), (fall + ramp, "0")])


def stop_time(period):
    # the clock's rise after the second precharge starts here
    return period / 2 + CYCLES * period


def wave_vectors(definition):
    return [*definition.clocks, definition.output, "xdut.dyn"]


def input_waves(definition, pattern, period):
    waves = {}
    for pin in definition.inputs:
        if pattern.discharge[pin]:
            waves[pin] = data_pulse(period, 0)
        elif pattern.share[pin]:
            waves[pin] = data_pulse(period, 1)
        else:
            waves[pin] = "0"
    return waves


def transient_deck(definition, setting, title, sources, stop, vectors, initial=()):
    """Every clock and data input driven from sources, 10 fF on X, the
    vectors written with wrdata."""
    lines = [*setting.deck_head(title), "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             *(f"V{pin} {pin} 0 {sources[pin]}" for pin in [*definition.clocks, *definition.inputs]),
             f"CLOAD {definition.output} 0 {number(LOAD_F)}",
             f"XDUT {' '.join(definition.ports)} {definition.name}", *initial,
             ".control", "set num_threads=1", *WRDATA_SETUP,
             f"tran {number(TIME_STEP)} {number(stop)} 0 {number(MAX_STEP)}",
             wrdata_command(WAVE_FILE, vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def droop_deck(definition, setting, pattern, ghz):
    period = 1e-9 / ghz
    sources = {**clock_waves(definition, ghz), **input_waves(definition, pattern, period)}
    title = (f"{definition.name} droop at {setting.corner}, {ghz:.6g} GHz, cycle 1 high "
             f"{high_pins(definition, pattern.discharge)}, cycle 2 high {high_pins(definition, pattern.share)}")
    return transient_deck(definition, setting, title, sources, stop_time(period), wave_vectors(definition))


def visited(definition, pattern):
    return [state for levels in (pattern.discharge, pattern.share)
            for state in visited_states(definition, levels, "falling")]


# ---------------------------------------------------------------------------
# judging
# ---------------------------------------------------------------------------

def evaluate_windows(waves, clock, vdd):
    """CLK rising to CLK falling through VDD/2, once a cycle."""
    rises, falls = clock_edges(waves, clock, vdd, CYCLES, CYCLES)
    for k in range(CYCLES):
        if not rises[k] < falls[k] or k and not falls[k - 1] < rises[k]:
            raise BenchError(f"{clock} edges out of order in cycle {k}")
    return list(zip(rises, falls))


@dataclass(frozen=True)
class Droop:
    corner: str
    ghz: float
    vdd: float
    vm: float            # V, switch point of the output inverter
    start: float         # cycle 2's evaluate window
    stop: float
    dyn_min: float       # V, lowest dyn while the clock is high
    dyn_at: float        # when
    edge_min: float      # V, lowest dyn in the whole window, the clock's falling edge included
    edge_at: float       # when
    x_peak: float        # V, highest X inside the window

    @property
    def droop_mv(self):
        return 1e3 * (self.vdd - self.dyn_min)

    @property
    def edge_droop_mv(self):
        return 1e3 * (self.vdd - self.edge_min)

    @property
    def margin_v(self):
        return min(self.dyn_min, self.edge_min) - self.vm


def lowest_point(times, values, start, stop):
    """The least sample inside the window, the values at its ends included,
    and its time, the earliest of equal ones."""
    points = [(value, time) for time, value in zip(times, values) if start <= time <= stop]
    points += [(value_at(times, values, start), start), (value_at(times, values, stop), stop)]
    value, time = min(points)
    return time, value


def judge_waves(waves, definition, vdd):
    """Cycle 2's evaluate window and what happens in it. Charge sharing is
    judged while the clock is high, up to the start of its fall half a
    straight edge before its 50% point. The clock and the data then fall
    together and couple into dyn as the precharge starts, so the lowest dyn
    of the whole window is kept apart. The first cycle, which discharges
    the stack nodes, is left out."""
    start, stop = evaluate_windows(waves, definition.clocks[0], vdd)[-1]
    dyn = waves["xdut.dyn"]
    dyn_at, dyn_min = lowest_point(waves.times, dyn, start, max(start, stop - ramp_s() / 2))
    edge_at, edge_min = lowest_point(waves.times, dyn, start, stop)
    return {"start": start, "stop": stop, "dyn_min": dyn_min, "dyn_at": dyn_at,
            "edge_min": edge_min, "edge_at": edge_at,
            "x_peak": extreme(waves.times, waves[definition.output], start, stop, greatest=True)}


def run_pattern(definition, setting, pattern, ghz, folder):
    run_deck(droop_deck(definition, setting, pattern, ghz), folder)
    path = Path(folder) / WAVE_FILE
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waveform")
    waves = read_waves(path.read_text(), wave_vectors(definition), str(path))
    return judge_waves(waves, definition, setting.vdd)


def run(definition, setting):
    ghz = rated_ghz(definition, setting.corner)
    pattern = pattern_of(definition, read_stack_nodes(definition))
    check_legal(definition, visited(definition, pattern), "the droop pattern")

    # the sweep's held state is checked before any run
    held_levels(definition)
    found = run_pattern(definition, setting, pattern, ghz, setting.folder / "pattern")
    vm = switch_point(definition, setting, setting.folder / "switch_point")
    return pattern, Droop(setting.corner, ghz, setting.vdd, vm, **found)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def node_text(node):
    return f"{node.name} ({', '.join(node.upper)} above, {', '.join(node.lower)} below)"


def lowest_text(droop, clock):
    return (f"lowest dyn while {clock} is high at {droop.dyn_at * 1e12:.1f} ps, and through its falling edge "
            f"at {droop.edge_at * 1e12:.1f} ps, in the window {droop.start * 1e12:.1f} to "
            f"{droop.stop * 1e12:.1f} ps")


def report(definition, result):
    pattern, droop = result
    later = f", {definition.clocks[1]} a quarter period late" if len(definition.clocks) > 1 else ""
    return [f"droop_mv = {droop.droop_mv:.2f}",
            f"dyn_min_v = {droop.dyn_min:.4f}",
            f"vm_v = {droop.vm:.4f}",
            f"margin_v = {droop.margin_v:.4f}",
            f"edge_droop_mv = {droop.edge_droop_mv:.2f}",
            f"x_peak_mv = {1e3 * droop.x_peak:.2f}",
            f"ghz = {droop.ghz:.4f}",
            f"# {definition.name} at {droop.corner}: {droop.ghz:g} GHz{later}, {number(LOAD_F * 1e15)} fF on X, "
            f"{number(SLEW_S * 1e12)} ps input slews, inputs rise and fall with {definition.clocks[0]}",
            f"# stack nodes: {'; '.join(node_text(node) for node in pattern.nodes)}",
            f"# cycle 1 evaluates with {', '.join(pattern.lower)} high and every other input low",
            "# then a precharge with every input low",
            f"# cycle 2 evaluates with {', '.join(pattern.upper)} high and every other input low",
            f"# {lowest_text(droop, definition.clocks[0])}",
            f"# droop_mv ends where {definition.clocks[0]} starts to fall; edge_droop_mv runs on to its 50% "
            f"point while the data fall with it, and margin_v is from the lower of the two",
            f"# V_M from a DC sweep of dyn with {', '.join(definition.clocks)} high and every data input low"]
