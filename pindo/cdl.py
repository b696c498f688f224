# ---------------------------------------------------------------------------
# cdl.py  reader for the hand-written cell schematics
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

DEVICE_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

_SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class CdlError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float          # um, all fingers
    length: float         # um
    fingers: int = 1

    @property
    def kind(self) -> str:
        return DEVICE_MODELS[self.model]

    @property
    def finger_width(self) -> float:
        return round(self.width / self.fingers, 3)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    pininfo: dict = field(default_factory=dict)

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise CdlError(f"{self.name}: no device {name}")

    def nets(self) -> set:
        names = set(self.ports)
        for device in self.devices:
            names.update((device.drain, device.gate, device.source, device.bulk))
        return names


def _length_um(text: str, where: str) -> float:
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise CdlError(f"{where}: cannot read size {text!r}")
    value = float(match.group(1))
    if match.group(2) == "" and value < 1e-3:
        value *= 1e6
    else:
        value *= _SCALE[match.group(2)]
    return round(value, 4)


def _logical_lines(text: str):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    return lines


def parse_cdl(text: str, source: str = "<cdl>") -> Subckt:
    subckt = None
    ended = False
    for number, line in _logical_lines(text):
        where = f"{source}:{number}"
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.upper().startswith("*.PININFO"):
            if subckt is None:
                raise CdlError(f"{where}: PININFO before .SUBCKT")
            for item in stripped.split()[1:]:
                pin, _, direction = item.partition(":")
                subckt.pininfo[pin] = direction
            continue
        if stripped.startswith("*"):
            continue
        words = stripped.split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if subckt is not None:
                raise CdlError(f"{where}: only one .SUBCKT per cell file")
            if len(words) < 3:
                raise CdlError(f"{where}: .SUBCKT needs a name and ports")
            subckt = Subckt(words[1], words[2:])
        elif keyword == ".ENDS":
            if subckt is None:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            ended = True
        elif keyword.startswith("M"):
            if subckt is None or ended:
                raise CdlError(f"{where}: device outside .SUBCKT")
            subckt.devices.append(_device(words, where))
        else:
            raise CdlError(f"{where}: cannot read line {stripped!r}")
    if subckt is None:
        raise CdlError(f"{source}: no .SUBCKT")
    if not ended:
        raise CdlError(f"{source}: .SUBCKT {subckt.name} has no .ENDS")
    if not subckt.devices:
        raise CdlError(f"{source}: .SUBCKT {subckt.name} has no devices")
    names = [device.name for device in subckt.devices]
    if len(set(names)) != len(names):
        raise CdlError(f"{source}: device names repeat")
    return subckt


def _device(words, where) -> Device:
    name = words[0]
    if len(words) < 6:
        raise CdlError(f"{where}: {name} needs drain, gate, source, bulk and model")
    drain, gate, source, bulk, model = words[1:6]
    if model not in DEVICE_MODELS:
        raise CdlError(f"{where}: {name} has unknown device {model!r}; "
                       f"pindo uses {', '.join(sorted(DEVICE_MODELS))}")
    params = {}
    for item in words[6:]:
        key, sep, value = item.partition("=")
        if not sep:
            raise CdlError(f"{where}: {name} has a parameter without value: {item!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(f"{where}: {name} has no {key.upper()}")
    unknown = set(params) - {"w", "l", "ng", "m"}
    if unknown:
        raise CdlError(f"{where}: {name} has unknown parameters {sorted(unknown)}")
    if params.get("m", "1") != "1":
        raise CdlError(f"{where}: {name} has m={params['m']}; draw separate devices")
    fingers = int(params.get("ng", "1"))
    width = _length_um(params["w"], where)
    length = _length_um(params["l"], where)
    if fingers < 1 or width <= 0 or length <= 0:
        raise CdlError(f"{where}: {name} has a size that cannot be drawn")
    if abs(round(width / fingers / 0.01) * 0.01 - width / fingers) > 1e-6:
        raise CdlError(f"{where}: {name} finger width {width / fingers} um is off the 10 nm grid")
    return Device(name, drain, gate, source, bulk, model, width, length, fingers)


def read_cdl(path) -> Subckt:
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"schematic {path} does not exist")
    return parse_cdl(path.read_text(), str(path))
