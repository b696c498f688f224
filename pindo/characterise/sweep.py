# ---------------------------------------------------------------------------
# sweep.py  characterisation of one cell at one corner
# ---------------------------------------------------------------------------

import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pindo import tech
from pindo.characterise import deck
from pindo.characterise.arcs import arc_states, cell_arcs, slowest
from pindo.characterise.ngspice import SimulationError, printed_rows, run_deck

SCREEN_POINT  = (3, 3)    # grid indices of the point that picks the slowest side state
SETTLED_SHARE = 0.05      # X within this share of VDD of its rail at the end of a run
HELD_SHARE    = 0.10      # X within this share of VDD of its rail while held


def grid_points():
    return [deck.Point(slew, load) for slew in tech.GRID_SLEWS_NS for load in tech.GRID_LOADS_PF]


def worker_count():
    return max(1, len(os.sched_getaffinity(0)))


# ---------------------------------------------------------------------------
# figures from printed measures
# ---------------------------------------------------------------------------

def arc_figures(arc, point, row, vdd, leakage_pw, where):
    """Delay and transition in ns, internal energy in pJ. The supply's
    energy loses the leakage over the window (the mean of the states before
    and after the edge, from their operating points) and, where X rises,
    the charge that the load drew times VDD, its C·VDD² as simulated."""
    rising = arc.output_edge == "rise"
    target = vdd if rising else 0.0
    if abs(row["vend"] - target) > SETTLED_SHARE * vdd:
        raise SimulationError(f"{where}: {arc.output} ended at {row['vend']:.3f} V, not at its rail")
    transition = row["tsecond"] - row["tfirst"]
    if transition <= 0:
        raise SimulationError(f"{where}: transition {transition:.3e} s is not positive")

    window = deck.arc_stop(arc, point) - deck.arc_start(arc, point)
    supply = -row["charge"] * vdd
    leakage = 0.5 * (leakage_pw[0] + leakage_pw[1]) * 1e-12 * window
    load = row["qload"] * vdd if rising else 0.0
    return {
        "delay": (row["tout"] - row["tin"]) * 1e9,
        "transition": transition * 1e9,
        "energy": (supply - leakage - load) * 1e12,
    }


def check_edges(figures, points, where):
    """Every output edge must be no faster than the edge that its step was
    chosen for, or else the step rule does not hold for this cell."""
    for index, (figure, point) in enumerate(zip(figures, points)):
        edge = deck.fastest_edge(point) * 1e9
        if figure["transition"] < edge:
            raise SimulationError(f"{where} point {index}: output edge {figure['transition'] * 1e3:.2f} ps "
                                  f"is faster than the {edge * 1e3:.2f} ps that its step assumes")


def run_arc(definition, arc, side, corner, netlist, points, folder, steps=None):
    text = deck.arc_deck(definition, arc, dict(side), corner, netlist, points, steps)
    output = run_deck(text, folder)
    return printed_rows(output, "point", deck.MEASURES, len(points), f"{definition.name} {arc.name}")


def leakage_of(leakage, levels):
    for entry in leakage:
        if entry["levels"] == levels:
            return entry["power"]
    raise SimulationError(f"no leakage state {levels}")


def run_capacitance(definition, pin, corner, netlist, folder):
    text = deck.capacitance_deck(definition, pin, corner, netlist)
    _, evaluates = deck.capacitance_state(definition, pin)
    output = run_deck(text, folder)
    where = f"{definition.name} capacitance of {pin}"
    row = printed_rows(output, "capacitance", ("qrise", "qfall", "xhigh"), 1, where)[0]
    if not evaluates and row["xhigh"] > HELD_SHARE * corner.vdd:
        raise SimulationError(f"{where}: {definition.output} rose to {row['xhigh']:.3f} V")
    if evaluates and row["xhigh"] < (1 - HELD_SHARE) * corner.vdd:
        raise SimulationError(f"{where}: {definition.output} rose only to {row['xhigh']:.3f} V")
    if row["qrise"] >= 0 or row["qfall"] <= 0:
        raise SimulationError(f"{where}: input charge has the wrong sign")
    return {"rise": -row["qrise"] / corner.vdd * 1e12, "fall": row["qfall"] / corner.vdd * 1e12}


def run_leakage(definition, corner, netlist, folder):
    text, states = deck.leakage_deck(definition, corner, netlist)
    output = run_deck(text, folder)
    where = f"{definition.name} leakage"
    rows = printed_rows(output, "leakage", ("power", "output"), len(states), where)
    results = []
    for (state, expected), row in zip(states, rows):
        if abs(row["output"] - expected * corner.vdd) > HELD_SHARE * corner.vdd:
            raise SimulationError(f"{where}: {definition.output} at {row['output']:.3f} V in state {state}")
        power = row["power"] * 1e12
        if power <= 0:
            raise SimulationError(f"{where}: no power drawn in state {state}")
        results.append({"levels": state, "output": expected, "power": power})
    return results


# ---------------------------------------------------------------------------
# whole cell
# ---------------------------------------------------------------------------

def characterise(definition, corner, netlist, run_dir, workers=None, fixed_step=None):
    """Every table of the cell at one corner. Each grid point runs at its
    own maximum step (deck.max_step) unless fixed_step, in seconds, is
    given for every point, as the step study's reference does."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise SimulationError(f"extracted netlist {netlist} not found")
    run_dir = Path(run_dir)
    workers = worker_count() if workers is None else workers
    if workers < 1:
        raise ValueError(f"{workers} workers; at least one is needed")
    arcs = cell_arcs(definition)
    points = grid_points()
    screen = [deck.Point(tech.GRID_SLEWS_NS[SCREEN_POINT[0]], tech.GRID_LOADS_PF[SCREEN_POINT[1]])]
    if fixed_step is not None:
        deck.check_steps([fixed_step], f"{definition.name} fixed step")
    grid_steps = None if fixed_step is None else [fixed_step] * len(points)
    screen_steps = None if fixed_step is None else [fixed_step]
    started = time.monotonic()

    with ThreadPoolExecutor(max_workers=workers) as pool:
        # slowest side state of each arc
        sides = {}
        jobs = {}
        for arc in arcs:
            if len(arc.candidates) == 1:
                sides[arc.name] = arc.candidates[0]
                continue
            for index, side in enumerate(arc.candidates):
                folder = run_dir / f"{arc.name}.screen{index}"
                jobs[(arc.name, index)] = pool.submit(run_arc, definition, arc, side, corner,
                                                      netlist, screen, folder, screen_steps)
        for arc in arcs:
            if arc.name in sides:
                continue
            delays = []
            for index in range(len(arc.candidates)):
                row = jobs[(arc.name, index)].result()[0]
                if fixed_step is None:
                    check_edges([{"transition": (row["tsecond"] - row["tfirst"]) * 1e9}], screen,
                                f"{definition.name} {arc.name} screen {index}")
                delays.append(row["tout"] - row["tin"])
            sides[arc.name] = arc.candidates[slowest(delays)]

        # full grids, capacitance and leakage
        timed = {}
        for arc in arcs:
            timed[arc.name] = pool.submit(timed_call, run_arc, definition, arc, sides[arc.name],
                                          corner, netlist, points, run_dir / arc.name, grid_steps)
        capacitance = {pin: pool.submit(run_capacitance, definition, pin, corner, netlist,
                                        run_dir / f"capacitance_{pin}")
                       for pin in definition.inputs + definition.clocks}
        leakage = pool.submit(run_leakage, definition, corner, netlist, run_dir / "leakage")

        leakage_states = leakage.result()
        arc_tables = []
        for arc in arcs:
            rows, seconds = timed[arc.name].result()
            entry = arc_entry(definition, arc, sides[arc.name], corner, points, rows, leakage_states,
                              fixed_step is None)
            entry["seconds"] = round(seconds, 2)
            if arc.when:
                entry["when"] = arc.when
            arc_tables.append(entry)
        result = {
            "cell": definition.name,
            "corner": corner.name,
            "vdd": corner.vdd,
            "temp": corner.temp,
            "netlist": str(netlist),
            "step": "per point" if fixed_step is None else f"fixed {fixed_step * 1e12:g} ps",
            "slews": list(tech.GRID_SLEWS_NS),
            "loads": list(tech.GRID_LOADS_PF),
            "arcs": arc_tables,
            "capacitance": {pin: job.result() for pin, job in capacitance.items()},
            "leakage": leakage_states,
            "seconds": round(time.monotonic() - started, 2),
        }
    return result


def arc_entry(definition, arc, side, corner, points, rows, leakage_states, per_point):
    """Tables of one arc from its printed rows. Where each point ran at its
    own step, every output edge is held to the edge that the step assumed."""
    powers = [leakage_of(leakage_states, levels) for levels in arc_states(arc, side, definition.clocks[0])]
    figures = [arc_figures(arc, point, row, corner.vdd, powers, f"{definition.name} {arc.name} point {index}")
               for index, (point, row) in enumerate(zip(points, rows))]
    if per_point:
        check_edges(figures, points, f"{definition.name} {arc.name}")
    return {
        "kind": arc.kind,
        "pin": arc.pin,
        "pin_edge": arc.pin_edge,
        "output": arc.output,
        "output_edge": arc.output_edge,
        "side": dict(side),
        **{name: table(figures, name) for name in ("delay", "transition", "energy")},
    }


def timed_call(function, *arguments):
    started = time.monotonic()
    value = function(*arguments)
    return value, time.monotonic() - started


def table(figures, name):
    size = len(tech.GRID_LOADS_PF)
    values = [figure[name] for figure in figures]
    return [values[row * size:(row + 1) * size] for row in range(len(tech.GRID_SLEWS_NS))]


def write_result(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path
