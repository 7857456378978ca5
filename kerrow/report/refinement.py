import json
from pathlib import Path

from kerrow import corners
from kerrow.characterise import grid
from kerrow.liberty import header as libheader
from kerrow import runs

METHOD = f"""\
Each arc's tables start on the header's slew index and a geometric load axis from 0.5 fF to the
output's max_capacitance. A round runs the cell directly at the midpoint of every interval not checked
yet, along each axis at every point of the other, and at the centre of every cell that such an interval
bounds. A midpoint joins its axis where bilinear interpolation, on any of the four tables of any state
or of the group without `when`, misses the direct value by more than {grid.REFINE_SHARE:g} of the M5
bound (5% or 2 ps, whichever is larger). The miss falls with the square of the interval, so where it
is more than four times that share the midpoints of the two halves join too, and so on to
{2 ** grid.SPLIT_LEVELS} pieces of one interval in one round. A centre that misses where neither edge
midpoint of its cell did brings both of its midpoints. A grid takes at most {grid.MAX_ROUNDS} rounds
that add points; each checks only the intervals the round before it made, and one more round after the
last checks the intervals that round made and adds nothing. Its worst miss is the figure in the last
column below. The last slew interval is treated as every other: its midpoint is run at every load of
the arc, so a bend of the delay at slow ramps splits it wherever the bend reaches the threshold. Every
table is then measured afresh on its final axes, in one pass. At the corner with sigma tables, the
sigma refinement adds the coordinates of a final cell's centre to the arc's NLDM axes where its sigma
missed there (`reports/sigma.md`); the final grids below include them, and each such arc is listed."""


class RefinementReportError(ValueError):
    pass


def load(lib_dir, corner):
    path = Path(lib_dir) / f"refinement.{corner}.json"
    if not path.exists():
        raise RefinementReportError(f"{path}: no refinement log; run `make lib` first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RefinementReportError(f"{path}: {error}") from error


def rows(log, base_slews, base_loads):
    """One row an arc: base and final points, points added, rounds, last worst share, converged."""
    found = []
    for key in sorted(log):
        arc = log[key]
        for name in ("slews", "loads", "rounds", "converged"):
            if name not in arc:
                raise RefinementReportError(f"{key}: no {name} in the refinement log")
        final = len(arc["slews"]) * len(arc["loads"])
        worst = arc["rounds"][-1]["worst_share"] if arc["rounds"] else None
        found.append((key, f"{len(arc['slews'])}x{len(arc['loads'])}", final - base_slews * base_loads,
                      len(arc["rounds"]), worst, arc["converged"], arc.get("committed_axes", False),
                      arc.get("left_out")))
    return found


def last_interval_split(arc):
    added = {s for r in arc["rounds"] for s in r["slews_added"]}
    return arc["slews"][-2] in added


def base_grid(corner_name):
    template = libheader.read_header(corners.header_liberty(corners.corner(corner_name)))["delay_template"]
    return template["slew_points"], template["load_points"]


def build_run(lib_dir):
    """The run that wrote the build's refinement logs, as its phases.json names it."""
    path = Path(lib_dir) / "phases.json"
    try:
        run = json.loads(path.read_text()).get("run")
    except (OSError, json.JSONDecodeError) as error:
        raise RefinementReportError(f"{path}: {error}") from error
    if not isinstance(run, str) or not run:
        raise RefinementReportError(f"{path}: names no run")
    return run


def text(lib_dir, corner_names, command):
    run = runs.this_run(command)
    lines = ["# Grid refinement", "", f"The figures come from the build made by {build_run(lib_dir)}; this report "
             f"was written by {run.sentence()}.", "", "## Method", "", METHOD, ""]
    for corner in corner_names:
        log = load(lib_dir, corner)
        base = base_grid(corner)
        table = rows(log, *base)
        added = sum(r[2] for r in table)
        last = sum(1 for arc in log.values() if len(arc["slews"]) > 1 and last_interval_split(arc))
        lines += [f"## {corner}", "", f"{len(table)} arcs; {added} grid points added to the header's "
                  f"{base[0]}x{base[1]} grids; the last slew interval split in {last} of them.", "",
                  "| arc | final grid | points added | rounds | worst share of the M5 bound in the last round | converged |",
                  "|---|---|---|---|---|---|"]
        for key, size, more, rounds, worst, converged, committed, left_out in table:
            worst_text = "axes from lib/" if committed else "not refined" if worst is None else f"{worst:.2f}"
            lines.append(f"| {key} | {size} | {more} | {rounds} | {worst_text} | {'yes' if converged else 'no'} |")
        grown = sorted(key for key, arc in log.items() if arc.get("sigma_centres"))
        if grown:
            lines += ["", "NLDM points added by the sigma refinement's centres:", "",
                      "| arc | round | slews added (ns) | loads added (pF) |", "|---|---|---|---|"]
            for key in grown:
                for added in log[key]["sigma_centres"]:
                    lines.append(f"| {key} | {added['round']} | {', '.join(f'{v:.6g}' for v in added['slews']) or '-'} "
                                 f"| {', '.join(f'{v:.6g}' for v in added['loads']) or '-'} |")
        gone = sorted({(key.split("/")[0], left_out) for key, *_, left_out in table if left_out})
        if gone:
            lines += ["", "Left out of this corner's library:", ""]
            lines += [f"- {cell}: {reason}" for cell, reason in gone]
        lines.append("")
    return "\n".join(lines)


def main(args):
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(args.lib_dir, args.corners, args.run or "kerrow report refinement"))
    print(f"report refinement: wrote {out}")
    return 0
