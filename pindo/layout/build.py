# ---------------------------------------------------------------------------
# build.py  cell layout from schematic and recipe
# ---------------------------------------------------------------------------

import argparse
import importlib.util
import sys
import time
from pathlib import Path

from pindo import tech
from pindo.cdl import read_cdl
from pindo.layout import devices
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


def build_cell(name: str, build_dir: Path, kit: str = tech.KIT, cells_dir: Path = ROOT / "cells"):
    tech.kit_dir(kit)
    folder = cells_dir / name
    subckt = read_cdl(folder / f"{name}.cdl")
    if subckt.name != name:
        raise LayoutError(f"{folder / name}.cdl defines {subckt.name}, not {name}")
    recipe = load_recipe(folder / f"{name}.py")

    device_gds = devices.generate(subckt, build_dir / "devices" / name, kit)
    cell = CellBuilder(name, recipe.WIDTH)
    recipe.build(cell, devices.parts(subckt, device_gds))
    cell.finish()
    out = build_dir / "gds" / f"{name}.gds"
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
