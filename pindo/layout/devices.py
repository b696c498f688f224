# ---------------------------------------------------------------------------
# devices.py  Magic Tcl for the kit's device generators
# ---------------------------------------------------------------------------

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from pindo import tech
from pindo.cdl import Subckt

MAGIC_TIMEOUT_S = 300

# ---------------------------------------------------------------------------
# outline of a generated device with topc, botc and vias off, um
# ---------------------------------------------------------------------------

GATE_LENGTH   = 0.13
COLUMN_PITCH  = 0.51    # contact column to contact column across one gate
COLUMN_INSET  = 0.15    # Activ edge to the centre of an outer column
COLUMN_M1     = 0.26    # width of a column's Metal1
COLUMN_M1_END = 0.07    # column Metal1 stops this far inside the Activ
GATE_END      = 0.18    # poly past the Activ at both ends


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Part:
    """A generated device as a recipe places it, with its sizes from the CDL."""
    path: Path
    finger_width: float
    fingers: int


def parts(subckt: Subckt, paths: dict) -> dict:
    return {device.name: Part(paths[device.name], device.finger_width, device.fingers)
            for device in subckt.devices}


def device_parameters(device) -> dict:
    # Gates are contacted by the cell recipe, beside the channel, because a
    # ring leaves no room above or below it.  Sources and drains stay on
    # Metal1, so no Via1 or Metal2 is drawn by the generator.
    return {
        "w": f"{device.finger_width:.3f}",
        "l": f"{device.length:.3f}",
        "nf": str(device.fingers),
        "topc": "0",
        "botc": "0",
        "viasrc": "0",
        "viadrn": "0",
        "viagate": "0",
    }


def magic_tcl(subckt: Subckt, out_dir) -> str:
    out_dir = Path(out_dir)
    lines = [f"# devices of {subckt.name}", "gds flatten true"]
    for device in subckt.devices:
        generator = f"sg13g2::{device.model}"
        lines.append("")
        lines.append(f"set params [{generator}_defaults]")
        for key, value in device_parameters(device).items():
            lines.append(f"dict set params {key} {value}")
        lines.append(f"load {device.name}")
        # the first gencell of a session fails without a box
        lines.append("box 0 0 0 0")
        lines.append(f"magic::gencell {generator} {device.name}_dev {{*}}$params")
        lines.append(f"gds write {out_dir / (device.name + '.gds')}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(subckt: Subckt, run_dir, kit: str = tech.KIT) -> dict:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / "devices.tcl"
    script.write_text(magic_tcl(subckt, run_dir))
    for device in subckt.devices:
        (run_dir / (device.name + ".gds")).unlink(missing_ok=True)

    env = dict(os.environ, PDK=kit)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc(kit)), str(script)]
    try:
        result = subprocess.run(command, cwd=run_dir, env=env, capture_output=True,
                                text=True, timeout=MAGIC_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise DeviceError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise DeviceError(f"magic did not finish in {MAGIC_TIMEOUT_S} s") from error
    (run_dir / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DeviceError(f"magic exited {result.returncode}; see {run_dir / 'magic.log'}")

    paths = {}
    for device in subckt.devices:
        path = run_dir / (device.name + ".gds")
        if not path.is_file() or path.stat().st_size == 0:
            raise DeviceError(f"magic wrote no layout for {device.name}; see {run_dir / 'magic.log'}")
        paths[device.name] = path
    return paths
