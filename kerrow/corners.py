from dataclasses import dataclass

from kerrow import kit


@dataclass(frozen=True)
class Corner:
    name: str          # Liberty-style, as the locked signoff corners name it
    process: str       # section of the kit's combined model library
    vdd: float         # V
    temp: float        # C
    header: str        # the shipped Liberty corner whose header (thresholds, units, index) this one reads
    mismatch: str = ""  # the kit's section with local mismatch, where the corner carries ocv_sigma tables

    @property
    def lvf(self):
        return bool(self.mismatch)


# the locked library corners; tt carries the ocv_sigma tables
CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 25.0, "tt_025C_1v80", mismatch="tt_mm"),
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
