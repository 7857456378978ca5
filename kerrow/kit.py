import os
import re
from pathlib import Path

KITS = {"sky130A": "sky130_fd_sc_hd"}
CELL_PREFIX = "sky130_fd_sc_hd__"
# The section's legacy discrete models (RF, vpp capacitors, SONOS, SRAM) serve no standard cell and take
# about 8 s to parse; the continuous FET models and the section's parameter files are all a cell needs.
KEPT_INCLUDES = ("parameters_", "models_global.spice", "models_fet.spice")


class KitError(RuntimeError):
    """The kit, or a file in it, is not where or what it should be."""


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT={root}: no such folder")
    return Path(root)


def kit_root(kit="sky130A"):
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not one Kerrow knows (known: {', '.join(KITS)})")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit!r}: no folder {path}")
    return path


def library_folder(kit="sky130A"):
    return kit_root(kit) / "libs.ref" / KITS[kit]


def spice_file(kit="sky130A"):
    return library_folder(kit) / "spice" / f"{KITS[kit]}.spice"


def liberty_file(corner_name, kit="sky130A"):
    path = library_folder(kit) / "lib" / f"{KITS[kit]}__{corner_name}.lib"
    if not path.exists():
        raise KitError(f"no shipped Liberty for corner {corner_name}: {path}")
    return path


def shipped_liberty_corners(kit="sky130A"):
    """Corner names of the kit's shipped Liberty files (ccsnoise variants aside)."""
    found = []
    for path in sorted((library_folder(kit) / "lib").glob(f"{KITS[kit]}__*.lib")):
        name = path.stem.split("__", 1)[1]
        if "ccsnoise" not in name:
            found.append(name)
    return found


def lef_file(kit="sky130A"):
    return library_folder(kit) / "lef" / f"{KITS[kit]}.lef"


def full_name(cell, kit="sky130A"):
    return cell if cell.startswith(KITS[kit] + "__") else f"{KITS[kit]}__{cell}"


def short_name(cell):
    return cell.split("__", 1)[1] if "__" in cell else cell


def combined_library(kit="sky130A"):
    return kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def model_section(process, kit="sky130A"):
    """The .param and .include cards of one section of the combined model library (tt, ss, ff, tt_mm, ...)."""
    path = combined_library(kit)
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise KitError(f"{path}: no section {process!r}")
    cards = []
    for line in match.group(1).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include":
            cards.append((".include", str(path.parent / words[1].strip("\"'"))))
        elif words[0].lower() == ".param":
            cards.append((".param", " ".join(words[1:])))
        elif words[0].lower() == ".lib":
            raise KitError(f"{path}: section {process} calls another section ({line.strip()}), not handled")
    return cards


def model_cards(process, kit="sky130A", switches=None):
    """Deck lines loading a section's parameter files and continuous FET models, with its switches set.

    switches overrides the section's own .param values (MC_MM_SWITCH, mismatch_factor, ...).
    """
    lines = []
    for kind, value in model_section(process, kit):
        if kind == ".param":
            name = value.split("=")[0].strip()
            if switches and name in switches:
                value = f"{name}={switches[name]}"
            lines.append(f".param {value}")
        elif Path(value).name.startswith(KEPT_INCLUDES[0]) or Path(value).name in KEPT_INCLUDES[1:]:
            lines.append(f".include {value}")
    return lines


def section_lib_line(process, kit="sky130A"):
    """The whole section by the kit's own .lib line: the reference the reduced include set is held to."""
    return f".lib {combined_library(kit)} {process}"


def macro_area_um2(cell, kit="sky130A"):
    """Placement area of a cell: its MACRO SIZE in the kit's LEF (a subcircuit holds no placement)."""
    name = full_name(cell, kit)
    path = lef_file(kit)
    text = path.read_text()
    match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.S | re.M)
    if not match:
        raise KitError(f"{path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise KitError(f"{path}: MACRO {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
