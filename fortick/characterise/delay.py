# ------------------------------------------------------------------------------
# delay.py   Delay and slew tables, C_max search and refinement
# ------------------------------------------------------------------------------

from dataclasses import dataclass, replace

from fortick.characterise import grid
from fortick.characterise.context import NS, PF, PJ
from fortick.characterise.sequence import Schedule
from fortick.spice import measure_delay, measure_energy, measure_find, measure_integral, spice_number

QUANTITIES       = ("rise_delay", "fall_delay", "rise_slew", "fall_slew")
CMAX_LOADS_PF    = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6)
CMAX_NEAR        = (0.96, 1.0, 1.04)
CMAX_EXTENSIONS  = 3
CMAX_BAND        = (0.997, 0.999)
CMAX_AIM         = 0.998
CMAX_APPROACHES  = 4
SETTLED_SHARE    = 0.1
SETTLED_AT       = 0.9
WINDOW_FACTOR    = 3.0
WINDOW_DOUBLINGS = 3
STEP_SHARE       = 0.07
INPUT_STEP_SHARE = 0.1
SPAN_PER_RAMP    = 0.25
SLOPE_MARGIN     = 1.25
CENTRE_SIDES     = 2
STEP_RERUNS      = 2
RERUN_STEP_SHARE = 0.95
LOW_PHASE_NS     = 1.0
FIRST_EDGE_NS    = 0.1
LOW_EDGE_NS      = 0.01
LOW_EDGE_NS_PF   = 1.0


class MeasurementError(RuntimeError):
    pass


def quantities(arc):
    """Delay and slew tables of an arc, of the output edges that it times."""
    return tuple(name for name in QUANTITIES if name.split("_")[0] in arc.edges)


def energy_key(edge, when=""):
    """Name of the energy table of one edge in one when state of the arc's output group."""
    return f"{edge}_energy" + (f"@{when}" if when else "")


def energy_keys(arc):
    return tuple(energy_key(edge, when) for when in arc.power_whens for edge in arc.edges)


def tables_of(arc):
    return quantities(arc) + energy_keys(arc)


def timed_edges(point):
    return [edge for edge in ("rise", "fall") if f"{edge}_delay" in point]


class WindowTooShort(MeasurementError):
    """The output edge did not complete inside the window that the deck gave it."""


# ------------------------------------------------------------------------------
# Windows and steps
# ------------------------------------------------------------------------------

def estimated_edge_ns(ramp_ns, load_pf):
    """Generous delay plus output slew, before any point is measured."""
    return 0.6 + 0.5 * ramp_ns + 5.0 * load_pf


def estimated_span_ns(ctx, store, slew_ns, load_pf):
    """Delay plus slew of a point, from its measured neighbours at the nearest load measured at
    or above its own.

    Both grow with the load, so the nearest larger load is a high estimate. From the nearest
    slew measured at or below the point's own, a slower ramp adds its extra ramp time times
    the larger of SPAN_PER_RAMP and SLOPE_MARGIN times the growth measured between the two
    nearest such slews. A point that needs more is run again with a longer window.
    """
    above = [load for (_, load) in store if load >= load_pf]
    if not above:
        return estimated_edge_ns(ctx.ramp_time(slew_ns) / NS, load_pf)
    nearest = min(above)
    slews = sorted(slew for (slew, load) in store if load == nearest and slew <= slew_ns)
    if not slews:
        return estimated_edge_ns(ctx.ramp_time(slew_ns) / NS, load_pf)

    def span(slew):
        point = store[(slew, nearest)]
        return max(point[f"{edge}_delay"] + point[f"{edge}_slew"] for edge in timed_edges(point))

    def ramp(slew):
        return ctx.ramp_time(slew) / NS

    growth = SPAN_PER_RAMP
    if len(slews) >= 2 and ramp(slews[-1]) > ramp(slews[-2]):
        measured = (span(slews[-1]) - span(slews[-2])) / (ramp(slews[-1]) - ramp(slews[-2]))
        growth = max(growth, SLOPE_MARGIN * measured)
    return span(slews[-1]) + growth * (ramp(slew_ns) - ramp(slews[-1]))


def window_s(ctx, slew_ns, load_pf, store=None):
    """Three times the estimated delay plus slew after the energy window opens, half a ramp
    before the clock's 50% point, and at least one ramp and 1 ns."""
    ramp = ctx.ramp_time(slew_ns)
    span = estimated_span_ns(ctx, store or {}, slew_ns, load_pf) * NS
    return max(WINDOW_FACTOR * span + ramp / 2, ramp, 1.0 * NS)


def output_edge_ns(ctx, point):
    """Fastest output edge of a measured point, as its 20 to 80% time, over its side states
    where it keeps them."""
    points = point.get("sides") or [point]
    return min(side[f"{edge}_slew"] for side in points for edge in timed_edges(side)) \
        * ctx.conventions.slew_derate_from_library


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
    times = timeline(ctx, slew_ns, window, doublings)
    ramp, rise_edge, fall_edge = times.ramp, times.rise_edge, times.fall_edge

    clock, data = arc.related, "D"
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
    return point_deck(ctx, arc, schedule, initial, times, {"rise": "rise", "fall": "rise"}, slew_ns, load_pf,
                      max_step)


@dataclass(frozen=True)
class ClearTimeline:
    """Edge times of a clear point's deck, in seconds, by the 50% point of each ramp; the edges
    before the clear take the fast ramp of the smallest index slew."""

    ramp:      float
    fast:      float
    window:    float
    release:   float
    capture:   float
    side:      float
    fall_edge: float
    stop:      float

    @property
    def fall_energy(self):
        return (self.fall_edge - self.ramp / 2, self.fall_edge + self.window - self.ramp / 2)


def clear_timeline(ctx, slew_ns, window, doublings=0):
    """The clear is released and a 1 clocked in, which gets a whole window to settle, because Q's
    rise into a load near C_max still draws supply current after half of one. The clock and
    data then take the side state, and the master gets a whole low phase to follow D before the
    clear's ramp starts, where the energy window opens. Only the clear's own edge takes the
    point's slew, so the edges before it take the fastest ramp."""
    ramp = ctx.ramp_time(slew_ns)
    fast = ctx.ramp_time(grid.FIRST_SLEW_NS)
    low_phase = fast + LOW_PHASE_NS * NS * 2 ** doublings
    release = FIRST_EDGE_NS * NS + fast
    capture = release + low_phase
    side = capture + max(window, fast)
    fall_edge = side + fast + low_phase + ramp / 2
    return ClearTimeline(ramp, fast, window, release, capture, side, fall_edge, fall_edge + window)


def clear_deck(ctx, arc, side, slew_ns, load_pf, window, max_step, doublings=0):
    """One copy at one slew and load: Q set high, then pulled low by RESET_B falling in a side state."""
    times = clear_timeline(ctx, slew_ns, window, doublings)
    fast = times.fast
    clear, clock, data = arc.related, "CLK", "D"
    initial = {clock: 0, data: 1, clear: 0}
    schedule = Schedule(ctx.vdd, initial)
    schedule.at(times.release, fast, **{clear: 1})
    schedule.at(times.capture, fast, **{clock: 1})
    schedule.at(times.side, fast, **{clock: side[clock]})
    schedule.at(times.side + fast, fast, **{data: side[data]})
    schedule.at(times.fall_edge, times.ramp, **{clear: 0})
    return point_deck(ctx, arc, schedule, initial, times, {"fall": "fall"}, slew_ns, load_pf, max_step)


def point_deck(ctx, arc, schedule, initial, times, related_edges, slew_ns, load_pf, max_step):
    """Sources, copy, load and measures of one point; related_edges gives the edge of the related
    pin that times each output edge."""
    conventions = ctx.conventions
    ramp = times.ramp
    nets = ctx.supply_nets()
    nets.update({pin: schedule.net(pin) for pin in initial})
    nets[arc.output] = "out"
    # The load hangs from a 0 V source, whose current gives the charge that the load draws
    body = schedule.lines() + [ctx.instance(0, nets), "vload out load 0", f"cl load 0 {load_pf * PF:.6g}"]

    related_net = schedule.net(arc.related)
    timed, levels, energies = [], [], []
    for edge in arc.edges:
        mid = getattr(times, f"{edge}_edge")
        after = mid - ramp
        settled = mid + SETTLED_AT * times.window
        input_level = ctx.level(getattr(conventions, f"input_threshold_pct_{related_edges[edge]}"))
        output_level = ctx.level(getattr(conventions, f"output_threshold_pct_{edge}"))
        low = ctx.level(getattr(conventions, f"slew_lower_threshold_pct_{edge}"))
        high = ctx.level(getattr(conventions, f"slew_upper_threshold_pct_{edge}"))
        first, second = (low, high) if edge == "rise" else (high, low)
        timed += [
            measure_delay(f"{edge}_delay", related_net, related_edges[edge], "out", edge, after, input_level,
                          output_level),
            measure_delay(f"{edge}_slew", "out", edge, "out", edge, after, first, second),
        ]
        levels += [measure_find(f"before_{edge}", "v(out)", after),
                   measure_find(f"after_{edge}", "v(out)", settled)]
        start, stop = getattr(times, f"{edge}_energy")
        energies += [
            measure_energy(f"{edge}_supply", "vpwr", ctx.vdd, start, stop),
            measure_integral(f"{edge}_load", f"par('{spice_number(ctx.vdd)}*i(vload)')", start, stop),
        ]

    # An edge cut short by its window loses its crossing measures; the levels then tell why
    may_fail = list(quantities(arc))
    title = f"{arc.related} to {arc.output}, slew {slew_ns:g} ns, load {load_pf * 1000:.6g} fF"
    return ctx.deck("delay", title, body, timed + levels + energies, times.stop, max_step, may_fail)


DECKS = {"clear": (clear_deck, clear_timeline)}


def deck_builder(arc):
    """Deck and timeline functions of an arc's timing type."""
    return DECKS.get(arc.timing_type, (flop_deck, timeline))


def read_point(ctx, values, load_pf, window, deck_name, ramp=0.0, edges=("rise", "fall")):
    """Figures in ns of one point's output edges, after the settled-level and window checks.

    The energy window of an edge opens half a ramp before its related pin's 50% point, so the
    part of the window after that point, window less half a ramp, must hold three times the
    delay plus slew.
    """
    low = SETTLED_SHARE * ctx.vdd
    high = (1 - SETTLED_SHARE) * ctx.vdd
    levels = {f"{when}_{edge}": values[f"{when}_{edge}"] for edge in edges for when in ("before", "after")}
    settled = all((levels[f"before_{edge}"] < low and levels[f"after_{edge}"] > high) if edge == "rise"
                  else (levels[f"before_{edge}"] > high and levels[f"after_{edge}"] < low) for edge in edges)
    if not settled:
        shown = ", ".join(f"{name} {level:.3g} V" for name, level in levels.items())
        raise WindowTooShort(f"{deck_name}: the output at {load_pf} pF did not settle to the intended "
                             f"rails inside a window of {window / NS:.4g} ns ({shown})")

    wanted = [name for name in QUANTITIES if name.split("_")[0] in edges]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MeasurementError(f"{deck_name}: the output settled but {', '.join(missing)} failed")
    derate = ctx.conventions.slew_derate_from_library
    point = {name: values[name] / NS / (derate if name.endswith("_slew") else 1.0) for name in wanted}
    for edge in edges:
        span = point[f"{edge}_delay"] + point[f"{edge}_slew"]
        if span <= 0:
            raise MeasurementError(f"{deck_name}: {edge} delay plus slew of {span:.4g} ns is not positive")
        if WINDOW_FACTOR * span > (window - ramp / 2) / NS:
            raise WindowTooShort(
                f"{deck_name}: the output at {load_pf} pF needs a window of {WINDOW_FACTOR * span:.4g} ns, "
                f"longer than the {(window - ramp / 2) / NS:.4g} ns given"
            )
    return point


def states_before(arc, side):
    """Cell state before each timed output edge of a point's deck, for its leakage."""
    if arc.timing_type == "clear":
        return {"fall": dict(side, RESET_B=1, Q=1)}
    return {"rise": dict({"CLK": 0, "D": 1, "Q": 0}, **side), "fall": dict({"CLK": 0, "D": 0, "Q": 1}, **side)}


def point_energies(ctx, values, arc, side, times, deck_name):
    """Internal energy in pJ of each timed output edge of one point.

    Each is the supply energy over the edge's energy window, less the leakage of the state
    before the edge over the window and, on the rise, less vdd times the charge that the load
    drew. Both integrals run over the same time points, so at C_max, where the load takes
    thirty times the cell's own energy, their step errors cancel instead of adding.
    """
    energies = {}
    for edge, before in states_before(arc, side).items():
        start, stop = getattr(times, f"{edge}_energy")
        missing = [name for name in (f"{edge}_supply", f"{edge}_load") if name not in values]
        if missing:
            raise MeasurementError(f"{deck_name}: {', '.join(missing)} missing")
        leakage = ctx.leakage_w(before) * (stop - start)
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


def measure_points(ctx, arc, points, store, tag, sides=None):
    """Figures at (slew, load) points, slowest over the side states that each has run.

    sides gives the side indices to run at a point, all of them where it gives none, and a
    point of store runs only the side states that it lacks. Each point is one copy in its own
    deck. A point whose edge does not complete inside its window is run again with the window
    doubled, at most WINDOW_DOUBLINGS times. A point whose measured output edge turns out
    faster than its step allowed is run again with the step that the edge sets, at most
    STEP_RERUNS times.
    """
    every = tuple(range(len(arc.side_states)))
    pending = {}
    for slew, load in sorted(set(points)):
        have = store[(slew, load)]["side_indices"] if (slew, load) in store else ()
        chosen = (sides or {}).get((slew, load), every)
        if not set(chosen) <= set(every):
            raise MeasurementError(f"{arc.related} to {arc.output}: no side states {sorted(set(chosen) - set(every))}")
        for side_index in chosen:
            if side_index not in have:
                step = max_step_s(slew, estimated_output_edge_ns(ctx, store, load))
                pending[(side_index, slew, load)] = Trial(arc.side_states[side_index], step)

    build, frame = deck_builder(arc)
    found = {}
    while pending:
        decks, attempts, plans = {}, {}, {}
        for (side_index, slew, load), trial in pending.items():
            window = window_s(ctx, slew, load, store) * 2 ** trial.doublings
            name = point_name(tag, side_index, slew, load, trial)
            decks[name] = build(ctx, arc, trial.side, slew, load, window, trial.max_step, trial.doublings)
            attempts[name] = trial.doublings
            plans[name] = ((side_index, slew, load), trial, window)
        results = ctx.run(decks, item=tag, attempts=attempts)

        again = {}
        for name, (key, trial, window) in plans.items():
            side_index, slew, load = key
            where = f"{ctx.runs / name}"
            times = frame(ctx, slew, window, trial.doublings)
            try:
                point = read_point(ctx, results[name], load, window, where, times.ramp, arc.edges)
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
                # The edge of the rerun moves a little with its own step, so the rerun takes a
                # step somewhat finer than the one that this edge sets
                again[key] = replace(trial, max_step=needed * RERUN_STEP_SHARE, step_reruns=trial.step_reruns + 1)
                continue

            point.update(point_energies(ctx, results[name], arc, trial.side, times, where))
            point["window_doublings"] = trial.doublings
            point["step_reruns"] = trial.step_reruns
            found.setdefault((slew, load), {})[side_index] = point
        pending = again

    for key, side_points in found.items():
        if key in store:
            side_points.update(zip(store[key]["side_indices"], store[key]["sides"]))
        indices = sorted(side_points)
        store[key] = slowest_over_sides(arc, [side_points[index] for index in indices], indices)
    return len(found)


def slowest_over_sides(arc, points, indices=None):
    """Largest delay and slew over the side states run, as an arc without a when condition
    holds, and the mean energy of the side states that each when condition of the output
    group bills, where every one of them ran.

    The points come in the order of indices, all of the arc's side states where it is None,
    and each is kept under sides.
    """
    indices = list(range(len(arc.side_states))) if indices is None else list(indices)
    if len(points) != len(indices) or not points:
        raise MeasurementError(f"{arc.related} to {arc.output}: {len(points)} side points for side states "
                               f"{indices}")
    if len(set(indices)) != len(indices) or not all(0 <= index < len(arc.side_states) for index in indices):
        raise MeasurementError(f"{arc.related} to {arc.output}: side states {indices} are not distinct states "
                               f"of the {len(arc.side_states)} that the arc has")
    merged = {quantity: max(point[quantity] for point in points) for quantity in quantities(arc)}
    for when in arc.power_whens:
        billing = [index for index, side in enumerate(arc.side_states) if arc.power_when(side) == when]
        if not billing:
            raise MeasurementError(f"{arc.related} to {arc.output}: no side state is billed on when {when!r}")
        if not set(billing) <= set(indices):
            continue
        billed = [points[indices.index(index)] for index in billing]
        for edge in arc.edges:
            merged[energy_key(edge, when)] = sum(point[f"{edge}_energy"] for point in billed) / len(billed)
    for count in ("window_doublings", "step_reruns"):
        merged[count] = max(point[count] for point in points)
    merged["sides"] = points
    merged["side_indices"] = indices
    return merged


def slowest_sides(arc, store, corners):
    """Side indices that give the largest delay or slew at one of the corners, each point of
    which ran every side state."""
    chosen = set()
    for corner in corners:
        point = store[corner]
        for quantity in quantities(arc):
            values = [side[quantity] for side in point["sides"]]
            chosen.add(point["side_indices"][values.index(max(values))])
    return tuple(sorted(chosen))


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


def within_cmax(slowest, target):
    """True where a slowest slew lies inside CMAX_BAND of target."""
    return CMAX_BAND[0] * target <= slowest <= CMAX_BAND[1] * target


def check_cmax(cell, cmax, column, target):
    """The grid's own runs at C_max: the largest input slew's must give the slew that defined
    C_max, and no input slew's may pass target. column runs from the least input slew."""
    if not within_cmax(column[-1], target):
        raise MeasurementError(f"{cell}: the grid run at C_max {cmax} pF gives a slowest slew of "
                               f"{column[-1]:.6g} ns, outside {CMAX_BAND[0] * target:.6g} to "
                               f"{CMAX_BAND[1] * target:.6g} ns")
    if max(column) > target:
        raise MeasurementError(f"{cell}: at C_max {cmax} pF an input slew gives a slowest slew of "
                               f"{max(column):.6g} ns, past {target} ns")
    return column[-1]


def closest_under(slowest, limit):
    """The largest load whose slowest slew stays within limit, and the least load past it."""
    under = [(load, slew) for load, slew in slowest if slew <= limit]
    over = [(load, slew) for load, slew in slowest if slew > limit]
    return (max(under) if under else None), (min(over) if over else None)


def approach_load(slowest, under, over, aim):
    """Secant through the two runs nearest aim in slew, kept inside the bracket of under and
    over; the middle of the bracket where the secant leaves it."""
    (load_a, slew_a), (load_b, slew_b) = sorted(slowest, key=lambda point: (abs(point[1] - aim), point[0]))[:2]
    if slew_a != slew_b:
        load = load_a + (aim - slew_a) * (load_b - load_a) / (slew_b - slew_a)
        if under[0] < load < over[0]:
            return load
    return 0.5 * (under[0] + over[0])


def find_cmax(ctx, arc, store):
    """The largest load at which the slower output edge, at the largest input slew, lies inside
    CMAX_BAND of default_max_transition.

    C_max is a load that ran, never one interpolated between runs, so the grid's corner point
    is that very run. The band stays 0.1% under the limit because the C_max column can peak at
    a middle input slew, by up to 0.02% over the largest input slew's figure in the runs of
    Throughput, 11. Each approach aims at the middle of the band, since runs of nearly equal
    loads differ by a few parts in 1e5.
    """
    slew = ctx.conventions.default_max_transition
    target = ctx.conventions.default_max_transition

    def slowest():
        return sorted((load, max(store[(s, load)][f"{edge}_slew"] for edge in arc.edges))
                      for (s, load) in store if s == slew)

    # Bracket
    loads = list(CMAX_LOADS_PF)
    estimate = None
    for _ in range(CMAX_EXTENSIONS):
        measure_points(ctx, arc, [(slew, load) for load in loads], store, "cmax")
        estimate = crossing_load(slowest(), target)
        if estimate is not None:
            break
        loads = [loads[-1] * 2, loads[-1] * 4]
    if estimate is None:
        raise MeasurementError(f"{ctx.cell.name}: output slew never reaches {target} ns up to {loads[-1]} pF")

    # Close in from below
    limit = CMAX_BAND[1] * target
    measure_points(ctx, arc, [(slew, round(estimate * factor, 6)) for factor in CMAX_NEAR], store, "cmax")
    for _ in range(CMAX_APPROACHES):
        under, over = closest_under(slowest(), limit)
        if under is None or over is None:
            raise MeasurementError(f"{ctx.cell.name}: C_max bracket lost near {estimate:.4g} pF")
        if within_cmax(under[1], target):
            return under[0], slowest()
        aimed = round(approach_load(slowest(), under, over, CMAX_AIM * target), 6)
        if not under[0] < aimed < over[0]:
            break
        measure_points(ctx, arc, [(slew, aimed)], store, "cmax")
    under, _ = closest_under(slowest(), limit)
    if under is None or not within_cmax(under[1], target):
        raise MeasurementError(f"{ctx.cell.name}: no load with a slowest slew of {CMAX_BAND[0] * target:.6g} to "
                               f"{limit:.6g} ns after {CMAX_APPROACHES} approaches near {estimate:.4g} pF")
    return under[0], slowest()


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table(store, index_1, index_2, quantity):
    return [[store[(slew, load)][quantity] for load in index_2] for slew in index_1]


def job_tag(arc, item):
    """Job and tally name of an item; the clocked arc keeps the bare name."""
    return item if arc.timing_type != "clear" else f"clear-{item}"


def centre_misses(ctx, arc, store, index_1, index_2):
    """Grid cells whose centre the lookup misses by more than REFINE_SHARE of the bound.

    A centre runs only the side states that were slowest at one of its cell's four corners, so
    a table of energy is checked there only for a when state all of whose side states ran.
    """
    centres_1 = grid.centres(index_1)
    centres_2 = grid.centres(index_2)
    sides = {}
    for i, x in enumerate(centres_1):
        for j, y in enumerate(centres_2):
            corners = [(index_1[a], index_2[b]) for a in (i, i + 1) for b in (j, j + 1)]
            sides[(x, y)] = slowest_sides(arc, store, corners)
    measure_points(ctx, arc, list(sides), store, job_tag(arc, "centre"), sides)

    tables = {quantity: table(store, index_1, index_2, quantity) for quantity in tables_of(arc)}
    misses, worst = [], []
    for i, x in enumerate(centres_1):
        for j, y in enumerate(centres_2):
            cell_worst = 0.0
            for quantity in tables:
                if quantity not in store[(x, y)]:
                    continue
                measured = store[(x, y)][quantity]
                looked_up = grid.bilinear(index_1, index_2, tables[quantity], x, y)
                error = abs(looked_up - measured)
                floor = grid.ERROR_NS if quantity in QUANTITIES else grid.ERROR_PJ
                share = error / grid.allowed_error(measured, floor)
                cell_worst = max(cell_worst, share)
                worst.append({"slew": x, "load": y, "quantity": quantity,
                              "measured": measured, "lookup": looked_up, "share": share})
            if cell_worst > grid.REFINE_SHARE:
                misses.append((cell_worst, i, j))
    return misses, tables, max(worst, key=lambda item: item["share"])


def characterise_arc(ctx, arc, cmax=None):
    """Tables of one arc over the delay grid; C_max is searched unless the output's is given.

    A clear shares the load index of its output's clocked arc, whose C_max sets max_capacitance,
    so its slowest slew at C_max is recorded but not held to default_max_transition.
    """
    store = {}
    if cmax is None:
        cmax, cmax_points = find_cmax(ctx, arc, store)
    else:
        cmax_points = []

    index_1 = grid.geometric(grid.FIRST_SLEW_NS, ctx.conventions.default_max_transition)
    index_2 = grid.geometric(grid.FIRST_LOAD_PF, cmax)
    added = {1: 0, 2: 0}
    rounds = []
    while True:
        # Row by row from the smallest slew, so that every later point finds a measured output
        # edge at or below its own load to set its step, and the two rows below it to set its
        # window
        for x in index_1:
            measure_points(ctx, arc, [(x, y) for y in index_2], store, job_tag(arc, "grid"))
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

    column = [max(store[(x, cmax)][f"{edge}_slew"] for edge in arc.edges) for x in index_1]
    slowest = column[-1]
    if cmax_points:
        check_cmax(ctx.cell.name, cmax, column, ctx.conventions.default_max_transition)

    return {
        "related_pin": arc.related,
        "output": arc.output,
        "timing_type": arc.timing_type,
        "timing_sense": arc.sense,
        "side_states": list(arc.side_states),
        "power_whens": list(arc.power_whens),
        "index_1": index_1,
        "index_2": index_2,
        "tables": tables,
        "cmax_pf": cmax,
        "cmax_points": cmax_points,
        "cmax_slowest_slew_ns": slowest,
        "cmax_column_slew_ns": max(column),
        "refinement": rounds,
        "remaining_misses": len(misses),
        "points": len(store),
        "points_with_window_doublings": sum(point["window_doublings"] > 0 for point in store.values()),
        "points_with_step_reruns": sum(point["step_reruns"] > 0 for point in store.values()),
    }
