# ---------------------------------------------------------------------------
# setting.py  where a bench runs: models, netlist, supply and run folder
# ---------------------------------------------------------------------------

import argparse
import os
from dataclasses import dataclass
from pathlib import Path

from pindo.characterise import deck
from pindo.characterise.corners import CornerError, corner


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    corner: str
    vdd: float
    header: tuple        # deck lines: models, temperature, options, vdd parameter
    netlist: Path        # extracted subcircuits
    folder: Path         # this bench's own run folder

    def deck_head(self, title):
        return [f"* {title}", *self.header, f".include {self.netlist}"]


SIGNOFF_KEYS = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def from_signoff(environ=None):
    """The setting that signoff gives a command bench: its header holds the
    corner's models, temperature and options, its netlist the cell as
    extracted from the layout under test (a planted fault's too)."""
    environ = os.environ if environ is None else environ
    missing = [key for key in SIGNOFF_KEYS if not environ.get(key)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    header, netlist = Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} not found")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} is not a number") from None
    if not 0 < vdd < 5:
        raise BenchError(f"SIGNOFF_VDD {vdd} V is out of range")
    lines = tuple(line for line in header.read_text().splitlines() if line.strip())
    if not any(line.lower().startswith(".lib") for line in lines):
        raise BenchError(f"{header} names no model library")
    return Setting(environ["SIGNOFF_CORNER"], vdd, lines, netlist, Path(environ["SIGNOFF_DIR"]))


def own(corner_name, cell, bench, build):
    """The project's own setting at any corner of the characteriser: the
    extracted netlist that signoff also simulates, the characteriser's
    header. make check uses it for fh, which signoff does not hold."""
    try:
        chosen = corner(corner_name)
    except CornerError as error:
        raise BenchError(str(error)) from None
    build = Path(build)
    netlist = build / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist} not found (make build writes it with signoff extract)")
    return Setting(chosen.name, chosen.vdd, tuple(deck.corner_lines(chosen)), netlist.resolve(),
                   build / "bench" / bench / chosen.name / cell)


def study_parser(prog, description):
    """Command line of a study run on one cell at one corner, outside
    signoff."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", default="cells")
    return parser
