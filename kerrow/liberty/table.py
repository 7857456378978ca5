import bisect
import math


class TableError(ValueError):
    """A table whose index or values are missing, ragged, unordered or not finite."""


class Table:
    """index_1 (e.g. input slew, ns), optional index_2 (e.g. load, pF) and values[i1][i2].

    With index_2 None, values is a flat list over index_1.
    """

    def __init__(self, index_1, index_2, values):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = None if index_2 is None else _axis(index_2, "index_2")
        if self.index_2 is None:
            self.values = [_finite(values, len(self.index_1), "values")]
        else:
            rows = list(values) if _is_sequence(values) else None
            if rows is None or len(rows) != len(self.index_1):
                raise TableError(f"values: expected {len(self.index_1)} rows (index_1), got "
                                 f"{len(rows) if rows is not None else values!r}")
            self.values = [_finite(row, len(self.index_2), f"values row {i + 1}") for i, row in enumerate(rows)]

    @property
    def rows(self):
        """values[i1][i2] as lists (a one-axis table gives one list)."""
        return self.values if self.index_2 is not None else self.values[0]

    def lookup(self, x1, x2=None):
        """The value at (x1, x2); x2 is ignored by a one-axis table and needed by a two-axis one.

        As in OpenSTA (liberty/TableModel.cc, findValueOrder2), a point outside the grid takes the
        bilinear formula of the nearest edge interval of each axis: it extrapolates linearly along each
        axis and bilinearly across both.
        """
        if not _real(x1):
            raise TableError(f"lookup at index_1 = {x1!r}")
        if self.index_2 is None:
            return _along(self.index_1, self.values[0], x1)
        if not _real(x2):
            raise TableError(f"lookup at index_2 = {x2!r}")
        if len(self.index_1) == 1:
            return _along(self.index_2, self.values[0], x2)
        if len(self.index_2) == 1:
            return _along(self.index_1, [row[0] for row in self.values], x1)
        i, dx1 = _position(self.index_1, x1)
        j, dx2 = _position(self.index_2, x2)
        v = self.values
        return ((1 - dx1) * (1 - dx2) * v[i][j] + dx1 * (1 - dx2) * v[i + 1][j]
                + dx1 * dx2 * v[i + 1][j + 1] + (1 - dx1) * dx2 * v[i][j + 1])

    def slope(self, x1, x2=None):
        """d value / d index_1 at (x1, x2), on the interval lookup uses: on a grid point the interval
        above it, outside the grid the edge interval that lookup extrapolates. A one-point index_1
        gives 0."""
        if not _real(x1):
            raise TableError(f"slope at index_1 = {x1!r}")
        if self.index_2 is None:
            return _slope_along(self.index_1, self.values[0], x1)
        if not _real(x2):
            raise TableError(f"slope at index_2 = {x2!r}")
        if len(self.index_2) == 1:
            return _slope_along(self.index_1, [row[0] for row in self.values], x1)
        if len(self.index_1) == 1:
            return 0.0
        i, _ = _position(self.index_1, x1)
        j, dx2 = _position(self.index_2, x2)
        v = self.values
        rise = (1 - dx2) * (v[i + 1][j] - v[i][j]) + dx2 * (v[i + 1][j + 1] - v[i][j + 1])
        return rise / (self.index_1[i + 1] - self.index_1[i])


def _slope_along(axis, values, x):
    if len(axis) == 1:
        return 0.0
    i, _ = _position(axis, x)
    return (values[i + 1] - values[i]) / (axis[i + 1] - axis[i])


def _position(axis, x):
    """Lower index of the interval used and the fraction of it to x (below 0 or above 1 outside)."""
    if x <= axis[0]:
        i = 0
    elif x >= axis[-1]:
        i = len(axis) - 2
    else:
        i = bisect.bisect_right(axis, x) - 1
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def _along(axis, values, x):
    if len(axis) == 1:
        return values[0]
    i, dx = _position(axis, x)
    return (1 - dx) * values[i] + dx * values[i + 1]


def _axis(values, name):
    points = _finite(values, None, name)
    if not points:
        raise TableError(f"{name} is empty")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise TableError(f"{name} is not strictly increasing: {points}")
    return points


def _finite(values, length, name):
    if not _is_sequence(values):
        raise TableError(f"{name} is {values!r}, not a list of numbers")
    points = list(values)
    if not all(_real(v) for v in points):
        raise TableError(f"{name} holds a value that is not a finite number: {points}")
    if length is not None and len(points) != length:
        raise TableError(f"{name} has {len(points)} values, expected {length}")
    return [float(v) for v in points]


def _is_sequence(values):
    return hasattr(values, "__len__") and not isinstance(values, (str, bytes, dict))


def _real(value):
    try:
        return not isinstance(value, (bool, str, bytes)) and math.isfinite(value)
    except TypeError:
        return False
