# ------------------------------------------------------------------------------
# test_cells.py   Reachable states, clear model and when conditions
# ------------------------------------------------------------------------------

import dataclasses
import itertools

import pytest

from fortick import cells
from fortick.cells import CLEAR_SIDES, CLEAR_WHENS, StateError

CLEAR = cells.lookup("sky130_fd_sc_hd__dfrtp_1")

REACHABLE_COUNTS = {
    "flop":        8,
    "flop_clear":  12,
    "flop_enable": 16,
    "flop_scan":   32,
    "latch":       6,
    "clock_gate":  6,
}


def clear_arc():
    return next(arc for arc in CLEAR.arcs if arc.timing_type == "clear")


def clocked_arc():
    return next(arc for arc in CLEAR.arcs if arc.timing_type == "rising_edge")


# ------------------------------------------------------------------------------
# Reachable states
# ------------------------------------------------------------------------------

def test_every_kind_of_the_catalogue_has_a_count():
    assert sorted({cell.kind for cell in cells.CATALOGUE.values()}) == sorted(REACHABLE_COUNTS)


@pytest.mark.parametrize("name", sorted(cells.CATALOGUE))
def test_reachable_state_count_of_each_cell(name):
    cell = cells.CATALOGUE[name]
    states = cell.leakage_states()
    assert len(states) == REACHABLE_COUNTS[cell.kind]
    assert len({cells.when_text(state) for state in states}) == len(states)


def test_clear_flop_leaves_out_only_q_high_while_cleared():
    reachable = [tuple(state.values()) for state in CLEAR.leakage_states()]
    assert not any(state["RESET_B"] == 0 and state["Q"] == 1 for state in CLEAR.leakage_states())
    left_out = [dict(zip(CLEAR.state_pins, levels)) for levels in itertools.product((0, 1), repeat=4)
                if levels not in reachable]
    assert left_out == [{"CLK": clock, "D": data, "RESET_B": 0, "Q": 1} for clock in (0, 1) for data in (0, 1)]


def test_kind_without_a_state_model_fails():
    cell = dataclasses.replace(CLEAR, kind="nokind")
    with pytest.raises(StateError, match="no state model for kind nokind"):
        cell.leakage_states()


# ------------------------------------------------------------------------------
# Clear flop next state
# ------------------------------------------------------------------------------

def test_reset_b_low_forces_q_low():
    state = {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 1}
    assert cells.clear_flop_next(state, "RESET_B", 0) == {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 0}


def test_clock_rising_while_cleared_keeps_q_low():
    state = {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 0}
    assert cells.clear_flop_next(state, "CLK", 1) == {"CLK": 1, "D": 1, "RESET_B": 0, "Q": 0}


def test_release_keeps_q_low():
    state = {"CLK": 1, "D": 1, "RESET_B": 0, "Q": 0}
    assert cells.clear_flop_next(state, "RESET_B", 1) == {"CLK": 1, "D": 1, "RESET_B": 1, "Q": 0}


@pytest.mark.parametrize("data", [0, 1])
def test_clock_rising_while_released_captures_d(data):
    state = {"CLK": 0, "D": data, "RESET_B": 1, "Q": 1 - data}
    assert cells.clear_flop_next(state, "CLK", 1)["Q"] == data


def test_energy_events_of_the_clear_flop():
    events = cells.energy_events(CLEAR)
    assert len(events) == 36
    moving = [item for item in events if item.toggled]
    assert all(item.toggled == ("Q",) for item in moving)
    assert sorted((item.pin, item.edge) for item in moving) == [("CLK", "rise")] * 2 + [("RESET_B", "fall")] * 4
    for item in moving:
        before, after = item.state, dict(item.after)
        if item.pin == "CLK":
            assert before["RESET_B"] == 1 and after["Q"] == before["D"] != before["Q"]
        else:
            assert before["Q"] == 1 and after["Q"] == 0


# ------------------------------------------------------------------------------
# When conditions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("when, levels", [
    ("",        {}),
    ("CLK",     {"CLK": 1}),
    ("!CLK&D",  {"CLK": 0, "D": 1}),
    ("!CLK&!D", {"CLK": 0, "D": 0}),
])
def test_when_levels(when, levels):
    assert cells.when_levels(when) == levels


@pytest.mark.parametrize("when", ["CLK&&D", "CLK&CLK", "CLK&!CLK", "CLK&", "&D", "!", "CLK|D", "!!CLK", "1CLK"])
def test_garbled_when_fails(when):
    with pytest.raises(StateError, match="is not an and of distinct pin names"):
        cells.when_levels(when)
    with pytest.raises(StateError):
        cells.satisfies({"CLK": 1, "D": 1}, when)


@pytest.mark.parametrize("state, when, met", [
    ({"CLK": 1, "D": 0}, "CLK",     True),
    ({"CLK": 0, "D": 0}, "CLK",     False),
    ({"CLK": 0, "D": 1}, "!CLK&D",  True),
    ({"CLK": 0, "D": 0}, "!CLK&D",  False),
    ({"CLK": 0},         "!CLK&D",  False),
    ({"CLK": 0, "D": 0}, "",        True),
])
def test_satisfies(state, when, met):
    assert cells.satisfies(state, when) is met


def test_power_when_of_each_clear_side():
    arc = clear_arc()
    assert arc.side_states == CLEAR_SIDES and arc.power_whens == CLEAR_WHENS
    assert [arc.power_when(side) for side in CLEAR_SIDES] == ["!CLK&!D", "!CLK&D", "CLK", "CLK"]


def test_power_when_takes_the_first_that_a_side_meets():
    side = {"CLK": 1, "D": 1}
    for whens in (("CLK", "D"), ("D", "CLK")):
        arc = dataclasses.replace(clear_arc(), power_whens=whens)
        assert arc.power_when(side) == whens[0]


@pytest.mark.parametrize("side", [{"D": 1}, {"CLK": 2, "D": 0}, {}])
def test_side_state_that_meets_no_when_fails(side):
    with pytest.raises(StateError, match="meets none of the when conditions CLK, !CLK&D, !CLK&!D"):
        clear_arc().power_when(side)


def test_arc_without_whens_bills_every_side_on_the_bare_group():
    assert clocked_arc().power_when({"RESET_B": 1}) == ""


# ------------------------------------------------------------------------------
# Output edges and billing
# ------------------------------------------------------------------------------

def test_clear_times_only_the_fall():
    assert clear_arc().edges == ("fall",)
    assert clocked_arc().edges == ("rise", "fall")


def test_reset_b_groups_hold_only_q_low_states():
    states = cells.input_group_states(CLEAR, "RESET_B")
    assert len(states) == 4
    assert all(state["RESET_B"] == 0 and state["Q"] == 0 for state in states)
    assert len(cells.input_group_states(CLEAR, "CLK")) == 6
    assert len(cells.input_group_states(CLEAR, "D")) == 6


@pytest.mark.parametrize("pin, timing_type", [("CLK", "rising_edge"), ("RESET_B", "clear")])
def test_billing_arc_of_each_pin_that_moves_q(pin, timing_type):
    arc = cells.billing_arc(CLEAR, pin, "Q")
    assert (arc.related, arc.output, arc.timing_type) == (pin, "Q", timing_type)


@pytest.mark.parametrize("pin, output", [("D", "Q"), ("CLK", "Q_N")])
def test_pin_without_an_arc_fails_billing(pin, output):
    with pytest.raises(StateError, match=f"no arc of {pin} to {output} bills it"):
        cells.billing_arc(CLEAR, pin, output)


@pytest.mark.parametrize("pin, when", [("RESET_B", "CLK&!D&!Q"), ("CLK", "!D&RESET_B&Q")])
def test_input_group_when_names_the_other_pins(pin, when):
    clear = cells.lookup("dfrtp_1")
    state = {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1} if pin == "CLK" else {"CLK": 1, "D": 0, "RESET_B": 0, "Q": 0}
    assert cells.input_group_when(clear, pin, state) == when


# ------------------------------------------------------------------------------
# When conditions that the reachable states need
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pin, state, when", [
    ("CLK",     {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 0}, "D&!RESET_B"),
    ("CLK",     {"CLK": 0, "D": 0, "RESET_B": 0, "Q": 0}, "!D&!RESET_B"),
    ("D",       {"CLK": 1, "D": 0, "RESET_B": 0, "Q": 0}, "CLK&!RESET_B"),
    ("CLK",     {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 0}, "D&RESET_B&!Q"),
    ("RESET_B", {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 0}, "!CLK&D&!Q"),
])
def test_reset_groups_name_no_q(pin, state, when):
    assert cells.input_group_when(CLEAR, pin, state) == when


@pytest.mark.parametrize("state, when", [
    ({"CLK": 1, "D": 1, "RESET_B": 0, "Q": 0}, "CLK&D&!RESET_B"),
    ({"CLK": 1, "D": 1, "RESET_B": 1, "Q": 0}, "CLK&D&RESET_B&!Q"),
])
def test_leakage_state_names_no_q_under_the_clear(state, when):
    assert CLEAR.state_when(state) == when


@pytest.mark.parametrize("name, state, when", [
    ("dlxtp_1",  {"GATE": 1, "D": 1, "Q": 1},    "GATE&D"),
    ("dlxtp_1",  {"GATE": 0, "D": 1, "Q": 0},    "!GATE&D&!Q"),
    ("dlclkp_2", {"CLK": 0, "GATE": 1, "GCLK": 0}, "!CLK&GATE"),
    ("dlclkp_2", {"CLK": 1, "GATE": 1, "GCLK": 1}, "CLK&GATE&GCLK"),
])
def test_output_that_the_inputs_fix_is_left_out(name, state, when):
    assert cells.lookup(name).state_when(state) == when


def test_q_high_keeps_reset_b_named():
    assert CLEAR.state_when({"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1}) == "CLK&!D&RESET_B&Q"


def test_flop_without_clear_names_every_pin():
    flop = cells.lookup("dfxtp_4")
    assert [flop.state_when(state) for state in flop.leakage_states()] == \
        [cells.when_text(state) for state in flop.leakage_states()]


def test_unreachable_state_fails():
    with pytest.raises(StateError, match="not a reachable state"):
        CLEAR.state_when({"CLK": 0, "D": 0, "RESET_B": 0, "Q": 1})


@pytest.mark.parametrize("name", sorted(cells.CATALOGUE))
def test_groups_of_a_pin_are_exclusive_complete_and_least(name):
    """Each group of a pin names every other input and an output only where the inputs leave
    it open, and the groups of a pin share no state and hold every state they bill."""
    cell = cells.CATALOGUE[name]
    reachable = cell.leakage_states()
    for pin in cell.inputs:
        owned = []
        for state in cells.input_group_states(cell, pin):
            when = cells.input_group_when(cell, pin, state)
            levels = cells.when_levels(when)
            chosen = cells.selected_states(reachable, levels)
            assert chosen == cells.selected_states(reachable, {key: state[key] for key in cell.state_pins
                                                               if key != pin})
            assert set(cell.inputs) - {pin} <= set(levels), f"{when} leaves out an input"
            for dropped in set(levels) & set(cell.outputs):
                fewer = {key: level for key, level in levels.items() if key != dropped}
                assert cells.selected_states(reachable, fewer) != chosen, f"{when} needs no {dropped}"
            owned += chosen
        wanted = [state for state in reachable if dict(state, **{pin: 0}) in reachable
                  and dict(state, **{pin: 0}) in cells.input_group_states(cell, pin)]
        assert sorted(map(str, owned)) == sorted(map(str, wanted))
