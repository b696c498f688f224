# ---------------------------------------------------------------------------
# ngspice.py  batch runs and their printed figures
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from pindo import tech

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(tech.pdk_root())
    env["PDK"] = tech.KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_deck(text, folder, name="deck"):
    """Write the deck into its own folder, run ngspice there and return what
    it printed. Any error line voids the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    spiceinit = tech.ngspice_dir() / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"{spiceinit} not found")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = result.stdout
    (folder / f"{name}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise SimulationError(f"{deck}: ngspice failed: {first} (see {folder / name}.log)")
    return output


def parse_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{where}: {text!r} is not finite")
    return value


def printed_rows(output, tag, names, count, where):
    """Rows printed as 'tag index value ...', exactly count of them, indexed
    0 to count - 1 in order, each with one number per name."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != len(names) + 2:
            raise SimulationError(f"{where}: garbled line {line.strip()!r}")
        index = words[1]
        if index != str(len(rows)):
            raise SimulationError(f"{where}: line {line.strip()!r} out of order")
        rows.append({name: parse_value(text, f"{where}, {tag} {index} {name}")
                     for name, text in zip(names, words[2:])})
    if len(rows) != count:
        raise SimulationError(f"{where}: {len(rows)} {tag} lines printed, {count} expected")
    return rows
