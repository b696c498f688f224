# ---------------------------------------------------------------------------
# schematic.py  SPICE subcircuits written from a cell's CDL
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from pindo.benches.setting import BenchError
from pindo.cdl import CdlError, read_cdl


def size(um):
    return f"{um:.4g}u"


def device_line(device):
    """One kit device as Magic's extraction writes it: a subcircuit call
    with drain, gate, source and bulk, total width and fingers."""
    return (f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
            f"w={size(device.width)} l={size(device.length)} ng={device.fingers}")


def subckt_lines(subckt, name=None):
    name = name or subckt.name
    return [f".subckt {name} {' '.join(subckt.ports)}",
            *(device_line(device) for device in subckt.devices),
            f".ends {name}"]


def cdl_path(cells, cell):
    return Path(cells) / cell / f"{cell}.cdl"


def read_cell_cdl(path, cell):
    """The subcircuit of a CDL file, which must be the named cell's."""
    try:
        subckt = read_cdl(path)
    except CdlError as error:
        raise BenchError(str(error)) from None
    if subckt.name != cell:
        raise BenchError(f"{path} holds {subckt.name}, not {cell}")
    return subckt


def read_schematic(cells, cell):
    return read_cell_cdl(cdl_path(cells, cell), cell)


def standin_text(cells, cell, command):
    subckt = read_schematic(cells, cell)
    return "\n".join([f"* {cell}, schematic stand-in for the extracted netlist, no wiring",
                      f"* written by {command}",
                      *subckt_lines(subckt), ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pindo.benches.schematic",
                                     description="Write a cell's CDL as a netlist in the form of the extracted "
                                     "ones, to bench a cell whose layout is not drawn yet.")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--cells", default="cells")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m pindo.benches.schematic", *(argv if argv is not None else sys.argv[1:])])
    try:
        text = standin_text(arguments.cells, arguments.cell, command)
    except BenchError as error:
        print(f"error: schematic {arguments.cell}: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
