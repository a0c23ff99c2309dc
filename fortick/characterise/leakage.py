# ------------------------------------------------------------------------------
# leakage.py   Leakage power in every reachable state
# ------------------------------------------------------------------------------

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


def flop_sequence(schedule, state, ramp, step):
    """Clock Q in, then set the clock and data levels of the state."""
    schedule.at(step, ramp, D=state["Q"])
    schedule.at(2 * step, ramp, CLK=1)
    schedule.at(3 * step, ramp, CLK=state["CLK"])
    schedule.at(4 * step, ramp, D=state["D"])
    return 4 * step


SEQUENCES = {"flop": flop_sequence}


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
    measures = []
    for copy in range(len(states)):
        for number, node in enumerate(probed_nodes(ctx)):
            probe = f"x{copy}.{node}" if node in ctx.internal_nodes else f"{node}_{copy}"
            measures.append(measure_find(f"node_{copy}_{number}", f"v({probe})", settled))
    deck = ctx.deck("leakage_state", f"{len(states)} states set", body, measures, settled + step, 0.01 * NS)
    return deck


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def leakage_deck(ctx, states, nodes):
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
            body.append(f".nodeset v(x{copy}.{node})={spice_number(nodes[copy][node])}")
        for output in ctx.cell.outputs:
            name = output.lower()
            body.append(f".nodeset v({name}_{copy})={spice_number(nodes[copy][name])}")
            measures.append(f".meas dc level_{copy}_{name} find v({name}_{copy}) at=0")
        measures.append(f".meas dc current_{copy} find i(v{power}) at=0")
    return ctx.deck("leakage", f"{len(states)} states", body, measures, 1.0, 1.0)


def characterise(ctx):
    states = ctx.cell.leakage_states()
    values = next(iter(ctx.run({"leakage-states": state_deck(ctx, states)}).values()))
    nodes = [{node: values[f"node_{copy}_{number}"] for number, node in enumerate(probed_nodes(ctx))}
             for copy in range(len(states))]
    for copy, state in enumerate(states):
        check_outputs(ctx, state, {output: nodes[copy][output.lower()] for output in ctx.cell.outputs},
                      "after the state sequence")

    values = next(iter(ctx.run({"leakage": leakage_deck(ctx, states, nodes)}).values()))
    rows = []
    for copy, state in enumerate(states):
        check_outputs(ctx, state, {output: values[f"level_{copy}_{output.lower()}"] for output in ctx.cell.outputs},
                      "at the operating point")
        power = -values[f"current_{copy}"] * ctx.vdd / NANOWATT
        if power <= 0:
            raise LeakageError(f"leakage state {when_text(state)}: supply delivers {power:.4g} nW")
        rows.append({"when": when_text(state), "state": state, "power_nw": power})
    mean = sum(row["power_nw"] for row in rows) / len(rows)
    return {"states": rows, "cell_leakage_power_nw": mean, "gmin": 1e-15}


def check_outputs(ctx, state, levels, where):
    for output, level in levels.items():
        if abs(level - state[output] * ctx.vdd) > SETTLED * ctx.vdd:
            raise LeakageError(f"leakage state {when_text(state)}: {output} sits at {level:.3g} V {where}")
