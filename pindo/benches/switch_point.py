# ---------------------------------------------------------------------------
# switch_point.py  output inverter switch point from a DC sweep
# ---------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from pindo.benches.fmax import check_legal, state_text
from pindo.benches.setting import BenchError, own
from pindo.benches.waves import WRDATA_SETUP, crossings, read_waves, value_at, wrdata_command
from pindo.characterise.deck import level, number
from pindo.characterise.ngspice import SimulationError, run_deck
from pindo.definition import DefinitionError, read_definition

STEP_V      = 1e-3
HIGH_PCT    = 90       # X at the bottom of the sweep
LOW_PCT     = 10       # and at the top
CORNERS     = ("tt", "ss")

SOURCE      = "VDYN"
SWEEP_AXIS  = "v-sweep"
SWEEP_FILE  = "sweep.txt"


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def held_levels(definition):
    """Every clock high and every data input low: the evaluating state in
    which a droop of dyn reaches X."""
    levels = {**{pin: 1 for pin in definition.clocks}, **{pin: 0 for pin in definition.inputs}}
    check_legal(definition, [levels], "the switch-point sweep")
    return levels


def sweep_vectors(definition):
    return [definition.output, "xdut.dyn"]


def sweep_deck(definition, setting):
    levels = held_levels(definition)
    title = f"{definition.name} switch point at {setting.corner}, dyn swept with {state_text(levels)}"
    lines = [*setting.deck_head(title), "VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             *(f"V{pin} {pin} 0 {level(levels[pin])}" for pin in [*definition.clocks, *definition.inputs]),
             f"XDUT {' '.join(definition.ports)} {definition.name}", f"{SOURCE} xdut.dyn 0 0",
             ".control", "set num_threads=1", *WRDATA_SETUP,
             f"dc {SOURCE} 0 {number(setting.vdd)} {number(STEP_V)}",
             wrdata_command(SWEEP_FILE, sweep_vectors(definition)), ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# crossing
# ---------------------------------------------------------------------------

def crossing(sweep, output, vdd):
    """The level of dyn at which X falls through it. The sweep must cover
    the rails and X must swing from high to low over it, so that a source
    that missed the cell's dyn (a new top-level node) finds no V_M."""
    levels, dyn, x = sweep.times, sweep["xdut.dyn"], sweep[output]
    if levels[0] > STEP_V / 2 or levels[-1] < vdd - STEP_V / 2:
        raise BenchError(f"the sweep runs from {levels[0]:.4g} to {levels[-1]:.4g} V, not 0 to {vdd:.4g} V")
    if x[0] < vdd * HIGH_PCT / 100 or x[-1] > vdd * LOW_PCT / 100:
        raise BenchError(f"X goes from {x[0]:.4g} to {x[-1]:.4g} V over the sweep, so it does not switch")
    difference = [out - node for out, node in zip(x, dyn)]
    found = crossings(levels, difference, 0.0, "fall")
    if len(found) != 1:
        raise BenchError(f"X falls through dyn {len(found)} times over the sweep, once expected")
    return value_at(levels, dyn, found[0])


def switch_point(definition, setting, folder):
    folder = Path(folder)
    run_deck(sweep_deck(definition, setting), folder, "switch_point")
    path = folder / SWEEP_FILE
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no sweep")
    sweep = read_waves(path.read_text(), sweep_vectors(definition), str(path), axis=SWEEP_AXIS)
    return crossing(sweep, definition.output, setting.vdd)


# ---------------------------------------------------------------------------
# table of every cell
# ---------------------------------------------------------------------------

def table(cells, corners, values):
    """values maps (cell, corner) to V_M in volts."""
    width = max(len("Cell"), *(len(cell) for cell in cells))
    lines = [f"{'Cell':<{width}}" + "".join(f"  {'V_M ' + corner + ' V':>9}" for corner in corners)]
    lines.append("-" * width + "".join("  " + "-" * 9 for _ in corners))
    for cell in cells:
        lines.append(f"{cell:<{width}}" + "".join(f"  {values[cell, corner]:>9.3f}" for corner in corners))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pindo.benches.switch_point",
                                     description="Print the switch point V_M of each cell's output inverter, "
                                     "from a DC sweep of dyn on the extracted cell.")
    parser.add_argument("cells", nargs="+", metavar="cell")
    parser.add_argument("--corner", action="append", help="repeatable (default: tt and ss)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", dest="folder", default="cells")
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corner or CORNERS)
    started = time.monotonic()
    values = {}
    try:
        for cell in arguments.cells:
            definition = read_definition(Path(arguments.folder) / cell / "definition.toml")
            if definition.name != cell:
                raise DefinitionError(f"definition of {cell} names {definition.name}")
            for name in corners:
                setting = own(name, cell, "switch_point", arguments.build)
                values[cell, name] = switch_point(definition, setting, setting.folder)
    except (BenchError, DefinitionError, SimulationError, OSError) as error:
        print(f"error: switch point: {error}", file=sys.stderr)
        return 1
    print(f"# V_M of the output inverter, where X falls through dyn in a DC sweep of dyn in {number(STEP_V)} V "
          f"steps, every clock high and every data input low")
    print(table(arguments.cells, corners, values))
    print(f"# {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
