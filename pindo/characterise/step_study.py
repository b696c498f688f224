# ---------------------------------------------------------------------------
# step_study.py  per-point step against a fixed 1 ps step
# ---------------------------------------------------------------------------

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pindo import tech
from pindo.characterise.arcs import ArcError, cell_arcs
from pindo.characterise.corners import CornerError, corner
from pindo.characterise.ngspice import SimulationError
from pindo.characterise.sweep import arc_entry, grid_points, run_arc, worker_count
from pindo.definition import DefinitionError, read_definition
from pindo.tech import KitError
from pindo.views.liberty import LibertyError, finite, read_result

COMMAND = "python3 -m pindo.characterise.step_study"

# ---------------------------------------------------------------------------
# bounds of the study, against the 1 ps tables
# ---------------------------------------------------------------------------

REFERENCE_STEP = 1e-12
TIMING_SHARE   = 0.01
TIMING_NS      = 0.0005
ENERGY_SHARE   = 0.02

FIGURES = ("delay", "transition", "energy")


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Largest:
    arc: str
    figure: str
    slew_ns: float
    load_pf: float
    reference: float
    difference: float     # per-point step less the 1 ps step
    bound: float

    @property
    def passes(self):
        return abs(self.difference) <= self.bound

    @property
    def share(self):
        return self.difference / abs(self.reference) if self.reference else math.inf


def bound(figure, reference):
    if figure == "energy":
        return ENERGY_SHARE * abs(reference)
    return max(TIMING_SHARE * abs(reference), TIMING_NS)


# ---------------------------------------------------------------------------
# comparison of two results
# ---------------------------------------------------------------------------

def arc_table(result, name, where):
    for arc in result["arcs"]:
        if arc_name(arc) == name:
            return arc
    raise StudyError(f"{where}: no arc {name}")


def arc_name(arc):
    return f"{arc['pin']}_{arc['pin_edge']}_{arc['output']}_{arc['output_edge']}"


def largest(name, figure, rule_table, reference_table, slews, loads):
    """The entry whose difference uses the most of its bound; the first
    such entry where two use the same share."""
    rows, columns = len(slews), len(loads)
    tables = (rule_table, reference_table)
    if any(not isinstance(values, list) or len(values) != rows
           or any(not isinstance(row, list) or len(row) != columns for row in values) for values in tables):
        raise StudyError(f"{name} {figure}: table is not {rows} by {columns}")
    found = None
    for row in range(rows):
        for column in range(columns):
            rule, reference = rule_table[row][column], reference_table[row][column]
            for value in (rule, reference):
                if not finite(value):
                    raise StudyError(f"{name} {figure}: entry {value!r} is not a number")
            entry = Largest(name, figure, slews[row], loads[column], reference, rule - reference,
                            bound(figure, reference))
            if found is None or used(entry) > used(found):
                found = entry
    return found


def used(entry):
    if entry.bound == 0:
        return 0.0 if entry.difference == 0 else math.inf
    return abs(entry.difference) / entry.bound


def check_names(names):
    if not names:
        raise StudyError("no arc to compare")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StudyError(f"arc {', '.join(repeated)} named twice")


def compare(rule, reference, names):
    """Largest difference of each table of the named arcs. Both results
    must hold the same cell, corner, grid and side state, so that only the
    step differs."""
    for key in ("cell", "corner", "slews", "loads"):
        if rule.get(key) != reference.get(key):
            raise StudyError(f"the {key} of the two results differ")
    check_names(names)
    found = []
    for name in names:
        mine, theirs = arc_table(rule, name, "per-point result"), arc_table(reference, name, "1 ps result")
        if mine.get("side") != theirs.get("side"):
            raise StudyError(f"{name}: side states {mine.get('side')} and {theirs.get('side')} differ")
        for figure in FIGURES:
            if figure not in mine or figure not in theirs:
                raise StudyError(f"{name}: no {figure} table")
            found.append(largest(name, figure, mine[figure], theirs[figure], rule["slews"], rule["loads"]))
    return found


# ---------------------------------------------------------------------------
# reference run at 1 ps, with the side states of the per-point result
# ---------------------------------------------------------------------------

def reference_result(definition, chosen, netlist, rule, names, run_dir, workers):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"extracted netlist {netlist} not found")
    arcs = {arc.name: arc for arc in cell_arcs(definition)}
    points = grid_points()
    for key, values in (("slews", tech.GRID_SLEWS_NS), ("loads", tech.GRID_LOADS_PF)):
        if tuple(rule[key]) != values:
            raise StudyError(f"the per-point result's {key} are not the characterisation grid")
    check_names(names)
    sides = {}
    for name in names:
        if name not in arcs:
            raise StudyError(f"{definition.name} has no arc {name}")
        sides[name] = tuple(sorted(arc_table(rule, name, "per-point result")["side"].items()))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(run_arc, definition, arcs[name], sides[name], chosen, netlist, points,
                                  Path(run_dir) / name, [REFERENCE_STEP] * len(points))
                for name in names}
        tables = [arc_entry(definition, arcs[name], sides[name], chosen, points, jobs[name].result(),
                            rule["leakage"], False) for name in names]
    return {"cell": definition.name, "corner": chosen.name, "slews": list(tech.GRID_SLEWS_NS),
            "loads": list(tech.GRID_LOADS_PF), "arcs": tables}


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def entry_text(entry):
    if entry.figure == "energy":
        value = f"{entry.difference * 1e3:+.3f} fJ"
    else:
        value = f"{entry.difference * 1e3:+.2f} ps"
    share = "" if math.isinf(entry.share) else f" ({entry.share * 100:+.2f}%)"
    verdict = "pass" if entry.passes else "FAIL"
    place = f"{entry.slew_ns * 1e3:g} ps, {entry.load_pf * 1e3:g} fF"
    return f"{entry.arc:<18} {entry.figure:<11} {value + share:<24} {place:<20} {verdict}"


def report(cell, corner_name, entries):
    lines = [f"step study of {cell} at {corner_name}: largest difference of each table, "
             "per-point step less 1 ps",
             f"{'arc':<18} {'table':<11} {'difference':<24} {'at slew, load':<20} result"]
    lines += [entry_text(entry) for entry in entries]
    failed = sum(not entry.passes for entry in entries)
    lines.append(f"{len(entries) - failed} passed, {failed} failed "
                 f"(bounds: delay and transition {TIMING_SHARE * 100:g}% or {TIMING_NS * 1e3:g} ps, "
                 f"energy {ENERGY_SHARE * 100:g}%)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=(
        "Compare a cell's per-point characterisation with a fixed 1 ps step."))
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--arcs", required=True, help="comma-separated arc names, or 'all'")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--reference", default=None,
                        help="a result characterised at 1 ps, read in place of a fresh run")
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    started = time.monotonic()
    try:
        chosen = corner(arguments.corner)
        definition = read_definition(Path(arguments.cells) / arguments.cell / "definition.toml")
        rule = read_result(build / "char" / chosen.name / f"{arguments.cell}.json")
        if rule["cell"] != arguments.cell or rule["corner"] != chosen.name:
            raise StudyError(f"the per-point result holds {rule['cell']} at {rule['corner']}")
        if rule.get("step") != "per point":
            raise StudyError(f"the per-point result was run at step {rule.get('step')!r}")
        names = ([arc_name(arc) for arc in rule["arcs"]] if arguments.arcs == "all"
                 else [name for name in arguments.arcs.split(",") if name])
        if arguments.reference:
            reference = read_result(arguments.reference)
            if reference.get("step") != "fixed 1 ps":
                raise StudyError(f"{arguments.reference} was run at step {reference.get('step')!r}, not 1 ps")
        else:
            workers = worker_count() if arguments.workers is None else arguments.workers
            if workers < 1:
                raise ValueError("--workers must be at least 1")
            reference = reference_result(definition, chosen, build / "extracted" / f"{arguments.cell}.spice",
                                         rule, names, build / "step_study" / chosen.name / arguments.cell,
                                         workers)
        entries = compare(rule, reference, names)
    except (StudyError, LibertyError, CornerError, DefinitionError, ArcError, SimulationError, KitError,
            ValueError, OSError) as error:
        print(f"error: step study of {arguments.cell}: {error}", file=sys.stderr)
        return 1
    print(report(arguments.cell, chosen.name, entries))
    print(f"step study took {time.monotonic() - started:.1f} s")
    return 0 if all(entry.passes for entry in entries) else 1


if __name__ == "__main__":
    sys.exit(main())
