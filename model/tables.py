"""Piecewise-linear curves and surfaces from the block sweeps, held flat beyond their axes."""

from bisect import bisect_right


def _locate(axis, value):
    """Interval index, fraction within it, and whether the value lies inside the axis."""
    last = len(axis) - 1
    if value <= axis[0]:
        return 0, 0.0, False
    if value >= axis[last]:
        return last - 1, 1.0, False
    index = bisect_right(axis, value) - 1
    return index, (value - axis[index]) / (axis[index + 1] - axis[index]), True


class Curve:
    def __init__(self, axis, values):
        self.axis = [float(x) for x in axis]
        self.values = [float(y) for y in values]

    def __call__(self, x):
        return self.evaluate(x)[0]

    def evaluate(self, x):
        """Value and slope at x."""
        k, fraction, inside = _locate(self.axis, x)
        low, high = self.values[k], self.values[k + 1]
        slope = (high - low) / (self.axis[k + 1] - self.axis[k]) if inside else 0.0
        return low + fraction * (high - low), slope


class Surface:
    """Bilinear table with one row per value of the first axis."""

    def __init__(self, rows, columns, values):
        self.rows = [float(x) for x in rows]
        self.columns = [float(y) for y in columns]
        self.values = [[float(z) for z in row] for row in values]

    def __call__(self, x, y):
        return self.evaluate(x, y)[0]

    def evaluate(self, x, y):
        """Value and the two partial derivatives at (x, y)."""
        i, u, inside_x = _locate(self.rows, x)
        j, v, inside_y = _locate(self.columns, y)
        a = self.values[i][j]
        b = self.values[i][j + 1]
        c = self.values[i + 1][j]
        d = self.values[i + 1][j + 1]
        value = (1 - u) * ((1 - v) * a + v * b) + u * ((1 - v) * c + v * d)
        dx = ((1 - v) * (c - a) + v * (d - b)) / (self.rows[i + 1] - self.rows[i]) if inside_x else 0.0
        dy = ((1 - u) * (b - a) + u * (d - c)) / (self.columns[j + 1] - self.columns[j]) if inside_y else 0.0
        return value, dx, dy
