# ------------------------------------------------------------------------------
# delay.py   Delay and slew tables, C_max search and refinement
# ------------------------------------------------------------------------------

from fortick.characterise import grid
from fortick.characterise.context import NS, PF, digest
from fortick.characterise.sequence import Schedule
from fortick.spice import measure_delay, measure_find

QUANTITIES      = ("rise_delay", "fall_delay", "rise_slew", "fall_slew")
CMAX_LOADS_PF   = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6)
CMAX_NEAR       = (0.96, 1.0, 1.04)
CMAX_EXTENSIONS = 3
CMAX_TOLERANCE  = 0.02
SETTLED_SHARE   = 0.1
SETTLED_AT      = 0.9
WINDOW_FACTOR   = 3.0
BAND_RATIO      = 40.0


class MeasurementError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def estimated_edge_ns(ramp_ns, load_pf):
    """Generous delay plus output slew; read_copies fails a deck whose window was too short."""
    return 0.6 + 0.5 * ramp_ns + 5.0 * load_pf


def estimated_slew_ns(load_pf):
    """Low estimate of the fastest output edge into a load, which sets the time step."""
    return 0.015 + 2.0 * load_pf


def max_step_s(ctx, slew_ns, loads_pf):
    """A tenth of the fastest edge in the deck, between 1 and 20 ps."""
    fastest = min(ctx.ramp_time(slew_ns), estimated_slew_ns(min(loads_pf)) * NS)
    return min(max(fastest / 10, 1e-12), 20e-12)


def load_bands(loads_pf):
    """Loads split into decks whose largest is at most BAND_RATIO times the smallest."""
    bands = []
    for load in sorted(loads_pf):
        if bands and load <= BAND_RATIO * bands[-1][0]:
            bands[-1].append(load)
        else:
            bands.append([load])
    return bands


def window_s(ctx, slew_ns, load_pf):
    ramp = ctx.ramp_time(slew_ns)
    return max(WINDOW_FACTOR * estimated_edge_ns(ramp / NS, load_pf) * NS, 2 * ramp, 1.0 * NS)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def flop_deck(ctx, arc, side, slew_ns, loads_pf):
    """One deck at one input slew: a copy a load, Q rises at edge 2 and falls at edge 3."""
    conventions = ctx.conventions
    ramp = ctx.ramp_time(slew_ns)
    window = window_s(ctx, slew_ns, max(loads_pf))
    first = 0.1 * NS + ramp
    rise_edge = first + 2 * window
    fall_edge = rise_edge + 2 * window
    stop = fall_edge + window

    clock, data, output = arc.related, "D", arc.output
    initial = {clock: 0, data: 0}
    initial.update(side)
    schedule = Schedule(ctx.vdd, initial)
    schedule.at(first, ramp, **{clock: 1})
    schedule.at(first + window / 2, ramp, **{data: 1})
    schedule.at(first + window, ramp, **{clock: 0})
    schedule.at(rise_edge, ramp, **{clock: 1})
    schedule.at(rise_edge + window / 2, ramp, **{data: 0})
    schedule.at(rise_edge + window, ramp, **{clock: 0})
    schedule.at(fall_edge, ramp, **{clock: 1})

    body = schedule.lines()
    measures = []
    input_level = ctx.level(conventions.input_threshold_pct_rise)
    rise_level = ctx.level(conventions.output_threshold_pct_rise)
    fall_level = ctx.level(conventions.output_threshold_pct_fall)
    low_rise = ctx.level(conventions.slew_lower_threshold_pct_rise)
    high_rise = ctx.level(conventions.slew_upper_threshold_pct_rise)
    low_fall = ctx.level(conventions.slew_lower_threshold_pct_fall)
    high_fall = ctx.level(conventions.slew_upper_threshold_pct_fall)
    rise_after = rise_edge - ramp
    fall_after = fall_edge - ramp

    for copy, load in enumerate(loads_pf):
        nets = ctx.supply_nets()
        nets.update({pin: schedule.net(pin) for pin in initial})
        nets[output] = f"out{copy}"
        body.append(ctx.instance(copy, nets))
        body.append(f"cl{copy} out{copy} 0 {load * PF:.6g}")

        node = f"out{copy}"
        clock_net = schedule.net(clock)
        measures += [
            measure_delay(f"rise_delay_{copy}", clock_net, "rise", node, "rise", rise_after, input_level, rise_level),
            measure_delay(f"rise_slew_{copy}", node, "rise", node, "rise", rise_after, low_rise, high_rise),
            measure_delay(f"fall_delay_{copy}", clock_net, "rise", node, "fall", fall_after, input_level, fall_level),
            measure_delay(f"fall_slew_{copy}", node, "fall", node, "fall", fall_after, high_fall, low_fall),
            measure_find(f"before_rise_{copy}", f"v({node})", rise_after),
            measure_find(f"after_rise_{copy}", f"v({node})", rise_edge + SETTLED_AT * window),
            measure_find(f"before_fall_{copy}", f"v({node})", fall_after),
            measure_find(f"after_fall_{copy}", f"v({node})", fall_edge + SETTLED_AT * window),
        ]

    max_step = max_step_s(ctx, slew_ns, loads_pf)
    title = f"{arc.related} to {arc.output}, slew {slew_ns:g} ns, {len(loads_pf)} loads"
    return ctx.deck("delay", title, body, measures, stop, max_step), window


def read_copies(ctx, values, loads_pf, window, deck_name):
    """Per-load figures in ns, after the settled-value and window checks."""
    low = SETTLED_SHARE * ctx.vdd
    high = (1 - SETTLED_SHARE) * ctx.vdd
    derate = ctx.conventions.slew_derate_from_library
    points = []
    for copy, load in enumerate(loads_pf):
        levels = {name: values[f"{name}_{copy}"] for name in
                  ("before_rise", "after_rise", "before_fall", "after_fall")}
        if not (levels["before_rise"] < low and levels["after_rise"] > high
                and levels["before_fall"] > high and levels["after_fall"] < low):
            raise MeasurementError(
                f"{deck_name}: copy {copy} at {load} pF did not settle to the intended rails ({levels})"
            )
        point = {
            "rise_delay": values[f"rise_delay_{copy}"] / NS,
            "fall_delay": values[f"fall_delay_{copy}"] / NS,
            "rise_slew": values[f"rise_slew_{copy}"] / NS / derate,
            "fall_slew": values[f"fall_slew_{copy}"] / NS / derate,
        }
        for edge in ("rise", "fall"):
            span = point[f"{edge}_delay"] + point[f"{edge}_slew"]
            if span <= 0 or WINDOW_FACTOR * span > window / NS:
                raise MeasurementError(
                    f"{deck_name}: copy {copy} at {load} pF needs a window of {WINDOW_FACTOR * span:.3g} ns, "
                    f"longer than the {window / NS:.3g} ns given"
                )
        points.append(point)
    return points


def measure_points(ctx, arc, points, store, tag):
    """Figures at (slew, load) points not yet in store, slowest over the side states."""
    wanted = sorted(set(points) - set(store))
    by_slew = {}
    for slew, load in wanted:
        by_slew.setdefault(slew, []).append(load)

    decks, plans = {}, {}
    for side_index, side in enumerate(arc.side_states):
        for slew, loads in sorted(by_slew.items()):
            for band in load_bands(loads):
                name = f"{tag}-side{side_index}-{slew * 1000:.4g}ps-{digest(band)}"
                deck, window = flop_deck(ctx, arc, side, slew, band)
                decks[name] = deck
                plans[name] = (slew, band, window)
    results = ctx.run(decks)

    for name, (slew, loads, window) in plans.items():
        for load, point in zip(loads, read_copies(ctx, results[name], loads, window, name)):
            key = (slew, load)
            if key in store:
                store[key] = {q: max(store[key][q], point[q]) for q in QUANTITIES}
            else:
                store[key] = point
    return len(decks)


# ------------------------------------------------------------------------------
# C_max
# ------------------------------------------------------------------------------

def crossing_load(points, target):
    """Load where the slew reaches target, between the two loads that straddle it."""
    ordered = sorted(points)
    for (load_a, slew_a), (load_b, slew_b) in zip(ordered, ordered[1:]):
        if (slew_a - target) * (slew_b - target) <= 0 and slew_a != slew_b:
            share = (target - slew_a) / (slew_b - slew_a)
            load = load_a + share * (load_b - load_a)
            return min(max(load, min(load_a, load_b)), max(load_a, load_b))
    return None


def check_cmax(cell, cmax, slowest, target):
    """The grid's own run at C_max must give the slew that defined it."""
    if abs(slowest - target) > CMAX_TOLERANCE * target:
        raise MeasurementError(f"{cell}: the grid run at C_max {cmax} pF gives a slowest slew of "
                               f"{slowest:.4g} ns, not {target} ns")
    return slowest


def find_cmax(ctx, arc, store):
    slew = ctx.conventions.default_max_transition
    target = ctx.conventions.default_max_transition
    loads = list(CMAX_LOADS_PF)
    estimate = None
    for _ in range(CMAX_EXTENSIONS):
        measure_points(ctx, arc, [(slew, load) for load in loads], store, "cmax")
        slowest = [(load, max(store[(s, load)]["rise_slew"], store[(s, load)]["fall_slew"]))
                   for (s, load) in store if s == slew]
        estimate = crossing_load(slowest, target)
        if estimate is not None:
            break
        loads = [loads[-1] * 2, loads[-1] * 4]
    if estimate is None:
        raise MeasurementError(f"{ctx.cell.name}: output slew never reaches {target} ns up to {loads[-1]} pF")

    near = [round(estimate * factor, 6) for factor in CMAX_NEAR]
    measure_points(ctx, arc, [(slew, load) for load in near], store, "cmax")
    slowest = [(load, max(store[(s, load)]["rise_slew"], store[(s, load)]["fall_slew"]))
               for (s, load) in store if s == slew]
    refined = crossing_load(slowest, target)
    if refined is None:
        raise MeasurementError(f"{ctx.cell.name}: C_max bracket lost near {estimate:.4g} pF")
    return round(refined, 6), sorted(slowest)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table(store, index_1, index_2, quantity):
    return [[store[(slew, load)][quantity] for load in index_2] for slew in index_1]


def centre_misses(ctx, arc, store, index_1, index_2):
    centres_1 = grid.centres(index_1)
    centres_2 = grid.centres(index_2)
    measure_points(ctx, arc, [(x, y) for x in centres_1 for y in centres_2], store, "centre")

    tables = {quantity: table(store, index_1, index_2, quantity) for quantity in QUANTITIES}
    misses, worst = [], []
    for i, x in enumerate(centres_1):
        for j, y in enumerate(centres_2):
            cell_worst = 0.0
            for quantity in QUANTITIES:
                measured = store[(x, y)][quantity]
                looked_up = grid.bilinear(index_1, index_2, tables[quantity], x, y)
                error = abs(looked_up - measured)
                share = error / grid.allowed_error(measured)
                cell_worst = max(cell_worst, share)
                worst.append({"slew": x, "load": y, "quantity": quantity,
                              "measured": measured, "lookup": looked_up, "share": share})
            if cell_worst > grid.REFINE_SHARE:
                misses.append((cell_worst, i, j))
    return misses, tables, max(worst, key=lambda item: item["share"])


def characterise_arc(ctx, arc):
    store = {}
    cmax, cmax_points = find_cmax(ctx, arc, store)

    index_1 = grid.geometric(grid.FIRST_SLEW_NS, ctx.conventions.default_max_transition)
    index_2 = grid.geometric(grid.FIRST_LOAD_PF, cmax)
    added = {1: 0, 2: 0}
    rounds = []
    while True:
        measure_points(ctx, arc, [(x, y) for x in index_1 for y in index_2], store, "grid")
        misses, tables, worst = centre_misses(ctx, arc, store, index_1, index_2)
        new_1, new_2 = grid.choose_breakpoints(index_1, index_2, list(tables.values()), misses, added)
        rounds.append({"index_1": index_1, "index_2": index_2, "misses": len(misses),
                       "worst_centre": worst, "added_slews": new_1, "added_loads": new_2})
        if not misses or not (new_1 or new_2):
            break
        index_1 = grid.merged(index_1, new_1)
        index_2 = grid.merged(index_2, new_2)
        added[1] += len(new_1)
        added[2] += len(new_2)

    corner_point = store[(index_1[-1], cmax)]
    slowest = check_cmax(ctx.cell.name, cmax, max(corner_point["rise_slew"], corner_point["fall_slew"]),
                         ctx.conventions.default_max_transition)

    return {
        "related_pin": arc.related,
        "output": arc.output,
        "timing_type": arc.timing_type,
        "timing_sense": arc.sense,
        "side_states": list(arc.side_states),
        "index_1": index_1,
        "index_2": index_2,
        "tables": tables,
        "cmax_pf": cmax,
        "cmax_points": cmax_points,
        "cmax_slowest_slew_ns": slowest,
        "refinement": rounds,
        "remaining_misses": len(misses),
    }
