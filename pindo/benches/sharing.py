# ---------------------------------------------------------------------------
# sharing.py  thesis charge-sharing equations beside the simulated droop
# ---------------------------------------------------------------------------

import sys
import time
from dataclasses import dataclass
from pathlib import Path

from pindo.benches import droop
from pindo.benches.fmax import TIME_STEP, ramp_s
from pindo.benches.hold import one_crossing
from pindo.benches.plain import measured
from pindo.benches.setting import BenchError, own, study_parser
from pindo.benches.waves import read_waves
from pindo.characterise.deck import level, number, pwl
from pindo.characterise.ngspice import SimulationError, run_deck
from pindo.definition import DefinitionError, read_definition

# Vtn is taken where the upper NMOS, gate and drain at VDD, passes this
# current per square, so that the body effect at its raised source counts.
THRESHOLD_A = 100e-9

HOLD_S      = 0.1e-9       # driven node held at its start before the ramp
RAMP_S      = 1.0e-9
SETTLE_S    = 1.0e-9
CHARGE_STEP = 5e-12
LEAST_SWING = 1e-3         # V


# ---------------------------------------------------------------------------
# bias of a capacitance measurement
# ---------------------------------------------------------------------------

def source_name(net):
    return f"V{net.upper()}"


def internal(net):
    return f"xdut.{net}"


def held_levels(definition, nodes, driven, upper_high=False):
    """Every node that the measurement holds, by its name in the deck, as
    0 or 1 (VDD): clocks high and data low, as in cycle 2 before its upper
    inputs rise, so precharge PMOS are off and the upper NMOS cut. X is held
    at VDD to keep the half keeper off, because a conducting keeper would
    add its current to the charge and the equations have no keeper term.
    dyn sits at VDD and the stack nodes at 0 V where they are not driven.
    The foot and any other internal node are left free."""
    held = {pin: 1 for pin in definition.clocks}
    held.update({pin: 0 for pin in definition.inputs})
    if upper_high:
        held.update({pin: 1 for node in nodes for pin in node.upper})
    held[definition.output] = 1
    if "dyn" not in driven:
        held[internal("dyn")] = 1
    held.update({internal(node.name): 0 for node in nodes if node.name not in driven})
    return held


def bias_lines(held):
    lines = ["VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    for net, bit in held.items():
        lines.append(f"{source_name(net.removeprefix('xdut.'))} {net} 0 {level(bit)}")
    return lines


def bias_text(held):
    return ", ".join(f"{net.removeprefix('xdut.')} at {'VDD' if bit else '0 V'}" for net, bit in held.items())


# ---------------------------------------------------------------------------
# Vtn of the upper NMOS
# ---------------------------------------------------------------------------

def squares(subckt, node):
    devices = droop.devices_between(subckt, "dyn", node.name)
    if not devices:
        raise BenchError(f"{subckt.name}: no NMOS between dyn and {node.name}")
    lengths = {device.length for device in devices}
    if len(lengths) != 1:
        raise BenchError(f"{subckt.name}: the upper NMOS of {node.name} have unequal lengths")
    return sum(device.width for device in devices) / lengths.pop()


def threshold_deck(definition, setting, subckt, nodes):
    """Operating point with the upper inputs and dyn at VDD and a sink of
    THRESHOLD_A per square on every stack node."""
    held = held_levels(definition, nodes, [node.name for node in nodes], upper_high=True)
    lines = setting.deck_head(f"{definition.name} Vtn of the upper NMOS at {setting.corner}")
    lines += bias_lines(held)
    lines += [f"I{node.name.upper()} {internal(node.name)} 0 {number(THRESHOLD_A * squares(subckt, node))}"
              for node in nodes]
    lines += [f"XDUT {' '.join(definition.ports)} {definition.name}"]
    lines += [".control", "set num_threads=1", "op"]
    for node in nodes:
        lines += [f"let {node.name}_v = v({internal(node.name)})", f"print {node.name}_v"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), held


def thresholds(definition, setting, subckt, nodes, folder):
    text, held = threshold_deck(definition, setting, subckt, nodes)
    output = run_deck(text, folder, "threshold")
    levels = measured(output, [f"{node.name}_v" for node in nodes], str(Path(folder) / "threshold.log"))
    return {node.name: setting.vdd - levels[f"{node.name}_v"] for node in nodes}, held


def lowest_threshold(values):
    """The least Vtn over the stack nodes, which gives the greatest droop in
    equation (2.5), and the first of equal ones."""
    if not values:
        raise BenchError("no Vtn to choose from")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


# ---------------------------------------------------------------------------
# charge over swing
# ---------------------------------------------------------------------------

def charge_deck(definition, setting, nodes, driven, start_v, stop_v):
    """The driven nodes, together, ramp from start_v to stop_v while every
    other node is held, and the charge each source delivers is integrated
    through the ramp and a settling time."""
    held = held_levels(definition, nodes, driven)
    stop = HOLD_S + RAMP_S + SETTLE_S
    wave = pwl([(0, number(start_v)), (HOLD_S, number(start_v)), (HOLD_S + RAMP_S, number(stop_v))])
    lines = setting.deck_head(f"{definition.name} charge of {', '.join(driven)} from {start_v:.4g} to "
                              f"{stop_v:.4g} V at {setting.corner}")
    lines += bias_lines(held)
    lines += [f"{source_name(net)} {internal(net)} 0 {wave}" for net in driven]
    lines += [f"XDUT {' '.join(definition.ports)} {definition.name}"]
    lines += [".control", "set num_threads=1", f"tran {number(TIME_STEP)} {number(stop)} 0 {number(CHARGE_STEP)}"]
    lines += [f"meas tran q_{net} integ i({source_name(net)}) from=0 to={number(stop)}" for net in driven]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), held


def capacitance(charges, start_v, stop_v):
    """Charge into the driven nodes over their swing. A source's current
    is positive where it flows from the circuit into the source's positive
    terminal, so the charge into the node is the negative of its integral."""
    swing = stop_v - start_v
    if abs(swing) < LEAST_SWING:
        raise BenchError(f"a swing of {swing:.3g} V is too small to measure a capacitance")
    value = -sum(charges.values()) / swing
    if value <= 0:
        raise BenchError(f"the charge over the swing gives {value:.4g} F, not a positive capacitance")
    return value


def measure_capacitance(definition, setting, nodes, driven, start_v, stop_v, folder):
    text, held = charge_deck(definition, setting, nodes, driven, start_v, stop_v)
    output = run_deck(text, folder, "charge")
    names = [f"q_{net}" for net in driven]
    return capacitance(measured(output, names, str(Path(folder) / "charge.log")), start_v, stop_v), held


# ---------------------------------------------------------------------------
# the thesis's equations (2.5) and (2.6)
# ---------------------------------------------------------------------------

def check_inputs(vdd, c_int, c_dyn):
    if not vdd > 0:
        raise BenchError(f"VDD {vdd} V is not positive")
    for name, value in (("C_Int", c_int), ("C_Dyn", c_dyn)):
        if not value > 0:
            raise BenchError(f"{name} {value:.4g} F is not positive")


def equation_25(vdd, c_int, c_dyn, vtn):
    check_inputs(vdd, c_int, c_dyn)
    if not 0 < vtn < vdd:
        raise BenchError(f"Vtn {vtn:.4g} V is not between 0 and VDD")
    return vdd - c_int / c_dyn * (vdd - vtn)


def equation_26(vdd, c_int, c_dyn):
    check_inputs(vdd, c_int, c_dyn)
    return vdd * c_dyn / (c_dyn + c_int)


# ---------------------------------------------------------------------------
# cycle 2 with the stack nodes discharged by initial condition
# ---------------------------------------------------------------------------

def discharged_deck(definition, setting, pattern, ghz):
    """Cycle 2 of the droop pattern on its own. The clock is already high
    at the start, so that no internal precharge PMOS is on once the
    initial condition lets go of the stack nodes. The upper inputs rise at
    the start and fall with the clock half a period later, and the next
    phase of an unfooted cell rises a quarter period in."""
    period, ramp = 1e-9 / ghz, ramp_s()
    own_clock, *later = definition.clocks
    waves = {own_clock: pwl([(0, "{vdd}"), (period / 2, "{vdd}"), (period / 2 + ramp, "0")])}
    for pin in later:
        waves[pin] = pwl([(0, "0"), (period / 4, "0"), (period / 4 + ramp, "{vdd}")])
    upper = pwl([(0, "0"), (ramp, "{vdd}"), (period / 2, "{vdd}"), (period / 2 + ramp, "0")])
    waves.update({pin: upper if pattern.share[pin] else "0" for pin in definition.inputs})
    title = (f"{definition.name} droop at {setting.corner}, {ghz:.6g} GHz, cycle 2 alone with "
             f"{', '.join(node.name for node in pattern.nodes)} started at 0 V")
    initial = [f"v(xdut.dyn)={number(setting.vdd)}", *(f"v({internal(node.name)})=0" for node in pattern.nodes)]
    return droop.transient_deck(definition, setting, title, waves, period / 2 + ramp,
                                discharged_vectors(definition, pattern), [".ic " + " ".join(initial)])


def discharged_vectors(definition, pattern):
    return [definition.clocks[0], pattern.upper[0], definition.output, "xdut.dyn"]


def judge_discharged(waves, definition, pattern, vdd):
    """Lowest dyn from the first upper input rising through VDD/2 to the
    start of the clock's fall, as the droop bench judges it, and the lowest
    on to the clock's 50% point."""
    start = one_crossing(waves.times, waves[pattern.upper[0]], vdd / 2, "rise", pattern.upper[0])
    stop = one_crossing(waves.times, waves[definition.clocks[0]], vdd / 2, "fall", definition.clocks[0])
    if not start < stop:
        raise BenchError(f"{definition.clocks[0]} falls before {pattern.upper[0]} rises")
    dyn = waves["xdut.dyn"]
    return (droop.lowest_point(waves.times, dyn, start, max(start, stop - ramp_s() / 2))[1],
            droop.lowest_point(waves.times, dyn, start, stop)[1])


def run_discharged(definition, setting, pattern, ghz, folder):
    run_deck(discharged_deck(definition, setting, pattern, ghz), folder)
    path = Path(folder) / droop.WAVE_FILE
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waveform")
    waves = read_waves(path.read_text(), discharged_vectors(definition, pattern), str(path))
    return judge_discharged(waves, definition, pattern, setting.vdd)


# ---------------------------------------------------------------------------
# the study
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Sharing:
    corner: str
    vdd: float
    nodes: tuple
    vtn: float
    vtn_node: str
    c_int: float         # F, the stack nodes together
    c_dyn: float
    built: object        # the droop bench's Droop
    discharged: tuple    # V, lowest dyn of cycle 2 alone while the clock is high, and with its edge
    biases: dict         # measurement -> held levels

    @property
    def equation_25(self):
        return equation_25(self.vdd, self.c_int, self.c_dyn, self.vtn)

    @property
    def equation_26(self):
        return equation_26(self.vdd, self.c_int, self.c_dyn)


def run(definition, setting):
    ghz = droop.rated_ghz(definition, setting.corner)
    subckt = droop.read_subckt(definition)
    nodes = droop.stack_nodes(subckt)
    pattern = droop.pattern_of(definition, nodes)
    folder, vdd = setting.folder, setting.vdd

    values, threshold_bias = thresholds(definition, setting, subckt, nodes, folder / "threshold")
    vtn_node, vtn = lowest_threshold(values)
    if not 0 < vtn < vdd:
        raise BenchError(f"Vtn of {vtn_node} is {vtn:.4g} V, not between 0 and VDD")
    stack = tuple(node.name for node in nodes)
    c_int, int_bias = measure_capacitance(definition, setting, nodes, stack, 0.0, vdd - vtn, folder / "c_int")
    c_dyn, dyn_bias = measure_capacitance(definition, setting, nodes, ("dyn",), vdd, vdd - vtn, folder / "c_dyn")

    _, built = droop.run(definition, setting)
    discharged = run_discharged(definition, setting, pattern, ghz, folder / "discharged")
    biases = {"Vtn": threshold_bias, "C_Int": int_bias, "C_Dyn": dyn_bias}
    return Sharing(setting.corner, vdd, nodes, vtn, vtn_node, c_int, c_dyn, built, discharged, biases)


def table(result):
    """Lowest dyn and droop while the clock is high, as the droop row
    judges it, and the droop with the clock's falling edge where a run has
    one."""
    rows = [("equation (2.5), no keeper", result.equation_25, None),
            ("equation (2.6), no keeper", result.equation_26, None),
            ("simulated, as built", result.built.dyn_min, result.built.edge_min),
            ("simulated, stack nodes started at 0 V", *result.discharged)]
    width = max(len(name) for name, _, _ in rows)
    lines = [f"# {'Droop at ' + result.corner:<{width}}  {'dyn V':>7}  {'droop mV':>9}  {'with edge mV':>12}",
             f"# {'-' * width}  {'-' * 7}  {'-' * 9}  {'-' * 12}"]
    for name, value, edge in rows:
        edge_text = "" if edge is None else f"{1e3 * (result.vdd - edge):.1f}"
        lines.append(f"# {name:<{width}}  {value:>7.4f}  {1e3 * (result.vdd - value):>9.1f}  {edge_text:>12}".rstrip())
    return lines


def report(definition, result):
    stack = " and ".join(node.name for node in result.nodes)
    lines = [f"c_int_ff = {result.c_int * 1e15:.4f}",
             f"c_dyn_ff = {result.c_dyn * 1e15:.4f}",
             f"vtn_v = {result.vtn:.4f}",
             f"eq25_dyn_v = {result.equation_25:.4f}",
             f"eq26_dyn_v = {result.equation_26:.4f}",
             f"eq25_droop_mv = {1e3 * (result.vdd - result.equation_25):.1f}",
             f"eq26_droop_mv = {1e3 * (result.vdd - result.equation_26):.1f}",
             f"built_droop_mv = {result.built.droop_mv:.2f}",
             f"discharged_droop_mv = {1e3 * (result.vdd - result.discharged[0]):.2f}",
             f"# {definition.name} at {result.corner}, VDD {result.vdd:g} V",
             f"# Vtn: VDD less {result.vtn_node} with {number(THRESHOLD_A * 1e9)} nA per square drawn from it "
             f"(operating point), the lowest over {stack}, with {bias_text(result.biases['Vtn'])}",
             f"# C_Int: {stack} together from 0 V to VDD - Vtn, with {bias_text(result.biases['C_Int'])}",
             f"# C_Dyn: dyn from VDD to VDD - Vtn, with {bias_text(result.biases['C_Dyn'])}",
             "# every other node of the cell is free"]
    return lines + table(result)


def main(argv=None):
    parser = study_parser("python3 -m pindo.benches.sharing",
                          "C_Int and C_Dyn of an extracted cell in the thesis's "
                          "charge-sharing equations, beside the droop bench's simulated droop.")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        definition = read_definition(Path(arguments.cells) / arguments.cell / "definition.toml")
        if definition.name != arguments.cell:
            raise DefinitionError(f"definition of {arguments.cell} names {definition.name}")
        setting = own(arguments.corner, arguments.cell, "sharing", arguments.build)
        lines = report(definition, run(definition, setting))
    except (BenchError, DefinitionError, SimulationError, OSError) as error:
        print(f"error: sharing {arguments.cell}: {error}", file=sys.stderr)
        return 1
    print("\n".join([*lines, f"# {time.monotonic() - started:.1f} s"]), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
