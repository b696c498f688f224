# ---------------------------------------------------------------------------
# judge.py  the project's own benches against the specification's rows
# ---------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pindo.benches.setting import BenchError

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# Own corners that signoff never holds, and the corner whose rows judge them
# for each bench: the fh hold bench is judged by the rows signoff holds at ss
# (design review, R8).
STANDS_FOR = {("hold", "fh"): "ss"}


@dataclass(frozen=True)
class Row:
    name: str
    figure: str          # BENCH.NAME
    low: float | None    # min
    high: float | None   # max
    unit: str
    corners: tuple       # empty where the row holds at every corner


def short_name(cell):
    """pindo_dombuf_1 -> dombuf, as the specification's rows name cells."""
    match = re.fullmatch(r"pindo_([a-z0-9]+)_\d+", cell)
    if not match:
        raise BenchError(f"{cell} is not a pindo cell name")
    return match.group(1)


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: not valid TOML ({error})") from None
    rows = []
    for entry in table.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise BenchError(f"{path}: a spec row lacks its name or figure")
        if entry.get("stretch"):
            continue
        low, high = entry.get("min"), entry.get("max")
        for key, value in (("min", low), ("max", high)):
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise BenchError(f"{path}: row {entry['name']}: {key} {value!r} is not a number")
        if low is None and high is None:
            continue
        corners = entry.get("corners", [])
        if not isinstance(corners, list) or not all(isinstance(name, str) for name in corners):
            raise BenchError(f"{path}: row {entry['name']}: corners must be a list of names")
        rows.append(Row(entry["name"], entry["figure"], low, high, entry.get("unit", ""), tuple(corners)))
    return rows


def printed_figures(text, where):
    """Figures printed as 'name = number'; text lines start with '#'. Any
    other line, a repeated name or a value that is not a number fails."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise BenchError(f"{where}: unparsed line {line.strip()!r}")
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{where}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{where}: {name} = {value!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"{where}: {name} = {value!r} is not finite")
    if not figures:
        raise BenchError(f"{where}: no figure printed")
    return figures


def judged_corner(kind, corner):
    """The corner whose rows hold for this bench kind at this corner."""
    if corner in ("tt", "ss"):
        return corner
    if (kind, corner) not in STANDS_FOR:
        raise BenchError(f"no rows judge the {kind} bench at {corner}")
    return STANDS_FOR[(kind, corner)]


def judge(rows, bench, figures, corner):
    """Every binding row on this bench's figures at this corner, as (row,
    value, passed). A row whose figure was not printed fails the whole
    judgement."""
    held = judged_corner(bench.split("_")[0], corner)
    results = []
    for row in rows:
        name_bench, _, name = row.figure.partition(".")
        if name_bench != bench or row.corners and held not in row.corners:
            continue
        if name not in figures:
            raise BenchError(f"row {row.name}: {bench} printed no {name}")
        value = figures[name]
        passed = (row.low is None or value >= row.low) and (row.high is None or value <= row.high)
        results.append((row, value, passed))
    if not results:
        raise BenchError(f"no binding row reads bench {bench} at {held}")
    return results


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return " and ".join(parts)
