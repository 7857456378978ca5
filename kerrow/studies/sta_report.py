import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from kerrow import kit, tools
from kerrow.studies import stage_design

SCRIPT = stage_design.ROOT / "sta" / "stage.tcl"
# far above the stage's run of under a second
WAIT_S = 120
QUANTILES = (0, 3)
# stage.tcl reports with -digits 6, so each printed time is within half of this of OpenSTA's value
REPORT_STEP_NS = 1e-6
EDGE = {"^": "rise", "v": "fall"}
TAIL_LINES = 10

BANNER = ("OpenSTA ", "License GPLv3:", "This is free software,", "under certain conditions;",
          "This program comes with ABSOLUTELY NO WARRANTY")
HEADER = re.compile(r"Cap\s+Slew\s+Delay\s+Time\s+Description")
MESSAGE = re.compile(r"(Warning|Error)\b")
POCV = re.compile(r"kerrow_pocv_mode (\S*)")
MARKER = re.compile(r"kerrow_path (\S+) (rise|fall) (\S+) (\d+)")
POINT = re.compile(r"(Startpoint|Endpoint): (\S+) \((input|output) port\)")
NUMBER = r"(-?\d+\.\d+)"
EXTERNAL = re.compile(rf"{NUMBER}\s+{NUMBER} ([v^]) input external delay")
IN_PORT = re.compile(rf"{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} ([v^]) (\S+) \(in\)")
OUT_PORT = re.compile(rf"{NUMBER}\s+{NUMBER}\s+{NUMBER} ([v^]) (\S+) \(out\)")
INPUT_PIN = re.compile(rf"{NUMBER}\s+{NUMBER}\s+{NUMBER} ([v^]) (\S+)/(\S+) \((\S+)\)")
OUTPUT_PIN = re.compile(rf"{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} ([v^]) (\S+)/(\S+) \((\S+)\)")
ARRIVAL = re.compile(rf"{NUMBER}\s+data arrival time")
FIXED = ("Path Group: unconstrained", "Path Type: max", "(Path is unconstrained)")


class StaError(RuntimeError):
    """An OpenSTA run of the stage that failed, warned, or wrote a report that does not time the stage's
    paths."""


@dataclass
class Block:
    """One report_checks answer: a path at one quantile."""
    marker_line: int
    start: str = None
    end: str = None
    start_edge: str = None
    end_edge: str = None
    arrival_ns: list = field(default_factory=list)
    arcs: list = field(default_factory=list)


def run_sta(lib_path, verilog_path, design, paths, log_path):
    """Runs sta/stage.tcl on the stage's Verilog with the held ports of design at their levels and
    returns parse() of its output, which is also written to log_path."""
    for name, path in (("library", lib_path), ("Verilog", verilog_path), ("STA script", SCRIPT)):
        if not Path(path).is_file():
            raise StaError(f"{path}: no {name} file")
    high, low = held_ports(design)
    env = {**os.environ, "KERROW_LIB": str(lib_path), "KERROW_VERILOG": str(verilog_path),
           "KERROW_SLEW_NS": repr(design.launch_slew_ns), "KERROW_HIGH": " ".join(high),
           "KERROW_LOW": " ".join(low),
           "KERROW_PATHS": " ".join(f"{p.start} {p.start_edge} {p.end}" for p in paths)}

    # one stream keeps OpenSTA's messages next to the report they break
    command = ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    try:
        done = tools.run(command, wait_s=WAIT_S, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         env=env)
    except tools.ToolError as error:
        raise StaError(str(error)) from None
    log_path = Path(log_path)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    log_path.write_text(done.stdout)

    if done.returncode != 0:
        tail = done.stdout.splitlines()[-TAIL_LINES:]
        raise StaError("\n".join([f"sta exited with {done.returncode}; log {log_path}", *tail]))
    return parse(done.stdout, str(log_path), paths)


def held_ports(design):
    """The stage's input ports held at 1 and at 0; the held inner nets (t0..t3) are left to OpenSTA."""
    inputs = stage_design.stage_netlist(design.chain_stages).inputs
    high, low = [], []
    for port, level in stage_design.held_levels(design).items():
        if port not in inputs:
            continue
        if level not in (0, 1):
            raise StaError(f"port {port} held at {level!r}, not at 0 or 1")
        (high if level == 1 else low).append(port)
    return high, low


def parse(text, where, paths):
    """{path name: mean_ns, q3_ns, sigma_ns and the quantile-0 report's cell arcs} from stage.tcl's
    output. Any line OpenSTA does not print for these commands, a missing, doubled or empty block, a
    missing kerrow_done, or a report that times another path than the one asked for raises, naming
    where and the line."""
    wanted = {(p.start, p.start_edge, p.end): p for p in paths}
    blocks, mode, block, finished = {}, None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        at = f"{where} line {number}"
        words = line.strip()
        if not words:
            continue
        if finished:
            raise StaError(f"{at}: output after kerrow_done: {line!r}")
        if MESSAGE.match(words):
            raise StaError(f"{at}: OpenSTA says {words!r}")

        # before the first report
        if words.startswith(BANNER) and mode is None:
            continue
        found = POCV.fullmatch(words)
        if found:
            if mode is not None or blocks:
                raise StaError(f"{at}: a second kerrow_pocv_mode line")
            mode = found.group(1)
            if mode != "normal":
                raise StaError(f"{at}: OpenSTA's pocv mode is {mode!r}, not normal")
            continue

        found = MARKER.fullmatch(words)
        if found:
            if mode is None:
                raise StaError(f"{at}: a report before the kerrow_pocv_mode line")
            start, edge, end, quantile = found.groups()
            key = (start, edge, end, int(quantile))
            name = f"{start} {edge} {end} at quantile {quantile}"
            if key[:3] not in wanted or key[3] not in QUANTILES:
                raise StaError(f"{at}: a report of {name}, which is not a path asked for")
            if key in blocks:
                raise StaError(f"{at}: a second report of {name} (the first at line {blocks[key].marker_line})")
            block = blocks[key] = Block(number)
            continue
        if words == "kerrow_done":
            finished = True
            continue

        if block is None:
            raise StaError(f"{at}: {line!r} outside a kerrow_path block")
        if words == "No paths found.":
            raise StaError(f"{at}: OpenSTA found no path for the block at line {block.marker_line}")
        if not read_report_line(words, block):
            raise StaError(f"{at}: not a line OpenSTA prints for stage.tcl: {line!r}")

    if mode is None:
        raise StaError(f"{where}: no kerrow_pocv_mode line")
    if not finished:
        raise StaError(f"{where}: no kerrow_done line; the report was cut short")
    return {p.name: path_timing(p, blocks, where) for p in paths}


def read_report_line(words, block):
    """Takes one line of a report_checks answer into block; False for a line it does not know."""
    if words in FIXED or HEADER.fullmatch(words) or re.fullmatch(r"-+", words):
        return True
    found = POINT.fullmatch(words)
    if found:
        setattr(block, "start" if found.group(1) == "Startpoint" else "end", found.group(2))
        return True
    if EXTERNAL.fullmatch(words):
        return True
    found = IN_PORT.fullmatch(words)
    if found:
        block.start_edge = EDGE[found.group(5)]
        return True
    found = OUT_PORT.fullmatch(words)
    if found:
        block.end_edge = EDGE[found.group(4)]
        return True
    if INPUT_PIN.fullmatch(words):
        return True
    found = OUTPUT_PIN.fullmatch(words)
    if found:
        cap_pf, slew_ns, delay_ns, _, edge, instance, pin, cell = found.groups()
        block.arcs.append({"instance": instance, "cell": kit.short_name(cell), "pin": pin, "edge": EDGE[edge],
                           "delay_ns": float(delay_ns), "slew_ns": float(slew_ns), "cap_pf": float(cap_pf)})
        return True
    found = ARRIVAL.fullmatch(words)
    if found:
        block.arrival_ns.append(float(found.group(1)))
        return True
    return False


def path_timing(path, blocks, where):
    arrival_ns = {}
    for quantile in QUANTILES:
        key = (path.start, path.start_edge, path.end, quantile)
        if key not in blocks:
            raise StaError(f"{where}: no report of {path.name} at quantile {quantile}")
        arrival_ns[quantile] = check_block(path, blocks[key], f"{where} line {blocks[key].marker_line}")

    # two printed times, each rounded by half a step
    if round((arrival_ns[3] - arrival_ns[0]) / REPORT_STEP_NS) < -1:
        raise StaError(f"{where}: {path.name} arrives at {arrival_ns[3]} ns at quantile 3, before its mean "
                       f"{arrival_ns[0]} ns")
    q0 = blocks[(path.start, path.start_edge, path.end, 0)]
    return {"mean_ns": arrival_ns[0], "q3_ns": arrival_ns[3], "sigma_ns": (arrival_ns[3] - arrival_ns[0]) / 3,
            "arcs": q0.arcs}


def check_block(path, block, at):
    """The block's data arrival time, once the report is seen to time path."""
    if len(block.arrival_ns) != 1:
        raise StaError(f"{at}: {len(block.arrival_ns)} data arrival times for {path.name}")
    if (block.start, block.end) != (path.start, path.end):
        raise StaError(f"{at}: the report runs from {block.start} to {block.end}, not {path.start} to {path.end}")
    if block.start_edge != path.start_edge:
        raise StaError(f"{at}: {path.name} starts on a {block.start_edge} edge, not {path.start_edge}")
    if block.end_edge != path.end_edge:
        raise StaError(f"{at}: {path.name} ends on a {block.end_edge} edge, not {path.end_edge}")
    reported = [a["instance"] for a in block.arcs]
    expected = [a.instance for a in path.arcs]
    if reported != expected:
        raise StaError(f"{at}: {path.name} passes {' '.join(reported)}, not {' '.join(expected)}")
    return block.arrival_ns[0]
