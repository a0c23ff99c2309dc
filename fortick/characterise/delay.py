# ------------------------------------------------------------------------------
# delay.py   Delay and slew tables, C_max search and refinement
# ------------------------------------------------------------------------------

from dataclasses import dataclass, replace

from fortick.characterise import grid
from fortick.characterise.context import NS, PF, PJ
from fortick.characterise.sequence import Schedule
from fortick.spice import measure_delay, measure_energy, measure_find, measure_integral, spice_number

QUANTITIES       = ("rise_delay", "fall_delay", "rise_slew", "fall_slew")
ENERGIES         = ("rise_energy", "fall_energy")
TABLES           = QUANTITIES + ENERGIES
CMAX_LOADS_PF    = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6)
CMAX_NEAR        = (0.96, 1.0, 1.04)
CMAX_EXTENSIONS  = 3
CMAX_TOLERANCE   = 0.02
SETTLED_SHARE    = 0.1
SETTLED_AT       = 0.9
WINDOW_FACTOR    = 3.0
WINDOW_DOUBLINGS = 3
STEP_SHARE       = 0.07
INPUT_STEP_SHARE = 0.1
SPAN_PER_RAMP    = 0.25
STEP_RERUNS      = 2
LOW_PHASE_NS     = 1.0
FIRST_EDGE_NS    = 0.1
LOW_EDGE_NS      = 0.01
LOW_EDGE_NS_PF   = 1.0


class MeasurementError(RuntimeError):
    pass


class WindowTooShort(MeasurementError):
    """The output edge did not complete inside the window that the deck gave it."""


# ------------------------------------------------------------------------------
# Windows and steps
# ------------------------------------------------------------------------------

def estimated_edge_ns(ramp_ns, load_pf):
    """Generous delay plus output slew, before any point is measured."""
    return 0.6 + 0.5 * ramp_ns + 5.0 * load_pf


def estimated_span_ns(ctx, store, slew_ns, load_pf):
    """Delay plus slew of a point, from the nearest load measured at or above its own.

    Both grow with the load, so the nearest larger load is a high estimate. A slower clock
    ramp adds at most SPAN_PER_RAMP of its extra ramp time, from the fastest slew measured
    there. A point that needs more is run again with a longer window.
    """
    above = [load for (_, load) in store if load >= load_pf]
    if not above:
        return estimated_edge_ns(ctx.ramp_time(slew_ns) / NS, load_pf)
    nearest = min(above)
    slews = [slew for (slew, load) in store if load == nearest and slew <= slew_ns]
    if not slews:
        return estimated_edge_ns(ctx.ramp_time(slew_ns) / NS, load_pf)
    reference = min(slews)
    point = store[(reference, nearest)]
    span = max(point["rise_delay"] + point["rise_slew"], point["fall_delay"] + point["fall_slew"])
    extra = (ctx.ramp_time(slew_ns) - ctx.ramp_time(reference)) / NS
    return span + SPAN_PER_RAMP * extra


def window_s(ctx, slew_ns, load_pf, store=None):
    """Three times the estimated delay plus slew after the energy window opens, half a ramp
    before the clock's 50% point, and at least one ramp and 1 ns."""
    ramp = ctx.ramp_time(slew_ns)
    span = estimated_span_ns(ctx, store or {}, slew_ns, load_pf) * NS
    return max(WINDOW_FACTOR * span + ramp / 2, ramp, 1.0 * NS)


def output_edge_ns(ctx, point):
    """Fastest output edge of a measured point, as its 20 to 80% time."""
    return min(point["rise_slew"], point["fall_slew"]) * ctx.conventions.slew_derate_from_library


def estimated_output_edge_ns(ctx, store, load_pf):
    """Fastest output edge at a load, from the nearest load measured at or below it.

    The output slew of a flop hardly depends on the clock slew and grows with the load, so
    the nearest smaller load gives a low estimate. Before any such point, a low line is used.
    """
    below = [(load, output_edge_ns(ctx, point)) for (_, load), point in store.items() if load <= load_pf]
    if not below:
        return LOW_EDGE_NS + LOW_EDGE_NS_PF * load_pf
    nearest = max(load for load, _ in below)
    return min(edge for load, edge in below if load == nearest)


def max_step_s(slew_ns, output_edge):
    """At most a tenth of the fastest edge of the point, the input slew or the output's 20 to
    80% time. The output takes a finer share, because its crossings are read between steps,
    while the input is a straight ramp whose corners are breakpoints."""
    return min(INPUT_STEP_SHARE * slew_ns, STEP_SHARE * output_edge) * NS


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Timeline:
    """Edge times of one point's deck, in seconds, by the 50% point of each ramp."""

    ramp:      float
    window:    float
    first:     float
    setting:   float
    rise_edge: float
    fall_edge: float
    stop:      float

    @property
    def rise_energy(self):
        return (self.rise_edge - self.ramp / 2, self.rise_edge + self.window - self.ramp / 2)

    @property
    def fall_energy(self):
        return (self.fall_edge - self.ramp / 2, self.fall_edge + self.window - self.ramp / 2)


def timeline(ctx, slew_ns, window, doublings=0):
    """Each measured clock edge is followed by its window, and its energy window ends before
    the next edge of any input starts.

    The first edge only clocks in a known 0, so it gets half a window, and the setting check of
    read_point catches an initial Q that took longer to fall. D changes after the rise window,
    while CLK is still high, so the master takes it only when CLK falls. The low phase before
    each rising edge only lets the master take D, so CLK stays fully low for LOW_PHASE_NS,
    doubled with the window.
    """
    ramp = ctx.ramp_time(slew_ns)
    low_phase = ramp + LOW_PHASE_NS * NS * 2 ** doublings
    setting = max(window / 2, ramp)
    first = FIRST_EDGE_NS * NS + ramp
    rise_edge = first + setting + low_phase
    fall_edge = rise_edge + window + ramp + low_phase
    return Timeline(ramp, window, first, setting, rise_edge, fall_edge, fall_edge + window)


def flop_deck(ctx, arc, side, slew_ns, load_pf, window, max_step, doublings=0):
    """One copy at one slew and load: Q rises at the second clock edge and falls at the third."""
    conventions = ctx.conventions
    times = timeline(ctx, slew_ns, window, doublings)
    ramp, rise_edge, fall_edge = times.ramp, times.rise_edge, times.fall_edge

    clock, data, output = arc.related, "D", arc.output
    initial = {clock: 0, data: 0}
    initial.update(side)
    schedule = Schedule(ctx.vdd, initial)
    schedule.at(times.first, ramp, **{clock: 1})
    schedule.at(times.first + times.setting / 2, ramp, **{data: 1})
    schedule.at(times.first + times.setting, ramp, **{clock: 0})
    schedule.at(rise_edge, ramp, **{clock: 1})
    schedule.at(rise_edge + window, ramp, **{data: 0})
    schedule.at(rise_edge + window + ramp, ramp, **{clock: 0})
    schedule.at(fall_edge, ramp, **{clock: 1})

    nets = ctx.supply_nets()
    nets.update({pin: schedule.net(pin) for pin in initial})
    nets[output] = "out"
    # The load hangs from a 0 V source, whose current gives the charge that the load draws
    body = schedule.lines() + [ctx.instance(0, nets), "vload out load 0", f"cl load 0 {load_pf * PF:.6g}"]

    input_level = ctx.level(conventions.input_threshold_pct_rise)
    rise_level = ctx.level(conventions.output_threshold_pct_rise)
    fall_level = ctx.level(conventions.output_threshold_pct_fall)
    low_rise = ctx.level(conventions.slew_lower_threshold_pct_rise)
    high_rise = ctx.level(conventions.slew_upper_threshold_pct_rise)
    low_fall = ctx.level(conventions.slew_lower_threshold_pct_fall)
    high_fall = ctx.level(conventions.slew_upper_threshold_pct_fall)
    rise_after = rise_edge - ramp
    fall_after = fall_edge - ramp
    clock_net = schedule.net(clock)
    timed = [
        measure_delay("rise_delay", clock_net, "rise", "out", "rise", rise_after, input_level, rise_level),
        measure_delay("rise_slew", "out", "rise", "out", "rise", rise_after, low_rise, high_rise),
        measure_delay("fall_delay", clock_net, "rise", "out", "fall", fall_after, input_level, fall_level),
        measure_delay("fall_slew", "out", "fall", "out", "fall", fall_after, high_fall, low_fall),
    ]
    levels = [
        measure_find("before_rise", "v(out)", rise_after),
        measure_find("after_rise", "v(out)", rise_edge + SETTLED_AT * window),
        measure_find("before_fall", "v(out)", fall_after),
        measure_find("after_fall", "v(out)", fall_edge + SETTLED_AT * window),
    ]
    energies = []
    for edge, (start, stop) in (("rise", times.rise_energy), ("fall", times.fall_energy)):
        energies += [
            measure_energy(f"{edge}_supply", "vpwr", ctx.vdd, start, stop),
            measure_integral(f"{edge}_load", f"par('{spice_number(ctx.vdd)}*i(vload)')", start, stop),
        ]

    # An edge cut short by its window loses its crossing measures; the levels then tell why
    may_fail = [name for name in QUANTITIES]
    title = f"{arc.related} to {arc.output}, slew {slew_ns:g} ns, load {load_pf * 1000:.6g} fF"
    return ctx.deck("delay", title, body, timed + levels + energies, times.stop, max_step, may_fail)


def read_point(ctx, values, load_pf, window, deck_name, ramp=0.0):
    """Figures in ns of one point, after the settled-level and window checks.

    The energy window of an edge opens half a ramp before its clock's 50% point, so the part
    of the window after that point, window less half a ramp, must hold three times the delay
    plus slew.
    """
    low = SETTLED_SHARE * ctx.vdd
    high = (1 - SETTLED_SHARE) * ctx.vdd
    levels = {name: values[name] for name in ("before_rise", "after_rise", "before_fall", "after_fall")}
    if not (levels["before_rise"] < low and levels["after_rise"] > high
            and levels["before_fall"] > high and levels["after_fall"] < low):
        shown = ", ".join(f"{name} {level:.3g} V" for name, level in levels.items())
        raise WindowTooShort(f"{deck_name}: the output at {load_pf} pF did not settle to the intended "
                             f"rails inside a window of {window / NS:.4g} ns ({shown})")

    missing = [name for name in QUANTITIES if name not in values]
    if missing:
        raise MeasurementError(f"{deck_name}: the output settled but {', '.join(missing)} failed")
    derate = ctx.conventions.slew_derate_from_library
    point = {
        "rise_delay": values["rise_delay"] / NS,
        "fall_delay": values["fall_delay"] / NS,
        "rise_slew": values["rise_slew"] / NS / derate,
        "fall_slew": values["fall_slew"] / NS / derate,
    }
    for edge in ("rise", "fall"):
        span = point[f"{edge}_delay"] + point[f"{edge}_slew"]
        if span <= 0:
            raise MeasurementError(f"{deck_name}: {edge} delay plus slew of {span:.4g} ns is not positive")
        if WINDOW_FACTOR * span > (window - ramp / 2) / NS:
            raise WindowTooShort(
                f"{deck_name}: the output at {load_pf} pF needs a window of {WINDOW_FACTOR * span:.4g} ns, "
                f"longer than the {(window - ramp / 2) / NS:.4g} ns given"
            )
    return point


def point_energies(ctx, values, side, times, deck_name):
    """Internal energy in pJ of the Q rise and fall of one point.

    Each is the supply energy over the edge's energy window, less the leakage of the state
    before the edge over the window and, on the rise, less vdd times the charge that the load
    drew. Both integrals run over the same time points, so at C_max, where the load takes
    thirty times the cell's own energy, their step errors cancel instead of adding.
    """
    before = {"rise": {"CLK": 0, "D": 1, "Q": 0}, "fall": {"CLK": 0, "D": 0, "Q": 1}}
    energies = {}
    for edge, (start, stop) in (("rise", times.rise_energy), ("fall", times.fall_energy)):
        missing = [name for name in (f"{edge}_supply", f"{edge}_load") if name not in values]
        if missing:
            raise MeasurementError(f"{deck_name}: {', '.join(missing)} missing")
        leakage = ctx.leakage_w(dict(before[edge], **side)) * (stop - start)
        load = values["rise_load"] if edge == "rise" else 0.0
        energies[f"{edge}_energy"] = (values[f"{edge}_supply"] - leakage - load) / PJ
    return energies


@dataclass(frozen=True)
class Trial:
    side: dict
    max_step: float
    doublings: int = 0
    step_reruns: int = 0


def point_name(tag, side_index, slew, load, trial):
    return (f"{tag}-side{side_index}-{slew * 1000:.4g}ps-{load * 1000:.6g}fF"
            f"-w{trial.doublings}-s{trial.step_reruns}")


def measure_points(ctx, arc, points, store, tag):
    """Figures at (slew, load) points not yet in store, slowest over the side states.

    Each point is one copy in its own deck. A point whose edge does not complete inside its
    window is run again with the window doubled, at most WINDOW_DOUBLINGS times. A point whose
    measured output edge turns out faster than its step allowed is run again with the step
    that the edge sets, at most STEP_RERUNS times.
    """
    wanted = sorted(set(points) - set(store))
    pending = {}
    for side_index, side in enumerate(arc.side_states):
        for slew, load in wanted:
            step = max_step_s(slew, estimated_output_edge_ns(ctx, store, load))
            pending[(side_index, slew, load)] = Trial(side, step)

    found = {}
    while pending:
        decks, attempts, plans = {}, {}, {}
        for (side_index, slew, load), trial in pending.items():
            window = window_s(ctx, slew, load, store) * 2 ** trial.doublings
            name = point_name(tag, side_index, slew, load, trial)
            decks[name] = flop_deck(ctx, arc, trial.side, slew, load, window, trial.max_step, trial.doublings)
            attempts[name] = trial.doublings
            plans[name] = ((side_index, slew, load), trial, window)
        results = ctx.run(decks, item=tag, attempts=attempts)

        again = {}
        for name, (key, trial, window) in plans.items():
            _, slew, load = key
            where = f"{ctx.runs / name}"
            times = timeline(ctx, slew, window, trial.doublings)
            try:
                point = read_point(ctx, results[name], load, window, where, times.ramp)
            except WindowTooShort as error:
                if trial.doublings == WINDOW_DOUBLINGS:
                    raise MeasurementError(f"{error}; still short after {WINDOW_DOUBLINGS} doublings") from error
                again[key] = replace(trial, doublings=trial.doublings + 1)
                continue

            needed = max_step_s(slew, output_edge_ns(ctx, point))
            if trial.max_step > needed * (1 + 1e-9):
                if trial.step_reruns == STEP_RERUNS:
                    raise MeasurementError(f"{where}: a step of {trial.max_step / NS * 1000:.3g} ps is still over a "
                                           f"tenth of the output edge after {STEP_RERUNS} reruns")
                again[key] = replace(trial, max_step=needed, step_reruns=trial.step_reruns + 1)
                continue

            point.update(point_energies(ctx, results[name], trial.side, times, where))
            point["window_doublings"] = trial.doublings
            point["step_reruns"] = trial.step_reruns
            found.setdefault((slew, load), []).append(point)
        pending = again

    for key, side_points in found.items():
        store[key] = slowest_over_sides(side_points)
    return len(found)


def slowest_over_sides(points):
    """Largest of each figure over the side states, as an arc without a when condition holds."""
    merged = {quantity: max(point[quantity] for point in points) for quantity in TABLES}
    for count in ("window_doublings", "step_reruns"):
        merged[count] = max(point[count] for point in points)
    return merged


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

    tables = {quantity: table(store, index_1, index_2, quantity) for quantity in TABLES}
    misses, worst = [], []
    for i, x in enumerate(centres_1):
        for j, y in enumerate(centres_2):
            cell_worst = 0.0
            for quantity in TABLES:
                measured = store[(x, y)][quantity]
                looked_up = grid.bilinear(index_1, index_2, tables[quantity], x, y)
                error = abs(looked_up - measured)
                floor = grid.ERROR_PJ if quantity in ENERGIES else grid.ERROR_NS
                share = error / grid.allowed_error(measured, floor)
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
        # The smallest slew's row first, so that every later point finds a measured output
        # edge at or below its own load to set its step
        measure_points(ctx, arc, [(index_1[0], y) for y in index_2], store, "grid")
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
        "points": len(store),
        "points_with_window_doublings": sum(point["window_doublings"] > 0 for point in store.values()),
        "points_with_step_reruns": sum(point["step_reruns"] > 0 for point in store.values()),
    }
