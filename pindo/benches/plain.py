# ---------------------------------------------------------------------------
# plain.py  a signoff deck bench run outside signoff
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from pindo.benches.setting import BenchError
from pindo.characterise.ngspice import SimulationError, parse_value, run_deck

MEASURE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)")


def plain_deck(path, setting, netlists):
    """The deck as signoff would run it: its title line first, then the
    corner's header and the cells, then the rest of the deck."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{path}: the first line is not a title")
    includes = []
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise BenchError(f"{netlist} not found")
        includes.append(f".include {Path(netlist).resolve()}")
    return "\n".join([lines[0], *setting.header, *includes, *lines[1:], ""])


def measured(output, names, where):
    """Values of .meas lines by name; each name must be printed once."""
    found = {}
    for line in output.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{where}: {match.group(1)} printed twice")
            try:
                found[match.group(1)] = parse_value(match.group(2), f"{where}, {match.group(1)}")
            except SimulationError as error:
                raise BenchError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: {', '.join(missing)} not printed")
    return found


def run_plain(path, setting, netlists, names):
    output = run_deck(plain_deck(path, setting, netlists), setting.folder, Path(path).stem)
    return measured(output, names, str(path))
