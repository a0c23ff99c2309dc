# ------------------------------------------------------------------------------
# constraints.py   Constraints bench: setup, hold, pulse width off the grid
# ------------------------------------------------------------------------------

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

from fortick import kit as kits
from fortick import liberty as writer
from fortick.benches import energy, pins
from fortick.benches.context import BenchContext
from fortick.benches.pins import BenchError, Point
from fortick.benches.points import SHARES, at_share
from fortick.characterise import constraints
from fortick.characterise.delay import MeasurementError

CONSTRAINT_PCT      = 5.0
CONSTRAINT_FLOOR_NS = 0.002

PICOSECOND_NS       = 1e-3
PICOFARAD           = 1e-12
TIME_UNIT           = "1ns"
SENSES              = {"rise_constraint": "rise", "fall_constraint": "fall"}

# Timing types that the bench reads, and whether their tables run over both slews
TIMING_TYPES        = {"setup_rising": True, "hold_rising": True, "recovery_rising": True,
                       "removal_rising": True, "min_pulse_width": False}


# ------------------------------------------------------------------------------
# Points off the grid
# ------------------------------------------------------------------------------

def points_of(family, table):
    """Slew pairs of a family, as (related, constrained); a pulse family has one slew on both.

    Pair k lies in interval k of each axis, held at the last interval of the shorter axis,
    so max(n1, n2) pairs sample every interval of both axes and the cell of both first
    intervals. The share alternates from pair to pair and the constrained axis takes the
    other one, so that no pair lies on its cell's diagonal.
    """
    if family.pulse:
        slews = [at_share(table.index_1, interval, SHARES[interval % 2])
                 for interval in range(len(table.index_1) - 1)]
        return [(slew, slew) for slew in slews]

    related, constrained = len(table.index_1) - 1, len(table.index_2) - 1
    return [(at_share(table.index_1, min(pair, related - 1), SHARES[pair % 2]),
             at_share(table.index_2, min(pair, constrained - 1), SHARES[(pair + 1) % 2]))
            for pair in range(max(related, constrained))]


def lookup(table, pair, family):
    return table.lookup(pair[0]) if family.pulse else table.lookup(*pair)


@dataclass
class ConstraintPoint(Point):
    """One Liberty constraint in ns against a direct search at a slew pair."""

    related_slew:     float = 0.0
    constrained_slew: float = 0.0


def constraint_point(cell, arc, liberty, direct, pair):
    return ConstraintPoint(cell, arc, liberty, direct, CONSTRAINT_PCT, CONSTRAINT_FLOOR_NS, *pair)


def arc_name(family, table):
    timing_type, constraint = table
    return f"{timing_type} {family.pin} {SENSES[constraint]}"


# ------------------------------------------------------------------------------
# Liberty groups
# ------------------------------------------------------------------------------

def check_time_unit(library):
    header = kits.read_header(library.path)
    unit = kits.unquote(header["time_unit"]).lower() if header.get("time_unit") is not None else None
    if unit != TIME_UNIT:
        raise BenchError(f"{library.path}: time_unit is {unit!r}, not the {TIME_UNIT} that the bench reads")


def table_name(pin, related, timing_type, constraint):
    return f"pin {pin} {timing_type} {constraint} against {related}"


def constraint_tables(library, cell):
    """Each constraint table of a cell by (pin, related_pin, timing_type, constraint)."""
    tables = {}
    for pin_group in library.cells[cell.name].get_groups("pin"):
        if not pin_group.args:
            raise BenchError(f"{library.path}: {cell.name} has a pin group without a name")
        pin = kits.unquote(pin_group.args[0])
        for group in pin_group.get_groups("timing"):
            where = f"{library.path}: {cell.name} pin {pin}"
            if group.get("timing_type") is None:
                raise BenchError(f"{where} has a timing group without a timing_type")
            timing_type = kits.unquote(group["timing_type"])
            if timing_type not in TIMING_TYPES:
                if any(group.get_groups(constraint) for constraint in SENSES):
                    raise BenchError(f"{where} has constraint tables under timing_type {timing_type}, "
                                     "which the bench does not compare")
                continue
            if group.get("related_pin") is None:
                raise BenchError(f"{where} {timing_type} has no related_pin")
            related = kits.unquote(group["related_pin"])

            found = 0
            for constraint in SENSES:
                key = (pin, related, timing_type, constraint)
                what = f"{library.path}: {cell.name} {table_name(*key)}"
                groups = group.get_groups(constraint)
                if not groups:
                    continue
                if len(groups) > 1 or key in tables:
                    raise BenchError(f"{what} appears twice")
                tables[key] = energy.read_table(groups[0], what, two_axes=TIMING_TYPES[timing_type])
                found += 1
            if not found:
                raise BenchError(f"{where} {timing_type} against {related} has neither rise_constraint "
                                 "nor fall_constraint")
    return tables


def left_out_arcs(library, cell):
    """(timing_type, pin) of each arc of the cell that the library's header names as left out."""
    try:
        named = writer.read_left_out(library.path.read_text())
    except writer.LibertyError as error:
        raise BenchError(f"{library.path}: {error}") from None
    return {(timing_type, pin) for name, timing_type, pin, _ in named if name == cell.name}


def family_tables(library, cell, tables, left_out=frozenset()):
    """The tables of each constraint family of a cell; each family's tables share one index.

    An arc that the library's header names as left out needs no table, and a family all of
    whose arcs are left out has no case; a cell with no case at all fails.
    """
    try:
        chosen = constraints.families(cell)
    except MeasurementError as error:
        raise BenchError(f"{library.path}: {error}, so the bench has no case for it") from None

    wanted = [(family.pin, family.related, *table) for family in chosen for table in family.tables
              if (table[0], family.pin) not in left_out]
    for key in sorted(set(tables) - set(wanted)):
        raise BenchError(f"{library.path}: {cell.name} {table_name(*key)} has no direct search in the bench")
    for key in wanted:
        if key not in tables:
            raise BenchError(f"{library.path}: {cell.name} has no {table_name(*key)}")

    found = []
    for family in chosen:
        own = {table: tables[(family.pin, family.related, *table)] for table in family.tables
               if (table[0], family.pin) not in left_out}
        if not own:
            continue
        family = replace(family, kinds=tuple(kind for kind in family.kinds if kind.table in own))
        if len({(table.index_1, table.index_2) for table in own.values()}) != 1:
            raise BenchError(f"{library.path}: {cell.name} pin {family.pin} constraint tables against "
                             f"{family.related} differ in their index")
        found.append((family, own))
    if not found:
        raise BenchError(f"{library.path}: {cell.name} leaves out every constraint arc, so the bench has "
                         "no case for it")
    return found


# ------------------------------------------------------------------------------
# Direct searches
# ------------------------------------------------------------------------------

def search_value(cell, family, found, kind, pair):
    """Result of one search in ns; a failed search stops the bench."""
    where = (f"{cell.name} direct search {kind.name} of pin {family.pin} at related slew {pair[0]:g} ns "
             f"and constrained slew {pair[1]:g} ns")
    search = found["searches"].get(kind.name)
    if search is None:
        raise BenchError(f"{where} gave no result")
    if search["failure"]:
        raise BenchError(f"{where} failed: {search['failure']}")
    result = search["result"]
    if not isinstance(result, (int, float)) or isinstance(result, bool) or not math.isfinite(result):
        raise BenchError(f"{where} gave {result!r}, not a number")
    return result


def reference_edge_ns(ctx, family, pair):
    """First guess of the wide-margin copies' output edge, SEEDED_STEP_SHARE of the Liberty's
    transition at the pair's related slew and the search load, or None without that table.

    A guess sets only the step of the first reference deck, which runs again where its own
    edge asks a finer one; without a guess that deck takes a step three times finer than the
    trials need.
    """
    estimate = constraints.estimated_references(ctx, family, pair)
    return None if estimate is None else constraints.SEEDED_STEP_SHARE * estimate[1]


def cell_points(ctx, families):
    """Each table of each family against one lockstep search a slew pair, every pair at once.

    Each search starts from the Liberty lookup of its table with a first step of the bound's
    floor, 2 ps, since a lookup that meets the bound lies that close to the boundary. The step
    only places trials; the result is the least passing offset of a bracket at the search's
    resolution.
    """
    cases = []
    for family, tables in families:
        first = next(iter(tables.values()))
        for pair in points_of(family, first):
            cases.append((family, tables, pair, {table: lookup(tables[table], pair, family) for table in tables}))

    def search(case):
        family, _, pair, lookups = case
        seeds = {kind.name: lookups[kind.table] for kind in family.kinds}
        steps = {kind.name: CONSTRAINT_FLOOR_NS for kind in family.kinds}
        return constraints.search_pair(ctx, family, pair, seeds, steps, f"{ctx.cell.short} {family.tag}",
                                       edge_ns=reference_edge_ns(ctx, family, pair))

    with ThreadPoolExecutor(max_workers=len(cases)) as executor:
        results = list(executor.map(search, cases))

    points = []
    for (family, tables, pair, lookups), found in zip(cases, results):
        for kind in family.kinds:
            search_value(ctx.cell, family, found, kind, pair)
        for table in tables:
            direct = constraints.entry(found, table, family)
            points.append(constraint_point(ctx.cell.short, arc_name(family, table), lookups[table], direct, pair))
    return sorted(points, key=lambda point: point.item)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def cell_cases(library, locked, setting, pool, stream):
    """Bench context and constraint families of each judged cell, every cell read and checked
    before any search runs; prints the cells and arcs left out."""
    pins.check_corner(library, setting)
    conventions, _ = energy.read_header(library)
    check_time_unit(library)
    present, left_out = pins.judged_cells(library, locked)
    for name in left_out:
        print(f"left out: {name} (in the cell list, not in the library)", file=stream)
    if not present:
        raise BenchError(f"{library.path} holds none of the configuration's cells")

    cases = []
    for cell in present:
        pins.require_subckt(cell, setting.netlist)
        named = left_out_arcs(library, cell)
        for timing_type, pin in sorted(named):
            print(f"left out: {cell.name} {timing_type} of {pin} (named in the library's header)", file=stream)
        families = family_tables(library, cell, constraint_tables(library, cell), named)
        delay = kits.delay_tables(library.path, cell.name) if library.farads == PICOFARAD else {}
        ctx = BenchContext(cell, setting.vdd, conventions, setting.runs, setting.header,
                           setting.cell_netlist(cell), pool, {}, delay)
        cases.append((ctx, families))
    return cases


def run_bench(library, locked, setting, pool, stream=None):
    stream = stream or sys.stdout
    points = [point for ctx, families in cell_cases(library, locked, setting, pool, stream)
              for point in cell_points(ctx, families)]

    figure = pins.worst(points, "constraint").allowance
    print_points(points, stream)
    print_arcs(points, stream)
    print("", file=stream)
    pins.print_cost(pool, stream)
    print(f"constraint_allowance = {figure:.4f}", file=stream)
    return {"constraint_allowance": figure}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def print_points(points, stream):
    print(f"\nSetup, hold and pulse width from the Liberty lookup against a direct search at slew pairs "
          f"off the grid, in every interval of each axis at {SHARES[0]:g} or {SHARES[1]:g} of it in log slew. "
          f"Tables over both slews are looked up bilinearly, pulse width tables linearly, "
          f"and the allowance is the error over the larger of {CONSTRAINT_PCT:g}% of the direct value and "
          f"{CONSTRAINT_FLOOR_NS / PICOSECOND_NS:g} ps.", file=stream)
    print(f"{'cell':<10} {'arc':<24} {'related (ns)':>12} {'constrained (ns)':>16} {'Liberty (ns)':>12} "
          f"{'direct (ns)':>11} {'error (ps)':>10} {'allowance':>9}", file=stream)
    for point in points:
        print(f"{point.cell:<10} {point.item:<24} {point.related_slew:>12.4f} {point.constrained_slew:>16.4f} "
              f"{point.liberty:>12.4f} {point.bench:>11.4f} {point.error / PICOSECOND_NS:>+10.2f} "
              f"{point.allowance:>9.3f}", file=stream)


@dataclass
class ArcSummary:
    cell: str
    arc: str
    points: int
    error: float
    worst: ConstraintPoint


def summaries(points):
    """Largest error and worst point of each arc and sense, closest to its bound first."""
    arcs = {}
    for point in points:
        arcs.setdefault((point.cell, point.item), []).append(point)
    rows = [ArcSummary(cell, arc, len(members), max(abs(point.error) for point in members),
                       pins.worst(members, arc))
            for (cell, arc), members in arcs.items()]
    return sorted(rows, key=lambda row: row.worst.allowance, reverse=True)


def print_arcs(points, stream):
    print("\nWorst error of each arc and sense, closest to its bound first, with the slews of its "
          "worst point.", file=stream)
    print(f"{'cell':<10} {'arc':<24} {'points':>6} {'error (ps)':>10} {'related (ns)':>12} "
          f"{'constrained (ns)':>16} {'allowance':>9}", file=stream)
    for row in summaries(points):
        print(f"{row.cell:<10} {row.arc:<24} {row.points:>6} {row.error / PICOSECOND_NS:>10.2f} "
              f"{row.worst.related_slew:>12.4f} {row.worst.constrained_slew:>16.4f} "
              f"{row.worst.allowance:>9.3f}", file=stream)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None, environment=None):
    return pins.bench_main("constraints", "Liberty setup, hold and pulse width off the grid against direct "
                           "searches", run_bench, argv, environment, (MeasurementError,))


if __name__ == "__main__":
    sys.exit(main())
