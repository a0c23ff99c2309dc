# ------------------------------------------------------------------------------
# projection.py   CI time on two cores projected from measured parts
# ------------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

PARTS_FILE       = Path("reports/ci_parts.toml")
LIMIT_MINUTES    = 55.0
CELLS            = 6
CORNERS          = 2
SECONDS          = 60.0


class ProjectionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parts:
    """Measured parts of one CI run on two cores, and the run that measured them.

    The sample's two-axis constraint families take the budget of pairs each at cpu_per_pair_s a
    pair, its pulse-width families pulse_pairs each at pulse_cpu_per_pair_s, and its other
    tables sample_other_cpu_s. Each sign-off costs its CPU a cell and corner, and busy_cores
    turns CPU into minutes at the mean load that the run kept. An unseeded search of make
    libraries costs between the least and the most CPU a search that search_run measured.

    The libraries' sign-off reuses the sample sign-off's bench runs at the cell corners that
    both judge, shared_cell_corners of them, which cost shared_cpu_s together; every other cell
    corner costs libraries_signoff_cpu_s.
    """

    run:                       str
    busy_cores:                float
    fixed_minutes:             float
    tests_minutes:             float
    cpu_per_pair_s:            float
    sample_other_cpu_s:        float
    two_axis_families:         int
    pulse_families:            int
    pulse_pairs:               int
    pulse_cpu_per_pair_s:      float
    sample_signoff_cpu_s:      float
    sample_cells:              int
    sample_corners:            int
    libraries_signoff_cpu_s:   float
    shared_cell_corners:       int
    shared_cpu_s:              float
    net_benches_minutes:       float
    search_run:                str
    least_cpu_per_search_s:    float
    most_cpu_per_search_s:     float


# Each field's section and key in the parts file, and its type
FIELDS = {
    "run":                     ("",                  "run",                    str),
    "busy_cores":              ("ci",                "busy_cores",             float),
    "fixed_minutes":           ("ci",                "fixed_minutes",          float),
    "tests_minutes":           ("tests",             "minutes",                float),
    "cpu_per_pair_s":          ("sample",            "cpu_per_pair_s",         float),
    "sample_other_cpu_s":      ("sample",            "other_cpu_s",            float),
    "two_axis_families":       ("sample",            "two_axis_families",      int),
    "pulse_families":          ("sample",            "pulse_families",         int),
    "pulse_pairs":             ("sample",            "pulse_pairs",            int),
    "pulse_cpu_per_pair_s":    ("sample",            "pulse_cpu_per_pair_s",   float),
    "sample_signoff_cpu_s":    ("signoff_sample",    "cpu_per_cell_corner_s",  float),
    "sample_cells":            ("signoff_sample",    "cells",                  int),
    "sample_corners":          ("signoff_sample",    "corners",                int),
    "libraries_signoff_cpu_s": ("signoff_libraries", "cpu_per_cell_corner_s",  float),
    "shared_cell_corners":     ("signoff_libraries", "shared_cell_corners",    int),
    "shared_cpu_s":            ("signoff_libraries", "shared_cpu_s",           float),
    "net_benches_minutes":     ("net_benches",       "minutes",                float),
    "search_run":              ("make_libraries",    "run",                    str),
    "least_cpu_per_search_s":  ("make_libraries",    "least_cpu_per_search_s", float),
    "most_cpu_per_search_s":   ("make_libraries",    "most_cpu_per_search_s",  float),
}


POSITIVE = ("busy_cores", "cpu_per_pair_s", "least_cpu_per_search_s", "most_cpu_per_search_s")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_parts(path=PARTS_FILE):
    """Parts from a TOML file; a missing file, section or key, a run that names nothing, or a
    value that is not a number, is negative, or is zero where it divides or prices, fails."""
    path = Path(path)
    if not path.is_file():
        raise ProjectionError(f"{path}: no file of measured CI parts")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProjectionError(f"{path}: not TOML ({error})") from error

    found = {}
    for name, (section, key, kind) in FIELDS.items():
        holder = data if not section else data.get(section)
        where = f"{section}.{key}" if section else key
        if not isinstance(holder, dict) or key not in holder:
            raise ProjectionError(f"{path}: {where} is missing")
        value = holder[key]
        if kind is str:
            if not isinstance(value, str) or not value.strip():
                raise ProjectionError(f"{path}: {where} must name the run that measured the parts")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ProjectionError(f"{path}: {where} is {value!r}, not a number")
        elif kind is int and value != int(value):
            raise ProjectionError(f"{path}: {where} is {value!r}, not a whole number")
        elif value < 0 or (value == 0 and name in POSITIVE):
            raise ProjectionError(f"{path}: {where} is {value!r}, out of range")
        found[name] = kind(value)
    if found["least_cpu_per_search_s"] > found["most_cpu_per_search_s"]:
        raise ProjectionError(f"{path}: make_libraries.least_cpu_per_search_s is over its most")
    return Parts(**found)


# ------------------------------------------------------------------------------
# Projection
# ------------------------------------------------------------------------------

def libraries_signoff_cpu_s(parts, cells, corners):
    unshared = cells * corners - parts.shared_cell_corners
    if unshared < 0:
        raise ProjectionError(f"{cells} cells at {corners} corners hold fewer cell corners than the "
                              f"{parts.shared_cell_corners} shared with the sample")
    return parts.libraries_signoff_cpu_s * unshared + parts.shared_cpu_s


def sample_cpu_s(parts, budget):
    return (parts.two_axis_families * budget * parts.cpu_per_pair_s
            + parts.pulse_families * parts.pulse_pairs * parts.pulse_cpu_per_pair_s + parts.sample_other_cpu_s)


def terms(parts, budget, cells=CELLS, corners=CORNERS):
    """Minutes of each part of CI with cells at corners and budget pairs a two-axis family."""
    minutes = lambda cpu_s: cpu_s / parts.busy_cores / SECONDS
    return {
        "environment and netlists": parts.fixed_minutes,
        "tests":                    parts.tests_minutes,
        "sample":                   minutes(sample_cpu_s(parts, budget)),
        "sign-off of the sample":   minutes(parts.sample_signoff_cpu_s * parts.sample_cells * parts.sample_corners),
        "sign-off of the libraries": minutes(libraries_signoff_cpu_s(parts, cells, corners)),
        "net benches":              parts.net_benches_minutes,
    }


def projection_minutes(parts, budget, cells=CELLS, corners=CORNERS):
    return sum(terms(parts, budget, cells, corners).values())


def largest_budget(parts, limit=LIMIT_MINUTES, cells=CELLS, corners=CORNERS):
    """The most pairs a two-axis family whose projection stays within limit, or 0 where no grid
    fits."""
    fixed = projection_minutes(parts, 0, cells, corners)
    per_pair = parts.two_axis_families * parts.cpu_per_pair_s / parts.busy_cores / SECONDS
    if fixed > limit:
        return 0
    return int(math.floor((limit - fixed) / per_pair + 1e-9))


# ------------------------------------------------------------------------------
# Refinement of one constrained pin in make libraries
# ------------------------------------------------------------------------------

START_POINTS     = 3
PROBES_PER_CELL  = 2
EDGE_SEARCHES    = 4
DEPTH_PER_ROUND  = 3


@dataclass(frozen=True)
class Refinement:
    searches:      int
    rounds:        int
    serial_jobs:   int


def refinement_plan(related, constrained, jobs_per_search, pulse=False):
    """Searches, rounds and serial depth of refining one family from START_POINTS an axis to
    related by constrained points, or related points of a pulse-width table.

    Each round adds one point, to the axes in turn, and splits the cells along it, whose halves
    take PROBES_PER_CELL probes each; a two-axis round also runs EDGE_SEARCHES searches on the
    edges of the worst cell. Grid pairs are counted whole, though edge searches on the new grid
    line would stand for some of them, so the count errs high. A round waits on its grid pairs,
    then its probes, then its edge searches, each one search deep.
    """
    if related < START_POINTS or (not pulse and constrained < START_POINTS):
        raise ProjectionError(f"a grid of {related} by {constrained} points is under the "
                              f"{START_POINTS} that refinement starts from")
    if pulse:
        rounds = related - START_POINTS
        searches = related + PROBES_PER_CELL * (START_POINTS - 1) + PROBES_PER_CELL * 2 * rounds
        depth = 2 + 2 * rounds
        return Refinement(searches, rounds, depth * jobs_per_search)

    points = [START_POINTS, START_POINTS]
    wanted = [related, constrained]
    probes = PROBES_PER_CELL * (START_POINTS - 1) ** 2
    rounds, axis = 0, 0
    while points != wanted:
        if points[axis] == wanted[axis]:
            axis = 1 - axis
        other = points[1 - axis]
        probes += PROBES_PER_CELL * 2 * (other - 1)
        points[axis] += 1
        rounds += 1
        axis = 1 - axis
    searches = related * constrained + probes + EDGE_SEARCHES * rounds
    depth = DEPTH_PER_ROUND * (rounds + 1)
    return Refinement(searches, rounds, depth * jobs_per_search)
