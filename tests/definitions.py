# ---------------------------------------------------------------------------
# definitions.py  cell definitions written for tests
# ---------------------------------------------------------------------------

import json
from pathlib import Path

FOOTED = {
    "name":        "pindo_dombuf_1",
    "description": "Footed domino buffer with PMOS half keeper",
    "function":    "A",
    "output":      "X",
    "inputs":      ["A"],
    "clocks":      ["CLK"],
    "precharge":   "!CLK",
    "footed":      True,
    "nearest_kit": "sg13g2_buf_1",
    "ports":       ["X", "A", "CLK", "VDD", "VSS"],
}

UNFOOTED = {
    "name":        "pindo_domao21u_1",
    "description": "Unfooted domino carry merge with PMOS half keeper",
    "function":    "B1 | A1 & A2",
    "output":      "X",
    "inputs":      ["A1", "A2", "B1"],
    "clocks":      ["CLK", "CLK2"],
    "precharge":   "!CLK & !CLK2",
    "footed":      False,
    "nearest_kit": "sg13g2_a21o_1",
    "ports":       ["X", "A1", "A2", "B1", "CLK", "CLK2", "VDD", "VSS"],
}


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    return json.dumps(value)


def write_definition(folder, fields, drop=(), **changes):
    table = {key: value for key, value in {**fields, **changes}.items() if key not in drop}
    path = Path(folder) / "definition.toml"
    path.write_text("".join(f"{key} = {toml_value(value)}\n" for key, value in table.items()))
    return path
