# ------------------------------------------------------------------------------
# grid.py   Index grids, bilinear lookup and breakpoint refinement
# ------------------------------------------------------------------------------

import bisect
import math

import numpy
from scipy.interpolate import RegularGridInterpolator

GRID_POINTS      = 7
FIRST_SLEW_NS    = 0.010
FIRST_LOAD_PF    = 0.0005
ERROR_PCT        = 5.0
ERROR_NS         = 0.002
ERROR_PJ         = 0.002
REFINE_SHARE     = 0.5
ADDED_PER_AXIS   = 2


def geometric(first, last, count=GRID_POINTS):
    if not 0 < first < last:
        raise ValueError(f"geometric grid needs 0 < first < last, got {first} and {last}")
    points = numpy.geomspace(first, last, count)
    points[-1] = last
    return [round(float(point), 7) for point in points]


def bilinear(index_1, index_2, values, x, y):
    """Liberty lookup: linear in each index, extrapolated past the ends."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError("table shape does not match its indices")
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("an axis needs at least two points")
    lookup = RegularGridInterpolator((index_1, index_2), numpy.asarray(values, dtype=float),
                                     method="linear", bounds_error=False, fill_value=None)
    return float(lookup([[x, y]])[0])


def linear(index, values, x):
    """Liberty lookup over one index: linear, extrapolated past the ends."""
    if len(values) != len(index) or len(index) < 2:
        raise ValueError("a one-axis table needs as many values as index points, at least two")
    lower = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
    share = (x - index[lower]) / (index[lower + 1] - index[lower])
    return values[lower] + share * (values[lower + 1] - values[lower])


def allowed_error(reference, floor=ERROR_NS):
    """5% of the reference or the floor, 2 ps for times and 2 fJ for energies in pJ."""
    return max(ERROR_PCT / 100.0 * abs(reference), floor)


def refine_limit(reference, floor=ERROR_NS):
    return REFINE_SHARE * allowed_error(reference, floor)


def centres(axis):
    return [round((a + b) / 2, 7) for a, b in zip(axis, axis[1:])]


def log_centres(axis):
    """Geometric middles of the intervals, where constraint tables are checked and split."""
    if any(point <= 0 for point in axis):
        raise ValueError(f"geometric middles need positive points, got {axis}")
    return [round(math.sqrt(a * b), 7) for a, b in zip(axis, axis[1:])]


def curvature_estimate(axis, column, index):
    """Midpoint error of linear interpolation in interval index, from a parabola through three points."""
    if len(axis) < 3:
        return 0.0
    start = min(index, len(axis) - 3)
    x = axis[start:start + 3]
    y = column[start:start + 3]
    second = 2 * ((y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])) / (x[2] - x[0])
    width = axis[index + 1] - axis[index]
    return abs(second) * width * width / 8.0


def choose_breakpoints(index_1, index_2, tables, misses, added):
    """New (index_1, index_2) points for the grid cells whose centres missed.

    misses holds (error, i, j) for each cell; added counts points already added per axis.
    The axis whose curvature explains more of the miss takes the breakpoint; a full axis
    passes it to the other one.
    """
    new_1, new_2 = set(), set()
    for error, i, j in sorted(misses, reverse=True):
        score_1 = max(max(curvature_estimate(index_1, [row[j] for row in table], i),
                          curvature_estimate(index_1, [row[j + 1] for row in table], i))
                      for table in tables)
        score_2 = max(max(curvature_estimate(index_2, table[i], j),
                          curvature_estimate(index_2, table[i + 1], j))
                      for table in tables)
        order = [(1, i), (2, j)] if score_1 >= score_2 else [(2, j), (1, i)]
        for axis, interval in order:
            axis_points = index_1 if axis == 1 else index_2
            chosen = new_1 if axis == 1 else new_2
            midpoint = round((axis_points[interval] + axis_points[interval + 1]) / 2, 7)
            if midpoint in chosen:
                break
            if added[axis] + len(chosen) >= ADDED_PER_AXIS:
                continue
            chosen.add(midpoint)
            break
    return sorted(new_1), sorted(new_2)


def merged(axis, points):
    return sorted(set(axis) | set(points))
