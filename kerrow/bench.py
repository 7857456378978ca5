import json
import os
from pathlib import Path

from kerrow import corners, kit, ngspice, tools
from kerrow.characterise import cell as cellchar
from kerrow.characterise import delay, grid
from kerrow.characterise.library import header_thresholds, load_view
from kerrow.discovery import discover
from kerrow.discovery.netlist import read_subckt
from kerrow.liberty import header as libheader

LOADS_PF = (0.0005, 0.005, 0.05)
FINE_STEPS_PER_EDGE = 40      # the reference for the step ceiling: an edge over 40, or half an M5 bound
FINE_BOUNDS_PER_STEP = 0.5


class BenchError(RuntimeError):
    pass


def cpu_s(children=False):
    t = os.times()
    return t.children_user + t.children_system if children else t.user + t.system


def grid_points(slews, count):
    every = [(s, c) for s in slews for c in LOADS_PF]
    return [every[round(k * (len(every) - 1) / max(1, count - 1))] for k in range(min(count, len(every)))]


def measure(deck, points):
    """The points of one state in rising load per slew, each guessed from the one before, as a
    table row is measured; returns ({point: result}, cpu seconds)."""
    start = cpu_s()
    found = {}
    for slew in sorted({s for s, _ in points}):
        known = []
        for load in sorted(c for s, c in points if s == slew):
            found[(slew, load)] = deck.point(slew, load, delay.guess_at(known, load))
            known.append((load, found[(slew, load)]))
    return found, cpu_s() - start


def bench_cell(cell, corner, header, slews, count, discovery_dir):
    """Deck load seconds, CPU ms a point (both edges), and the worst share of the M5 bound by which
    the product's step ceiling moves a delay or slew from a run at the fine ceiling."""
    view = load_view(cell, discovery_dir)
    subckt = read_subckt(view["file"], view["cell"]).text
    th = delay.Thresholds.from_header(header_thresholds(header))
    arc, state = next(cellchar.arc_states(view))
    start = cpu_s()
    deck = delay.ArcDeck(delay.arc_deck_text(view, subckt, corner, arc, state, th), corner, arc, th,
                         supply=delay.power_pin(view))
    load_s = cpu_s() - start
    points = grid_points(slews, count)
    ours, spent = measure(deck, points)
    steps, bounds = delay.STEPS_PER_EDGE, delay.BOUNDS_PER_STEP
    try:
        delay.STEPS_PER_EDGE, delay.BOUNDS_PER_STEP = FINE_STEPS_PER_EDGE, FINE_BOUNDS_PER_STEP
        fine, _ = measure(deck, points)
    finally:
        delay.STEPS_PER_EDGE, delay.BOUNDS_PER_STEP = steps, bounds
        deck.close()
    share = max(abs(ours[p][k] - fine[p][k]) / grid.m5_bound_ns(fine[p][k]) for p in points for k in delay.TIMING)
    return load_s, spent / len(points) * 1e3, share, len(points)


def bench_sample(cell, corner, header, lib_dir, discovery_dir):
    """Entries and CPU seconds of one cell's sample deck at seed 1, measured here without the cache."""
    from kerrow.variation import lvf, montecarlo
    cells, _ = lvf.nominal_cells(lib_dir, corner.name)
    if cell not in cells:
        raise BenchError(f"{cell} is not in the nominal build in {lib_dir}")
    view = load_view(cell, discovery_dir)
    subckt = read_subckt(view["file"], view["cell"])
    wanted = {}
    for arc, state in cellchar.arc_states(view):
        (slews, loads), _ = montecarlo.arc_axes(cells[cell], arc, state, header)
        wanted[montecarlo.state_key(arc, state)] = [(s, c) for s in slews for c in loads]
    plan = montecarlo.state_plan(view, cells[cell], wanted)
    params = {"corner": corner.name, "header": header_thresholds(header), "plan": plan,
              "devices": montecarlo.devices(subckt), "title": f"{kit.short_name(cell)} seed 1",
              "ngspice": ngspice.session().version}
    start = cpu_s()
    found = montecarlo.sample_job(montecarlo.deck_text(view, subckt.text, corner, 1), params)
    return len(found["values"]), cpu_s() - start


def phase_table(path):
    """CPU seconds by phase and corner from a build's phases.json."""
    if not Path(path).exists():
        raise BenchError(f"{path}: no phases of a build; run `make lib` or `make tables` first")
    found = json.loads(Path(path).read_text())
    if not found.get("cpu_s"):
        raise BenchError(f"{path}: no phase figures")
    return found


def main(args):
    corner = corners.corner(args.corner)
    header = libheader.read_header(corners.header_liberty(corner))
    slews = libheader.slew_index(header)
    ngspice.session()
    print(f"bench at {corner.name}, one process, one ngspice thread, {os.cpu_count()} cores on the machine")

    start = cpu_s()
    for cell in args.cells:
        discover(cell, out_dir=args.discovery)
    print(f"discovery of {len(args.cells)} cells: {cpu_s() - start:.1f} CPU s")

    print(f"{'cell':10s} {'deck load s':>11s} {'ms/point':>9s} {'points':>6s} {'step error, share of M5':>24s}")
    for cell in args.cells:
        load_s, point_ms, share, n = bench_cell(kit.full_name(cell), corner, header, slews, args.points,
                                                args.discovery)
        print(f"{cell:10s} {load_s:11.3f} {point_ms:9.1f} {n:6d} {share:24.3f}")

    print(f"Monte Carlo at {corner.name}: CPU seconds of one sample deck (seed 1, every arc state at every "
          f"sigma-grid point, both edges)")
    print(f"{'cell':10s} {'entries':>7s} {'CPU s':>7s} {'ms/entry':>9s}")
    for cell in args.cells:
        entries, spent = bench_sample(kit.full_name(cell), corner, header, args.lib_dir, args.discovery)
        print(f"{cell:10s} {entries:7d} {spent:7.2f} {spent / entries * 1e3:9.1f}")

    built = phase_table(Path(args.lib_dir) / "phases.json")
    print(f"phases of the last build in {args.lib_dir} (worker CPU seconds; points measured):")
    for name in sorted(built["cpu_s"]):
        print(f"  {name:32s} {built['cpu_s'][name]:9.1f} {built['points'].get(name, 0):8d}")
    print(f"  {'all':32s} {sum(built['cpu_s'].values()):9.1f}")

    if args.signoff:
        start = cpu_s(children=True)
        done = tools.run(["signoff", "run", "signoff/kerrow.toml"], capture_output=True, text=True)
        last = (done.stdout.strip().split("\n") or [""])[-1]
        print(f"signoff run: {cpu_s(children=True) - start:.1f} CPU s, exit {done.returncode}: {last}")
    return 0
