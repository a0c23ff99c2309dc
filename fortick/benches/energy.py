# ------------------------------------------------------------------------------
# energy.py   Energy bench: internal power simulated again off the grid
# ------------------------------------------------------------------------------

import sys
from dataclasses import dataclass

from fortick import cells as catalogue
from fortick import kit as kits
from fortick.benches import pins
from fortick.benches.context import BenchContext
from fortick.benches.pins import BenchError, Point, finite, positive
from fortick.benches.points import SHARES, at_share
from fortick.characterise import delay, energy, grid
from fortick.characterise.context import PF, PJ

ENERGY_PCT       = 5.0
ENERGY_FLOOR     = 2e-15

# Interval of each axis that a point lies in, -1 the last, and its share of the interval in log
# slew and log load. The delay refinement checked every interval's arithmetic middle, so the
# shares keep off it and off the geometric middle, and a pair's two axes take unlike shares.
OUTPUT_INTERVALS = ((1, 2), (3, 4), (-1, -1))
INPUT_INTERVALS  = (1, 3, -1)

FEMTOJOULE       = 1e-15
FEMTOFARAD       = 1e-15
EDGES            = ("rise", "fall")
TABLES           = ("rise_power", "fall_power")
VOLTAGE_UNITS    = {"1v": 1.0, "1mv": 1e-3}
THRESHOLDS       = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                    "output_threshold_pct_rise", "output_threshold_pct_fall",
                    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

@dataclass
class EnergyPoint(Point):
    """One Liberty energy against a direct run; load is None for an input pin's own group."""

    slew: float = 0.0
    load: float = None

    @property
    def error_share(self):
        return abs(self.error) / abs(self.bench) if self.bench else float("inf")


def energy_point(cell, kind, liberty, direct, slew, load=None):
    return EnergyPoint(cell, kind, liberty, direct, ENERGY_PCT, ENERGY_FLOOR, slew, load)


def kind_name(pin, edge, when=""):
    return f"{pin} {edge} {when}".strip()


@dataclass
class KindSummary:
    kind: str
    points: int
    error: float
    error_share: float
    worst: EnergyPoint


def summaries(points):
    """Worst absolute error, worst relative error and worst point of each transition kind."""
    kinds = {}
    for point in points:
        kinds.setdefault((point.cell, point.item), []).append(point)
    rows = []
    for (_, kind), members in kinds.items():
        rows.append(KindSummary(kind, len(members), max(abs(point.error) for point in members),
                                max(point.error_share for point in members),
                                pins.worst(members, kind)))
    return sorted(rows, key=lambda row: row.worst.allowance, reverse=True)


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    what: str
    index_1: tuple
    index_2: tuple
    values: tuple

    def lookup(self, slew, load=None):
        if self.index_2:
            return grid.bilinear(self.index_1, self.index_2, self.values, slew, load)
        return grid.linear(self.index_1, self.values, slew)


# ------------------------------------------------------------------------------
# Liberty groups
# ------------------------------------------------------------------------------

def number_rows(group, name, what):
    raw = group.get(name)
    if raw is None:
        raise BenchError(f"{what} has no {name}")
    rows = raw if isinstance(raw, list) else [raw]
    return [[finite(text, f"{what} {name}") for text in kits.unquote(row).split(",")] for row in rows]


def axis(group, name, what):
    rows = number_rows(group, name, what)
    if len(rows) != 1 or len(rows[0]) < 2:
        raise BenchError(f"{what} {name} is not one list of at least two points")
    points = rows[0]
    if points[0] <= 0 or any(after <= before for before, after in zip(points, points[1:])):
        raise BenchError(f"{what} {name} does not rise strictly from a positive value")
    return tuple(points)


def read_table(group, what, two_axes):
    index_1 = axis(group, "index_1", what)
    rows = number_rows(group, "values", what)
    if not two_axes:
        if group.get("index_2") is not None:
            raise BenchError(f"{what} has an index_2, where the group is over input slew alone")
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise BenchError(f"{what} holds {sum(map(len, rows))} values over {len(index_1)} slews")
        return Table(what, index_1, (), tuple(rows[0]))
    index_2 = axis(group, "index_2", what)
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise BenchError(f"{what} is not {len(index_1)} rows of {len(index_2)} values")
    return Table(what, index_1, index_2, tuple(tuple(row) for row in rows))


def when_key(cell, pin, when, what):
    """A when condition in the catalogue's order of state pins, refusing names it cannot hold."""
    if not when:
        return ""
    levels = {}
    for term in when.split("&"):
        term = term.strip()
        name = term[1:] if term.startswith("!") else term
        if name not in cell.state_pins or name == pin or name in levels:
            raise BenchError(f"{what}: when {when!r} names {name!r}, which is not a state pin "
                             f"other than {pin} named once")
        levels[name] = 0 if term.startswith("!") else 1
    return catalogue.when_text({name: levels[name] for name in cell.state_pins if name in levels})


def group_name(related, when):
    parts = ([f"related_pin {related}"] if related else []) + ([when] if when else [])
    return ", ".join(parts) or "no when"


def power_groups(library, cell):
    """Each internal_power group of a cell by (pin, related_pin, when), with its two tables."""
    groups = {}
    for pin_group in library.cells[cell.name].get_groups("pin"):
        if not pin_group.args:
            raise BenchError(f"{library.path}: {cell.name} has a pin group without a name")
        pin = kits.unquote(pin_group.args[0])
        for group in pin_group.get_groups("internal_power"):
            related = kits.unquote(group["related_pin"]) if group.get("related_pin") is not None else ""
            where = f"{library.path}: {cell.name} pin {pin} internal_power"
            when = kits.unquote(group["when"]) if group.get("when") is not None else ""
            key = (pin, related, when_key(cell, pin, when, where))
            what = f"{where} ({group_name(related, when)})"
            if key in groups:
                raise BenchError(f"{what} appears twice")
            tables = {}
            for name in TABLES:
                found = group.get_groups(name)
                if len(found) > 1:
                    raise BenchError(f"{what} has {len(found)} {name} tables, not one")
                if found:
                    tables[name] = read_table(found[0], f"{what} {name}", two_axes=bool(related))
            if not tables:
                raise BenchError(f"{what} has neither rise_power nor fall_power")
            if len({(table.index_1, table.index_2) for table in tables.values()}) != 1:
                raise BenchError(f"{what}: rise_power and fall_power differ in their index")
            groups[key] = tables
    return groups


# ------------------------------------------------------------------------------
# Billing of events
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bill:
    """One table of one internal_power group; related_pin is empty for an input pin's own group."""

    pin: str
    related_pin: str
    when: str
    table: str

    @property
    def key(self):
        return (self.pin, self.related_pin, self.when)

    @property
    def kind(self):
        return kind_name(self.pin, self.table.split("_")[0], self.when)


def bill_of(cell, event):
    """The table that bills an event, and the input table that holds 0 for it where an output
    bills it and the input has a group in that state, else None."""
    own = Bill(event.pin, "", event.when(cell), f"{event.edge}_power")
    if not event.toggled:
        return own, None
    if len(event.toggled) != 1:
        raise BenchError(f"{cell.name}: {event.pin} {event.edge} from {event.state} moves "
                         f"{', '.join(event.toggled)}, and the bench bills an edge on one output")
    output = event.toggled[0]
    edge = "rise" if dict(event.after)[output] else "fall"
    arc = catalogue.billing_arc(cell, event.pin, output)
    bill = Bill(output, event.pin, arc.power_when(event.state), f"{edge}_power")
    grouped = dict(event.state, **{event.pin: 0})
    if grouped not in catalogue.input_group_states(cell, event.pin):
        return bill, None
    return bill, own


def expected_tables(cell):
    """The tables that the catalogue bills, by group key: the edges that its arc times for each
    output group, and both edges for each input group."""
    wanted = {}
    for arc in cell.arcs:
        for when in arc.power_whens:
            wanted[(arc.output, arc.related, when)] = {f"{edge}_power" for edge in arc.edges}
    for pin in cell.inputs:
        for state in catalogue.input_group_states(cell, pin):
            wanted[(pin, "", catalogue.input_group_when(cell, pin, state))] = set(TABLES)
    return wanted


def check_billing(cell, groups, where):
    """Every group and table that the catalogue bills is present, no other is, every event is
    billed on one of them, and each input table of an edge that moves an output holds 0."""
    wanted = expected_tables(cell)
    for pin, related, when in sorted(set(groups) - set(wanted)):
        raise BenchError(f"{where}: {cell.name} pin {pin} internal_power ({group_name(related, when)}) "
                         "bills no event of the catalogue")
    for key in sorted(wanted):
        pin, related, when = key
        if key not in groups:
            raise BenchError(f"{where}: {cell.name} pin {pin} has no internal_power ({group_name(related, when)})")
        if set(groups[key]) != wanted[key]:
            raise BenchError(f"{where}: {cell.name} pin {pin} internal_power ({group_name(related, when)}) holds "
                             f"{', '.join(sorted(groups[key]))}, where the catalogue bills "
                             f"{', '.join(sorted(wanted[key]))}")

    moved = []
    for event in catalogue.energy_events(cell):
        bill, zero = bill_of(cell, event)
        if bill.key not in groups or bill.table not in groups[bill.key]:
            raise BenchError(f"{where}: {cell.name} {event.pin} {event.edge} from {event.state} is billed on "
                             f"{bill.kind}, which the library lacks")
        if zero is None:
            continue
        table = groups[zero.key][zero.table]
        if any(value != 0.0 for value in table.values):
            raise BenchError(f"{table.what} holds {', '.join(f'{value:g}' for value in table.values)}, "
                             f"where {bill.kind} bills the edge; it must hold 0")
        moved.append((zero, bill))
    return moved


# ------------------------------------------------------------------------------
# Liberty under test
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Conventions:
    """The part of the kit's conventions that the deck builders read, from the Liberty under test."""

    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float
    ramp_swing_per_slew: float

    def full_swing_time(self, slew):
        return slew * self.ramp_swing_per_slew


def read_header(library):
    """Conventions of the Liberty under test, and its energy unit in joules."""
    header = kits.read_header(library.path)

    def attribute(name):
        if header.get(name) is None:
            raise BenchError(f"{library.path}: header has no {name}")
        return header[name]

    thresholds = {name: finite(attribute(name), f"{library.path}: {name}") for name in THRESHOLDS}
    conventions = Conventions(
        **thresholds,
        slew_derate_from_library=positive(attribute("slew_derate_from_library"),
                                          f"{library.path}: slew_derate_from_library"),
        default_max_transition=library.default_max_transition,
        ramp_swing_per_slew=library.ramp_per_slew,
    )
    unit = kits.unquote(attribute("voltage_unit")).lower()
    if unit not in VOLTAGE_UNITS:
        raise BenchError(f"{library.path}: voltage_unit {unit!r} is not 1V or 1mV")
    return conventions, library.farads * VOLTAGE_UNITS[unit] ** 2


def leakage_by_state(library, cell):
    return {catalogue.when_text(state): watts for _, state, watts in pins.leakage_states(library, cell)}


# ------------------------------------------------------------------------------
# Points of each half
# ------------------------------------------------------------------------------

def output_pairs(table):
    """Pair k at share SHARES[k % 2] of its slew interval and the other share of its load interval."""
    return [(at_share(table.index_1, slew, SHARES[number % 2]), at_share(table.index_2, load, SHARES[(number + 1) % 2]))
            for number, (slew, load) in enumerate(OUTPUT_INTERVALS)]


def output_points(ctx, groups, unit):
    """Each output group against one copy a deck at slew and load pairs off its grid, in every
    side state of its arc, each against the group that its when condition bills."""
    points = []
    for arc in ctx.cell.arcs:
        first = groups[(arc.output, arc.related, arc.power_whens[0])]
        pairs = output_pairs(next(iter(first.values())))
        store = {}
        delay.measure_points(ctx, arc, pairs, store, delay.job_tag(arc, "energy"))
        for slew, load in pairs:
            for side, measured in zip(arc.side_states, store[(slew, load)]["sides"]):
                when = arc.power_when(side)
                state = f" at {catalogue.when_text(side)}" if len(arc.side_states) > 1 else ""
                for edge in arc.edges:
                    table = groups[(arc.output, arc.related, when)][f"{edge}_power"]
                    points.append(energy_point(ctx.cell.short, kind_name(arc.output, edge, when) + state,
                                               table.lookup(slew, load) * unit,
                                               measured[f"{edge}_energy"] * PJ, slew, load))
    return points


def input_slews(cell, groups, where):
    indices = {tables["rise_power"].index_1 for (_, related, _), tables in groups.items() if not related}
    if len(indices) != 1:
        raise BenchError(f"{where}: the input internal_power groups of {cell.name} do not share one "
                         "slew index")
    index = indices.pop()
    return [at_share(index, interval, SHARES[number % 2]) for number, interval in enumerate(INPUT_INTERVALS)]


def input_points(ctx, groups, unit, slews):
    """Each event that moves no output against the input group that bills it, at slews off the index."""
    points = []
    for item in energy.walk_events(ctx, slews):
        event = catalogue.event(ctx.cell, item["state"], item["pin"])
        bill, _ = bill_of(ctx.cell, event)
        table = groups[bill.key][bill.table]
        for slew, direct in zip(slews, item["energy_pj"]):
            points.append(energy_point(ctx.cell.short, bill.kind, table.lookup(slew) * unit, direct * PJ, slew))
    return sorted(points, key=lambda point: (point.item, point.slew))


# ------------------------------------------------------------------------------
# Clock edges after each history of D
# ------------------------------------------------------------------------------

def history_points(ctx, groups, unit, slews):
    """Each clock edge that moves no output, after a phase in which D held and one in which it
    moved away and back, against the group that bills it."""
    points = []
    for measured in energy.history_events(ctx, slews):
        item = catalogue.event(ctx.cell, measured["state"], measured["pin"])
        bill, _ = bill_of(ctx.cell, item)
        table = groups[bill.key][bill.table]
        for history in energy.HISTORIES:
            for slew, direct in zip(slews, measured[history]):
                points.append(energy_point(ctx.cell.short, f"{bill.kind} after {history}",
                                           table.lookup(slew) * unit, direct * PJ, slew))
    return points


# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------

def covered(cell, groups, points, moved, where):
    """Every table of every group is compared at some point or is an input table held at 0."""
    seen = {point.item.split(" at ")[0] for point in points if point.cell == cell.short}
    held = {zero.kind for zero, _ in moved}
    for (pin, related, when), tables in groups.items():
        for edge in (edge for edge in EDGES if f"{edge}_power" in tables):
            kind = kind_name(pin, edge, when)
            if kind not in seen and kind not in held:
                raise BenchError(f"{where}: {cell.name} {kind} was compared at no point")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_bench(library, locked, setting, pool, stream=None):
    stream = stream or sys.stdout
    pins.check_corner(library, setting)
    conventions, unit = read_header(library)
    present, left_out = pins.judged_cells(library, locked)
    for name in left_out:
        print(f"left out: {name} (in the cell list, not in the library)", file=stream)
    if not present:
        raise BenchError(f"{library.path} holds none of the configuration's cells")

    points, moved = [], []
    for cell in present:
        pins.require_subckt(cell, setting.netlist)
        groups = power_groups(library, cell)
        held = check_billing(cell, groups, library.path)
        ctx = BenchContext(cell, setting.vdd, conventions, setting.runs, setting.header,
                           setting.cell_netlist(cell), pool, leakage_by_state(library, cell))
        slews = input_slews(cell, groups, library.path)
        found = (output_points(ctx, groups, unit) + input_points(ctx, groups, unit, slews)
                 + history_points(ctx, groups, unit, slews))
        covered(cell, groups, found, held, library.path)
        points += found
        moved += [(cell, zero, bill) for zero, bill in held]

    figure = pins.worst(points, "energy").allowance
    print_points(points, stream)
    print_kinds(points, stream)
    print_moved(moved, stream)
    print("", file=stream)
    pins.print_cost(pool, stream)
    print(f"energy_allowance = {figure:.4f}", file=stream)
    return {"energy_allowance": figure}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def print_points(points, stream):
    print(f"\nEnergy of each event from the Liberty lookup against a direct run at points off the grid. "
          f"Output groups are looked up bilinearly in input slew and load, input groups linearly in slew, "
          f"and the allowance is the error over the larger of {ENERGY_PCT:g}% of the direct value and "
          f"{ENERGY_FLOOR / FEMTOJOULE:g} fJ.", file=stream)
    print(f"{'cell':<10} {'kind':<38} {'slew (ns)':>9} {'load (fF)':>9} {'Liberty (fJ)':>12} "
          f"{'direct (fJ)':>11} {'error (fJ)':>10} {'error (%)':>9} {'allowance':>9}", file=stream)
    for point in points:
        load = "-" if point.load is None else f"{point.load * PF / FEMTOFARAD:.4f}"
        print(f"{point.cell:<10} {point.item:<38} {point.slew:>9.4f} {load:>9} "
              f"{point.liberty / FEMTOJOULE:>12.3f} {point.bench / FEMTOJOULE:>11.3f} "
              f"{point.error / FEMTOJOULE:>+10.3f} {percent(point):>9} {point.allowance:>9.3f}", file=stream)


def percent(point):
    if not point.bench:
        return "-"
    return f"{100.0 * point.error / abs(point.bench):+.2f}"


def print_kinds(points, stream):
    print("\nWorst error of each transition kind and when state, closest to its bound first.", file=stream)
    print(f"{'kind':<38} {'points':>6} {'error (fJ)':>10} {'error (%)':>9} {'allowance':>9}", file=stream)
    for row in summaries(points):
        share = "-" if row.error_share == float("inf") else f"{100.0 * row.error_share:.2f}"
        print(f"{row.kind:<38} {row.points:>6} {row.error / FEMTOJOULE:>10.3f} {share:>9} "
              f"{row.worst.allowance:>9.3f}", file=stream)


def print_moved(moved, stream):
    if not moved:
        return
    print("\nEdges that move an output are billed on the output's group, and their input tables "
          "hold 0.", file=stream)
    for cell, zero, bill in moved:
        print(f"{cell.short:<10} {zero.kind:<38} billed on {bill.kind}", file=stream)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None, environment=None):
    return pins.bench_main("energy", "Liberty energy off the grid against direct ngspice runs", run_bench,
                           argv, environment, (catalogue.StateError, delay.MeasurementError))


if __name__ == "__main__":
    sys.exit(main())
