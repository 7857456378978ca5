import re
from dataclasses import dataclass
from pathlib import Path

FET_MODEL = re.compile(r"^sky130_fd_pr__(nfet|pfet)_\w+$", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?$", re.I)
REQUIRED = ("w", "l")
OPTIONAL = {"nf": 1, "mult": 1}
# the kit's models set `.option scale=1.0u`, so w=650000u (0.65 in SPICE units) is 0.65 um
KIT_SCALE_M = 1.0e-6   # one SPICE unit of w or l, in metres
M_PER_UM = 1.0e-6


class DiscoveryError(RuntimeError):
    """A cell whose pins, function or arcs cannot be found; the message names file, line and what."""


class NetlistError(DiscoveryError):
    """A netlist line Kerrow does not read: 'FILE:LINE: message'."""


@dataclass(frozen=True)
class Transistor:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w_um: float
    l_um: float
    nf: int
    mult: int

    @property
    def kind(self):
        """'n' or 'p', from the model name."""
        return FET_MODEL.match(self.model).group(1)[0].lower()

    @property
    def channel(self):
        """The two channel terminals, an unordered pair: the kit writes drain and source in either order."""
        return frozenset((self.d, self.s))


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    transistors: tuple
    file: str
    line: int      # line of the .subckt card
    text: str      # the subcircuit exactly as written, .subckt to .ends, for decks to include verbatim


def spice_number(text):
    """A SPICE number with its scale suffix (650000u, 1e+06u, 0.15); None if it is not one."""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def logical_lines(lines):
    """(line number of the first physical line, text) with '+' continuations joined."""
    joined = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def read_subckt(path, *names):
    """The subcircuit from the SPICE file PATH named by the first of NAMES that the file holds;
    NetlistError names the file and line of any fault."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}:0: no such file")
    lines = path.read_text().split("\n")
    cards = logical_lines(lines)
    start = next((i for name in names for i, (_, text) in enumerate(cards) if _is_subckt(text, name)), None)
    if start is None:
        raise NetlistError(f"{path}:{len(lines)}: no .subckt {' or '.join(names)} up to the end of the file")
    first_line, header = cards[start]
    name = header.split()[1]
    ports = tuple(header.split()[2:])
    transistors = []
    for number, text in cards[start + 1:]:
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".ends":
            body = "\n".join(lines[first_line - 1:number])
            return Subckt(name, ports, tuple(transistors), str(path), first_line, body)
        if keyword == ".subckt":
            raise NetlistError(f"{path}:{first_line}: .subckt {name} has no .ends before the next .subckt "
                               f"at line {number}")
        transistors.append(_transistor(words, path, number))
    raise NetlistError(f"{path}:{first_line}: .subckt {name} has no .ends (end of file at line {len(lines)})")


def _is_subckt(text, name):
    words = text.split()
    return len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower()


def _transistor(words, path, number):
    where = f"{path}:{number}"
    if words[0][0].lower() != "x":
        raise NetlistError(f"{where}: '{words[0]}' is not a subcircuit call of a sky130_fd_pr FET; "
                           "a cell holds only those")
    positional = [w for w in words if "=" not in w]
    params = [w for w in words if "=" in w]
    if not FET_MODEL.match(positional[-1]):
        raise NetlistError(f"{where}: {words[0]}: unknown device model {positional[-1]} "
                           "(only sky130_fd_pr__nfet_* and sky130_fd_pr__pfet_* are read)")
    if len(positional) != 6:
        raise NetlistError(f"{where}: {words[0]} has {len(positional) - 2} nodes, "
                           "not drain gate source body")
    name, d, g, s, b, model = positional
    values = {}
    for param in params:
        key, _, text = param.partition("=")
        key = key.lower()
        if key not in REQUIRED and key not in OPTIONAL:
            raise NetlistError(f"{where}: {name}: parameter {key} is not read (only w, l, nf, mult)")
        value = spice_number(text)
        if value is None or value <= 0:
            raise NetlistError(f"{where}: {name}: {param} is not a positive number")
        values[key] = value
    missing = [key for key in REQUIRED if key not in values]
    if missing:
        raise NetlistError(f"{where}: {name}: no {' or '.join(missing)}=")
    counts = {key: values.get(key, default) for key, default in OPTIONAL.items()}
    for key, value in counts.items():
        if value != int(value):
            raise NetlistError(f"{where}: {name}: {key}={value:g} is not a whole count")
    return Transistor(name, d, g, s, b, model, values["w"] * KIT_SCALE_M / M_PER_UM,
                      values["l"] * KIT_SCALE_M / M_PER_UM,
                      int(counts["nf"]), int(counts["mult"]))
