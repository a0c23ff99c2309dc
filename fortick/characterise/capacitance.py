# ------------------------------------------------------------------------------
# capacitance.py   Input pin capacitance by charge over swing
# ------------------------------------------------------------------------------

from fortick.characterise import grid
from fortick.characterise.context import NS, PF
from fortick.characterise.sequence import Schedule
from fortick.spice import measure_integral

STEP_NS   = 1.0
SETTLE_NS = 0.3


class CapacitanceError(RuntimeError):
    pass


def flop_plans(cell):
    """Each pin's quiet state: CLK toggles with D equal to Q, D toggles with CLK high."""
    return {
        "CLK": {"initial": {"CLK": 0, "D": 0}, "prepare": [("CLK", 1), ("CLK", 0)]},
        "D":   {"initial": {"CLK": 0, "D": 0}, "prepare": [("CLK", 1), (None, None)]},
    }


PLANS = {"flop": flop_plans}


def middle_slew(conventions):
    slews = grid.geometric(grid.FIRST_SLEW_NS, conventions.default_max_transition)
    return slews[len(slews) // 2]


def capacitance_deck(ctx, slew_ns):
    plans = PLANS[ctx.cell.kind](ctx.cell)
    ramp = ctx.ramp_time(slew_ns)
    step = max(STEP_NS * NS, 4 * ramp)
    settle = max(SETTLE_NS * NS, ramp)
    body, measures, edges = [], [], {}

    for copy, (pin, plan) in enumerate(sorted(plans.items())):
        suffix = f"_{copy}"
        schedule = Schedule(ctx.vdd, plan["initial"], suffix=suffix)
        time = step
        for prepared_pin, level in plan["prepare"]:
            if prepared_pin is not None:
                schedule.at(time, ramp, **{prepared_pin: level})
            time += step
        rise, fall = time, time + step
        schedule.at(rise, ramp, **{pin: 1})
        schedule.at(fall, ramp, **{pin: 0})
        body += schedule.lines()

        nets = ctx.supply_nets()
        nets.update({name: schedule.net(name) for name in plan["initial"]})
        for output in ctx.cell.outputs:
            nets[output] = f"{output.lower()}{suffix}"
        body.append(ctx.instance(copy, nets))

        source = schedule.sources[pin].name
        for edge, mid in (("rise", rise), ("fall", fall)):
            measures.append(measure_integral(f"charge_{pin.lower()}_{edge}", f"i(v{source})",
                                             mid - ramp / 2 - 0.01 * NS, mid + ramp / 2 + settle))
        edges[pin] = (rise, fall)

    stop = max(fall for _, fall in edges.values()) + step
    max_step = max(1e-12, min(ramp / 20, 10e-12))
    deck = ctx.deck("capacitance", f"charge over swing at slew {slew_ns:g} ns", body, measures, stop, max_step)
    return deck, sorted(plans)


def characterise(ctx):
    slew = middle_slew(ctx.conventions)
    deck, pins = capacitance_deck(ctx, slew)
    values = ctx.run({f"capacitance-{slew * 1000:.4g}ps": deck})
    values = next(iter(values.values()))
    return {"slew_ns": slew, "pins": pins_from_charges(values, pins, ctx.vdd)}


def pins_from_charges(values, pins, vdd):
    """Rise, fall and mean capacitance in pF from the source charges in coulombs."""
    result = {}
    for pin in pins:
        rise = -values[f"charge_{pin.lower()}_rise"] / vdd / PF
        fall = values[f"charge_{pin.lower()}_fall"] / vdd / PF
        if rise <= 0 or fall <= 0:
            raise CapacitanceError(f"pin {pin}: charge over swing gives {rise:.4g} and {fall:.4g} pF")
        result[pin] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
    return result
