# ------------------------------------------------------------------------------
# test_energy.py   Energy events, the walk and the internal_power groups
# ------------------------------------------------------------------------------

import copy
import dataclasses
import re
from collections import Counter

import pytest

from fortick import cells
from fortick.cells import StateError
from fortick.characterise import delay, energy
from fortick.characterise.context import NS, Context
from fortick.characterise.delay import WindowTooShort
from fortick.characterise.energy import EnergyError

FLOP     = "sky130_fd_sc_hd__dfxtp_4"
CLEAR    = "sky130_fd_sc_hd__dfrtp_1"
VDD      = 1.8
PREPARED = {"CLK": 1, "D": 0, "Q": 0}
PINS     = ("CLK", "D", "RESET_B")


@pytest.fixture(scope="module")
def flop():
    return cells.lookup(FLOP)


@pytest.fixture(scope="module")
def clear_flop():
    return cells.lookup(CLEAR)


def levels(clk, d, q):
    return {"CLK": clk, "D": d, "Q": q}


# ------------------------------------------------------------------------------
# Events of dfxtp_4
# ------------------------------------------------------------------------------

# Every edge of CLK and D from every state, in catalogue order. Only a rising clock with D
# unlike Q moves Q, and Q then takes D.
FLOP_EVENTS = [
    # pin    edge     CLK D  Q   Q after  when
    ("CLK",  "rise",  0,  0, 0,  0,       "!D&!Q"),
    ("D",    "rise",  0,  0, 0,  0,       "!CLK&!Q"),
    ("CLK",  "rise",  0,  0, 1,  0,       "!D&Q"),
    ("D",    "rise",  0,  0, 1,  1,       "!CLK&Q"),
    ("CLK",  "rise",  0,  1, 0,  1,       "D&!Q"),
    ("D",    "fall",  0,  1, 0,  0,       "!CLK&!Q"),
    ("CLK",  "rise",  0,  1, 1,  1,       "D&Q"),
    ("D",    "fall",  0,  1, 1,  1,       "!CLK&Q"),
    ("CLK",  "fall",  1,  0, 0,  0,       "!D&!Q"),
    ("D",    "rise",  1,  0, 0,  0,       "CLK&!Q"),
    ("CLK",  "fall",  1,  0, 1,  1,       "!D&Q"),
    ("D",    "rise",  1,  0, 1,  1,       "CLK&Q"),
    ("CLK",  "fall",  1,  1, 0,  0,       "D&!Q"),
    ("D",    "fall",  1,  1, 0,  0,       "CLK&!Q"),
    ("CLK",  "fall",  1,  1, 1,  1,       "D&Q"),
    ("D",    "fall",  1,  1, 1,  1,       "CLK&Q"),
]


def test_sixteen_events_in_catalogue_order(flop):
    found = cells.energy_events(flop)
    assert len(found) == 16
    assert [(item.pin, item.edge, item.state) for item in found] == \
        [(pin, edge, levels(clk, d, q)) for pin, edge, clk, d, q, _, _ in FLOP_EVENTS]


def test_only_rising_clock_with_d_unlike_q_moves_q(flop):
    moving = [(item.pin, item.edge, item.state) for item in cells.energy_events(flop) if item.toggled]
    assert moving == [("CLK", "rise", levels(0, 0, 1)), ("CLK", "rise", levels(0, 1, 0))]


@pytest.mark.parametrize("pin, edge, clk, d, q, q_after, when", FLOP_EVENTS)
def test_event_reaches_its_state(flop, pin, edge, clk, d, q, q_after, when):
    before = levels(clk, d, q)
    item = cells.event(flop, before, pin)
    moved = dict(before, **{pin: 1 - before[pin]})
    assert item.edge == edge
    assert dict(item.after) == dict(moved, Q=q_after)
    assert item.toggled == (("Q",) if q_after != q else ())
    assert item.when(flop) == when


def test_rising_clock_takes_d_in_both_orders(flop):
    assert dict(cells.event(flop, levels(0, 1, 0), "CLK").after)["Q"] == 1
    assert dict(cells.event(flop, levels(0, 0, 1), "CLK").after)["Q"] == 0


def test_falling_clock_holds_q_in_both_orders(flop):
    for before in (levels(1, 1, 0), levels(1, 0, 1)):
        item = cells.event(flop, before, "CLK")
        assert item.toggled == ()
        assert dict(item.after)["Q"] == before["Q"]


def test_events_of_a_kind_without_state_model(flop):
    made_up = dataclasses.replace(flop, kind="made_up_kind")
    with pytest.raises(StateError, match=f"{FLOP}: no state model for kind made_up_kind"):
        cells.energy_events(made_up)


# ------------------------------------------------------------------------------
# Walk
# ------------------------------------------------------------------------------

def held_events(cell):
    return {(item.pin, item.before) for item in cells.energy_events(cell) if not item.toggled}


def test_prepare_edges_reach_the_prepared_state_from_either_q(flop):
    prepare, _ = energy.walk(flop)
    assert prepare == [("CLK", 1)]
    for unknown in (0, 1):
        state = levels(0, 0, unknown)
        for pin, level in prepare:
            state = cells.next_state(flop, state, pin, level)
        assert state == PREPARED


def test_walk_starts_from_the_prepared_state(flop):
    _, steps = energy.walk(flop)
    assert steps[0].event.state == PREPARED


@pytest.mark.parametrize("fixture, count", [("flop", 14), ("clear_flop", 30)])
def test_walk_measures_each_held_event_once(request, fixture, count):
    cell = request.getfixturevalue(fixture)
    _, steps = energy.walk(cell)
    measured = [(step.event.pin, step.event.before) for step in steps if step.measured]
    assert len(measured) == len(set(measured)) == count
    assert set(measured) == held_events(cell)
    assert not any(step.event.toggled for step in steps if step.measured)


def test_walk_is_the_same_on_every_call(flop):
    assert energy.walk(flop) == energy.walk(flop)


def test_each_step_leaves_from_the_state_before(flop):
    _, steps = energy.walk(flop)
    state = PREPARED
    for index, step in enumerate(steps):
        assert step.event.state == state, f"step {index}"
        assert step.event == cells.event(flop, state, step.event.pin), f"step {index}"
        state = dict(step.event.after)


def test_walk_of_a_kind_without_state_model(flop):
    made_up = dataclasses.replace(flop, kind="made_up_kind")
    with pytest.raises(StateError, match=f"{FLOP}: no state model for kind made_up_kind"):
        energy.walk(made_up)


# ------------------------------------------------------------------------------
# Clock edges after each history of D
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, rises, falls", [(FLOP, 2, 4), (CLEAR, 4, 6)], ids=["flop", "clear flop"])
def test_hidden_clock_edges(name, rises, falls):
    found = energy.hidden_clock_edges(cells.lookup(name))
    assert [item.edge for item in found].count("rise") == rises
    assert [item.edge for item in found].count("fall") == falls
    assert all(item.pin == "CLK" and not item.toggled for item in found)


def phases(cell):
    """For each measured step: its event, its history, and the edges since the last clock edge before it."""
    prepare, steps, histories = energy.history_walk(cell)
    found, since = [], []
    labels = iter(histories)
    for step in steps:
        if step.measured:
            found.append((step.event, next(labels), since))
        since = [] if step.event.pin == "CLK" else since + [step.event]
    return prepare, steps, found


@pytest.mark.parametrize("name", [FLOP, CLEAR], ids=["flop", "clear flop"])
def test_history_walk_leaves_from_the_state_before(name):
    cell = cells.lookup(name)
    _, steps, _ = phases(cell)
    _, state = cells.PREPARE[cell.kind]
    for index, step in enumerate(steps):
        assert step.event == cells.event(cell, state, step.event.pin), f"step {index}"
        state = dict(step.event.after)
        assert state in cell.leakage_states(), f"step {index}"


@pytest.mark.parametrize("name", [FLOP, CLEAR], ids=["flop", "clear flop"])
def test_each_hidden_clock_edge_after_both_histories(name):
    cell = cells.lookup(name)
    _, _, found = phases(cell)
    hidden = energy.hidden_clock_edges(cell)
    measured = [(item, history) for item, history, _ in found]
    assert len(measured) == len(set(measured)) == 2 * len(hidden)
    assert set(measured) == {(item, history) for item in hidden for history in ("D held", "D toggled")}


@pytest.mark.parametrize("name, count", [(FLOP, 38), (CLEAR, 63)], ids=["flop", "clear flop"])
def test_history_walk_lets_a_measured_edge_open_the_next_phase(name, count):
    # a clock toggling with D held measures a rise and a fall in two edges
    _, steps, found = phases(cells.lookup(name))
    assert len(steps) == count
    assert any(first.measured and second.measured for first, second in zip(steps, steps[1:]))


def test_history_walk_is_the_same_on_every_call(flop):
    assert energy.history_walk(flop) == energy.history_walk(flop)


@pytest.mark.parametrize("name", [FLOP, CLEAR], ids=["flop", "clear flop"])
def test_phase_opens_with_the_opposite_clock_edge(name):
    cell = cells.lookup(name)
    _, steps, found = phases(cell)
    measured = [index for index, step in enumerate(steps) if step.measured]
    for (item, history, since), index in zip(found, measured):
        opening = steps[index - 1 - len(since)].event
        assert opening.pin == "CLK" and opening.edge != item.edge, (item, history)
        assert not opening.toggled and all(edge.pin == "D" and not edge.toggled for edge in since)


@pytest.mark.parametrize("name", [FLOP, CLEAR], ids=["flop", "clear flop"])
def test_d_holds_or_moves_away_and_back(name):
    cell = cells.lookup(name)
    _, _, found = phases(cell)
    for item, history, since in found:
        state = item.state
        # a falling clock from a state where D is unlike a Q that the clear does not hold low
        # needs D moved once after the rising clock that opened the phase
        moved = int(state["CLK"] == 1 and state["D"] != state["Q"] and state.get("RESET_B", 1) == 1)
        if history == "D held":
            assert len(since) == moved, item
        else:
            assert len(since) == moved + 2, item
            away, back = since[-2:]
            assert away.state == state and back.after == item.before and away.edge != back.edge, item


def test_phase_opening_of_a_cell_without_d_fails():
    flop = cells.lookup(FLOP)
    renamed = dataclasses.replace(flop, inputs=("CLK", "DATA"))
    with pytest.raises(StateError, match=f"{FLOP} has no pin D"):
        energy.phase_opening(renamed, energy.hidden_clock_edges(flop)[0])


def test_history_walk_of_a_kind_without_state_model_fails():
    made_up = dataclasses.replace(cells.lookup(FLOP), kind="made_up_kind")
    with pytest.raises(StateError, match=f"{FLOP}: no state model for kind made_up_kind"):
        energy.history_walk(made_up)


def test_clock_edge_without_an_opening_edge_fails(flop, monkeypatch):
    # with Q high only under a low clock, nothing opens the low phase before CLK rising from D&Q
    monkeypatch.setitem(cells.REACHABLE, "flop", lambda state: not (state["CLK"] == 1 and state["Q"] == 1))
    item = cells.event(flop, levels(0, 1, 1), "CLK")
    with pytest.raises(StateError, match=re.escape(f"no opposite clock edge opens a phase that reaches CLK rise "
                                                   f"from {levels(0, 1, 1)}")):
        energy.phase_opening(flop, item)


# ------------------------------------------------------------------------------
# Reading the events
# ------------------------------------------------------------------------------

def leakage_nw(state):
    """A different made-up leakage in every state, 1 to 8 uW."""
    return 1000.0 * (1 + 4 * state["CLK"] + 2 * state["D"] + state["Q"])


class EventContext:
    """Just what read_events asks of a context, with the context's own leakage lookup."""

    leakage_w = Context.leakage_w

    def __init__(self, cell):
        self.cell = cell
        self.vdd = VDD
        self.leakage = {"states": [{"state": state, "when": cells.when_text(state),
                                    "power_nw": leakage_nw(state)}
                                   for state in cell.leakage_states()]}


def slot_windows(steps):
    """Windows 20 ns apart, the window of step i lasting 4 + i ns."""
    return [(10 * NS + 20 * NS * index, 10 * NS + 20 * NS * index + (4 + index) * NS)
            for index in range(len(steps))]


def settled_values(steps):
    """Q on its rail after every step, and 50 fJ drawn in every measured step."""
    values = {}
    for index, step in enumerate(steps):
        values[f"q_{index}"] = VDD * dict(step.event.after)["Q"]
        if step.measured:
            values[f"energy_{index}"] = 50e-15
    return values


@pytest.fixture
def walked(flop):
    _, steps = energy.walk(flop)
    return EventContext(flop), steps, slot_windows(steps)


def test_energies_of_the_measured_steps_in_order(walked):
    ctx, steps, windows = walked
    found = energy.read_events(ctx, settled_values(steps), steps, windows, "events.sp")
    assert [(item["pin"], item["edge"], item["state"]) for item in found] == \
        [(step.event.pin, step.event.edge, step.event.state) for step in steps if step.measured]


def test_leakage_of_the_state_before_over_the_window(walked):
    ctx, steps, windows = walked
    found = energy.read_events(ctx, settled_values(steps), steps, windows, "events.sp")

    # Step 0, CLK falling from CLK&!D&!Q (5 uW) in 4 ns: 50 fJ less 20 fJ. Step 1, CLK rising
    # from !CLK&!D&!Q (1 uW) in 5 ns: 50 fJ less 5 fJ. The states after leak 1 uW and 5 uW.
    assert (steps[0].event.pin, steps[0].event.state) == ("CLK", levels(1, 0, 0))
    assert (steps[1].event.pin, steps[1].event.state) == ("CLK", levels(0, 0, 0))
    assert found[0]["energy_pj"] == pytest.approx(0.030, rel=1e-9)
    assert found[1]["energy_pj"] == pytest.approx(0.045, rel=1e-9)


def first_step(steps, q_after, measured=True):
    return next(index for index, step in enumerate(steps)
                if dict(step.event.after)["Q"] == q_after and step.measured == measured)


# Just past and just inside 10% of vdd off the rail that each step must reach. The last two
# judge a step that only carries the walk on, a rising clock that moves Q.
@pytest.mark.parametrize("q_after, measured, level, passes", [
    (1,  True,   0.9 * VDD * (1 - 1e-6),  False),
    (1,  True,   0.9 * VDD * (1 + 1e-6),  True),
    (0,  True,   0.1 * VDD * (1 + 1e-6),  False),
    (0,  True,   0.1 * VDD * (1 - 1e-6),  True),
    (1,  False,  0.9 * VDD * (1 - 1e-6),  False),
    (1,  False,  0.9 * VDD * (1 + 1e-6),  True),
])
def test_output_off_its_rail(walked, q_after, measured, level, passes):
    ctx, steps, windows = walked
    index = first_step(steps, q_after, measured)
    values = settled_values(steps)
    values[f"q_{index}"] = level
    if passes:
        energy.read_events(ctx, values, steps, windows, "events.sp")
    else:
        with pytest.raises(WindowTooShort, match=rf"^events\.sp: Q sits at .* after step {index}, "):
            energy.read_events(ctx, values, steps, windows, "events.sp")


@pytest.mark.parametrize("name", ["energy_0", "energy_20", "q_0", "q_6"])
def test_missing_measure_fails(walked, name):
    ctx, steps, windows = walked
    values = settled_values(steps)
    assert name in values
    del values[name]
    with pytest.raises(KeyError, match=name):
        energy.read_events(ctx, values, steps, windows, "events.sp")


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

SLEWS       = [0.01, 0.1224745, 1.5]
INDEX_1     = [0.01, 1.5]
INDEX_2     = [0.0005, 0.21]
RISE_ENERGY = [[0.0031, 0.0312], [0.0043, 0.0327]]
FALL_ENERGY = [[0.0052, 0.0061], [0.0058, 0.0066]]

# Each input group by pin and when, with the state of the event that bills its rise and fall.
# None marks a rising clock that moves Q, which Q's own group carries.
FLOP_INPUT_GROUPS = [
    # pin    when        rise from        fall from
    ("CLK",  "!D&!Q",    levels(0, 0, 0), levels(1, 0, 0)),
    ("CLK",  "!D&Q",     None,            levels(1, 0, 1)),
    ("CLK",  "D&!Q",     None,            levels(1, 1, 0)),
    ("CLK",  "D&Q",      levels(0, 1, 1), levels(1, 1, 1)),
    ("D",    "!CLK&!Q",  levels(0, 0, 0), levels(0, 1, 0)),
    ("D",    "!CLK&Q",   levels(0, 0, 1), levels(0, 1, 1)),
    ("D",    "CLK&!Q",   levels(1, 0, 0), levels(1, 1, 0)),
    ("D",    "CLK&Q",    levels(1, 0, 1), levels(1, 1, 1)),
]


def planted_energy(pin, state):
    """A value for each event and slew that no other event or slew shares."""
    code = 2 ** len(state) * PINS.index(pin) + int("".join(str(level) for level in state.values()), 2) + 1
    return [0.001 * code + 0.0001 * position for position in range(len(SLEWS))]


def planted_events(cell):
    """The events that characterise writes, those that move no output, in walk order, and each
    clock edge after both histories of D with the walk's energy."""
    _, steps = energy.walk(cell)
    histories = [{"pin": item.pin, "edge": item.edge, "state": item.state,
                  **{history: planted_energy(item.pin, item.state) for history in energy.HISTORIES}}
                 for item in energy.hidden_clock_edges(cell)]
    return {"slews": SLEWS, "load_pf": 0.05,
            "events": [{"pin": step.event.pin, "edge": step.event.edge, "state": step.event.state,
                        "energy_pj": planted_energy(step.event.pin, step.event.state)}
                       for step in steps if step.measured],
            "histories": histories}


def planted_arcs():
    tables = {"rise_delay": [[0.3, 0.5], [0.4, 0.6]], "rise_energy": copy.deepcopy(RISE_ENERGY),
              "fall_energy": copy.deepcopy(FALL_ENERGY)}
    return [{"related_pin": "CLK", "output": "Q", "timing_type": "rising_edge", "power_whens": [""],
             "index_1": INDEX_1, "index_2": INDEX_2, "tables": tables}]


@pytest.fixture
def assigned(flop):
    return energy.groups(flop, planted_arcs(), planted_events(flop))


def test_input_groups_by_pin_and_when(assigned):
    assert [(item["pin"], item["when"]) for item in assigned["inputs"]] == \
        [(pin, when) for pin, when, _, _ in FLOP_INPUT_GROUPS]
    assert all(item["index_1"] == SLEWS for item in assigned["inputs"])


@pytest.mark.parametrize("pin, when, rise_from, fall_from", FLOP_INPUT_GROUPS)
def test_each_group_takes_its_own_events(assigned, pin, when, rise_from, fall_from):
    found = next(item for item in assigned["inputs"] if (item["pin"], item["when"]) == (pin, when))
    zeros = [0.0] * len(SLEWS)
    assert found["rise_power"] == (planted_energy(pin, rise_from) if rise_from else zeros)
    assert found["fall_power"] == planted_energy(pin, fall_from)


def test_every_measured_event_is_billed_once(flop, assigned):
    billed = [tuple(item[kind]) for item in assigned["inputs"] for kind in ("rise_power", "fall_power")]
    for item in planted_events(flop)["events"]:
        assert billed.count(tuple(item["energy_pj"])) == 1, (item["pin"], item["state"])


def test_rising_clock_that_moves_q_bills_zero_on_clk(assigned):
    for when in ("!D&Q", "D&!Q"):
        found = next(item for item in assigned["inputs"] if (item["pin"], item["when"]) == ("CLK", when))
        assert found["rise_power"] == [0.0, 0.0, 0.0]


def test_q_group_takes_the_arc_energy_tables(assigned):
    assert assigned["outputs"] == [{
        "pin": "Q", "related_pin": "CLK", "when": "",
        "index_1": INDEX_1, "index_2": INDEX_2,
        "rise_power": RISE_ENERGY, "fall_power": FALL_ENERGY,
    }]


def test_falling_clock_with_d_unlike_q_bills_its_clk_state(assigned):
    for when, state in (("D&!Q", levels(1, 1, 0)), ("!D&Q", levels(1, 0, 1))):
        value = planted_energy("CLK", state)
        holders = [(item["pin"], item["when"], kind) for item in assigned["inputs"] + assigned["outputs"]
                   for kind in ("rise_power", "fall_power") if item[kind] == value]
        assert holders == [("CLK", when, "fall_power")]


@pytest.mark.parametrize("pin, edge, clk, d, q", [
    (pin, edge, clk, d, q) for pin, edge, clk, d, q, q_after, _ in FLOP_EVENTS if q_after == q
])
def test_missing_event_fails(flop, pin, edge, clk, d, q):
    events = planted_events(flop)
    state = levels(clk, d, q)
    events["events"] = [item for item in events["events"] if (item["pin"], item["state"]) != (pin, state)]
    assert len(events["events"]) == 13
    with pytest.raises(EnergyError, match=re.escape(f"no energy measured for {pin} from {state}")):
        energy.groups(flop, planted_arcs(), events)


# At each slew a different one of the three is the least and another the greatest
WALK    = [0.0120, 0.0162, 0.0171]
HELD    = [0.0131, 0.0149, 0.0150]
TOGGLED = [0.0152, 0.0140, 0.0163]


@pytest.mark.parametrize("order", [("walk", "D held", "D toggled"), ("D toggled", "D held", "walk")])
def test_clock_group_holds_the_middle_of_its_histories(flop, order):
    events = planted_events(flop)
    energies = {"walk": WALK, "D held": HELD, "D toggled": TOGGLED}
    state = levels(0, 1, 1)
    next(item for item in events["events"] if (item["pin"], item["state"]) == ("CLK", state))["energy_pj"] = WALK
    entry = next(item for item in events["histories"] if (item["pin"], item["state"]) == ("CLK", state))
    for history in energy.HISTORIES:
        entry[history] = energies[history]
    assert energy.middle([energies[name] for name in order]) == pytest.approx([0.0136, 0.0151, 0.01605], abs=1e-12)

    found = energy.groups(flop, planted_arcs(), events)
    group = next(item for item in found["inputs"] if (item["pin"], item["when"]) == ("CLK", "D&Q"))
    assert group["rise_power"] == pytest.approx([0.0136, 0.0151, 0.01605], abs=1e-12)
    assert group["fall_power"] == planted_energy("CLK", levels(1, 1, 1))


def test_data_group_keeps_the_walk(flop):
    events = planted_events(flop)
    events["histories"].append({"pin": "D", "edge": "rise", "state": levels(0, 0, 1), "D held": HELD,
                                "D toggled": TOGGLED})
    found = energy.groups(flop, planted_arcs(), events)
    group = next(item for item in found["inputs"] if (item["pin"], item["when"]) == ("D", "!CLK&Q"))
    assert group["rise_power"] == planted_energy("D", levels(0, 0, 1))


@pytest.mark.parametrize("change, says", [
    (lambda entry, events: entry.pop("D toggled"), "after D toggled"),
    (lambda entry, events: entry.pop("D held"),    "after D held"),
    (lambda entry, events: events["histories"].remove(entry), "after each history of D"),
], ids=["toggled", "held", "both"])
def test_clock_edge_without_a_history_fails(flop, change, says):
    events = planted_events(flop)
    entry = next(item for item in events["histories"] if (item["pin"], item["state"]) == ("CLK", levels(1, 0, 1)))
    change(entry, events)
    with pytest.raises(EnergyError, match=re.escape(f"no energy measured for CLK from {levels(1, 0, 1)} {says}")):
        energy.groups(flop, planted_arcs(), events)


def test_results_without_histories_fail(flop):
    events = planted_events(flop)
    del events["histories"]
    with pytest.raises(EnergyError, match="after each history of D"):
        energy.groups(flop, planted_arcs(), events)


@pytest.mark.parametrize("table", ["rise_energy", "fall_energy"])
def test_missing_energy_table_fails(flop, table):
    arcs = planted_arcs()
    del arcs[0]["tables"][table]
    with pytest.raises(EnergyError, match=f"arc CLK to Q has no {table} table"):
        energy.groups(flop, arcs, planted_events(flop))


# ------------------------------------------------------------------------------
# dfrtp_1
# ------------------------------------------------------------------------------

CLEARED      = {"CLK": 0, "D": 0, "RESET_B": 0, "Q": 0}
CLEAR_ENERGY = {
    "CLK":     [[0.0121, 0.0154], [0.0133, 0.0167]],
    "!CLK&D":  [[0.0102, 0.0131], [0.0111, 0.0142]],
    "!CLK&!D": [[0.0064, 0.0092], [0.0071, 0.0103]],
}

# The when of the clear group that bills RESET_B falling with Q high, by CLK and D
CLEAR_BILLS = [
    # CLK D  when
    (0,   0, "!CLK&!D"),
    (0,   1, "!CLK&D"),
    (1,   0, "CLK"),
    (1,   1, "CLK"),
]


def clear_arc():
    """The clear arc as characterise writes it, with a rise table that its groups must not take."""
    tables = {"fall_delay": [[0.21, 0.36], [0.27, 0.44]], "rise_energy@CLK": [[0.5, 0.5], [0.5, 0.5]]}
    tables.update({delay.energy_key("fall", when): copy.deepcopy(values) for when, values in CLEAR_ENERGY.items()})
    return {"related_pin": "RESET_B", "output": "Q", "timing_type": "clear", "power_whens": list(CLEAR_ENERGY),
            "index_1": INDEX_1, "index_2": INDEX_2, "tables": tables}


@pytest.fixture
def clear_assigned(clear_flop):
    return energy.groups(clear_flop, planted_arcs() + [clear_arc()], planted_events(clear_flop))


def test_clear_flop_walk_starts_cleared_without_prepare_edges(clear_flop):
    prepare, steps = energy.walk(clear_flop)
    assert prepare == []
    assert steps[0].event.state == CLEARED


def test_clear_flop_walk_stays_in_reachable_states(clear_flop):
    _, steps = energy.walk(clear_flop)
    reachable = clear_flop.leakage_states()
    state = CLEARED
    for index, step in enumerate(steps):
        assert step.event == cells.event(clear_flop, state, step.event.pin), f"step {index}"
        state = dict(step.event.after)
        assert state in reachable, f"step {index}"


def test_clear_flop_input_groups_by_pin(clear_assigned):
    inputs = clear_assigned["inputs"]
    assert Counter(item["pin"] for item in inputs) == {"CLK": 6, "D": 6, "RESET_B": 4}
    clears = [item["when"] for item in inputs if item["pin"] == "RESET_B"]
    assert all(cells.when_levels(when)["Q"] == 0 for when in clears)
    assert clears == ["!CLK&!D&!Q", "!CLK&D&!Q", "CLK&!D&!Q", "CLK&D&!Q"]


def test_clear_flop_events_are_billed_once(clear_flop, clear_assigned):
    billed = [tuple(item[kind]) for item in clear_assigned["inputs"] for kind in ("rise_power", "fall_power")]
    for item in planted_events(clear_flop)["events"]:
        assert billed.count(tuple(item["energy_pj"])) == 1, (item["pin"], item["state"])
    zeros = [(item["pin"], item["when"]) for item in clear_assigned["inputs"] if item["rise_power"] == [0.0] * 3]
    assert zeros == [("CLK", "!D&RESET_B&Q"), ("CLK", "D&RESET_B&!Q")]


@pytest.mark.parametrize("clk, d, when", CLEAR_BILLS)
def test_clear_with_q_high_is_billed_on_q(clear_flop, clear_assigned, clk, d, when):
    state = {"CLK": clk, "D": d, "RESET_B": 1, "Q": 1}
    item = cells.event(clear_flop, state, "RESET_B")
    assert (item.edge, item.toggled) == ("fall", ("Q",))
    assert cells.billing_arc(clear_flop, "RESET_B", "Q").power_when(state) == when

    own = [group["when"] for group in clear_assigned["inputs"] if group["pin"] == "RESET_B"]
    assert item.when(clear_flop) not in own
    holders = [group["fall_power"] for group in clear_assigned["outputs"]
               if (group["related_pin"], group["when"]) == ("RESET_B", when)]
    assert holders == [CLEAR_ENERGY[when]]


def test_clear_groups_by_when_hold_only_fall_power():
    found = energy.output_groups([clear_arc()])
    assert [(group["pin"], group["related_pin"], group["when"]) for group in found] == \
        [("Q", "RESET_B", "CLK"), ("Q", "RESET_B", "!CLK&D"), ("Q", "RESET_B", "!CLK&!D")]
    for group in found:
        assert group == {"pin": "Q", "related_pin": "RESET_B", "when": group["when"],
                         "index_1": INDEX_1, "index_2": INDEX_2, "fall_power": CLEAR_ENERGY[group["when"]]}


def test_clocked_and_clear_groups_of_one_output(clear_assigned):
    assert [(group["related_pin"], group["when"], sorted(key for key in group if key.endswith("_power")))
            for group in clear_assigned["outputs"]] == [
        ("CLK",     "",        ["fall_power", "rise_power"]),
        ("RESET_B", "CLK",     ["fall_power"]),
        ("RESET_B", "!CLK&D",  ["fall_power"]),
        ("RESET_B", "!CLK&!D", ["fall_power"]),
    ]


@pytest.mark.parametrize("when", list(CLEAR_ENERGY))
def test_missing_clear_energy_table_fails(when):
    arc = clear_arc()
    del arc["tables"][f"fall_energy@{when}"]
    with pytest.raises(EnergyError, match=re.escape(f"arc RESET_B to Q has no fall_energy@{when} table")):
        energy.output_groups([arc])


def test_clear_energy_without_its_when_fails():
    arc = clear_arc()
    arc["tables"]["fall_energy"] = arc["tables"].pop("fall_energy@CLK")
    with pytest.raises(EnergyError, match=re.escape("arc RESET_B to Q has no fall_energy@CLK table")):
        energy.output_groups([arc])
