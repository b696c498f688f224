# ---------------------------------------------------------------------------
# corners.py  process, voltage and temperature corners
# ---------------------------------------------------------------------------

from dataclasses import dataclass

MODEL_LIBRARY = "cornerMOSlv.lib"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    liberty: str      # library name, or "" where the corner carries no Liberty

    @property
    def library_file(self):
        if not self.liberty:
            raise CornerError(f"corner {self.name} carries no Liberty")
        return f"{self.liberty}.lib"


# ff and fh belong to the project's own benches, never to sign-off
CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20,  25.0, "pindo_tt_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, "pindo_ss_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0, ""),
    "fh": Corner("fh", "mos_ff", 1.32, 125.0, ""),
}

LIBERTY_CORNERS = ("tt", "ss")


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        known = ", ".join(CORNERS)
        raise CornerError(f"unknown corner {name!r} (known: {known})") from None
