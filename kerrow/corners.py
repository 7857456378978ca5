from dataclasses import dataclass

from kerrow import kit


@dataclass(frozen=True)
class Corner:
    name: str          # Liberty-style, as the locked signoff corners name it
    process: str       # section of the kit's combined model library
    vdd: float         # V
    temp: float        # C
    header: str        # the shipped Liberty corner whose header (thresholds, units, index) this one reads
    lvf: bool = False  # carries ocv_sigma tables


# The locked library corners (signoff/kerrow.limits.toml): tt carries LVF, ss and ff are the kit's own corners.
CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 25.0, "tt_025C_1v80", lvf=True),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 1.60, 100.0, "ss_100C_1v60"),
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", 1.95, -40.0, "ff_n40C_1v95"),
}


class CornerError(ValueError):
    pass


def corner(name):
    if name not in CORNERS:
        raise CornerError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def header_liberty(c, kit_name="sky130A"):
    """The shipped Liberty whose header this corner reads."""
    return kit.liberty_file(c.header, kit_name)
