# ---------------------------------------------------------------------------
# build.py  cell layout from schematic and recipe
# ---------------------------------------------------------------------------

import argparse
import importlib.util
import sys
import time
from pathlib import Path

import klayout.db as db

from pindo import tech
from pindo.cdl import read_cdl
from pindo.layout import devices, nets
from pindo.layout.builder import CellBuilder, LayoutError

ROOT = Path(__file__).resolve().parents[2]


def load_recipe(path: Path):
    if not path.is_file():
        raise LayoutError(f"recipe {path} does not exist")
    spec = importlib.util.spec_from_file_location(path.stem + "_recipe", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name in ("WIDTH", "build"):
        if not hasattr(module, name):
            raise LayoutError(f"recipe {path} has no {name}")
    return module


def refuse_pins_under_jumpers(layout: db.Layout, top: db.Cell):
    """A router that reaches a pin from Metal2 meets a jumper of another net
    over it, so such a cell is refused."""
    index = layout.find_layer(*tech.METAL1_PIN)
    pins = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if pins.is_empty():
        raise LayoutError(f"no pin shapes on {tech.METAL1_PIN[0]}/{tech.METAL1_PIN[1]} to check")
    try:
        crossed = nets.crossings(nets.extract(layout, top, join=True), pins)
    except nets.NetError as error:
        raise LayoutError(str(error)) from error
    if crossed:
        raise LayoutError("; ".join(f"pin {pin} lies under Metal2 of net {net} at {nets.place(box)}"
                                    for pin, net, box in crossed))


def build_cell(name: str, build_dir: Path, kit: str = tech.KIT, cells_dir: Path = ROOT / "cells"):
    tech.kit_dir(kit)
    folder = cells_dir / name
    subckt = read_cdl(folder / f"{name}.cdl")
    if subckt.name != name:
        raise LayoutError(f"{folder / name}.cdl defines {subckt.name}, not {name}")
    recipe = load_recipe(folder / f"{name}.py")
    out = build_dir / "gds" / f"{name}.gds"
    out.unlink(missing_ok=True)

    device_gds = devices.generate(subckt, build_dir / "devices" / name, kit)
    cell = CellBuilder(name, recipe.WIDTH)
    recipe.build(cell, devices.parts(subckt, device_gds))
    cell.finish()
    refuse_pins_under_jumpers(cell.layout, cell.top)
    cell.write(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="build cell layouts")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    parser.add_argument("--kit", default=tech.KIT)
    args = parser.parse_args(argv)
    for name in args.cells:
        start = time.monotonic()
        try:
            out = build_cell(name, Path(args.build).resolve(), args.kit)
        except (LayoutError, devices.DeviceError, tech.KitError, ValueError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {out} ({time.monotonic() - start:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
