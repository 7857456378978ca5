"""`make bench`: deck load time and the cost of one arc point (both edges), per cell.

Runs in this one process, one ngspice, one thread, so the figures are CPU cost, not wall time
shared with other work. Points are the header's slew index by a fixed load set.
"""
import os
import time

from kerrow import corners, kit, ngspice
from kerrow.characterise import cell as cellchar
from kerrow.characterise import delay
from kerrow.characterise.library import header_thresholds, load_view
from kerrow.discovery.netlist import read_subckt
from kerrow.liberty import header as libheader

LOADS_PF = (0.0005, 0.005, 0.05)


def cpu_s():
    t = os.times()
    return t.user + t.system


def bench_cell(cell, corner, header, slews, points, discovery_dir):
    view = load_view(cell, discovery_dir)
    subckt = read_subckt(view["file"], view["cell"]).text
    th = delay.Thresholds.from_header(header_thresholds(header))
    arc, state = next(cellchar.arc_states(view))
    start = cpu_s()
    deck = delay.ArcDeck(delay.arc_deck_text(view, subckt, corner, arc, state, th), corner, arc, th)
    load_s = cpu_s() - start
    every = [(s, c) for s in slews for c in LOADS_PF]
    grid = [every[round(k * (len(every) - 1) / max(1, points - 1))] for k in range(min(points, len(every)))]
    start = cpu_s()
    previous = None
    for slew, load in grid:
        previous = deck.point(slew, load, previous)
    point_ms = (cpu_s() - start) / len(grid) * 1e3
    deck.close()
    return load_s, point_ms, len(grid)


def main(args):
    corner = corners.corner(args.corner)
    header = libheader.read_header(corners.header_liberty(corner))
    slews = libheader.slew_index(header)
    ngspice.session()
    print(f"bench at {corner.name}, one process, one ngspice thread, {os.cpu_count()} cores on the machine")
    print(f"{'cell':10s} {'deck load s':>11s} {'ms/point':>9s} {'points':>6s}")
    for cell in args.cells:
        load_s, point_ms, n = bench_cell(kit.full_name(cell), corner, header, slews, args.points, args.discovery)
        print(f"{cell:10s} {load_s:11.3f} {point_ms:9.1f} {n:6d}")
    return 0
