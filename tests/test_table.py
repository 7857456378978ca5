import math
import os
import re
from pathlib import Path

import pytest

from kerrow import kit, tools
from kerrow.corners import corner
from kerrow.liberty.header import read_header
from kerrow.liberty.table import Table, TableError
from kerrow.liberty.writer import write_library

CASES = Path(__file__).parent / "cases" / "liberty"
SLEWS_NS = [0.01, 0.04, 0.2, 0.9]          # uneven grid
LOADS_PF = [0.0005, 0.002, 0.011, 0.06]


def bilinear(x, y):
    # Unequal coefficients and a cross term: the four corners of every cell differ, not separable.
    return 0.013 + 0.37 * x + 5.3 * y + 2.9 * x * y


# Not bilinear: which two points an extrapolation uses changes the answer.
CURVED = [[0.021, 0.030, 0.071, 0.290],
          [0.033, 0.043, 0.085, 0.305],
          [0.094, 0.107, 0.151, 0.379],
          [0.352, 0.370, 0.421, 0.662]]


@pytest.fixture
def flat():
    return Table(SLEWS_NS, LOADS_PF, [[bilinear(x, y) for y in LOADS_PF] for x in SLEWS_NS])


@pytest.fixture
def curved():
    return Table(SLEWS_NS, LOADS_PF, CURVED)


def test_corners_differ(flat):
    corners = [flat.values[i][j] for i in (0, 1) for j in (0, 1)]
    assert len(set(corners)) == 4
    assert corners[0] + corners[3] != corners[1] + corners[2]  # the cross term is there


@pytest.mark.parametrize("x, y", [
    (0.1, 0.005),        # inside
    (0.5, 0.03),         # inside the last interval of both axes
    (0.003, 0.0002),     # below both axes
    (1.7, 0.15),         # above both axes
    (0.003, 0.15),       # below one, above the other
    (1.7, 0.0002),
])
def test_bilinear_function_is_reproduced_anywhere(flat, x, y):
    assert flat.lookup(x, y) == pytest.approx(bilinear(x, y), rel=1e-12)


def test_exact_at_every_grid_point(curved):
    for i, x in enumerate(SLEWS_NS):
        for j, y in enumerate(LOADS_PF):
            assert curved.lookup(x, y) == CURVED[i][j]


def _cell(v, xs, ys, x, y):
    """Bilinear form on the cell spanned by xs and ys (fractions may lie outside [0, 1])."""
    t = (x - xs[0]) / (xs[1] - xs[0])
    u = (y - ys[0]) / (ys[1] - ys[0])
    return (1 - t) * (1 - u) * v[0][0] + t * (1 - u) * v[1][0] + (1 - t) * u * v[0][1] + t * u * v[1][1]


def _corner(i, j):
    return [[CURVED[i][j], CURVED[i][j + 1]], [CURVED[i + 1][j], CURVED[i + 1][j + 1]]]


def test_inside_last_interval_uses_last_cell(curved):
    x, y = 0.6, 0.04
    expected = _cell(_corner(2, 2), SLEWS_NS[2:], LOADS_PF[2:], x, y)
    assert curved.lookup(x, y) == pytest.approx(expected, rel=1e-12)


def test_extrapolation_uses_nearest_two_points_of_each_axis(curved):
    # Above both axes: the last two points of each; below both: the first two.
    assert curved.lookup(1.4, 0.1) == pytest.approx(_cell(_corner(2, 2), SLEWS_NS[2:], LOADS_PF[2:], 1.4, 0.1))
    assert curved.lookup(0.004, 0.0001) == pytest.approx(
        _cell(_corner(0, 0), SLEWS_NS[:2], LOADS_PF[:2], 0.004, 0.0001))
    # On a grid load, above the slew axis: a straight line through the last two slews.
    slope = (CURVED[3][1] - CURVED[2][1]) / (SLEWS_NS[3] - SLEWS_NS[2])
    assert curved.lookup(1.2, LOADS_PF[1]) == pytest.approx(CURVED[3][1] + slope * 0.3)
    # On a grid slew, below the load axis: through the first two loads.
    slope = (CURVED[1][1] - CURVED[1][0]) / (LOADS_PF[1] - LOADS_PF[0])
    assert curved.lookup(SLEWS_NS[1], 0.0002) == pytest.approx(CURVED[1][0] - slope * 0.0003)


def test_one_axis_tables():
    table = Table([0.01, 0.1, 0.5], None, [0.02, 0.05, 0.2])
    assert table.lookup(0.1) == 0.05
    assert table.lookup(0.3) == pytest.approx(0.05 + 0.15 * 0.5)
    assert table.lookup(0.001) == pytest.approx(0.02 - 0.009 * 0.03 / 0.09)
    assert table.lookup(0.7) == pytest.approx(0.2 + 0.2 * 0.15 / 0.4)
    one_slew = Table([0.1], LOADS_PF, [CURVED[0]])
    assert one_slew.lookup(5.0, 0.011) == CURVED[0][2]
    assert one_slew.lookup(0.0, 0.1) == pytest.approx(CURVED[0][3] + (CURVED[0][3] - CURVED[0][2]) * 0.04 / 0.049)


@pytest.mark.parametrize("index_1, index_2, values", [
    (SLEWS_NS, LOADS_PF, CURVED[:3] + [CURVED[3][:3]]),                  # ragged row
    (SLEWS_NS, LOADS_PF, CURVED[:3]),                                    # a row missing
    ([0.01, 0.2, 0.04, 0.9], LOADS_PF, CURVED),                          # index not increasing
    ([0.01, 0.04, 0.04, 0.9], LOADS_PF, CURVED),                         # repeated point
    (SLEWS_NS, LOADS_PF, CURVED[:3] + [[0.35, math.nan, 0.42, 0.66]]),   # NaN value
    (SLEWS_NS, [0.0005, 0.002, math.inf, 0.06], CURVED),                 # infinite index
    (SLEWS_NS, LOADS_PF, CURVED[:3] + [["0.35", 0.37, 0.42, 0.66]]),     # a string
    ([], LOADS_PF, []),                                                  # empty
    (SLEWS_NS, LOADS_PF, None),                                          # missing
])
def test_garbled_table_raises(index_1, index_2, values):
    with pytest.raises(TableError):
        Table(index_1, index_2, values)


def test_lookup_at_nan_raises(curved):
    with pytest.raises(TableError):
        curved.lookup(math.nan, 0.01)
    with pytest.raises(TableError):
        curved.lookup(0.1)  # a two-axis table needs both


OPENSTA_POINTS = [(0.004, 0.0002), (1.3, 0.2), (0.5, 0.03), (0.07, 0.0013), (0.004, 0.1), (1.1, 0.0003)]


def test_lookups_agree_with_opensta(tmp_path):
    header = read_header(kit.liberty_file("tt_025C_1v80"))
    kinds = ("cell_fall", "fall_transition", "cell_rise", "rise_transition")  # report_dcalc's order
    tables = {kind: [[v * (1 + 0.1 * k) for v in row] for row in CURVED] for k, kind in enumerate(kinds)}
    arc = {"related_pin": "A", "timing_sense": "negative_unate", "when": None,
           "index_1": SLEWS_NS, "index_2": LOADS_PF, **tables}
    cell = {"name": "sky130_fd_sc_hd__inv_1", "area": 3.1,
            "pg_pins": {"VGND": "primary_ground", "VPWR": "primary_power"},
            "pins": [{"name": "A", "direction": "input", "capacitance": 0.002, "rise_capacitance": 0.002,
                      "fall_capacitance": 0.002},
                     {"name": "Y", "direction": "output", "function": "!A", "max_capacitance": 0.06,
                      "timing": [arc]}]}
    lib = tmp_path / "lookup.lib"
    write_library(lib, header, corner("tt_025C_1v80"), [cell], "kerrow test_table, run pytest, commit none")
    points = ";".join(f"{x} {y}" for x, y in OPENSTA_POINTS)
    run = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "table_lookup.tcl")],
                    capture_output=True, text=True, env={**os.environ, "KERROW_LIB": str(lib), "KERROW_POINTS": points},
                    wait_s=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "Error" not in output and "Warning" not in output, output
    found = [float(v) for v in re.findall(r"Table value = (\S+)", output)]
    assert len(found) == 4 * len(OPENSTA_POINTS), output
    for p, (x, y) in enumerate(OPENSTA_POINTS):
        for k, kind in enumerate(kinds):
            ours = Table(SLEWS_NS, LOADS_PF, tables[kind]).lookup(x, y)
            # OpenSTA holds axes and values in single precision.
            assert found[4 * p + k] == pytest.approx(ours, rel=2e-6, abs=1e-9), (x, y, kind)


def _slope(v, xs, ys, y):
    """d/dx of _cell's bilinear form at load y."""
    u = (y - ys[0]) / (ys[1] - ys[0])
    return ((1 - u) * (v[1][0] - v[0][0]) + u * (v[1][1] - v[0][1])) / (xs[1] - xs[0])


@pytest.mark.parametrize("x, y, i, j", [
    (0.1, 0.005, 1, 1),          # off the grid in both axes
    (0.5, 0.03, 2, 2),           # the last interval of both
    (0.04, 0.0013, 1, 0),        # on a grid slew: the interval above it
    (1.7, 0.15, 2, 2),           # above both axes
    (0.003, 0.0002, 0, 0),       # below both
    (0.003, 0.15, 0, 2),         # below one, above the other
])
def test_slope_is_the_derivative_of_the_interval_lookup_uses(curved, x, y, i, j):
    expected = _slope(_corner(i, j), SLEWS_NS[i:i + 2], LOADS_PF[j:j + 2], y)
    assert curved.slope(x, y) == pytest.approx(expected, rel=1e-12)
    if x not in SLEWS_NS:
        h = 1e-6
        assert curved.slope(x, y) == pytest.approx((curved.lookup(x + h, y) - curved.lookup(x - h, y)) / (2 * h),
                                                   rel=1e-6)


def test_slope_of_the_bilinear_function_anywhere(flat):
    for x, y in [(0.1, 0.005), (0.5, 0.03), (1.7, 0.15), (0.003, 0.0002)]:
        assert flat.slope(x, y) == pytest.approx(0.37 + 2.9 * y, rel=1e-12)


def test_slope_of_one_axis_and_one_point_tables():
    table = Table([0.01, 0.1, 0.5], None, [0.02, 0.05, 0.2])
    assert table.slope(0.3) == pytest.approx(0.15 / 0.4)
    assert table.slope(0.001) == pytest.approx(0.03 / 0.09)
    assert table.slope(0.7) == pytest.approx(0.15 / 0.4)
    assert Table([0.1], LOADS_PF, [CURVED[0]]).slope(0.3, 0.011) == 0.0
    one_load = Table(SLEWS_NS, [0.01], [[row[0]] for row in CURVED])
    assert one_load.slope(2.0, 0.5) == pytest.approx((CURVED[3][0] - CURVED[2][0]) / (SLEWS_NS[3] - SLEWS_NS[2]))


def test_slope_at_nan_raises(curved):
    with pytest.raises(TableError, match="index_1"):
        curved.slope(math.nan, 0.01)
    with pytest.raises(TableError, match="index_2"):
        curved.slope(0.1)
