# ---------------------------------------------------------------------------
# __main__.py  characterise cells from the command line
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from pindo.definition import DefinitionError, read_definition
from pindo.characterise.arcs import ArcError
from pindo.characterise.sweep import characterise, worker_count, write_result
from pindo.characterise.corners import CornerError, corner
from pindo.characterise.ngspice import SimulationError
from pindo.tech import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pindo.characterise",
                                     description="Characterise a cell on its extracted netlist.")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--fixed-step-ps", type=float, default=None,
                        help="one maximum step for every grid point, in place of each point's own")
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    try:
        chosen = corner(arguments.corner)
        definition = read_definition(Path(arguments.cells) / arguments.cell / "definition.toml")
        if definition.name != arguments.cell:
            raise DefinitionError(f"definition of {arguments.cell} names {definition.name}")
        workers = worker_count() if arguments.workers is None else arguments.workers
        if workers < 1:
            raise ValueError("--workers must be at least 1")
        fixed_step = None if arguments.fixed_step_ps is None else arguments.fixed_step_ps * 1e-12
        result = characterise(definition, chosen, build / "extracted" / f"{arguments.cell}.spice",
                              build / "char" / chosen.name / arguments.cell, workers, fixed_step)
        out = write_result(result, build / "char" / chosen.name / f"{arguments.cell}.json")
    except (CornerError, DefinitionError, ArcError, SimulationError, KitError, ValueError, OSError) as error:
        print(f"error: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.cell} at {chosen.name}: {result['seconds']:.1f} s, {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
