# ------------------------------------------------------------------------------
# capacitance.py   Input pin capacitance between the slew thresholds
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from fortick.characterise import grid
from fortick.characterise.context import NS, PF
from fortick.characterise.sequence import Schedule
from fortick.spice import measure_find, measure_integral, spice_number

STEP_NS        = 1.0
STEPS_PER_RAMP = 50
RAIL_SHARE     = 0.1
LEVEL_SHARE    = 1e-3
DIRECTIONS     = ("rise", "fall")


class CapacitanceError(RuntimeError):
    pass


def flop_plans(cell):
    """Each pin's quiet state: CLK toggles with D equal to Q, D toggles with CLK high."""
    return {
        "CLK": {"initial": {"CLK": 0, "D": 0}, "prepare": [("CLK", 1), ("CLK", 0)]},
        "D":   {"initial": {"CLK": 0, "D": 0}, "prepare": [("CLK", 1), (None, None)]},
    }


def clear_flop_plans(cell):
    """As the flop with the clear released, and RESET_B toggling with Q already low."""
    released = [("RESET_B", 1)]
    return {
        "CLK":     {"initial": {"CLK": 0, "D": 0, "RESET_B": 0}, "prepare": released + [("CLK", 1), ("CLK", 0)]},
        "D":       {"initial": {"CLK": 0, "D": 0, "RESET_B": 0}, "prepare": released + [("CLK", 1), (None, None)]},
        "RESET_B": {"initial": {"CLK": 0, "D": 0, "RESET_B": 0}, "prepare": [(None, None)]},
    }


PLANS = {"flop": flop_plans, "flop_clear": clear_flop_plans}


def middle_slew(conventions):
    slews = grid.geometric(grid.FIRST_SLEW_NS, conventions.default_max_transition)
    return slews[len(slews) // 2]


# ------------------------------------------------------------------------------
# Edges and their windows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    """One measured pin edge, with its threshold window and the quiet time around it."""

    pin:       str
    direction: str
    source:    str
    node:      str
    start:     float
    stop:      float
    levels:    tuple
    quiet:     tuple
    outputs:   tuple

    @property
    def name(self):
        return f"{self.pin.lower()}_{self.direction}"

    @property
    def span(self):
        return abs(self.levels[1] - self.levels[0])

    @property
    def where(self):
        return f"pin {self.pin}, {self.direction} edge"


def slew_thresholds(conventions, direction):
    return (getattr(conventions, f"slew_lower_threshold_pct_{direction}"),
            getattr(conventions, f"slew_upper_threshold_pct_{direction}"))


def threshold_window(mid, ramp_time, direction, thresholds, vdd):
    """Times and levels at which an ideal ramp centred on mid passes its two thresholds, in time order."""
    if direction not in DIRECTIONS:
        raise CapacitanceError(f"edge direction {direction!r} is neither rise nor fall")
    lower, upper = thresholds
    if not 0 < lower < upper < 100:
        raise CapacitanceError(f"slew thresholds {lower:g}% and {upper:g}% do not lie in order between the rails")

    begin = mid - ramp_time / 2
    if direction == "rise":
        first, second = lower, upper
        times = (begin + lower / 100 * ramp_time, begin + upper / 100 * ramp_time)
    else:
        first, second = upper, lower
        times = (begin + (1 - upper / 100) * ramp_time, begin + (1 - lower / 100) * ramp_time)
    return times, (first / 100 * vdd, second / 100 * vdd)


def source_ramps(source):
    """Start, end and direction of every ramp of a PWL source."""
    ramps = []
    for (before, low), (after, high) in zip(source.points, source.points[1:]):
        if high != low:
            ramps.append((before, after, "rise" if high > low else "fall"))
    return ramps


def measured_edge(pin, direction, mid, ramp_time, thresholds, vdd, schedule, outputs, run_stop):
    """The edge of pin centred on mid; refused where its window is cut off by the run or another edge."""
    (start, stop), levels = threshold_window(mid, ramp_time, direction, thresholds, vdd)
    where = f"pin {pin}, {direction} edge"
    if start < 0 or stop > run_stop:
        raise CapacitanceError(f"{where}: window {start / NS:.4g} to {stop / NS:.4g} ns is cut off by "
                               f"the run of {run_stop / NS:.4g} ns")

    own, later = None, []
    for name, source in schedule.sources.items():
        for begin, end, sense in source_ramps(source):
            if name == pin and sense == direction and begin <= start and end >= stop:
                own = begin
            elif begin < stop and end > start:
                raise CapacitanceError(f"{where}: window {start / NS:.4g} to {stop / NS:.4g} ns is cut off by "
                                       f"an edge of {name} from {begin / NS:.4g} to {end / NS:.4g} ns")
            elif begin >= stop:
                later.append(begin)
    if own is None:
        raise CapacitanceError(f"{where}: the source has no {direction} ramp across "
                               f"{start / NS:.4g} to {stop / NS:.4g} ns")

    source = schedule.sources[pin]
    return Edge(pin, direction, source.name, source.node, start, stop, levels,
                (own, min(later, default=run_stop)), tuple(outputs))


def measure_extreme(name, kind, expression, start, stop):
    return f".meas tran {name} {kind} {expression} from={spice_number(start)} to={spice_number(stop)}"


def edge_measures(edge):
    """Charge between the thresholds, the pin level at both ends, and each output's range.

    The window follows from the ideal ramp that drives the pin. ngspice ends an integral at
    the stop time without a word, but fails a level found past it, so both ends are found.
    """
    lines = [
        measure_integral(f"charge_{edge.name}", f"i(v{edge.source})", edge.start, edge.stop),
        measure_find(f"first_{edge.name}", f"v({edge.node})", edge.start),
        measure_find(f"second_{edge.name}", f"v({edge.node})", edge.stop),
    ]
    for output, net in edge.outputs:
        lines.append(measure_extreme(f"high_{output.lower()}_{edge.name}", "max", f"v({net})", *edge.quiet))
        lines.append(measure_extreme(f"low_{output.lower()}_{edge.name}", "min", f"v({net})", *edge.quiet))
    return lines


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def capacitance_deck(ctx, slew_ns):
    plans = PLANS[ctx.cell.kind](ctx.cell)
    ramp = ctx.ramp_time(slew_ns)
    step = max(STEP_NS * NS, 4 * ramp)
    body, copies = [], []

    for copy, (pin, plan) in enumerate(sorted(plans.items())):
        suffix = f"_{copy}"
        schedule = Schedule(ctx.vdd, plan["initial"], suffix=suffix)
        time = step
        for prepared_pin, level in plan["prepare"]:
            if prepared_pin is not None:
                schedule.at(time, ramp, **{prepared_pin: level})
            time += step
        schedule.at(time, ramp, **{pin: 1})
        schedule.at(time + step, ramp, **{pin: 0})
        body += schedule.lines()

        nets = ctx.supply_nets()
        nets.update({name: schedule.net(name) for name in plan["initial"]})
        outputs = [(output, f"{output.lower()}{suffix}") for output in ctx.cell.outputs]
        nets.update(outputs)
        body.append(ctx.instance(copy, nets))
        copies.append((pin, schedule, outputs, time))

    stop = max(rise for *_, rise in copies) + 2 * step
    edges = []
    for pin, schedule, outputs, rise in copies:
        for direction, mid in (("rise", rise), ("fall", rise + step)):
            edges.append(measured_edge(pin, direction, mid, ramp, slew_thresholds(ctx.conventions, direction),
                                       ctx.vdd, schedule, outputs, stop))

    # The window spans three fifths of a ramp. Fifty steps a ramp keep the charge within 0.05%
    # of a run at 1 ps, where twenty read the rise of D 0.4% high.
    measures = [line for edge in edges for line in edge_measures(edge)]
    max_step = max(1e-12, min(ramp / STEPS_PER_RAMP, 10e-12))
    deck = ctx.deck("capacitance", f"charge between the slew thresholds at slew {slew_ns:g} ns",
                    body, measures, stop, max_step)
    return deck, edges


def characterise(ctx):
    slew = middle_slew(ctx.conventions)
    deck, edges = capacitance_deck(ctx, slew)
    values = ctx.run({f"capacitance-{slew * 1000:.4g}ps": deck}, item="capacitance")
    values = next(iter(values.values()))
    return {"slew_ns": slew, "pins": pins_from_charges(values, edges, ctx.vdd)}


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def reading(values, name, edge):
    try:
        value = float(values[name])
    except KeyError:
        raise CapacitanceError(f"{edge.where}: measure {name} is missing") from None
    except (TypeError, ValueError):
        raise CapacitanceError(f"{edge.where}: measure {name} reads {values[name]!r}, not a number") from None
    if not math.isfinite(value):
        raise CapacitanceError(f"{edge.where}: measure {name} reads {value}")
    return value


def check_window(values, edge, vdd):
    """The pin must sit on its thresholds at both ends of the window."""
    for end, time, level in (("first", edge.start, edge.levels[0]), ("second", edge.stop, edge.levels[1])):
        seen = reading(values, f"{end}_{edge.name}", edge)
        if abs(seen - level) > LEVEL_SHARE * vdd:
            raise CapacitanceError(f"{edge.where}: pin sits at {seen:.4g} V at {time / NS:.4g} ns, "
                                   f"not on its threshold of {level:.4g} V")


def check_outputs(values, edge, vdd):
    """Each output must stay within a tenth of vdd of one rail from the edge to the next edge."""
    for output, _ in edge.outputs:
        high = reading(values, f"high_{output.lower()}_{edge.name}", edge)
        low = reading(values, f"low_{output.lower()}_{edge.name}", edge)
        near_ground = high <= RAIL_SHARE * vdd and low >= -RAIL_SHARE * vdd
        near_supply = low >= (1 - RAIL_SHARE) * vdd and high <= (1 + RAIL_SHARE) * vdd
        if not (near_ground or near_supply):
            raise CapacitanceError(f"{edge.where}: {output} moves between {low:.4g} and {high:.4g} V, "
                                   f"so the edge changed the cell state")


def pins_from_charges(values, edges, vdd):
    """Rise, fall and mean capacitance in pF of each pin, from the source charges in coulombs."""
    if not edges:
        raise CapacitanceError("no pin edge was measured")
    figures = {}
    for edge in edges:
        check_window(values, edge, vdd)
        check_outputs(values, edge, vdd)

        # ngspice counts a source current positive where it flows in at the plus terminal
        charge = reading(values, f"charge_{edge.name}", edge)
        delivered = -charge if edge.direction == "rise" else charge
        capacitance = delivered / edge.span / PF
        if capacitance <= 0:
            raise CapacitanceError(f"{edge.where}: charge between the thresholds gives {capacitance * 1000:.4g} fF")

        pin = figures.setdefault(edge.pin, {})
        if edge.direction in pin:
            raise CapacitanceError(f"{edge.where}: measured twice")
        pin[edge.direction] = capacitance

    result = {}
    for name, pin in figures.items():
        missing = [direction for direction in DIRECTIONS if direction not in pin]
        if missing:
            raise CapacitanceError(f"pin {name}: no {' or '.join(missing)} edge measured")
        result[name] = {"rise_capacitance": pin["rise"], "fall_capacitance": pin["fall"],
                        "capacitance": (pin["rise"] + pin["fall"]) / 2}
    return result
