# ------------------------------------------------------------------------------
# energy.py   Hidden and input energy, and the internal_power groups
# ------------------------------------------------------------------------------

from collections import deque
from dataclasses import dataclass

from fortick import cells as catalogue
from fortick.characterise import delay, grid
from fortick.characterise.context import NS, PF, PJ
from fortick.characterise.delay import MeasurementError, WindowTooShort
from fortick.characterise.sequence import Schedule
from fortick.spice import measure_energy, measure_find

EVENT_LOAD_PF    = 0.05
WINDOW_DOUBLINGS = 3
SETTLED_SHARE    = 0.1


# ------------------------------------------------------------------------------
# Walk through the events
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    event: catalogue.Event
    measured: bool


def walk(cell):
    """Edges from the prepared state that pass every event which moves no output.

    From each state the walk takes the shortest way to the nearest event not yet measured,
    trying pins in catalogue order, so the same cell always gives the same sequence.
    """
    if cell.kind not in catalogue.PREPARE:
        raise catalogue.StateError(f"{cell.name}: no state model for kind {cell.kind}")
    prepare, state = catalogue.PREPARE[cell.kind]
    wanted = {(item.pin, item.before) for item in catalogue.energy_events(cell) if not item.toggled}
    steps = []
    while wanted:
        path = shortest_path(cell, state, wanted)
        if path is None:
            left = ", ".join(f"{pin} from {dict(before)}" for pin, before in sorted(wanted))
            raise MeasurementError(f"{cell.name}: no way to reach the events {left}")
        for item in path:
            key = (item.pin, item.before)
            steps.append(Step(item, key in wanted))
            wanted.discard(key)
            state = dict(item.after)
    return list(prepare), steps


def shortest_path(cell, state, wanted):
    start = tuple(sorted(state.items()))
    seen, queue = {start}, deque([(state, [])])
    while queue:
        current, path = queue.popleft()
        for pin in cell.inputs:
            item = catalogue.event(cell, current, pin)
            if (item.pin, item.before) in wanted:
                return path + [item]
            after = dict(item.after)
            key = tuple(sorted(after.items()))
            if key not in seen:
                seen.add(key)
                queue.append((after, path + [item]))
    return None


# ------------------------------------------------------------------------------
# Deck of one slew
# ------------------------------------------------------------------------------

def slot_s(ctx, slew_ns):
    """Time from one edge to the next: the delay window of the event load."""
    return delay.window_s(ctx, slew_ns, EVENT_LOAD_PF)


def event_deck(ctx, slew_ns, slot, doublings=0):
    """One copy taken through the walk at one input slew, each edge in a slot of its own.

    Every slot's energy window runs from the start of its ramp to the start of the next, so no
    other edge falls inside it.
    """
    prepare, steps = walk(ctx.cell)
    ramp = ctx.ramp_time(slew_ns)
    slot = slot * 2 ** doublings
    initial = {pin: 0 for pin in ctx.cell.inputs}
    schedule = Schedule(ctx.vdd, initial)

    first = delay.FIRST_EDGE_NS * NS + ramp
    for index, (pin, level) in enumerate(prepare):
        schedule.at(first + index * slot, ramp, **{pin: level})
    start = first + len(prepare) * slot

    windows, measures = [], []
    for index, step in enumerate(steps):
        mid = start + index * slot
        schedule.at(mid, ramp, **{step.event.pin: step.event.level})
        window = (mid - ramp / 2, mid + slot - ramp / 2)
        windows.append(window)
        for output in ctx.cell.outputs:
            measures.append(measure_find(f"{output.lower()}_{index}", f"v({output.lower()})", window[1]))
        if step.measured:
            measures.append(measure_energy(f"energy_{index}", "vpwr", ctx.vdd, *window))

    nets = ctx.supply_nets()
    nets.update({pin: schedule.net(pin) for pin in initial})
    nets.update({output: output.lower() for output in ctx.cell.outputs})
    body = schedule.lines() + [ctx.instance(0, nets)]
    body += [f"cl_{output.lower()} {output.lower()} 0 {EVENT_LOAD_PF * PF:.6g}" for output in ctx.cell.outputs]

    edge = delay.LOW_EDGE_NS + delay.LOW_EDGE_NS_PF * EVENT_LOAD_PF
    max_step = delay.max_step_s(slew_ns, edge)
    title = f"{len(steps)} input events at slew {slew_ns:g} ns"
    stop = start + len(steps) * slot
    deck = ctx.deck("energy", title, body, measures, stop, max_step)
    return deck, steps, windows


def read_events(ctx, values, steps, windows, deck_name):
    """Energy in pJ of each measured step, after checking that every output sits where the walk says."""
    low, high = SETTLED_SHARE * ctx.vdd, (1 - SETTLED_SHARE) * ctx.vdd
    energies = []
    for index, (step, (start, stop)) in enumerate(zip(steps, windows)):
        for output in ctx.cell.outputs:
            level = values[f"{output.lower()}_{index}"]
            expected = dict(step.event.after)[output]
            if (expected and level < high) or (not expected and level > low):
                raise WindowTooShort(f"{deck_name}: {output} sits at {level:.3g} V after step {index}, "
                                     f"{step.event.pin} {step.event.edge} from {step.event.state}, "
                                     f"in a slot of {(stop - start) / NS:.4g} ns")
        if not step.measured:
            continue
        leakage = ctx.leakage_w(step.event.state) * (stop - start)
        energies.append({"pin": step.event.pin, "edge": step.event.edge, "state": step.event.state,
                         "energy_pj": (values[f"energy_{index}"] - leakage) / PJ})
    return energies


def characterise(ctx, slews):
    """Energy of every event that moves no output, at each slew, in pJ."""
    pending = {slew: 0 for slew in slews}
    found = {}
    while pending:
        decks, plans = {}, {}
        for slew, doublings in pending.items():
            name = f"events-{slew * 1000:.4g}ps-w{doublings}"
            deck, steps, windows = event_deck(ctx, slew, slot_s(ctx, slew), doublings)
            decks[name] = deck
            plans[name] = (slew, doublings, steps, windows)
        results = ctx.run(decks, item="energy", attempts={name: plan[1] for name, plan in plans.items()})

        again = {}
        for name, (slew, doublings, steps, windows) in plans.items():
            try:
                found[slew] = read_events(ctx, results[name], steps, windows, f"{ctx.runs / name}")
            except WindowTooShort as error:
                if doublings == WINDOW_DOUBLINGS:
                    raise MeasurementError(f"{error}; still short after {WINDOW_DOUBLINGS} doublings") from error
                again[slew] = doublings + 1
        pending = again

    events = []
    for item in found[slews[0]]:
        events.append({"pin": item["pin"], "edge": item["edge"], "state": item["state"],
                       "energy_pj": [next(other["energy_pj"] for other in found[slew]
                                          if other["pin"] == item["pin"] and other["state"] == item["state"])
                                     for slew in slews]})
    return {"slews": list(slews), "load_pf": EVENT_LOAD_PF, "events": events}


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

class EnergyError(RuntimeError):
    pass


def measured_event(events, pin, state):
    for item in events["events"]:
        if item["pin"] == pin and item["state"] == state:
            return item["energy_pj"]
    raise EnergyError(f"no energy measured for {pin} from {state}")


def output_groups(arcs):
    """internal_power of each output, one group a when condition of each arc, from its energy
    tables; a group holds the power of the output edges that its arc times."""
    groups = []
    for arc in arcs:
        for when in arc.get("power_whens", [""]):
            group = {"pin": arc["output"], "related_pin": arc["related_pin"], "when": when,
                     "index_1": arc["index_1"], "index_2": arc["index_2"]}
            for edge in catalogue.output_edges(arc["timing_type"]):
                name = delay.energy_key(edge, when)
                if name not in arc["tables"]:
                    raise EnergyError(f"arc {arc['related_pin']} to {arc['output']} has no {name} table")
                group[f"{edge}_power"] = arc["tables"][name]
            groups.append(group)
    return groups


def input_groups(cell, events):
    """internal_power of each input pin, one group a state of the other state pins.

    An edge that moves an output is billed on that output's group, so the input's own table
    holds 0 for it.
    """
    slews = events["slews"]
    groups = []
    for pin in cell.inputs:
        for state in catalogue.input_group_states(cell, pin):
            group = {"pin": pin, "when": catalogue.input_group_when(cell, pin, state), "index_1": slews}
            for edge, level in (("rise", 0), ("fall", 1)):
                before = dict(state, **{pin: level})
                item = catalogue.event(cell, before, pin)
                if item.toggled:
                    group[f"{edge}_power"] = [0.0] * len(slews)
                else:
                    group[f"{edge}_power"] = measured_event(events, pin, before)
            groups.append(group)
    return groups


def groups(cell, arcs, events):
    """Every internal_power group of a cell, by pin."""
    return {"outputs": output_groups(arcs), "inputs": input_groups(cell, events)}


def energy_slews(conventions):
    return grid.geometric(grid.FIRST_SLEW_NS, conventions.default_max_transition)
