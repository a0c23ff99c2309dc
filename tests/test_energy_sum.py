# ------------------------------------------------------------------------------
# test_energy_sum.py   Supply energy of a sequence against its billed groups
# ------------------------------------------------------------------------------

import pytest

from fortick import cells
from fortick.characterise import delay, energy, leakage
from fortick.characterise.context import PF, PJ
from fortick.spice import Deck, measure_energy, measure_names

SLEW      = 0.1224745
TOLERANCE = 0.02


def billed(cell, groups, step, slew, load):
    """Energy in pJ of the one group that bills a step, read back from the groups."""
    item = step.event
    if item.toggled:
        output = item.toggled[0]
        when = cells.billing_arc(cell, item.pin, output).power_when(item.state)
        group = next(entry for entry in groups["outputs"]
                     if (entry["pin"], entry["related_pin"], entry["when"]) == (output, item.pin, when))
        rises = dict(item.after)[output] == 1
        table = group["rise_power" if rises else "fall_power"]
        assert group["index_1"] == [slew] and group["index_2"] == [load]
        return table[0][0], rises
    group = next(entry for entry in groups["inputs"]
                 if entry["pin"] == item.pin and entry["when"] == item.when(cell))
    assert group["index_1"] == [slew]
    return group[f"{item.edge}_power"][0], False


def total_deck(deck, start, stop, vdd):
    """The event deck with one more measure: the supply energy over the whole walk."""
    line = measure_energy("total", "vpwr", vdd, start, stop)
    text = deck.text.replace("\n.end", f"\n{line}\n.end")
    return Deck(deck.name, text, deck.measures + measure_names([line]), deck.may_fail)


def test_supply_energy_is_the_sum_of_the_groups(flop_context):
    ctx = flop_context
    ctx.leakage = leakage.characterise(ctx)
    load = energy.EVENT_LOAD_PF

    # every event that moves no output, and Q's own point at the same slew and load
    events = energy.characterise(ctx, [SLEW])
    store = {}
    clocked = ctx.cell.arcs[0]
    delay.measure_points(ctx, clocked, [(SLEW, load)], store, "sum")
    point = store[(SLEW, load)]
    arc = {"output": "Q", "related_pin": "CLK", "timing_type": clocked.timing_type,
           "power_whens": list(clocked.power_whens), "index_1": [SLEW], "index_2": [load],
           "tables": {name: [[point[name]]] for name in delay.energy_keys(clocked)}}
    groups = energy.groups(ctx.cell, [arc], events)

    # the same walk in one deck, its supply energy taken over all of it at once
    deck, steps, windows = energy.event_deck(ctx, SLEW, energy.slot_s(ctx, SLEW))
    start, stop = windows[0][0], windows[-1][1]
    values = ctx.run({"sum-rule": total_deck(deck, start, stop, ctx.vdd)})["sum-rule"]
    energy.read_events(ctx, values, steps, windows, "sum-rule")

    parts = {"groups": 0.0, "load": 0.0, "leakage": 0.0}
    for step, (begin, end) in zip(steps, windows):
        value, rises = billed(ctx.cell, groups, step, SLEW, load)
        parts["groups"] += value * PJ
        if rises:
            parts["load"] += load * PF * ctx.vdd ** 2
        parts["leakage"] += ctx.leakage_w(step.event.state) * (end - begin)
    expected = sum(parts.values())

    assert any(step.event.toggled for step in steps), "the walk moves Q at least once"
    assert parts["load"] > 0 and parts["leakage"] > 0
    assert values["total"] == pytest.approx(expected, rel=TOLERANCE, abs=0)

