# ------------------------------------------------------------------------------
# test_projection.py   CI projection from measured parts
# ------------------------------------------------------------------------------

import pytest

from fortick import projection
from fortick.projection import ProjectionError

PARTS = """\
run = "a made-up run for the hand calculation"

[ci]
busy_cores    = 2.0
fixed_minutes = 1.0

[tests]
minutes = 2.0

[sample]
cpu_per_pair_s    = 4.0
other_cpu_s       = 600.0
two_axis_families = 3
pulse_families    = 3
pulse_pairs       = 8
pulse_cpu_per_pair_s = 2.5

[signoff_sample]
cpu_per_cell_corner_s = 400.0
cells                 = 2
corners               = 1

[signoff_libraries]
cpu_per_cell_corner_s = 300.0
shared_cell_corners   = 2
shared_cpu_s          = 60.0

[net_benches]
minutes = 5.0

[make_libraries]
run                    = "a made-up run of searches"
least_cpu_per_search_s = 11.6
most_cpu_per_search_s  = 14.9
"""


@pytest.fixture
def parts(tmp_path):
    path = tmp_path / "parts.toml"
    path.write_text(PARTS)
    return projection.read_parts(path)


# ------------------------------------------------------------------------------
# Sum against a hand calculation
# ------------------------------------------------------------------------------

def test_projection_against_a_hand_sum(parts):
    # 1 + 2 + (3 * 100 * 4 + 3 * 8 * 2.5 + 600) / 120 + 800 / 120 + (300 * 10 + 60) / 120 + 5
    hand = 1.0 + 2.0 + 1860.0 / 120 + 800.0 / 120 + 3060.0 / 120 + 5.0
    assert projection.projection_minutes(parts, 100) == pytest.approx(hand, abs=1e-9)
    assert hand == pytest.approx(55.6667, abs=1e-4)


def test_terms_name_every_part(parts):
    found = projection.terms(parts, 100)
    assert found["sample"] == pytest.approx(15.5)
    assert found["sign-off of the libraries"] == pytest.approx(25.5)
    assert found["net benches"] == 5.0


def test_cells_and_corners_scale_the_libraries_sign_off(parts):
    six = projection.projection_minutes(parts, 100)
    two = projection.projection_minutes(parts, 100, cells=2, corners=2)
    assert six - two == pytest.approx(300.0 * 8 / 120)


# ------------------------------------------------------------------------------
# Budget of pairs
# ------------------------------------------------------------------------------

def test_largest_budget_is_the_last_within_the_limit(parts):
    # fixed part 45.6667 min, 0.1 min a pair: 93 pairs give 54.9667 and 94 give 55.0667
    assert projection.largest_budget(parts, 55.0) == 93
    assert projection.projection_minutes(parts, 93) <= 55.0
    assert projection.projection_minutes(parts, 94) > 55.0


def test_fewer_cell_corners_than_shared_fails(parts):
    with pytest.raises(ProjectionError, match="fewer cell corners than the 2 shared"):
        projection.projection_minutes(parts, 100, cells=1, corners=1)


def test_limit_just_under_the_fixed_part_leaves_no_budget(parts):
    fixed = projection.projection_minutes(parts, 0)
    assert projection.largest_budget(parts, fixed - 0.001) == 0
    assert projection.largest_budget(parts, fixed + 0.1001) == 1


# ------------------------------------------------------------------------------
# Missing and garbled parts
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(ProjectionError, match="no file"):
        projection.read_parts(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parts.toml"
    path.write_text(PARTS.replace("[sample]", "[sample"))
    with pytest.raises(ProjectionError, match="not TOML"):
        projection.read_parts(path)


@pytest.mark.parametrize("old, new, message", [
    ("cpu_per_pair_s    = 4.0\n", "",                             "sample.cpu_per_pair_s is missing"),
    ("[net_benches]\nminutes = 5.0\n", "",                        "net_benches.minutes is missing"),
    ("most_cpu_per_search_s  = 14.9", "most_cpu_per_search_s  = 11.5", "least_cpu_per_search_s is over its most"),
    ("least_cpu_per_search_s = 11.6", "least_cpu_per_search_s = 0",   "out of range"),
    ('run = "a made-up run for the hand calculation"\n', "",      "run is missing"),
    ('run = "a made-up run for the hand calculation"', 'run = ""', "must name the run"),
    ("cpu_per_pair_s    = 4.0", 'cpu_per_pair_s    = "4"',        "not a number"),
    ("busy_cores    = 2.0", "busy_cores    = 0.0",                "out of range"),
    ("other_cpu_s       = 600.0", "other_cpu_s       = -1.0",     "out of range"),
    ("pulse_pairs       = 8", "pulse_pairs       = 8.5",          "not a whole number"),
    ("pulse_pairs       = 8", "pulse_pairs       = true",         "not a number"),
])
def test_bad_part_fails(tmp_path, old, new, message):
    path = tmp_path / "parts.toml"
    assert old in PARTS
    path.write_text(PARTS.replace(old, new))
    with pytest.raises(ProjectionError, match=message):
        projection.read_parts(path)


# ------------------------------------------------------------------------------
# Refinement plan
# ------------------------------------------------------------------------------

def test_refinement_of_four_by_four_by_hand():
    # 3 by 3 holds 4 cells, 8 probes; a related point splits 2 cells into 4, 8 probes; a
    # constrained point then splits 3 cells into 6, 12 probes; 16 grid pairs and 4 edge
    # searches a round; three rounds of three searches deep, counting the start
    plan = projection.refinement_plan(4, 4, 11)
    assert plan == projection.Refinement(searches=16 + 8 + 8 + 12 + 8, rounds=2, serial_jobs=9 * 11)


@pytest.mark.parametrize("related, constrained", [(5, 4), (4, 5)])
def test_refinement_of_unequal_axes_in_both_orders(related, constrained):
    # 8 probes at the start, then splits of 2, 3 and 3 cells; 20 grid pairs and 12 edge searches
    plan = projection.refinement_plan(related, constrained, 1)
    assert plan == projection.Refinement(searches=20 + 8 + 8 + 12 + 12 + 12, rounds=3, serial_jobs=12)


def test_pulse_refinement_by_hand():
    # 3 slews and 2 intervals, 4 probes; each added slew splits one interval, 4 probes
    plan = projection.refinement_plan(5, None, 11, pulse=True)
    assert plan == projection.Refinement(searches=5 + 4 + 8, rounds=2, serial_jobs=6 * 11)


def test_grid_under_the_start_fails():
    with pytest.raises(ProjectionError, match="under the 3"):
        projection.refinement_plan(2, 5, 11)
