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

# D moving away and back while Q holds flips the master latch twice, and the charge that this
# leaves inside the cell moves the energy of the next clock edge, which no when condition names.
DATA_PIN         = "D"
HISTORIES        = ("D held", "D toggled")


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
# Clock edges after each history of D
# ------------------------------------------------------------------------------

def hidden_clock_edges(cell):
    """Each clock edge that moves no output, from each reachable state, in catalogue order."""
    return [item for item in catalogue.energy_events(cell) if item.pin in cell.clocks and not item.toggled]


def phase_opening(cell, item):
    """The opposite clock edge that opens the phase before a clock edge, and the D edges after it
    that reach the edge's state.

    D holds where the opening edge lands in that state, and moves once where the state holds a
    Q that the opening edge could not have captured from the same D.
    """
    if DATA_PIN not in cell.inputs:
        raise catalogue.StateError(f"{cell.name} has no pin {DATA_PIN}, whose history moves its clock energy")
    state = item.state
    reachable = cell.leakage_states()
    for moved in ((item.pin,), (item.pin, DATA_PIN)):
        before = dict(state, **{pin: 1 - state[pin] for pin in moved})
        if before not in reachable:
            continue
        opening = catalogue.event(cell, before, item.pin)
        if opening.toggled:
            continue
        reached = dict(opening.after)
        if reached == state:
            return opening, []
        data = catalogue.event(cell, reached, DATA_PIN)
        if dict(data.after) == state and not data.toggled:
            return opening, [data]
    raise catalogue.StateError(f"{cell.name}: no opposite clock edge opens a phase that reaches {item.pin} "
                               f"{item.edge} from {item.state}")


def history_walk(cell):
    """Edges from the prepared state through each clock edge that moves no output, after each
    history of D.

    From each state the walk takes the history that needs the fewest edges before its clock edge,
    in catalogue order among equals. A measured clock edge can itself open the phase of the next,
    so a clock toggling with D held measures a rise and a fall in two edges.

    Returns the prepare edges, the steps, and the history of each measured step in order.
    """
    if cell.kind not in catalogue.PREPARE:
        raise catalogue.StateError(f"{cell.name}: no state model for kind {cell.kind}")
    prepare, state = catalogue.PREPARE[cell.kind]
    leads = {}
    for item in hidden_clock_edges(cell):
        opening, fill = phase_opening(cell, item)
        away = catalogue.event(cell, item.state, DATA_PIN)
        moves = {"D held": [], "D toggled": [away, catalogue.event(cell, dict(away.after), DATA_PIN)]}
        if any(move.toggled for move in moves["D toggled"]):
            raise catalogue.StateError(f"{cell.name}: a move of {DATA_PIN} before {item.pin} {item.edge} from "
                                       f"{item.state} moves an output")
        leads[item] = (opening, fill, moves)

    wanted = [(item, history) for item in leads for history in HISTORIES]
    steps, histories = [], []
    while wanted:
        best = None
        for item, history in wanted:
            opening, fill, moves = leads[item]
            lead = [opening, *fill]
            if [step.event for step in steps[-len(lead):]] == lead:
                edges = moves[history]
            else:
                path = shortest_path(cell, state, {(opening.pin, opening.before)})
                if path is None:
                    raise MeasurementError(f"{cell.name}: no way from {state} to {item.pin} {opening.edge} "
                                           f"from {opening.state}")
                edges = path + fill + moves[history]
            if best is None or len(edges) < len(best[2]):
                best = (item, history, edges)

        item, history, edges = best
        steps += [Step(edge, False) for edge in edges] + [Step(item, True)]
        histories.append(history)
        wanted.remove((item, history))
        state = dict(item.after)
    return list(prepare), steps, histories


# ------------------------------------------------------------------------------
# Deck of one slew
# ------------------------------------------------------------------------------

def slot_s(ctx, slew_ns):
    """Time from one edge to the next: the delay window of the event load."""
    return delay.window_s(ctx, slew_ns, EVENT_LOAD_PF)


def event_deck(ctx, slew_ns, slot, doublings=0, sequence=None, what="input events"):
    """One copy taken through a sequence of edges at one input slew, each edge in a slot of its
    own; the sequence is the walk unless given as prepare edges and steps.

    Every slot's energy window runs from the start of its ramp to the start of the next, so no
    other edge falls inside it.
    """
    prepare, steps = sequence or walk(ctx.cell)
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
    title = f"{len(steps)} {what} at slew {slew_ns:g} ns"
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


def measure_sequence(ctx, slews, sequence, name, item, what):
    """Energy in pJ of each measured step of a sequence, by slew, each slew in a deck of its own
    whose slots double where an output has not settled."""
    pending = {slew: 0 for slew in slews}
    found = {}
    while pending:
        decks, plans = {}, {}
        for slew, doublings in pending.items():
            deck_name = f"{name}-{slew * 1000:.4g}ps-w{doublings}"
            deck, steps, windows = event_deck(ctx, slew, slot_s(ctx, slew), doublings, sequence, what)
            decks[deck_name] = deck
            plans[deck_name] = (slew, doublings, steps, windows)
        results = ctx.run(decks, item=item, attempts={deck_name: plan[1] for deck_name, plan in plans.items()})

        again = {}
        for deck_name, (slew, doublings, steps, windows) in plans.items():
            try:
                found[slew] = read_events(ctx, results[deck_name], steps, windows, f"{ctx.runs / deck_name}")
            except WindowTooShort as error:
                if doublings == WINDOW_DOUBLINGS:
                    raise MeasurementError(f"{error}; still short after {WINDOW_DOUBLINGS} doublings") from error
                again[slew] = doublings + 1
        pending = again
    return found


def walk_events(ctx, slews):
    """Energy in pJ of every event that moves no output, on the walk, at each slew."""
    found = measure_sequence(ctx, slews, walk(ctx.cell), "events", "energy", "input events")
    events = []
    for item in found[slews[0]]:
        events.append({"pin": item["pin"], "edge": item["edge"], "state": item["state"],
                       "energy_pj": [next(other["energy_pj"] for other in found[slew]
                                          if other["pin"] == item["pin"] and other["state"] == item["state"])
                                     for slew in slews]})
    return events


def history_events(ctx, slews):
    """Energy in pJ of each clock edge that moves no output after each history of D, at each slew."""
    prepare, steps, histories = history_walk(ctx.cell)
    found = measure_sequence(ctx, slews, (prepare, steps), "histories", "energy history", "history edges")
    measured = [step.event for step in steps if step.measured]
    events = {}
    for number, (item, history) in enumerate(zip(measured, histories)):
        entry = events.setdefault((item.pin, item.before), {"pin": item.pin, "edge": item.edge, "state": item.state})
        entry[history] = [found[slew][number]["energy_pj"] for slew in slews]
    return list(events.values())


def characterise(ctx, slews):
    """Energy of every event that moves no output on the walk, and of each clock edge that moves
    no output after each history of D, at each slew, in pJ."""
    return {"slews": list(slews), "load_pf": EVENT_LOAD_PF, "events": walk_events(ctx, slews),
            "histories": history_events(ctx, slews)}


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


def history_energies(events, pin, state):
    """The walk's energy of a clock edge and its energy after each history of D, by history."""
    for item in events.get("histories", ()):
        if item["pin"] == pin and item["state"] == state:
            missing = [history for history in HISTORIES if history not in item]
            if missing:
                raise EnergyError(f"no energy measured for {pin} from {state} after {', '.join(missing)}")
            return {"walk": measured_event(events, pin, state), **{history: item[history] for history in HISTORIES}}
    raise EnergyError(f"no energy measured for {pin} from {state} after each history of D")


def middle(energies):
    """At each slew, the middle of the least and the greatest of several histories' energies,
    which lies nearest to all of them at once."""
    return [(min(values) + max(values)) / 2 for values in zip(*energies)]


def billed_event(cell, events, item):
    """The energy that an input group bills for an event that moves no output: the walk's, or for
    a clock edge the middle of the walk's and each history's."""
    if item in hidden_clock_edges(cell):
        return middle(history_energies(events, item.pin, item.state).values())
    return measured_event(events, item.pin, item.state)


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
    holds 0 for it. A clock edge that moves no output holds the middle of its energies after
    the walk and after each history of D, since no when condition can name the history.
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
                    group[f"{edge}_power"] = billed_event(cell, events, item)
            groups.append(group)
    return groups


def groups(cell, arcs, events):
    """Every internal_power group of a cell, by pin."""
    return {"outputs": output_groups(arcs), "inputs": input_groups(cell, events)}


def energy_slews(conventions):
    return grid.geometric(grid.FIRST_SLEW_NS, conventions.default_max_transition)
