# ------------------------------------------------------------------------------
# test_bench_energy.py   Energy bench: allowances, lookups, groups, whole runs
# ------------------------------------------------------------------------------

import math
import re

import pytest
from liberty.parser import parse_liberty

from bench_liberty import library_text, listed

from fortick import cells
from fortick.jobs import Pool
from fortick.kit import KitError
from fortick.benches import energy, pins
from fortick.benches.pins import BenchError
from fortick.characterise import energy as events
from fortick.characterise import grid
from fortick.spice import Deck

VDD     = 1.8
FLOP    = "sky130_fd_sc_hd__dfxtp_4"
CLEAR   = "sky130_fd_sc_hd__dfrtp_1"
ENABLE  = "sky130_fd_sc_hd__edfxtp_1"
FJ      = 1e-15
EPSILON = 1e-4


def point(direct, error, kind="Q rise"):
    return energy.energy_point("dfxtp_4", kind, direct + error, direct, 0.1, 0.01)


# ------------------------------------------------------------------------------
# Allowance arithmetic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("direct, bound", [(50 * FJ, 2.5 * FJ), (-60 * FJ, 3.0 * FJ), (10 * FJ, 2 * FJ),
                                           (-0.2 * FJ, 2 * FJ)],
                         ids=["percentage", "negative percentage", "floor", "floor near zero"])
@pytest.mark.parametrize("sign", [1, -1])
def test_energy_bounds(direct, bound, sign):
    assert point(direct, sign * bound * (1 - EPSILON)).allowance < 1.0
    assert point(direct, sign * bound * (1 + EPSILON)).allowance > 1.0


def test_reference_is_the_direct_value():
    # 5% of the direct 50 fJ is 2.5 fJ, while 5% of the Liberty's 52.6 fJ would pass 2.63 fJ
    assert point(50 * FJ, 2.6 * FJ).allowance == pytest.approx(1.04, rel=1e-9, abs=0)


def test_worst_point_in_both_orders():
    near = point(50 * FJ, 2.0 * FJ)
    far = point(10 * FJ, -1.9 * FJ, "CLK rise D&Q")
    assert far.allowance > near.allowance
    assert pins.worst([near, far], "energy") is far
    assert pins.worst([far, near], "energy") is far


def test_kind_summary_in_both_orders():
    # the larger error in fJ and the larger share come from different points of one kind
    large = point(50 * FJ, -2.0 * FJ)
    relative = point(5 * FJ, 1.0 * FJ)
    other = point(20 * FJ, 0.1 * FJ, "CLK fall !D&Q")
    for order in ([large, relative, other], [other, relative, large]):
        rows = energy.summaries(order)
        assert [row.kind for row in rows] == ["Q rise", "CLK fall !D&Q"]
        assert rows[0].points == 2
        assert rows[0].error == pytest.approx(2.0 * FJ, rel=1e-9, abs=0)
        assert rows[0].error_share == pytest.approx(0.2, rel=1e-9, abs=0)
        assert rows[0].worst is large


def test_kinds_ordered_by_allowance_in_both_orders():
    first = point(20 * FJ, 1.5 * FJ, "D fall CLK&Q")
    second = point(20 * FJ, 1.0 * FJ, "D rise !CLK&Q")
    for order in ([first, second], [second, first]):
        assert [row.kind for row in energy.summaries(order)] == ["D fall CLK&Q", "D rise !CLK&Q"]


@pytest.mark.parametrize("value", [math.nan, math.inf])
@pytest.mark.parametrize("side", ["liberty", "direct"])
def test_allowance_of_a_value_that_is_not_finite_fails(value, side):
    values = {"liberty": 50 * FJ, "direct": 50 * FJ, side: value}
    with pytest.raises(BenchError, match="not a number"):
        energy.energy_point("dfxtp_4", "Q rise", values["liberty"], values["direct"], 0.1).allowance


def test_worst_of_no_points_fails():
    with pytest.raises(BenchError, match="no energy point"):
        pins.worst([], "energy")


# ------------------------------------------------------------------------------
# Lookups off the grid
# ------------------------------------------------------------------------------

INDEX_1 = (0.01, 0.1, 1.0)
INDEX_2 = (0.001, 0.01, 0.1)
VALUES  = ((1.0, 2.0, 4.0), (3.0, 7.0, 5.0), (6.0, 8.0, 13.0))
ROW     = (2.0, 5.0, 3.0)


def table_text(kind, index_1, values, index_2=None):
    rows = ", ".join(f'"{", ".join(str(value) for value in row)}"' for row in values)
    second = f'index_2("{", ".join(map(str, index_2))}");' if index_2 else ""
    return (f'library (x) {{ cell (c) {{ pin (Q) {{ internal_power () {{ {kind} (t) {{ '
            f'index_1("{", ".join(map(str, index_1))}"); {second} values({rows}); }} }} }} }} }}')


def read(text, two_axes):
    group = parse_liberty(text).get_groups("cell")[0].get_groups("pin")[0]
    found = group.get_groups("internal_power")[0].groups[0]
    return energy.read_table(found, "table", two_axes)


@pytest.mark.parametrize("slew, load, expected", [
    (0.055, 0.0055, (1 + 2 + 3 + 7) / 4),
    # two thirds of the last slew interval, six tenths of the last load interval
    (0.7, 0.064, (1 / 3 * 0.4 * 7 + 1 / 3 * 0.6 * 5 + 2 / 3 * 0.4 * 8 + 2 / 3 * 0.6 * 13)),
    (0.1, 0.055, 6.0),
    (0.4, 0.01, 7 + 1 / 3),
], ids=["first intervals", "last intervals", "slew on the grid", "load on the grid"])
def test_bilinear_lookup_by_hand(slew, load, expected):
    table = read(table_text("rise_power", INDEX_1, VALUES, INDEX_2), two_axes=True)
    assert table.lookup(slew, load) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("slew, expected", [(0.055, 3.5), (0.7, 5 - 4 / 3), (1.0, 3.0)],
                         ids=["first interval", "last interval", "last point"])
def test_linear_lookup_by_hand(slew, expected):
    table = read(table_text("fall_power", INDEX_1, [ROW]), two_axes=False)
    assert table.lookup(slew) == pytest.approx(expected, rel=1e-12, abs=0)


def log_share(point, index):
    """(interval, share in log) of a point inside an index."""
    position = max(number for number, start in enumerate(index[:-1]) if start < point)
    lower, upper = index[position], index[position + 1]
    return position, math.log(point / lower) / math.log(upper / lower)


def test_points_lie_at_shares_off_every_middle():
    slews = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 1.5)
    loads = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0)
    table = energy.Table("Q rise_power", index_1=slews, index_2=loads, values=())
    pairs = energy.output_pairs(table)
    found = [(log_share(slew, slews), log_share(load, loads)) for slew, load in pairs]
    assert [(slew[0], load[0]) for slew, load in found] == [(1, 2), (3, 4), (5, 5)]
    assert [slew[1] for slew, _ in found] == pytest.approx([0.3, 0.7, 0.3], abs=1e-5)
    assert [load[1] for _, load in found] == pytest.approx([0.7, 0.3, 0.7], abs=1e-5)

    # 0.02 to 0.04 at 0.3 in log slew is 0.02 * 2 ** 0.3, where the arithmetic middle is 0.03
    assert pairs[0][0] == pytest.approx(0.02 * 2 ** 0.3, abs=1e-7)
    for slew, load in pairs:
        assert slew not in slews + tuple(grid.centres(slews)) + tuple(grid.log_centres(slews))
        assert load not in loads + tuple(grid.centres(loads)) + tuple(grid.log_centres(loads))


def test_input_slews_lie_at_shares():
    slews = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 1.5)
    groups = {("CLK", "", "D"): {"rise_power": energy.Table("CLK rise_power", slews, None, ())}}
    found = [log_share(slew, slews) for slew in energy.input_slews(cells.lookup(FLOP), groups, "test")]
    assert [interval for interval, _ in found] == [1, 3, 5]
    assert [share for _, share in found] == pytest.approx([0.3, 0.7, 0.3], abs=1e-5)


def test_index_too_short_for_the_intervals_fails():
    table = energy.Table("Q rise_power", index_1=(0.01, 0.1, 1.0, 1.5), index_2=(1.0, 2.0, 3.0, 4.0, 5.0, 6.0), values=())
    with pytest.raises(BenchError, match="has no interval 3"):
        energy.output_pairs(table)


@pytest.mark.parametrize("text, says", [
    (table_text("rise_power", INDEX_1, [(2.0, 5.0)]),                        "2 values over 3 slews"),
    (table_text("rise_power", (0.01, 0.1, 0.1), [ROW]),                      "does not rise strictly"),
    (table_text("rise_power", INDEX_1, [(2.0, "5.0.1", 3.0)]),               "not a number"),
    (table_text("rise_power", INDEX_1, [ROW], INDEX_2),                      "has an index_2"),
    (table_text("rise_power", INDEX_1, [ROW]).replace("index_1", "index_9"), "has no index_1"),
], ids=["short", "flat index", "garbled", "second axis", "no index"])
def test_bad_slew_table_fails(text, says):
    with pytest.raises(BenchError, match=says):
        read(text, two_axes=False)


@pytest.mark.parametrize("values, says", [
    (VALUES[:2],                                "not 3 rows of 3 values"),
    ((VALUES[0], VALUES[1], (6.0, 8.0)),        "not 3 rows of 3 values"),
    ((VALUES[0], VALUES[1], (6.0, 8.0, "nan")), "not a finite number"),
], ids=["missing row", "short row", "not finite"])
def test_bad_output_table_fails(values, says):
    with pytest.raises(BenchError, match=says):
        read(table_text("rise_power", INDEX_1, values, INDEX_2), two_axes=True)


# ------------------------------------------------------------------------------
# Events and the groups that bill them
# ------------------------------------------------------------------------------

def event(state, pin):
    flop = cells.lookup(FLOP)
    return cells.event(flop, dict(zip(flop.state_pins, state)), pin)


@pytest.mark.parametrize("state, pin, bill, zero", [
    ((0, 1, 1), "CLK", ("CLK", "", "D&Q", "rise_power"),     None),
    ((0, 0, 0), "CLK", ("CLK", "", "!D&!Q", "rise_power"),   None),
    ((1, 1, 0), "CLK", ("CLK", "", "D&!Q", "fall_power"),    None),
    ((1, 0, 1), "CLK", ("CLK", "", "!D&Q", "fall_power"),    None),
    ((1, 0, 0), "D",   ("D", "", "CLK&!Q", "rise_power"),    None),
    ((0, 1, 1), "D",   ("D", "", "!CLK&Q", "fall_power"),    None),
    ((0, 1, 0), "CLK", ("Q", "CLK", "", "rise_power"),       ("CLK", "", "D&!Q", "rise_power")),
    ((0, 0, 1), "CLK", ("Q", "CLK", "", "fall_power"),       ("CLK", "", "!D&Q", "rise_power")),
], ids=["hidden high", "hidden low", "master flips high", "master flips low", "data rise", "data fall",
        "Q rises", "Q falls"])
def test_event_goes_to_its_group(state, pin, bill, zero):
    found, held = energy.bill_of(cells.lookup(FLOP), event(state, pin))
    assert found == energy.Bill(*bill)
    assert held == (None if zero is None else energy.Bill(*zero))


def test_every_event_of_the_flop_is_billed_once_by_kind():
    flop = cells.lookup(FLOP)
    bills = [energy.bill_of(flop, item)[0] for item in cells.energy_events(flop)]
    assert len(bills) == 16
    assert len({(bill.key, bill.table) for bill in bills}) == 16
    assert sum(bill.pin == "Q" for bill in bills) == 2


# ------------------------------------------------------------------------------
# Billing of dfrtp_1
# ------------------------------------------------------------------------------

CLEAR_WHENS = ("CLK", "!CLK&D", "!CLK&!D")


def clear_event(state, pin):
    clear = cells.lookup(CLEAR)
    return cells.event(clear, dict(zip(clear.state_pins, state)), pin)


@pytest.mark.parametrize("state, when", [
    ((0, 0, 1, 1), "!CLK&!D"),
    ((0, 1, 1, 1), "!CLK&D"),
    ((1, 0, 1, 1), "CLK"),
    ((1, 1, 1, 1), "CLK"),
], ids=["clock low data low", "clock low data high", "clock high data low", "clock high data high"])
def test_clear_goes_to_the_group_of_its_side_state(state, when):
    found, held = energy.bill_of(cells.lookup(CLEAR), clear_event(state, "RESET_B"))
    assert found == energy.Bill("Q", "RESET_B", when, "fall_power")
    assert held is None


@pytest.mark.parametrize("state, bill, zero", [
    ((0, 1, 1, 0), ("Q", "CLK", "", "rise_power"), ("CLK", "", "D&RESET_B&!Q", "rise_power")),
    ((0, 0, 1, 1), ("Q", "CLK", "", "fall_power"), ("CLK", "", "!D&RESET_B&Q", "rise_power")),
], ids=["Q rises", "Q falls"])
def test_capturing_clock_of_the_clear_flop_holds_0_on_clk(state, bill, zero):
    found, held = energy.bill_of(cells.lookup(CLEAR), clear_event(state, "CLK"))
    assert found == energy.Bill(*bill)
    assert held == energy.Bill(*zero)


@pytest.mark.parametrize("state, bill", [
    ((0, 1, 0, 0), ("CLK", "", "D&!RESET_B", "rise_power")),
    ((1, 1, 1, 1), ("D", "", "CLK&RESET_B&Q", "fall_power")),
    ((1, 0, 0, 0), ("RESET_B", "", "CLK&!D&!Q", "rise_power")),
    ((1, 1, 1, 0), ("RESET_B", "", "CLK&D&!Q", "fall_power")),
], ids=["clock held by the clear", "data", "release", "clear with Q low"])
def test_clear_flop_edge_that_moves_no_output_goes_to_its_pin(state, bill):
    pin = bill[0]
    found, held = energy.bill_of(cells.lookup(CLEAR), clear_event(state, pin))
    assert found == energy.Bill(*bill)
    assert held is None


def test_expected_tables_of_the_clear_flop():
    clear = cells.lookup(CLEAR)
    both = {"rise_power", "fall_power"}
    wanted = {("Q", "CLK", ""): both}
    wanted.update({("Q", "RESET_B", when): {"fall_power"} for when in CLEAR_WHENS})
    for pin in clear.inputs:
        others = [name for name in clear.state_pins if name != pin]
        for state in clear.leakage_states():
            if state[pin] == 0:
                wanted[(pin, "", clear.state_when(state, free=(pin,)))] = both
    found = energy.expected_tables(clear)
    assert found == wanted
    assert sorted(when for pin, _, when in found if pin == "RESET_B") == \
        ["!CLK&!D&!Q", "!CLK&D&!Q", "CLK&!D&!Q", "CLK&D&!Q"]
    assert [sum(pin == name for pin, _, _ in found) for name in ("CLK", "D", "RESET_B", "Q")] == [6, 6, 4, 4]
    assert sorted(when for pin, _, when in found if pin == "CLK") == \
        ["!D&!RESET_B", "!D&RESET_B&!Q", "!D&RESET_B&Q", "D&!RESET_B", "D&RESET_B&!Q", "D&RESET_B&Q"]


def billed_groups(cell):
    """A table of every group and edge that the catalogue bills, holding 0 where an output bills
    the edge and 1 fJ elsewhere."""
    zeros = set()
    for item in cells.energy_events(cell):
        _, zero = energy.bill_of(cell, item)
        if zero is not None:
            zeros.add((zero.key, zero.table))
    groups = {}
    for key, names in energy.expected_tables(cell).items():
        groups[key] = {}
        for name in names:
            value = 0.0 if (key, name) in zeros else 0.001
            groups[key][name] = energy.Table(f"{key} {name}", SLEWS, (), (value,) * len(SLEWS))
    return groups


def test_complete_clear_flop_billing_passes():
    clear = cells.lookup(CLEAR)
    moved = energy.check_billing(clear, billed_groups(clear), "lib")
    assert [(zero.kind, bill.kind) for zero, bill in moved] == [
        ("CLK rise !D&RESET_B&Q", "Q fall"),
        ("CLK rise D&RESET_B&!Q", "Q rise"),
    ]


def copy_table(groups, key, source, name):
    groups[key][name] = groups[key][source]


@pytest.mark.parametrize("change, says", [
    (lambda groups: copy_table(groups, ("Q", "RESET_B", "CLK"), "fall_power", "rise_power"),
     "Q internal_power (related_pin RESET_B, CLK) holds fall_power, rise_power, where the catalogue bills "
     "fall_power"),
    (lambda groups: groups[("Q", "RESET_B", "!CLK&!D")].update(
        rise_power=groups[("Q", "RESET_B", "!CLK&!D")].pop("fall_power")),
     "Q internal_power (related_pin RESET_B, !CLK&!D) holds rise_power, where the catalogue bills fall_power"),
    (lambda groups: groups.pop(("Q", "RESET_B", "CLK")),
     "pin Q has no internal_power (related_pin RESET_B, CLK)"),
    (lambda groups: groups[("Q", "CLK", "")].pop("rise_power"),
     "Q internal_power (related_pin CLK) holds fall_power, where the catalogue bills fall_power, rise_power"),
    (lambda groups: groups.update({("Q", "RESET_B", "!CLK"): groups[("Q", "RESET_B", "CLK")]}),
     "pin Q internal_power (related_pin RESET_B, !CLK) bills no event"),
    (lambda groups: groups.update({("RESET_B", "", "CLK&D&Q"): groups[("RESET_B", "", "CLK&D&!Q")]}),
     "pin RESET_B internal_power (CLK&D&Q) bills no event"),
    (lambda groups: copy_table(groups, ("CLK", "", "D&RESET_B&!Q"), "fall_power", "rise_power"),
     "where Q rise bills the edge; it must hold 0"),
], ids=["clear with rise power", "clear with rise power alone", "missing clear group",
        "clocked without rise power", "clear by clock alone", "clear input group with Q high",
        "capture billed twice"])
def test_clear_flop_billing_fails(change, says):
    clear = cells.lookup(CLEAR)
    groups = billed_groups(clear)
    change(groups)
    with pytest.raises(BenchError, match=re.escape(says)):
        energy.check_billing(clear, groups, "lib")


def output_group_lines(related, when, kinds):
    lines = ["      internal_power () {"]
    for kind in kinds:
        rows = ", ".join(f'"{listed([0.01] * len(LOADS))}"' for _ in SLEWS)
        lines += [f'        {kind} ("power_outputs_1") {{', f'          index_1("{listed(SLEWS)}");',
                  f'          index_2("{listed(LOADS)}");', f"          values({rows});", "        }"]
    return lines + [f'        related_pin : "{related}";', f'        when : "{when}";', "      }"]


def clear_groups(tmp_path, kinds):
    lines = ['    pin ("Q") {', '      direction : "output";', *output_group_lines("RESET_B", "CLK", kinds), "    }"]
    path = tmp_path / "clear.lib"
    path.write_text(library_text("energy_bench_test", VDD, SLEWS, CLEAR, lines))
    return energy.power_groups(pins.read_library(path), cells.lookup(CLEAR))


@pytest.mark.parametrize("kinds", [["fall_power"], ["rise_power"], ["fall_power", "rise_power"]],
                         ids=["fall alone", "rise alone", "both"])
def test_group_of_one_or_two_tables_is_read(tmp_path, kinds):
    groups = clear_groups(tmp_path, kinds)
    assert list(groups) == [("Q", "RESET_B", "CLK")]
    tables = groups[("Q", "RESET_B", "CLK")]
    assert sorted(tables) == kinds
    assert all(table.lookup(0.1, 0.01) == pytest.approx(0.01, rel=1e-12) for table in tables.values())


def test_group_without_tables_fails(tmp_path):
    with pytest.raises(BenchError, match=re.escape("internal_power (related_pin RESET_B, CLK) has neither "
                                                   "rise_power nor fall_power")):
        clear_groups(tmp_path, [])


# ------------------------------------------------------------------------------
# Bench context
# ------------------------------------------------------------------------------

class AnsweringPool:
    def __init__(self, values):
        self.values = values

    def run(self, jobs):
        return {job.name: dict(self.values) for job in jobs}


def context(tmp_path, values):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(IDEAL_FLOP)
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n")
    return energy.BenchContext(cells.lookup(FLOP), VDD, None, tmp_path / "runs", header, netlist,
                               AnsweringPool(values), {"!CLK&D&Q": 32.4e-12})


def deck(may_fail=()):
    return Deck("energy_bench", "* deck\n", ["energy_0", "q_0"], list(may_fail))


def test_complete_result_passes(tmp_path):
    results = context(tmp_path, {"energy_0": 1e-14, "q_0": 1.8}).run({"one": deck()})
    assert results["one"]["energy_0"] == 1e-14


@pytest.mark.parametrize("values, may_fail, says", [
    ({"q_0": 1.8},                       (),           "measure energy_0 missing"),
    ({"energy_0": math.nan, "q_0": 1.8}, (),           "not a finite number"),
    ({"energy_0": "1e-14x", "q_0": 1.8}, (),           "not a number"),
    ({"energy_0": 1e-14},                ("energy_0",), "measure q_0 missing"),
], ids=["missing", "not finite", "garbled", "missing beside a may-fail"])
def test_incomplete_result_fails(tmp_path, values, may_fail, says):
    with pytest.raises(BenchError, match=says):
        context(tmp_path, values).run({"one": deck(may_fail)})


def test_absent_may_fail_measure_passes(tmp_path):
    context(tmp_path, {"q_0": 1.8}).run({"one": deck(("energy_0",))})


def test_leakage_of_a_state_the_liberty_lacks_fails(tmp_path):
    ctx = context(tmp_path, {})
    assert ctx.leakage_w({"Q": 1, "D": 1, "CLK": 0}) == 32.4e-12
    with pytest.raises(BenchError, match="no leakage_power for CLK&D&Q"):
        ctx.leakage_w({"CLK": 1, "D": 1, "Q": 1})


def test_deck_takes_the_corner_header_and_netlist(tmp_path):
    ctx = context(tmp_path, {})
    filled = ctx.deck("delay", "slew 0.1 ns", ["vclk clk 0 0"], [".meas tran q_0 find v(q) at=1e-9"], 2e-9, 1e-12)
    lines = filled.text.splitlines()
    assert lines[0] == f"* fortick bench: {FLOP}, delay deck, slew 0.1 ns"
    assert f'.include "{(tmp_path / "header.spice").resolve()}"' in lines
    assert f'.include "{(tmp_path / "cells.spice").resolve()}"' in lines
    assert not any(line.startswith((".lib", ".temp")) for line in lines)
    assert "vpwr VPWR 0 1.8" in lines and ".tran 1e-12 2e-09 0 1e-12" in lines
    assert filled.measures == ["q_0"]


def test_instance_follows_the_netlist_port_order(tmp_path):
    ctx = context(tmp_path, {})
    nets = dict(ctx.supply_nets(), CLK="clk", D="d", Q="out")
    assert ctx.instance(0, nets) == f"x0 clk d VGND VGND VPWR VPWR out {FLOP}"
    del nets["D"]
    with pytest.raises(KitError, match="leaves ports D unconnected"):
        ctx.instance(0, nets)


# ------------------------------------------------------------------------------
# Whole runs on an ideal flop
# ------------------------------------------------------------------------------

# Each node charges from VPWR and discharges into VGND, so an event draws vdd squared times
# the capacitance of the nodes that it raises. cbb follows CLK, cb and db the inverse of CLK
# and D, m is the master (open while CLK is below 0.5 V), s the slave (open above 1.3 V, so
# that a slow clock edge never opens both), qb the inverse of s, and Q follows s.
#
# Each target moves over most of its input's swing, because a target that steps draws a
# current spike that the integral over the run's time points overstates. 100 Gohm across the
# supply and 1 Tohm from each node to ground, without which the operating point is singular,
# give each state its own leakage.
NODES_FF    = {"cbb": 4.0, "cb": 3.0, "db": 2.0, "m": 5.0, "s": 6.0, "qb": 8.0, "q": 7.0}
SUPPLY_OHMS = 100e9
NODE_OHMS   = 1e12


def high(node, threshold=0.9, width=0.2):
    return f"0.5*(1+tanh((v({node})-{threshold})/{width}))"


def driven(node, current):
    return [f"b{node}_up VPWR {node} i = max({current}, 0)",
            f"b{node}_down {node} VGND i = max(-({current}), 0)",
            f"c{node} {node} VGND {NODES_FF[node]}f",
            f"r{node} {node} VGND {NODE_OHMS:g}"]


IDEAL_FLOP = "\n".join([
    "* ideal rising-edge flop for the energy bench tests",
    ".subckt sky130_fd_sc_hd__dfxtp_4 CLK D VGND VNB VPB VPWR Q",
    *driven("cbb", f"0.2m*(1.8*{high('CLK')}-v(cbb))"),
    *driven("cb", f"0.2m*(1.8*(1-{high('CLK')})-v(cb))"),
    *driven("db", f"0.2m*(1.8*(1-{high('D')})-v(db))"),
    *driven("m", f"0.2m*(1-{high('CLK', 0.5, 0.08)})*(v(D)-v(m))"),
    *driven("s", f"0.2m*{high('CLK', 1.3, 0.08)}*(v(m)-v(s))"),
    *driven("qb", f"0.2m*(1.8*(1-{high('s')})-v(qb))"),
    *driven("q", f"0.5m*(1.8*{high('s')}-v(q))"),
    f"rsupply VPWR VGND {SUPPLY_OHMS:g}",
    ".ends",
    "",
])

# Nodes that each kind of event raises; None marks an input table that holds 0 because Q's
# group bills the edge
RAISED = {
    "Q rise": ("cbb", "s", "q"),
    "Q fall": ("cbb", "qb"),
    "CLK rise !D&!Q": ("cbb",), "CLK rise D&Q": ("cbb",), "CLK rise !D&Q": None, "CLK rise D&!Q": None,
    "CLK fall !D&!Q": ("cb",), "CLK fall D&Q": ("cb",), "CLK fall D&!Q": ("cb", "m"), "CLK fall !D&Q": ("cb",),
    "D rise !CLK&!Q": ("m",), "D rise !CLK&Q": ("m",), "D rise CLK&!Q": (), "D rise CLK&Q": (),
    "D fall !CLK&!Q": ("db",), "D fall !CLK&Q": ("db",), "D fall CLK&!Q": ("db",), "D fall CLK&Q": ("db",),
}
TRUE_PJ = {kind: 0.0 if nodes is None else sum(NODES_FF[node] for node in nodes) * VDD ** 2 / 1000
           for kind, nodes in RAISED.items()}
HIDDEN  = ("CLK rise !D&!Q", "CLK rise D&Q", "CLK fall !D&!Q", "CLK fall D&Q", "CLK fall D&!Q", "CLK fall !D&Q")

# The same flop with a node k that keeps a memory of the master. A move of m empties k at any
# slew, since the charge that leaves k follows the swing of m and not its rate, and the clock's
# high phase fills k again from VPWR. A rising clock after a low phase in which the master moved
# therefore draws KEEPER_FF times vdd squared more than one after a low phase in which it held.
KEEPER_FF = 1.0
KEEPER_PJ = KEEPER_FF * VDD ** 2 / 1000
HISTORY_FLOP = IDEAL_FLOP.replace(".ends", "\n".join([
    f"bk_up VPWR k i = 0.2m*{high('CLK', 1.3, 0.08)}*(1.8-v(k))",
    f"bk_down k VGND i = {5 * KEEPER_FF:g}f*abs(ddt(v(m)))*v(k)",
    f"ck k VGND {KEEPER_FF:g}f",
    f"rk k VGND {NODE_OHMS:g}",
    ".ends"]))

# A rising clock that moves Q always follows a move of the master, so Q's groups carry k in
# every history, and the walk reaches each hidden rising clock after a low phase in which D held
WALKED_PJ = {"Q rise": TRUE_PJ["Q rise"] + KEEPER_PJ, "Q fall": TRUE_PJ["Q fall"] + KEEPER_PJ}


def high_nodes(state):
    clock, data, output = state["CLK"], state["D"], state["Q"]
    levels = {"cbb": clock, "cb": 1 - clock, "db": 1 - data, "m": output if clock else data,
              "s": output, "qb": 1 - output, "q": output}
    return sum(levels.values())


def leakage_nw(state):
    return (VDD ** 2 / SUPPLY_OHMS + high_nodes(state) * VDD ** 2 / NODE_OHMS) / 1e-9


SLEWS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)
LOADS = (0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.045, 0.1)


def power_group(pin, energies, related="", when=""):
    lines = ["      internal_power () {"]
    for edge in ("fall", "rise"):
        value = energies[f"{pin} {edge} {when}".strip()]
        if related:
            rows = ", ".join(f'"{listed([value] * len(LOADS))}"' for _ in SLEWS)
            lines += [f'        {edge}_power ("power_outputs_1") {{', f'          index_1("{listed(SLEWS)}");',
                      f'          index_2("{listed(LOADS)}");', f"          values({rows});", "        }"]
        else:
            lines += [f'        {edge}_power ("power_inputs_1") {{', f'          index_1("{listed(SLEWS)}");',
                      f'          values("{listed([value] * len(SLEWS))}");', "        }"]
    if related:
        lines.append(f'        related_pin : "{related}";')
    if when:
        lines.append(f'        when : "{when}";')
    return lines + ["      }"]


def liberty_text(energies=None, leakage_scale=1.0):
    energies = dict(TRUE_PJ, **(energies or {}))
    flop = cells.lookup(FLOP)
    leakage = []
    for state in flop.leakage_states():
        leakage += ["    leakage_power () {", f"      value : {leakage_scale * leakage_nw(state):.6g};",
                    f'      when : "{cells.when_text(state)}";', "    }"]
    body = []
    for pin in ("CLK", "D"):
        others = [name for name in flop.state_pins if name != pin]
        body += [f'    pin ("{pin}") {{', '      direction : "input";']
        for state in flop.leakage_states():
            if state[pin] == 0:
                body += power_group(pin, energies, when=cells.when_text({name: state[name] for name in others}))
        body.append("    }")
    body += ['    pin ("Q") {', '      direction : "output";', *power_group("Q", energies, related="CLK"), "    }"]
    return library_text("energy_bench_test", VDD, SLEWS, FLOP, [*leakage, *body])


@pytest.fixture(scope="session")
def signoff_files(tmp_path_factory):
    """Header, netlist and run folder shared by every whole run, so unchanged decks are reused."""
    folder = tmp_path_factory.mktemp("energy_bench")
    header = folder / "header.spice"
    header.write_text("* corner header\n.temp 25\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text(IDEAL_FLOP)
    limits = folder / "limits.toml"
    limits.write_text(f'[library]\ncells = ["{FLOP}", "{CLEAR}", "{ENABLE}"]\n')
    return folder, header, netlist, limits


@pytest.fixture
def bench(signoff_files, bench_command):
    folder, header, netlist, limits = signoff_files
    return bench_command(energy.main, folder, header, netlist, limits)


def summary_rows(text):
    """Kind and figures of each row of the table of worst errors by kind."""
    table = text.split("Worst error of each")[1].split("\n\n")[0].splitlines()[2:]
    return [[line.rsplit(maxsplit=4)[0]] + line.rsplit(maxsplit=4)[1:] for line in table]


def test_ideal_flop_meets_its_own_energies(bench, capsys, printed_figures):
    assert bench(liberty_text()) == 0
    output = capsys.readouterr().out
    assert set(printed_figures(output)) == {"energy_allowance"}
    assert printed_figures(output)["energy_allowance"] < 0.05
    assert f"left out: {CLEAR}" in output

    kinds = {kind for kind, nodes in RAISED.items() if nodes is not None}
    kinds |= {f"{kind} after {history}" for kind in HIDDEN for history in ("D held", "D toggled")}
    assert {row[0] for row in summary_rows(output)} == kinds
    assert all(row[1] == "3" for row in summary_rows(output))
    moved = [line.split(maxsplit=1)[1] for line in output.splitlines()
             if line.startswith("dfxtp_4") and "billed on" in line]
    assert [" ".join(line.split()) for line in moved] == ["CLK rise !D&Q billed on Q fall",
                                                          "CLK rise D&!Q billed on Q rise"]


@pytest.mark.parametrize("kind, bound, passes", [
    ("Q rise", 0.05 * TRUE_PJ["Q rise"], True), ("Q rise", 0.05 * TRUE_PJ["Q rise"], False),
    ("D rise !CLK&Q", 0.002, True), ("D rise !CLK&Q", 0.002, False),
], ids=["percentage inside", "percentage past", "floor inside", "floor past"])
def test_group_just_inside_and_past_its_bound(bench, capsys, kind, bound, passes, printed_figures):
    # the direct runs of these kinds sit within a hundredth of the bound of the hand values
    shift = bound * (0.95 if passes else 1.05)
    assert bench(liberty_text({kind: TRUE_PJ[kind] + shift})) == 0
    output = capsys.readouterr().out
    assert (printed_figures(output)["energy_allowance"] < 1.0) == passes
    assert summary_rows(output)[0][0] == kind


def test_swapped_hidden_and_switching_energy_misses(bench, capsys, printed_figures):
    swapped = {"Q rise": TRUE_PJ["CLK rise D&Q"], "CLK rise D&Q": TRUE_PJ["Q rise"],
               "CLK rise !D&!Q": TRUE_PJ["Q rise"]}
    assert bench(liberty_text(swapped)) == 0
    assert printed_figures(capsys.readouterr().out)["energy_allowance"] > 5


@pytest.fixture(scope="session")
def history_files(tmp_path_factory, signoff_files):
    folder = tmp_path_factory.mktemp("energy_history")
    _, header, _, limits = signoff_files
    netlist = folder / "cells.spice"
    netlist.write_text(HISTORY_FLOP)
    return folder, header, netlist, limits


@pytest.fixture
def history_bench(history_files, bench_command):
    return bench_command(energy.main, *history_files)


def point_rows(text):
    """Kind, slew and direct energy in fJ of each printed point."""
    table = text.split("Energy of each event")[1].split("\n\n")[0].splitlines()[2:]
    rows = []
    for line in table:
        words = line.split()
        rows.append((" ".join(words[1:-7]), float(words[-7]), float(words[-4])))
    return rows


def test_toggled_history_draws_the_keeper_by_hand(history_bench, capsys):
    assert history_bench(liberty_text(WALKED_PJ)) == 0
    rows = point_rows(capsys.readouterr().out)
    for kind in ("CLK rise D&Q", "CLK rise !D&!Q"):
        held = {slew: energy for name, slew, energy in rows if name == f"{kind} after D held"}
        toggled = {slew: energy for name, slew, energy in rows if name == f"{kind} after D toggled"}
        assert len(held) == len(toggled) == 3 and set(held) == set(toggled)
        for slew in held:
            assert toggled[slew] - held[slew] == pytest.approx(KEEPER_PJ * 1000, rel=0.03), (kind, slew)
    for kind in ("CLK fall D&Q", "CLK fall D&!Q"):
        held = [energy for name, _, energy in rows if name == f"{kind} after D held"]
        toggled = [energy for name, _, energy in rows if name == f"{kind} after D toggled"]
        assert toggled == pytest.approx(held, abs=0.03 * KEEPER_PJ * 1000)


def test_characterised_clock_figure_lies_between_the_histories_by_hand(history_files, tmp_path):
    folder, header, netlist, _ = history_files
    path = tmp_path / "tt_025C_1v80.lib"
    path.write_text(liberty_text(WALKED_PJ))
    library = pins.read_library(path)
    conventions, _ = energy.read_header(library)
    flop = cells.lookup(FLOP)
    ctx = energy.BenchContext(flop, VDD, conventions, folder / "characterised", header, netlist,
                              Pool(2, progress=False), energy.leakage_by_state(library, flop))
    measured = events.characterise(ctx, [0.1])
    for kind, state in (("CLK rise D&Q", {"CLK": 0, "D": 1, "Q": 1}), ("CLK rise !D&!Q", {"CLK": 0, "D": 0, "Q": 0})):
        found = events.history_energies(measured, "CLK", state)
        assert found["walk"] == pytest.approx(found["D held"], abs=1e-5)
        assert found["D toggled"][0] - found["D held"][0] == pytest.approx(KEEPER_PJ, rel=0.03)
        billed = events.billed_event(flop, measured, cells.event(flop, state, "CLK"))
        assert billed == pytest.approx([TRUE_PJ[kind] + KEEPER_PJ / 2], rel=0.01)


def test_figure_of_one_history_misses_the_other(history_bench, capsys, printed_figures):
    # The walk's figure lies KEEPER_PJ, 1.62 times the 2 fJ floor, below the toggled history
    assert history_bench(liberty_text(WALKED_PJ)) == 0
    output = capsys.readouterr().out
    assert printed_figures(output)["energy_allowance"] == pytest.approx(KEEPER_PJ / 0.002, rel=0.03)
    assert summary_rows(output)[0][0] in ("CLK rise D&Q after D toggled", "CLK rise !D&!Q after D toggled")


def test_figure_between_the_histories_passes(history_bench, capsys, printed_figures):
    middle = {kind: TRUE_PJ[kind] + KEEPER_PJ / 2 for kind in ("CLK rise D&Q", "CLK rise !D&!Q")}
    assert history_bench(liberty_text(dict(WALKED_PJ, **middle))) == 0
    output = capsys.readouterr().out
    assert printed_figures(output)["energy_allowance"] == pytest.approx(KEEPER_PJ / 2 / 0.002, rel=0.03)


def drop_table(text, kind):
    """The first table of a kind taken out of its group."""
    opening = text.index(f'{kind} ("')
    closing = text.index("        }\n", opening) + len("        }\n")
    return text[:text.rindex("\n", 0, opening) + 1] + text[closing:]


def drop_group(text, pin, when):
    start = text.index(f'when : "{when}"', text.index(f'pin ("{pin}")'))
    opening = text.rindex("internal_power", 0, start)
    closing = text.index("      }\n", start) + len("      }\n")
    return text[:text.rindex("\n", 0, opening) + 1] + text[closing:]


@pytest.mark.parametrize("change, says", [
    (lambda text: None,                                                "not found"),
    (lambda text: text[:len(text) // 2],                               "not valid Liberty"),
    (lambda text: drop_group(text, "CLK", "D&Q"),                      "pin CLK has no internal_power (D&Q)"),
    (lambda text: text.replace('related_pin : "CLK";', ""),            "rise_power has an index_2"),
    (lambda text: text.replace('when : "!CLK&Q"', 'when : "Q"'),       "pin D internal_power (Q) bills no event"),
    (lambda text: text.replace('when : "D&Q"', 'when : "D&RESET_B"'),  "'RESET_B', which is not a state pin"),
    (lambda text: text.replace('when : "D&Q"', 'when : "D&!Q"'),       "appears twice"),
    (lambda text: drop_table(text, "rise_power"),
     "pin CLK internal_power (!D&!Q) holds fall_power, where the catalogue bills fall_power, rise_power"),
    (lambda text: text.replace("rise_power", "fall_power", 1),         "has 2 fall_power tables, not one"),
    (lambda text: text.replace(listed([TRUE_PJ["Q fall"]] * 7), listed([TRUE_PJ["Q fall"]] * 6), 1),
                                                                       "not 7 rows of 7 values"),
    (lambda text: text.replace(listed([TRUE_PJ["D fall CLK&Q"]] * 7), "0.00648, 0.0.00648", 1),
                                                                       "not a number"),
    (lambda text: liberty_text({"CLK rise D&!Q": 0.001}),              "where Q rise bills the edge; it must hold 0"),
    (lambda text: text.replace('"1V"', '"1 volt"'),                    "voltage_unit"),
    (lambda text: text.replace("  slew_derate_from_library : 1.0;\n", ""), "no slew_derate_from_library"),
    (lambda text: liberty_text(leakage_scale=0.0),                     "not a positive value"),
], ids=["missing", "truncated", "missing group", "output without related pin", "partial when", "unknown pin",
        "repeated group", "missing table", "repeated table", "missing row", "garbled value", "billed twice",
        "voltage unit", "missing header attribute", "zero leakage"])
def test_bad_liberty_fails(bench, capsys, change, says):
    assert bench(change(liberty_text())) == 1
    captured = capsys.readouterr()
    assert says in captured.err
    assert "allowance =" not in captured.out


def test_failed_ngspice_run_fails(bench, capsys, tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(IDEAL_FLOP.replace(f"rsupply VPWR VGND {SUPPLY_OHMS:g}", "rsupply VPWR VGND nomodel"))
    bench.environment["SIGNOFF_NETLIST"] = str(netlist)
    assert bench(liberty_text()) == 1
    captured = capsys.readouterr()
    assert "jobs failed" in captured.err
    assert "allowance =" not in captured.out


def test_event_left_unmeasured_fails(bench, capsys, monkeypatch):
    measure = events.walk_events

    def without_one(ctx, slews):
        return [item for item in measure(ctx, slews)
                if (item["pin"], item["state"]) != ("CLK", {"CLK": 1, "D": 1, "Q": 0})]
    monkeypatch.setattr(events, "walk_events", without_one)
    assert bench(liberty_text()) == 1
    captured = capsys.readouterr()
    assert "CLK fall D&!Q was compared at no point" in captured.err
    assert "allowance =" not in captured.out


@pytest.mark.parametrize("name", pins.ENVIRONMENT)
def test_missing_signoff_setting_fails(bench, capsys, name):
    del bench.environment[name]
    assert bench(liberty_text()) == 1
    assert f"{name} not set" in capsys.readouterr().err


def test_cell_outside_the_cell_list_fails(bench, capsys):
    assert bench(liberty_text().replace(FLOP, "sky130_fd_sc_hd__dfxtp_1")) == 1
    assert "not in the configuration's cell list" in capsys.readouterr().err


def test_present_cell_without_a_case_fails(bench, capsys):
    assert bench(liberty_text().replace(FLOP, ENABLE)) == 1
    assert f"{ENABLE} is a flop_enable, for which the bench has no case" in capsys.readouterr().err


def test_present_cell_without_a_subcircuit_fails(bench, capsys):
    assert bench(liberty_text().replace(FLOP, CLEAR)) == 1
    assert f"no .subckt {CLEAR}" in capsys.readouterr().err
