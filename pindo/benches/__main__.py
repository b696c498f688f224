# ---------------------------------------------------------------------------
# __main__.py  the project's benches from the command line
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from pindo.benches import droop, fmax, hold
from pindo.benches.judge import judge, limit_text, printed_figures, read_rows, short_name
from pindo.benches.setting import BenchError, from_signoff, own
from pindo.definition import DefinitionError, read_definition
from pindo.characterise.ngspice import SimulationError

BENCHES = {"droop": droop, "fmax": fmax, "hold": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pindo.benches",
                                     description="Run one of the project's benches on an extracted cell. "
                                     "Without --corner it runs as a signoff command bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("cell")
    parser.add_argument("--corner", help="a corner of the project's own, outside signoff")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--limits", help="judge the figures by this file's binding rows (own corners)")
    arguments = parser.parse_args(argv)

    module = BENCHES[arguments.bench]
    try:
        definition = read_definition(Path(arguments.cells) / arguments.cell / "definition.toml")
        if definition.name != arguments.cell:
            raise DefinitionError(f"definition of {arguments.cell} names {definition.name}")
        if arguments.corner:
            setting = own(arguments.corner, arguments.cell, arguments.bench, arguments.build)
        else:
            setting = from_signoff()
        lines = module.report(definition, module.run(definition, setting))
        print("\n".join(lines), flush=True)
        if not arguments.limits:
            return 0
        bench = f"{arguments.bench}_{short_name(arguments.cell)}"
        figures = printed_figures("\n".join(lines), bench)
        results = judge(read_rows(arguments.limits), bench, figures, setting.corner)
    except (BenchError, DefinitionError, SimulationError, OSError) as error:
        print(f"error: {arguments.bench} {arguments.cell}: {error}", file=sys.stderr)
        return 1

    for row, value, passed in results:
        verdict = "pass" if passed else "FAIL"
        print(f"{verdict} {row.name} at {setting.corner}: {value:g} {row.unit} ({limit_text(row)})")
    return 0 if all(passed for _, _, passed in results) else 1


if __name__ == "__main__":
    sys.exit(main())
