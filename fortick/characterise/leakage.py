# ------------------------------------------------------------------------------
# leakage.py   Leakage power in every reachable state
# ------------------------------------------------------------------------------

import math

from fortick.cells import when_text
from fortick.characterise.context import NS
from fortick.characterise.sequence import Schedule
from fortick.spice import measure_find, spice_number

RAMP_NS     = 0.05
STEP_NS     = 1.0
NANOWATT    = 1e-9
SETTLED     = 0.1


class LeakageError(RuntimeError):
    pass


def flop_sequence(schedule, state, ramp, step, start=0.0):
    """Clock Q in, then set the clock and data levels of the state."""
    schedule.at(start + step, ramp, D=state["Q"])
    schedule.at(start + 2 * step, ramp, CLK=1)
    schedule.at(start + 3 * step, ramp, CLK=state["CLK"])
    schedule.at(start + 4 * step, ramp, D=state["D"])
    return start + 4 * step


def clear_flop_sequence(schedule, state, ramp, step):
    """Release the clear, clock Q in, set the clock and data, then assert the clear where the
    state has it low."""
    schedule.at(step, ramp, RESET_B=1)
    last = flop_sequence(schedule, state, ramp, step, start=step) + step
    schedule.at(last, ramp, RESET_B=state["RESET_B"])
    return last


SEQUENCES = {"flop": flop_sequence, "flop_clear": clear_flop_sequence}


def copy_nets(ctx, copy, inputs):
    suffix = f"_{copy}"
    power = f"vpwr{suffix}"
    nets = ctx.supply_nets(power=power)
    nets.update({pin: f"{pin.lower()}{suffix}" for pin in inputs})
    for output in ctx.cell.outputs:
        nets[output] = f"{output.lower()}{suffix}"
    return power, nets


def probed_nodes(ctx):
    """Internal nets and outputs; measures go by position, as the kit's netlists put # in names."""
    return ctx.internal_nodes + [output.lower() for output in ctx.cell.outputs]


def probes(ctx, copy):
    """Measure name and voltage of every probed node of one copy."""
    for number, node in enumerate(probed_nodes(ctx)):
        probe = f"x{copy}.{node}" if node in ctx.internal_nodes else f"{node}_{copy}"
        yield f"node_{copy}_{number}", f"v({probe})"


# ------------------------------------------------------------------------------
# State setting
# ------------------------------------------------------------------------------

def state_deck(ctx, states):
    """Transient that sets each copy's state and reports every node it then holds."""
    ramp, step = RAMP_NS * NS, STEP_NS * NS
    body, last = [], 0.0
    for copy, state in enumerate(states):
        inputs = {pin: 0 for pin in ctx.cell.inputs}
        schedule = Schedule(ctx.vdd, inputs, suffix=f"_{copy}")
        last = max(last, SEQUENCES[ctx.cell.kind](schedule, state, ramp, step))
        body += schedule.lines()
        power, nets = copy_nets(ctx, copy, inputs)
        body.append(f"v{power} {power} 0 {ctx.vdd:g}")
        body.append(ctx.instance(copy, nets))

    settled = last + step
    measures = [measure_find(name, voltage, settled)
                for copy in range(len(states)) for name, voltage in probes(ctx, copy)]
    deck = ctx.deck("leakage_state", f"{len(states)} states set", body, measures, settled + step, 0.01 * NS)
    return deck


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def leakage_deck(ctx, states, held):
    """Operating point of each copy, started from the node voltages of its set state."""
    body, measures = [], []
    for copy, state in enumerate(states):
        inputs = {pin: state[pin] for pin in ctx.cell.inputs}
        power, nets = copy_nets(ctx, copy, inputs)
        body.append(f"v{power} {power} 0 {ctx.vdd:g}")
        for pin, level in inputs.items():
            body.append(f"v{nets[pin]} {nets[pin]} 0 {level * ctx.vdd:g}")
        body.append(ctx.instance(copy, nets))
        for node in ctx.internal_nodes:
            body.append(f".nodeset v(x{copy}.{node})={spice_number(held[copy][node])}")
        for output in ctx.cell.outputs:
            name = output.lower()
            body.append(f".nodeset v({name}_{copy})={spice_number(held[copy][name])}")
        measures += [f".meas dc {name} find {voltage} at=0" for name, voltage in probes(ctx, copy)]
        measures.append(f".meas dc current_{copy} find i(v{power}) at=0")
    return ctx.deck("leakage", f"{len(states)} states", body, measures, 1.0, 1.0)


def characterise(ctx):
    states = ctx.cell.leakage_states()
    nodes = probed_nodes(ctx)
    where = "after the state sequence"

    values = next(iter(ctx.run({"leakage-states": state_deck(ctx, states)}, item="leakage").values()))
    held = [node_levels(values, copy, nodes, state, where) for copy, state in enumerate(states)]
    for state, levels in zip(states, held):
        check_outputs(state, output_levels(levels, ctx.cell.outputs), ctx.vdd, where)

    values = next(iter(ctx.run({"leakage": leakage_deck(ctx, states, held)}, item="leakage").values()))
    rows = operating_points(values, states, held, nodes, ctx.cell.outputs, ctx.vdd)
    for row in rows:
        row["when"] = ctx.cell.state_when(row["state"])
    return {"states": rows, "cell_leakage_power_nw": mean_power(rows), "gmin": 1e-15}


# ------------------------------------------------------------------------------
# Checks and results
# ------------------------------------------------------------------------------

def reading(values, name, state, where):
    try:
        value = float(values[name])
    except KeyError:
        raise LeakageError(f"leakage state {when_text(state)}: measure {name} is missing {where}") from None
    except (TypeError, ValueError):
        raise LeakageError(f"leakage state {when_text(state)}: measure {name} reads {values[name]!r} "
                           f"{where}, not a number") from None
    if not math.isfinite(value):
        raise LeakageError(f"leakage state {when_text(state)}: measure {name} reads {value} {where}")
    return value


def node_levels(values, copy, nodes, state, where):
    return {node: reading(values, f"node_{copy}_{number}", state, where) for number, node in enumerate(nodes)}


def output_levels(levels, outputs):
    """Each output pin's voltage, from the node levels where outputs go by their net names."""
    return {output: levels[output.lower()] for output in outputs}


def check_outputs(state, levels, vdd, where):
    for output, level in levels.items():
        if abs(level - state[output] * vdd) > SETTLED * vdd:
            raise LeakageError(f"leakage state {when_text(state)}: {output} sits at {level:.3g} V {where}")


def rail(level, vdd):
    """The rail voltage that level sits within a tenth of vdd of, else None."""
    for voltage in (0.0, vdd):
        if abs(level - voltage) <= SETTLED * vdd:
            return voltage
    return None


def check_nodes(state, held, levels, vdd):
    """Every node that the state sequence left on a rail must sit on the same rail at the operating point.

    A node left farther than a tenth of vdd from both rails, between them or pushed past one
    by coupling, is a stack node between series devices that are both off. Its level drifts
    with leakage, so it is not judged.
    """
    moved = []
    for node, before in held.items():
        start = rail(before, vdd)
        if start is None:
            continue
        if node not in levels:
            raise LeakageError(f"leakage state {when_text(state)}: no level of {node} at the operating point")
        after = levels[node]
        if abs(after - start) > SETTLED * vdd:
            moved.append(f"{node} held {before:.3g} V after the state sequence and sits at {after:.3g} V")
    if moved:
        raise LeakageError(f"leakage state {when_text(state)}: " + "; ".join(moved) + " at the operating point")


def state_power(state, current, vdd):
    """Power in nW that the supply delivers; ngspice gives a delivered current a negative sign."""
    power = -current * vdd / NANOWATT
    if power <= 0:
        raise LeakageError(f"leakage state {when_text(state)}: supply delivers {power:.4g} nW")
    return power


def operating_points(values, states, held, nodes, outputs, vdd):
    rows = []
    for copy, state in enumerate(states):
        where = "at the operating point"
        levels = node_levels(values, copy, nodes, state, where)
        check_nodes(state, held[copy], levels, vdd)
        check_outputs(state, output_levels(levels, outputs), vdd, where)
        current = reading(values, f"current_{copy}", state, where)
        rows.append({"when": when_text(state), "state": state, "power_nw": state_power(state, current, vdd)})
    return rows


def mean_power(rows):
    if not rows:
        raise LeakageError("no leakage state was measured")
    return sum(row["power_nw"] for row in rows) / len(rows)
