# ---------------------------------------------------------------------------
# kit_table.py  pindo fmax beside the kit's nearest static cells
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

from pindo.benches.judge import short_name
from pindo.benches.setting import BenchError

CORNERS = ("tt", "ss")

# kit cell, its bench, and the pindo cells nearest to it
KIT_ROWS = (
    ("sg13g2_buf_1",  "kit_buf",  ("pindo_dombuf_1",)),
    ("sg13g2_or2_1",  "kit_or2",  ("pindo_domor2_1",)),
    ("sg13g2_and2_1", "kit_and2", ("pindo_domand2_1",)),
    ("sg13g2_a21o_1", "kit_a21o", ("pindo_domao21_1", "pindo_domao21u_1")),
    ("sg13g2_a22oi_1", "kit_a22oi", ("pindo_domao22_1",)),
)

# printed under the table for kit cells that are no exact match
KIT_NOTES = {
    "sg13g2_a22oi_1": "sg13g2_a22oi_1 inverts, because the kit has no non-inverting AO22. "
                      "Its delays are those of Y as they are.",
}

HEADINGS = ("Kit cell", "Corner", "Rise ps", "Fall ps", "pindo cell", "Evaluate ps", "Precharge ps", "fmax GHz")


def read_figures(path):
    """The spec figures of a signoff report, by row name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found (signoff run writes it)")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise BenchError(f"{path}: no figures section")
    figures = {}
    for key, value in report["figures"].items():
        if not key.startswith("spec."):
            continue
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise BenchError(f"{path}: figure {key} is {value!r}, not a number")
        figures[key[len("spec."):]] = float(value)
    return figures


def figure(figures, row):
    if row not in figures:
        raise BenchError(f"the report has no figure for row {row}")
    return figures[row]


def table_rows(figures, built):
    """One line a kit cell, corner and nearest pindo cell. A pindo cell that
    is built must have every figure; one that is not prints as not built."""
    lines = []
    for kit_cell, bench, pindo_cells in KIT_ROWS:
        for corner in CORNERS:
            kit = [kit_cell, corner,
                   f"{figure(figures, f'{bench}_rise_{corner}'):.1f}",
                   f"{figure(figures, f'{bench}_fall_{corner}'):.1f}"]
            for cell in pindo_cells:
                if cell not in built:
                    lines.append(kit + [cell, "not built", "", ""])
                    continue
                short = short_name(cell)
                lines.append(kit + [
                    cell,
                    f"{figure(figures, f'evaluate_delay_{short}_{corner}'):.1f}",
                    f"{figure(figures, f'precharge_delay_{short}_{corner}'):.1f}",
                    f"{figure(figures, f'fmax_{short}_{corner}'):.3f}",
                ])
    return lines


def render(lines):
    rows = [HEADINGS, *lines]
    widths = [max(len(row[i]) for row in rows) for i in range(len(HEADINGS))]
    text = []
    for number, row in enumerate(rows):
        text.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if number == 0:
            text.append("  ".join("-" * width for width in widths))
    notes = [KIT_NOTES[kit_cell] for kit_cell, _, _ in KIT_ROWS
             if kit_cell in KIT_NOTES and any(line[0] == kit_cell for line in lines)]
    if notes:
        text += ["", *notes]
    return "\n".join(text)


def drawn_cells(cells):
    """Cells with a definition and a placement recipe. A cell defined but not
    drawn yet has no layout for signoff to bench, so it has no figures."""
    cells = Path(cells)
    if not cells.is_dir():
        raise BenchError(f"cells folder {cells} not found")
    found = {path.parent.name for path in cells.glob("*/definition.toml")
             if (path.parent / f"{path.parent.name}.py").is_file()}
    if not found:
        raise BenchError(f"no drawn cell in {cells}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pindo.benches.kit_table",
                                     description="Print pindo fmax beside the kit cells' delays from a signoff report.")
    parser.add_argument("report", help="build/signoff/NAME/report.json")
    parser.add_argument("--cells", default="cells")
    arguments = parser.parse_args(argv)
    try:
        text = render(table_rows(read_figures(arguments.report), drawn_cells(arguments.cells)))
    except BenchError as error:
        print(f"error: kit table: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
