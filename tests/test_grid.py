# ------------------------------------------------------------------------------
# test_grid.py   Lookup, grids, breakpoints, C_max and delay points
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from fortick.characterise import delay, grid

INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 2.5]


def planar(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y


def curved(x, y):
    return x * x + y ** 3


def table_of(function, index_1=INDEX_1, index_2=INDEX_2):
    return [[function(x, y) for y in index_2] for x in index_1]


def blend(low_low, high_low, low_high, high_high, u, v):
    """Bilinear weights of one cell; u along index_1, v along index_2."""
    return (low_low * (1 - u) * (1 - v) + high_low * u * (1 - v)
            + low_high * (1 - u) * v + high_high * u * v)


# ------------------------------------------------------------------------------
# Bilinear lookup
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x, y", [
    (0.5,   1.0),      # inside the first cell
    (2.0,   2.25),     # last interval of both axes
    (0.25,  2.4),      # first along index_1, last along index_2
    (2.9,   0.3),      # last along index_1, first along index_2
    (1.0,   2.0),      # inner grid point
    (3.0,   2.5),      # far corner
    (0.0,   0.0),      # near corner
    (4.0,   3.0),      # past both ends
    (-1.0,  -0.5),     # before both starts
])
def test_bilinear_exact_on_planar_table(x, y):
    assert grid.bilinear(INDEX_1, INDEX_2, table_of(planar), x, y) == pytest.approx(planar(x, y))


def test_bilinear_axes_not_swapped():
    values = table_of(planar)
    assert grid.bilinear(INDEX_1, INDEX_2, values, 2.0, 0.5) == pytest.approx(planar(2.0, 0.5))
    assert grid.bilinear(INDEX_1, INDEX_2, values, 2.0, 0.5) != pytest.approx(planar(0.5, 2.0))


def test_bilinear_inside_a_curved_cell():
    # The cell from (1, 2) to (3, 2.5) holds 9, 17 along index_1 and 16.625, 24.625 at y = 2.5.
    # At (1.5, 2.4) the weights are 0.15, 0.05, 0.6 and 0.2, so the lookup is 17.1; with u and v
    # swapped it would be 17.30625, and the curve itself gives 16.074.
    assert grid.bilinear(INDEX_1, INDEX_2, table_of(curved), 1.5, 2.4) == pytest.approx(17.1)


def test_bilinear_first_cell_of_curved_table():
    u, v = 0.5 / 1.0, 0.5 / 2.0
    expected = blend(curved(0, 0), curved(1, 0), curved(0, 2), curved(1, 2), u, v)
    assert grid.bilinear(INDEX_1, INDEX_2, table_of(curved), 0.5, 0.5) == pytest.approx(expected)


def test_bilinear_extrapolates_from_last_cell():
    u, v = (4.0 - 1.0) / 2.0, (3.0 - 2.0) / 0.5
    expected = blend(curved(1, 2), curved(3, 2), curved(1, 2.5), curved(3, 2.5), u, v)
    assert grid.bilinear(INDEX_1, INDEX_2, table_of(curved), 4.0, 3.0) == pytest.approx(expected)


def test_bilinear_extrapolates_from_first_cell():
    u, v = -0.5 / 1.0, -1.0 / 2.0
    expected = blend(curved(0, 0), curved(1, 0), curved(0, 2), curved(1, 2), u, v)
    assert grid.bilinear(INDEX_1, INDEX_2, table_of(curved), -0.5, -1.0) == pytest.approx(expected)


def test_bilinear_grid_points_of_curved_table():
    values = table_of(curved)
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert grid.bilinear(INDEX_1, INDEX_2, values, x, y) == pytest.approx(values[i][j])


@pytest.mark.parametrize("values", [
    [[1, 2, 3], [4, 5, 6]],
    [[1, 2], [3, 4], [5, 6]],
    [[1, 2, 3], [4, 5, 6], [7, 8]],
    [[1, 2, 3], [4, 5, 6], [7, 8, 9], [10, 11, 12]],
])
def test_bilinear_shape_mismatch(values):
    with pytest.raises(ValueError, match="shape"):
        grid.bilinear(INDEX_1, INDEX_2, values, 0.5, 0.5)


def test_axis_of_one_point():
    with pytest.raises(ValueError, match="two points"):
        grid.bilinear([1.0], INDEX_2, [[1, 2, 3]], 1.0, 0.5)


# ------------------------------------------------------------------------------
# Geometric grid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, last", [
    (grid.FIRST_SLEW_NS,  1.5),
    (grid.FIRST_LOAD_PF,  0.5),
    (0.01,                0.0105),
])
def test_geometric_grid(first, last):
    points = grid.geometric(first, last)
    assert len(points) == 7
    assert points[0] == first
    assert points[-1] == last
    ratios = [after / before for before, after in zip(points, points[1:])]
    expected = (last / first) ** (1 / 6)
    assert ratios == pytest.approx([expected] * 6, rel=1e-3)


@pytest.mark.parametrize("first, last", [(1.5, 1.5), (1.5, 1.4999), (0.0, 1.5), (-0.01, 1.5)])
def test_geometric_refuses(first, last):
    with pytest.raises(ValueError, match="0 < first < last"):
        grid.geometric(first, last)


# ------------------------------------------------------------------------------
# Allowed error
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reference, allowed", [
    (0.039,     0.002),
    (0.040,     0.002),
    (0.041,     0.00205),
    (0.5,       0.025),
    (-0.5,      0.025),
    (0.0,       0.002),
])
def test_allowed_error(reference, allowed):
    assert grid.allowed_error(reference) == pytest.approx(allowed)


# ------------------------------------------------------------------------------
# Breakpoints
# ------------------------------------------------------------------------------

SLEWS = [0.01, 0.1, 0.5, 1.5]
LOADS = [0.001, 0.01, 0.1, 0.3]


def curved_in_slew(x, y):
    return 10 * x * x + 2 * y


def curved_in_load(x, y):
    return 3 * x + 20 * y * y


def tables(function):
    return [table_of(function, SLEWS, LOADS)]


def test_slew_curvature_adds_a_slew():
    new_1, new_2 = grid.choose_breakpoints(SLEWS, LOADS, tables(curved_in_slew), [(1.0, 1, 1)], {1: 0, 2: 0})
    assert new_1 == [0.3]
    assert new_2 == []


def test_load_curvature_adds_a_load():
    new_1, new_2 = grid.choose_breakpoints(SLEWS, LOADS, tables(curved_in_load), [(1.0, 1, 1)], {1: 0, 2: 0})
    assert new_1 == []
    assert new_2 == [0.055]


def test_stronger_curvature_wins_in_either_table_order():
    both = tables(curved_in_slew) + tables(curved_in_load)
    for order in (both, both[::-1]):
        new_1, new_2 = grid.choose_breakpoints(SLEWS, LOADS, order, [(1.0, 2, 2)], {1: 0, 2: 0})
        assert (new_1, new_2) == ([1.0], [])


def test_full_slew_axis_passes_to_loads():
    new_1, new_2 = grid.choose_breakpoints(SLEWS, LOADS, tables(curved_in_slew), [(1.0, 1, 1)], {1: 2, 2: 0})
    assert new_1 == []
    assert new_2 == [0.055]


def test_both_axes_full():
    new_1, new_2 = grid.choose_breakpoints(SLEWS, LOADS, tables(curved_in_slew), [(1.0, 1, 1)], {1: 2, 2: 2})
    assert (new_1, new_2) == ([], [])


def test_no_more_than_two_per_axis():
    misses = [(1.0, 1, 0), (3.0, 2, 0), (2.0, 0, 0)]
    new_1, new_2 = grid.choose_breakpoints(SLEWS, LOADS, tables(curved_in_slew), misses, {1: 0, 2: 0})
    assert new_1 == [0.055, 1.0]
    assert new_2 == [0.0055]


def test_one_place_left_goes_to_worst_miss():
    misses = [(1.0, 0, 1), (3.0, 2, 1)]
    new_1, new_2 = grid.choose_breakpoints(SLEWS, LOADS, tables(curved_in_slew), misses, {1: 1, 2: 0})
    assert new_1 == [1.0]
    assert new_2 == [0.055]


def test_counts_over_rounds_stay_within_limit():
    misses = [(float(i + 1), i, j) for i in range(3) for j in range(3)]
    for added_1 in range(3):
        for added_2 in range(3):
            new_1, new_2 = grid.choose_breakpoints(SLEWS, LOADS, tables(curved_in_slew), misses,
                                                   {1: added_1, 2: added_2})
            assert added_1 + len(new_1) <= grid.ADDED_PER_AXIS
            assert added_2 + len(new_2) <= grid.ADDED_PER_AXIS


def test_no_misses_no_breakpoints():
    assert grid.choose_breakpoints(SLEWS, LOADS, tables(curved_in_slew), [], {1: 0, 2: 0}) == ([], [])


# ------------------------------------------------------------------------------
# C_max crossing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("points", [
    [(0.1, 1.0), (0.2, 2.0)],
    [(0.2, 2.0), (0.1, 1.0)],
    [(0.1, 2.0), (0.2, 1.0)],
    [(0.2, 1.0), (0.1, 2.0)],
])
def test_crossing_strictly_between(points):
    load = delay.crossing_load(points, 1.5)
    assert 0.1 < load < 0.2
    assert load == pytest.approx(0.15)


@pytest.mark.parametrize("points, target, expected", [
    ([(0.1, 1.0), (0.4, 2.0)],  1.2,  0.16),
    ([(0.4, 2.0), (0.1, 1.0)],  1.2,  0.16),
    ([(0.1, 2.0), (0.4, 1.0)],  1.2,  0.34),
    ([(0.4, 1.0), (0.1, 2.0)],  1.2,  0.34),
])
def test_crossing_off_centre(points, target, expected):
    assert delay.crossing_load(points, target) == pytest.approx(expected)


def test_crossing_picks_straddling_pair():
    points = [(0.8, 3.0), (0.05, 0.2), (0.4, 1.4), (0.2, 0.7), (0.1, 0.35)]
    load = delay.crossing_load(points, 1.5)
    assert 0.4 < load < 0.8
    assert load == pytest.approx(0.4 + 0.1 / 1.6 * 0.4)


@pytest.mark.parametrize("points", [
    [(0.1, 1.0), (0.2, 1.4)],
    [(0.2, 1.4), (0.1, 1.0)],
    [(0.1, 1.6), (0.2, 2.0)],
    [(0.1, 1.0)],
    [],
])
def test_crossing_without_straddle(points):
    assert delay.crossing_load(points, 1.5) is None


# ------------------------------------------------------------------------------
# C_max search and second run
# ------------------------------------------------------------------------------

# C_max's band is 0.997 to 0.999 of 1.5 ns, 1.4955 to 1.4985 ns
@pytest.mark.parametrize("slowest", [1.4955, 1.497, 1.4985])
def test_cmax_check_within_band(slowest):
    assert delay.check_cmax("cell", 0.5, [1.2, 1.4, slowest], 1.5) == slowest


@pytest.mark.parametrize("slowest", [1.49549, 1.49851, 1.500202, 0.75, 3.0])
def test_cmax_check_past_band(slowest):
    with pytest.raises(delay.MeasurementError, match="C_max"):
        delay.check_cmax("cell", 0.5, [1.2, 1.4, slowest], 1.5)


@pytest.mark.parametrize("column", [[1.4985, 1.50001, 1.497], [1.50001, 1.4985, 1.497]])
def test_cmax_check_column_past_the_limit(column):
    with pytest.raises(delay.MeasurementError, match="an input slew gives"):
        delay.check_cmax("cell", 0.5, column, 1.5)


@pytest.mark.parametrize("column", [[1.4998, 1.5, 1.497], [1.5, 1.4998, 1.497]])
def test_cmax_check_column_at_the_limit(column):
    assert delay.check_cmax("cell", 0.5, column, 1.5) == 1.497


@pytest.mark.parametrize("slowest, under, over", [
    ([(0.1, 1.2), (0.2, 1.6), (0.15, 1.49)], (0.15, 1.49), (0.2, 1.6)),
    ([(0.2, 1.6), (0.15, 1.49), (0.1, 1.2)], (0.15, 1.49), (0.2, 1.6)),
    ([(0.1, 1.2), (0.15, 1.5), (0.16, 1.5001)], (0.15, 1.5), (0.16, 1.5001)),
    ([(0.16, 1.5001), (0.15, 1.5), (0.1, 1.2)], (0.15, 1.5), (0.16, 1.5001)),
    ([(0.16, 1.5), (0.15, 1.4985), (0.1, 1.2)], (0.15, 1.4985), (0.16, 1.5)),
])
def test_closest_under_either_order(slowest, under, over):
    limit = 1.4985 if over == (0.16, 1.5) else 1.5
    assert delay.closest_under(slowest, limit) == (under, over)


@pytest.mark.parametrize("slowest", [
    [(0.10, 1.20), (0.16, 1.52), (0.15, 1.51)],
    [(0.15, 1.51), (0.16, 1.52), (0.10, 1.20)],
])
def test_approach_by_secant_of_the_nearest_runs(slowest):
    # The two runs over the limit lie nearest 1.49925 ns, and their secant reaches it below both
    load = delay.approach_load(slowest, (0.10, 1.20), (0.15, 1.51), 1.49925)
    assert load == pytest.approx(0.15 - 0.01075 / 0.01 * 0.01)


def test_approach_inside_the_bracket():
    # A secant that leaves the bracket gives way to its middle
    slowest = [(0.10, 1.20), (0.11, 1.21), (0.20, 1.80)]
    assert delay.approach_load(slowest, (0.11, 1.21), (0.20, 1.80), 1.20) == pytest.approx(0.155)


def test_closest_under_missing_side():
    assert delay.closest_under([(0.1, 1.2)], 1.5) == ((0.1, 1.2), None)
    assert delay.closest_under([(0.1, 1.6)], 1.5) == (None, (0.1, 1.6))
    assert delay.closest_under([], 1.5) == (None, None)


class SlewModel:
    """Stands in for ngspice in find_cmax: a slowest slew for each load run."""

    def __init__(self, slew_of):
        self.slew_of = slew_of
        self.loads = []

    def measure(self, ctx, arc, points, store, tag, sides=None):
        for slew, load in points:
            if (slew, load) not in store:
                self.loads.append(load)
                value = self.slew_of(load)
                store[(slew, load)] = {"rise_slew": value, "fall_slew": 0.5 * value}


def cmax_context():
    return SimpleNamespace(conventions=SimpleNamespace(default_max_transition=1.5),
                           cell=SimpleNamespace(name="cell"))


CLOCKED = SimpleNamespace(edges=("rise", "fall"))


@pytest.mark.parametrize("slew_of", [
    lambda load: 0.05 + 7.0 * load,                        # straight
    lambda load: 0.05 + 3.2 * load - 1.0 * load * load,    # bends down, so a chord lands over
    lambda load: 0.05 + 4.0 * load + 9.0 * load * load,    # bends up
], ids=["straight", "concave", "convex"])
def test_cmax_is_a_run_load_within_the_limit(monkeypatch, slew_of):
    model = SlewModel(slew_of)
    monkeypatch.setattr(delay, "measure_points", model.measure)
    cmax, points = delay.find_cmax(cmax_context(), CLOCKED, {})

    assert cmax in model.loads
    assert delay.within_cmax(slew_of(cmax), 1.5)
    assert dict(points)[cmax] == slew_of(cmax)
    assert len(model.loads) <= len(delay.CMAX_LOADS_PF) + len(delay.CMAX_NEAR) + delay.CMAX_APPROACHES


def test_cmax_from_a_chord_that_lands_over(monkeypatch):
    """A crossing interpolated between the near runs gives 1.5002 ns; an approach goes into the band."""
    def slew_of(load):
        return 1.5002 + 10.0 * (load - 0.150600) if load > 0.14 else 10.0 * load
    model = SlewModel(slew_of)
    monkeypatch.setattr(delay, "measure_points", model.measure)
    cmax, _ = delay.find_cmax(cmax_context(), CLOCKED, {})
    assert delay.within_cmax(slew_of(cmax), 1.5)


def test_cmax_fails_when_no_approach_closes(monkeypatch):
    """A slew that jumps past the limit leaves no load close under it."""
    model = SlewModel(lambda load: 1.2 if load < 0.17 else 1.8)
    monkeypatch.setattr(delay, "measure_points", model.measure)
    with pytest.raises(delay.MeasurementError, match="approaches"):
        delay.find_cmax(cmax_context(), CLOCKED, {})


def test_cmax_fails_when_slew_never_reaches(monkeypatch):
    model = SlewModel(lambda load: 0.1)
    monkeypatch.setattr(delay, "measure_points", model.measure)
    with pytest.raises(delay.MeasurementError, match="never reaches"):
        delay.find_cmax(cmax_context(), CLOCKED, {})


# ------------------------------------------------------------------------------
# Settled levels and window of a delay point
# ------------------------------------------------------------------------------

VDD = 1.8
DEFAULT_POINT = {"rise_delay": 0.3, "fall_delay": 0.35, "rise_slew": 0.1, "fall_slew": 0.08}


def point_values(before_rise=0.0, after_rise=VDD, before_fall=VDD, after_fall=0.0,
                 rise_delay=0.3e-9, fall_delay=0.35e-9, rise_slew=0.1e-9, fall_slew=0.08e-9):
    return dict(locals())


def read(values, window_ns=10.0, derate=1.0):
    ctx = SimpleNamespace(vdd=VDD, conventions=SimpleNamespace(slew_derate_from_library=derate))
    return delay.read_point(ctx, values, 0.01, window_ns * 1e-9, "deck")


def test_read_point_converts_to_ns():
    assert read(point_values()) == pytest.approx(DEFAULT_POINT)


def test_read_point_applies_slew_derate():
    point = read(point_values(), derate=0.5)
    assert point == pytest.approx({"rise_delay": 0.3, "fall_delay": 0.35, "rise_slew": 0.2, "fall_slew": 0.16})


@pytest.mark.parametrize("level", ["before_rise", "after_fall"])
def test_low_level_just_inside_and_past(level):
    assert read(point_values(**{level: 0.099 * VDD})) == pytest.approx(DEFAULT_POINT)
    with pytest.raises(delay.WindowTooShort, match=rf"did not settle .*{level} 0.182 V"):
        read(point_values(**{level: 0.101 * VDD}))


@pytest.mark.parametrize("level", ["after_rise", "before_fall"])
def test_high_level_just_inside_and_past(level):
    assert read(point_values(**{level: 0.901 * VDD})) == pytest.approx(DEFAULT_POINT)
    with pytest.raises(delay.WindowTooShort, match=rf"did not settle .*{level} 1.62 V"):
        read(point_values(**{level: 0.899 * VDD}))


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_window_just_long_enough_and_just_short(edge, other):
    # Delay and slew of 1 ns each need three times 2 ns; the other edge needs far less
    values = point_values(**{f"{edge}_delay": 1.0e-9, f"{edge}_slew": 1.0e-9})
    point = read(values, window_ns=6.01)
    assert point[f"{edge}_delay"] == pytest.approx(1.0)
    assert point[f"{edge}_slew"] == pytest.approx(1.0)
    assert point[f"{other}_delay"] == pytest.approx(DEFAULT_POINT[f"{other}_delay"])
    assert point[f"{other}_slew"] == pytest.approx(DEFAULT_POINT[f"{other}_slew"])
    with pytest.raises(delay.WindowTooShort, match="needs a window of 6 ns, longer than the 5.99 ns given"):
        read(values, window_ns=5.99)


@pytest.mark.parametrize("quantity", ["rise_delay", "fall_slew"])
def test_settled_point_without_a_crossing(quantity):
    values = point_values()
    del values[quantity]
    with pytest.raises(delay.MeasurementError, match=f"settled but {quantity} failed") as raised:
        read(values)
    assert not isinstance(raised.value, delay.WindowTooShort)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_negative_span_is_refused(edge):
    values = point_values(**{f"{edge}_delay": -0.2e-9, f"{edge}_slew": 0.1e-9})
    with pytest.raises(delay.MeasurementError, match=f"{edge} delay plus slew of -0.1 ns is not positive"):
        read(values)
