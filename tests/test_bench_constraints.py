# ------------------------------------------------------------------------------
# test_bench_constraints.py   Constraints bench: allowances, points, tables, runs
# ------------------------------------------------------------------------------

import bisect
import math
import threading
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from bench_liberty import library_text, listed
from liberty_groups import only

from fortick import cells
from fortick.benches import constraints as bench
from fortick.benches import energy, pins
from fortick.benches.context import BenchContext
from fortick.benches.pins import BenchError
from fortick.characterise import constraints
from fortick.characterise.context import NS
from fortick.kit import unquote

VDD     = 1.8
FLOP    = "sky130_fd_sc_hd__dfxtp_4"
CLEAR   = "sky130_fd_sc_hd__dfrtp_1"
ENABLE  = "sky130_fd_sc_hd__edfxtp_1"
PS      = 1e-3
EPSILON = 1e-4


def point(direct, error, arc="setup_rising D rise"):
    return bench.constraint_point("dfxtp_4", arc, direct + error, direct, (0.206, 1.1))


# ------------------------------------------------------------------------------
# Allowance arithmetic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("direct, bound", [(0.2, 10 * PS), (-0.1, 5 * PS), (0.01, 2 * PS), (-0.003, 2 * PS)],
                         ids=["percentage", "negative percentage", "floor", "floor near zero"])
@pytest.mark.parametrize("sign", [1, -1])
def test_constraint_bounds(direct, bound, sign):
    assert point(direct, sign * bound * (1 - EPSILON)).allowance < 1.0
    assert point(direct, sign * bound * (1 + EPSILON)).allowance > 1.0


def test_reference_is_the_direct_value():
    # 5% of the direct 0.2 ns is 10 ps, while 5% of the Liberty's 0.2104 ns would pass 10.52 ps
    assert point(0.2, 10.4 * PS).allowance == pytest.approx(1.04, rel=1e-9, abs=0)


def test_worst_point_in_both_orders():
    near = point(0.2, 9 * PS)
    far = point(0.02, -1.9 * PS, "hold_rising D fall")
    assert far.allowance > near.allowance
    assert pins.worst([near, far], "constraint") is far
    assert pins.worst([far, near], "constraint") is far


def test_arc_summary_in_both_orders():
    # the larger error in ps and the worse allowance come from different points of one arc
    large = point(0.4, -12 * PS)
    relative = point(0.02, 1.5 * PS)
    other = point(0.3, 1 * PS, "min_pulse_width CLK rise")
    for order in ([large, relative, other], [other, relative, large]):
        rows = bench.summaries(order)
        assert [row.arc for row in rows] == ["setup_rising D rise", "min_pulse_width CLK rise"]
        assert rows[0].points == 2
        assert rows[0].error == pytest.approx(12 * PS, rel=1e-9, abs=0)
        assert rows[0].worst is relative


@pytest.mark.parametrize("value", [math.nan, math.inf])
@pytest.mark.parametrize("side", ["liberty", "direct"])
def test_allowance_of_a_value_that_is_not_finite_fails(value, side):
    values = {"liberty": 0.1, "direct": 0.1, side: value}
    with pytest.raises(BenchError, match="not a number"):
        bench.constraint_point("dfxtp_4", "setup_rising D rise", values["liberty"], values["direct"],
                               (0.206, 1.1)).allowance


def test_worst_of_no_points_fails():
    with pytest.raises(BenchError, match="no constraint point"):
        pins.worst([], "constraint")


# ------------------------------------------------------------------------------
# Points off the grid
# ------------------------------------------------------------------------------

INDEX_1 = (0.01, 0.2, 1.0)
INDEX_2 = (0.02, 0.3, 0.9)
VALUES  = ((0.11, 0.17, 0.29), (0.13, 0.23, 0.41), (0.19, 0.31, 0.53))
ROW     = (0.21, 0.27, 0.44)
GRIDS   = [(3, 3), (5, 7), (7, 5)]
SIZES   = ["3x3", "5x7", "7x5"]
D_DATA  = constraints.families(cells.lookup(FLOP))[0]
PULSE   = constraints.families(cells.lookup(FLOP))[1]
CLEARED = constraints.families(cells.lookup(CLEAR))


def table_text(kind, index_1, values, index_2=None):
    rows = ", ".join(f'"{", ".join(str(value) for value in row)}"' for row in values)
    second = f'index_2("{", ".join(map(str, index_2))}");' if index_2 else ""
    return (f'library (x) {{ cell (c) {{ pin (D) {{ timing () {{ {kind} (t) {{ '
            f'index_1("{", ".join(map(str, index_1))}"); {second} values({rows}); }} }} }} }} }}')


def read(text, two_axes):
    group = parse_liberty(text).get_groups("cell")[0].get_groups("pin")[0]
    found = group.get_groups("timing")[0].groups[0]
    return energy.read_table(found, "table", two_axes)


def bilinear_by_hand(values, i, j, share_1, share_2):
    return ((1 - share_1) * (1 - share_2) * values[i][j] + (1 - share_1) * share_2 * values[i][j + 1]
            + share_1 * (1 - share_2) * values[i + 1][j] + share_1 * share_2 * values[i + 1][j + 1])


def refined(count):
    """The first constraint slews with geometric middles added, in the widest interval first."""
    index = list(constraints.SLEWS_NS)
    while len(index) < count:
        widest = max(range(len(index) - 1), key=lambda interval: index[interval + 1] / index[interval])
        index.insert(widest + 1, round(math.sqrt(index[widest] * index[widest + 1]), 7))
    return tuple(index)


def log_share(slew, index):
    """Interval of an index that holds a slew, and the slew's share of it in log slew."""
    interval = bisect.bisect_right(index, slew) - 1
    lower, upper = index[interval], index[interval + 1]
    return interval, math.log(slew / lower) / math.log(upper / lower)


def off_the_grid(slew, index):
    middles = [math.sqrt(lower * upper) for lower, upper in zip(index, index[1:])]
    return not any(math.isclose(slew, point, rel_tol=1e-6) for point in list(index) + middles)


def linear_share(slew, index, interval):
    return (slew - index[interval]) / (index[interval + 1] - index[interval])


def test_pairs_lie_off_the_grid_in_both_axes():
    table = read(table_text("rise_constraint", INDEX_1, VALUES, INDEX_2), two_axes=True)
    pairs = bench.points_of(D_DATA, table)
    assert pairs == [(0.0245646, 0.1331355), (0.6170339, 0.4171168)]
    for related, constrained in pairs:
        assert related not in INDEX_1 and related not in (0.0447214, 0.4472136)
        assert constrained not in INDEX_2 and constrained not in (0.0774597, 0.5196152)


def test_share_is_taken_in_log_slew():
    # a linear share of 0.3 from 10 ps to 200 ps would give 67 ps, not 24.6 ps
    assert bench.at_share(INDEX_1, 0, 0.3) == pytest.approx(0.01 * 20 ** 0.3, rel=0, abs=1e-7)
    assert bench.at_share(INDEX_2, 1, 0.7) == pytest.approx(0.3 * 3 ** 0.7, rel=0, abs=1e-7)


@pytest.mark.parametrize("points_1, points_2", GRIDS, ids=SIZES)
def test_pairs_sample_every_interval_of_both_axes(points_1, points_2):
    index_1, index_2 = refined(points_1), refined(points_2)
    values = [[0.1 + row + column / 10 for column in range(points_2)] for row in range(points_1)]
    table = read(table_text("rise_constraint", index_1, values, index_2), two_axes=True)
    pairs = bench.points_of(D_DATA, table)
    assert len(pairs) == max(points_1, points_2) - 1

    found = [(log_share(related, index_1), log_share(constrained, index_2)) for related, constrained in pairs]
    assert {first for (first, _), _ in found} == set(range(points_1 - 1))
    assert {second for _, (second, _) in found} == set(range(points_2 - 1))
    assert (found[0][0][0], found[0][1][0]) == (0, 0)

    # shares alternate from pair to pair, and the constrained axis takes the other one
    for number, ((_, first), (_, second)) in enumerate(found):
        assert first == pytest.approx((0.3, 0.7)[number % 2], abs=1e-5)
        assert second == pytest.approx((0.7, 0.3)[number % 2], abs=1e-5)
    for related, constrained in pairs:
        assert off_the_grid(related, index_1) and off_the_grid(constrained, index_2)


@pytest.mark.parametrize("which, cell", [(0, (0, 0)), (1, (1, 1))],
                         ids=["both first intervals", "both last intervals"])
def test_bilinear_lookup_by_hand(which, cell):
    table = read(table_text("rise_constraint", INDEX_1, VALUES, INDEX_2), two_axes=True)
    related, constrained = bench.points_of(D_DATA, table)[which]
    shares = (linear_share(related, INDEX_1, cell[0]), linear_share(constrained, INDEX_2, cell[1]))
    expected = bilinear_by_hand(VALUES, *cell, *shares)
    assert bench.lookup(table, (related, constrained), D_DATA) == pytest.approx(expected, rel=1e-12, abs=0)


def test_pulse_slews_lie_off_the_grid():
    table = read(table_text("rise_constraint", INDEX_1, [ROW]), two_axes=False)
    pairs = bench.points_of(PULSE, table)
    assert pairs == [(0.0245646, 0.0245646), (0.6170339, 0.6170339)]
    assert not {slew for pair in pairs for slew in pair} & set(INDEX_1 + (0.0447214, 0.4472136))


def test_pulse_slews_sample_every_interval():
    index = refined(6)
    table = read(table_text("rise_constraint", index, [[0.2 + point / 10 for point in range(6)]]), two_axes=False)
    pairs = bench.points_of(PULSE, table)
    assert all(related == constrained for related, constrained in pairs)
    found = [log_share(slew, index) for slew, _ in pairs]
    assert [interval for interval, _ in found] == [0, 1, 2, 3, 4]
    assert [share for _, share in found] == pytest.approx([0.3, 0.7, 0.3, 0.7, 0.3], abs=1e-5)
    assert all(off_the_grid(slew, index) for slew, _ in pairs)


@pytest.mark.parametrize("which, expected", [
    (0, 0.21 + (0.0245646 - 0.01) / 0.19 * 0.06),
    (1, 0.27 + (0.6170339 - 0.2) / 0.8 * 0.17),
], ids=["first interval", "last interval"])
def test_linear_lookup_by_hand(which, expected):
    table = read(table_text("rise_constraint", INDEX_1, [ROW]), two_axes=False)
    pair = bench.points_of(PULSE, table)[which]
    assert bench.lookup(table, pair, PULSE) == pytest.approx(expected, rel=1e-12, abs=0)


def test_shares_avoid_grid_points_and_middles():
    assert not set(bench.SHARES) & {0.0, 0.5, 1.0}
    assert all(0 < share < 1 for share in bench.SHARES)


@pytest.mark.parametrize("interval, passes", [(0, True), (-3, False), (1, True), (2, False), (-1, True), (-2, True)],
                         ids=["first interval", "before the first", "last interval", "past the last",
                              "last from the end", "first from the end"])
def test_interval_just_inside_and_past_the_index(interval, passes):
    if passes:
        position = interval % (len(INDEX_1) - 1)
        assert INDEX_1[position] < bench.at_share(INDEX_1, interval, 0.3) < INDEX_1[position + 1]
    else:
        with pytest.raises(BenchError, match=f"has no interval {interval}"):
            bench.at_share(INDEX_1, interval, 0.3)


@pytest.mark.parametrize("index, interval, share", [
    (INDEX_1,    0, 0.5),
    (INDEX_1,    1, 1.0),
    (INDEX_1,    0, 0.0),
    (refined(5), 2, 0.5),
    (INDEX_1,    0, math.log(10.5) / math.log(20)),
], ids=["geometric middle", "upper grid point", "lower grid point", "middle of an added interval",
        "arithmetic middle"])
def test_slew_that_the_grid_held_fails(index, interval, share):
    with pytest.raises(BenchError, match="meets a grid point or a middle"):
        bench.at_share(index, interval, share)


# ------------------------------------------------------------------------------
# Library of made-up constraint tables, written by the test
# ------------------------------------------------------------------------------

SLEWS    = (0.01, 0.5, 1.5)
SETUP    = {"rise": ((0.11, 0.19, 0.37), (0.15, 0.24, 0.43), (0.27, 0.35, 0.58)),
            "fall": ((0.16, 0.25, 0.46), (0.21, 0.31, 0.52), (0.34, 0.44, 0.69))}
HOLD     = {"rise": ((-0.04, -0.09, -0.21), (0.02, -0.05, -0.16), (0.09, 0.03, -0.08)),
            "fall": ((-0.06, -0.12, -0.27), (0.01, -0.07, -0.2), (0.07, 0.0, -0.11))}
PULSES   = {"rise": (0.18, 0.84, 2.5), "fall": (0.2, 0.86, 2.53)}
TABLES   = {"setup_rising": SETUP, "hold_rising": HOLD}

# Recovery and removal time the release alone, and the clear's pulse width its low pulse alone
RECOVERY = {"rise": ((0.21, 0.32, 0.55), (0.26, 0.36, 0.6), (0.4, 0.49, 0.73))}
REMOVAL  = {"rise": ((-0.12, -0.19, -0.33), (-0.05, -0.13, -0.27), (0.04, -0.03, -0.18))}
CLEARS   = {"fall": (0.31, 0.9, 2.52)}
RELEASES = {"recovery_rising": RECOVERY, "removal_rising": REMOVAL}

# The bench's slews on this index, at 0.3 and 0.7 of each interval in log slew
FIRST_LOW   = round(0.01 * 50 ** 0.3, 7)
FIRST_HIGH  = round(0.01 * 50 ** 0.7, 7)
LAST_LOW    = round(0.5 * 3 ** 0.3, 7)
LAST_HIGH   = round(0.5 * 3 ** 0.7, 7)
FIRST_PAIR  = (FIRST_LOW, FIRST_HIGH)
LAST_PAIR   = (LAST_HIGH, LAST_LOW)
FIRST_CELL  = (0, 0, linear_share(FIRST_LOW, SLEWS, 0), linear_share(FIRST_HIGH, SLEWS, 0))
LAST_CELL   = (1, 1, linear_share(LAST_HIGH, SLEWS, 1), linear_share(LAST_LOW, SLEWS, 1))

Q_PIN       = ['    pin ("Q") {', '      direction : "output";', "      timing () {",
               '        related_pin : "CLK";', '        timing_type : "rising_edge";', "      }", "    }"]


def constraint_group(timing_type, tables, two_axes=True, related="CLK", index_1=SLEWS, index_2=SLEWS):
    lines = ["      timing () {"]
    for sense in ("fall", "rise"):
        if sense not in tables:
            continue
        template = f"vio_{len(index_1)}_{len(index_2)}_1" if two_axes else f"constraint_{len(index_1)}_0_1"
        lines += [f'        {sense}_constraint ("{template}") {{', f'          index_1("{listed(index_1)}");']
        if two_axes:
            rows = ", ".join(f'"{listed(row)}"' for row in tables[sense])
            lines += [f'          index_2("{listed(index_2)}");', f"          values({rows});"]
        else:
            lines.append(f'          values("{listed(tables[sense])}");')
        lines.append("        }")
    return lines + [f'        related_pin : "{related}";', f'        timing_type : "{timing_type}";',
                    "        violation_delay_degrade_pct : 10.0;", "      }"]


def liberty_text(cell=FLOP, data=True, pulse=True, clear=False):
    """The flop's constraints, or with clear those of the clear flop, RESET_B included."""
    body = ['    pin ("CLK") {', '      direction : "input";']
    if pulse:
        body += constraint_group("min_pulse_width", PULSES, two_axes=False)
    body += ["    }", '    pin ("D") {', '      direction : "input";']
    if data:
        for timing_type, tables in TABLES.items():
            body += constraint_group(timing_type, tables)
    body.append("    }")
    if clear:
        body += ['    pin ("RESET_B") {', '      direction : "input";']
        for timing_type, tables in RELEASES.items():
            body += constraint_group(timing_type, tables)
        body += constraint_group("min_pulse_width", CLEARS, two_axes=False, related="RESET_B")
        body.append("    }")
    body += Q_PIN
    return library_text("constraints_bench_test", VDD, SLEWS, CLEAR if clear else cell, body,
                        header=['  time_unit : "1ns";'])


NETLIST = "\n".join([
    "* ports of the flops for the constraints bench tests",
    f".subckt {FLOP} CLK D VGND VNB VPB VPWR Q",
    ".ends",
    f".subckt {CLEAR} CLK D RESET_B VGND VNB VPB VPWR Q",
    ".ends",
    f".subckt {ENABLE} CLK D DE VGND VNB VPB VPWR Q",
    ".ends",
    "",
])


def library_of(tmp_path, text):
    path = tmp_path / "tt_025C_1v80.lib"
    path.write_text(text)
    return pins.read_library(path)


def test_tables_of_the_flop_by_family(tmp_path):
    library = library_of(tmp_path, liberty_text())
    flop = cells.lookup(FLOP)
    found = bench.family_tables(library, flop, bench.constraint_tables(library, flop))
    assert [family for family, _ in found] == [D_DATA, PULSE]
    data, pulse = found[0][1], found[1][1]
    assert data[("hold_rising", "fall_constraint")].values == HOLD["fall"]
    assert data[("setup_rising", "rise_constraint")].index_2 == SLEWS
    assert pulse[("min_pulse_width", "fall_constraint")].values == PULSES["fall"]
    assert pulse[("min_pulse_width", "rise_constraint")].index_2 == ()


def test_cell_without_constraint_searches_fails(tmp_path):
    library = library_of(tmp_path, liberty_text(cell=ENABLE))
    enable = cells.lookup(ENABLE)
    with pytest.raises(BenchError, match="no constraint searches for kind flop_enable"):
        bench.family_tables(library, enable, bench.constraint_tables(library, enable))


def test_tables_of_the_clear_flop_by_family(tmp_path):
    library = library_of(tmp_path, liberty_text(clear=True))
    reset = only(library.cells[CLEAR], "pin", "RESET_B")
    senses = {(unquote(group["related_pin"]), unquote(group["timing_type"])):
              [table.group_name for table in group.groups] for group in reset.get_groups("timing")}
    assert senses == {("CLK", "recovery_rising"): ["rise_constraint"], ("CLK", "removal_rising"): ["rise_constraint"],
                      ("RESET_B", "min_pulse_width"): ["fall_constraint"]}

    clear = cells.lookup(CLEAR)
    found = bench.family_tables(library, clear, bench.constraint_tables(library, clear))
    assert [family for family, _ in found] == list(CLEARED)
    assert [family.tag for family, _ in found] == ["D constraints", "RESET_B constraints", "CLK pulse width",
                                                   "RESET_B pulse width"]
    data, release, clock, clearing = (tables for _, tables in found)
    assert list(data) == [("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
                          ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint")]
    assert list(release) == [("recovery_rising", "rise_constraint"), ("removal_rising", "rise_constraint")]
    assert release[("recovery_rising", "rise_constraint")].values == RECOVERY["rise"]
    assert release[("removal_rising", "rise_constraint")].values == REMOVAL["rise"]
    assert release[("removal_rising", "rise_constraint")].index_2 == SLEWS
    assert list(clock) == [("min_pulse_width", "rise_constraint"), ("min_pulse_width", "fall_constraint")]
    assert clock[("min_pulse_width", "fall_constraint")].values == PULSES["fall"]
    assert list(clearing) == [("min_pulse_width", "fall_constraint")]
    assert clearing[("min_pulse_width", "fall_constraint")].values == CLEARS["fall"]
    assert clearing[("min_pulse_width", "fall_constraint")].index_2 == ()


def add_table(text, timing_type, sense, values, related="CLK"):
    """A table of one more sense in the timing group of a timing type and related pin."""
    end = text.index(f'        related_pin : "{related}";\n        timing_type : "{timing_type}"')
    start = text.rindex("      timing () {\n", 0, end) + len("      timing () {\n")
    template = "constraint_3_0_1" if isinstance(values[0], float) else "vio_3_3_1"
    lines = [f'        {sense}_constraint ("{template}") {{', f'          index_1("{listed(SLEWS)}");']
    if isinstance(values[0], float):
        lines.append(f'          values("{listed(values)}");')
    else:
        rows = ", ".join(f'"{listed(row)}"' for row in values)
        lines += [f'          index_2("{listed(SLEWS)}");', f"          values({rows});"]
    return text[:start] + "\n".join(lines + ["        }", ""]) + text[start:]


@pytest.mark.parametrize("change, says", [
    (lambda text: drop_group(text, "removal_rising"),
     "has no pin RESET_B removal_rising rise_constraint against CLK"),
    (lambda text: drop_table(text, "recovery_rising", "rise"),
     "recovery_rising against CLK has neither rise_constraint nor fall_constraint"),
    (lambda text: add_table(text, "recovery_rising", "fall", RECOVERY["rise"]),
     "pin RESET_B recovery_rising fall_constraint against CLK has no direct search"),
    (lambda text: add_table(text, "min_pulse_width", "rise", CLEARS["fall"], related="RESET_B"),
     "pin RESET_B min_pulse_width rise_constraint against RESET_B has no direct search"),
    (lambda text: text.replace('related_pin : "RESET_B"', 'related_pin : "CLK"'),
     "pin RESET_B min_pulse_width fall_constraint against CLK has no direct search"),
], ids=["no removal", "recovery without a table", "recovery fall", "clear pulse rise", "clear pulse against CLK"])
def test_clear_flop_tables_past_the_searches_fail(tmp_path, change, says):
    library = library_of(tmp_path, change(liberty_text(clear=True)))
    clear = cells.lookup(CLEAR)
    with pytest.raises(BenchError, match=says):
        bench.family_tables(library, clear, bench.constraint_tables(library, clear))


# ------------------------------------------------------------------------------
# Constraint decks on the bench context
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, family, says", [
    (FLOP,   D_DATA,       "D against CLK, 6 searches"),
    (CLEAR,  CLEARED[1],   "RESET_B against CLK, 2 searches"),
    (CLEAR,  CLEARED[3],   "RESET_B against RESET_B, 2 searches"),
], ids=["flop data", "recovery and removal", "clear pulse"])
def test_lockstep_deck_builds_on_the_bench_context(tmp_path, cell, family, says):
    library = library_of(tmp_path, liberty_text())
    conventions, _ = energy.read_header(library)
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text("* corner header\n")
    ctx = BenchContext(cells.lookup(cell), VDD, conventions, tmp_path / "runs", tmp_path / "header.spice",
                       tmp_path / "cells.spice", None, {})
    pair = (0.206, 0.206) if family.pulse else (0.206, 1.1)
    times = constraints.frame(ctx, *pair, 2 * NS)
    trials = [(kind, constraints.bounds(kind, times)[1]) for kind in family.kinds]
    deck = constraints.lockstep_deck(ctx, family, times, trials, 1e-12)
    lines = deck.text.splitlines()
    assert lines[0].startswith(f"* fortick bench: {cell}, constraint deck, {says}")
    assert f'.include "{(tmp_path / "header.spice").resolve()}"' in lines
    assert not any(line.startswith((".lib", ".temp")) for line in lines)
    assert sum(line.startswith("x") and line.endswith(cell) for line in lines) == len(family.kinds)
    assert "half_0" in deck.may_fail
    assert any(kind.form == "still" for kind in family.kinds) == any(f"peak_{copy}" in deck.measures
                                                                    for copy in range(len(trials)))


# ------------------------------------------------------------------------------
# Whole runs with stand-in searches
# ------------------------------------------------------------------------------

@pytest.fixture
def signoff_files(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("* corner header\n.temp 25\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text(NETLIST)
    limits = folder / "limits.toml"
    limits.write_text(f'[library]\ncells = ["{FLOP}", "{CLEAR}", "{ENABLE}"]\n')
    return folder, header, netlist, limits


@pytest.fixture
def run(signoff_files, bench_command):
    return bench_command(bench.main, *signoff_files)


class StandIn:
    """search_pair that answers each search with its seed plus the shift of its arc.

    A still search of hold answers 1 ps below its toggling twin, so that the bench must take
    the larger of the two.
    """

    def __init__(self, shifts=None, failing=None, barrier=None):
        self.shifts = shifts or {}
        self.failing = failing
        self.barrier = barrier
        self.calls = []
        self.edges = []

    def __call__(self, ctx, family, pair, seeds, steps, tag, edge_ns=None):
        self.calls.append((family.pin, pair, dict(seeds), dict(steps), tag))
        self.edges.append(edge_ns)
        if self.barrier is not None:
            self.barrier.wait()
        searches = {}
        for kind in family.kinds:
            shift = self.shifts.get(bench.arc_name(family, kind.table), 0.0)
            result = seeds[kind.name] + shift - (PS if kind.form == "still" else 0.0)
            failure = "every trial fails up to the offset limit" if kind.name == self.failing else ""
            searches[kind.name] = {"result": None if failure else result, "floored": False,
                                   "failure": failure, "trials": 3}
        return {"searches": searches}


@pytest.fixture
def stand_in(monkeypatch):
    def install(**options):
        search = StandIn(**options)
        monkeypatch.setattr(constraints, "search_pair", search)
        return search
    return install


def point_rows(text):
    table = text.split("Setup, hold and pulse width from")[1].split("\n\n")[0].splitlines()[2:]
    return [line.split() for line in table]


def summary_rows(text):
    table = text.split("Worst error of each arc")[1].split("\n\n")[0].splitlines()[2:]
    return [line.split() for line in table]


def test_liberty_met_by_its_own_searches(run, stand_in, capsys, printed_figures):
    search = stand_in()
    assert run(liberty_text()) == 0
    output = capsys.readouterr().out
    assert printed_figures(output) == {"constraint_allowance": 0.0}
    assert output.rstrip().splitlines()[-1] == "constraint_allowance = 0.0000"
    assert f"left out: {CLEAR}" in output

    arcs = {" ".join(row[1:4]) for row in point_rows(output)}
    assert arcs == {"setup_rising D rise", "setup_rising D fall", "hold_rising D rise", "hold_rising D fall",
                    "min_pulse_width CLK rise", "min_pulse_width CLK fall"}
    assert len(point_rows(output)) == 4 * 2 + 2 * 2
    assert {" ".join(row[1:4]) for row in summary_rows(output)} == arcs

    pairs = sorted((pin, pair) for pin, pair, _, _, _ in search.calls)
    assert pairs == [("CLK", (FIRST_LOW, FIRST_LOW)), ("CLK", (LAST_HIGH, LAST_HIGH)),
                     ("D", FIRST_PAIR), ("D", LAST_PAIR)]
    assert all(set(steps.values()) == {bench.CONSTRAINT_FLOOR_NS} for _, _, _, steps, _ in search.calls)
    assert {tag for _, _, _, _, tag in search.calls} == {"dfxtp_4 D constraints", "dfxtp_4 CLK pulse width"}


def test_clear_flop_met_by_its_own_searches(run, stand_in, capsys, printed_figures):
    search = stand_in()
    assert run(liberty_text(clear=True)) == 0
    output = capsys.readouterr().out
    assert f"left out: {FLOP}" in output

    # removal's one search is still and answers 1 ps below its lookup, which lies nearest zero
    # at the pair in the last intervals, where 5% of the direct value bounds it
    figure = printed_figures(output)["constraint_allowance"]
    assert figure == pytest.approx(PS / (0.05 * (REMOVAL_LAST + PS)), rel=0, abs=5e-5)
    assert " ".join(summary_rows(output)[0][1:4]) == "removal_rising RESET_B rise"
    assert all(float(row[-1]) == 0.0 for row in summary_rows(output)[1:])

    arcs = {" ".join(row[1:4]) for row in point_rows(output)}
    assert arcs == {"setup_rising D rise", "setup_rising D fall", "hold_rising D rise", "hold_rising D fall",
                    "recovery_rising RESET_B rise", "removal_rising RESET_B rise",
                    "min_pulse_width CLK rise", "min_pulse_width CLK fall", "min_pulse_width RESET_B fall"}
    assert len(point_rows(output)) == 4 * 2 + 2 * 2 + 2 * 2 + 1 * 2

    calls = sorted((tag, pair) for _, pair, _, _, tag in search.calls)
    assert calls == [("dfrtp_1 CLK pulse width", (FIRST_LOW, FIRST_LOW)),
                     ("dfrtp_1 CLK pulse width", (LAST_HIGH, LAST_HIGH)),
                     ("dfrtp_1 D constraints", FIRST_PAIR), ("dfrtp_1 D constraints", LAST_PAIR),
                     ("dfrtp_1 RESET_B constraints", FIRST_PAIR), ("dfrtp_1 RESET_B constraints", LAST_PAIR),
                     ("dfrtp_1 RESET_B pulse width", (FIRST_LOW, FIRST_LOW)),
                     ("dfrtp_1 RESET_B pulse width", (LAST_HIGH, LAST_HIGH))]

    # each search starts from its own table's lookup
    seeds = {(tag, pair): seeds for _, pair, seeds, _, tag in search.calls}
    release = seeds[("dfrtp_1 RESET_B constraints", FIRST_PAIR)]
    assert release["recovery_rise"] == pytest.approx(bilinear_by_hand(RECOVERY["rise"], *FIRST_CELL), rel=1e-12)
    assert release["removal_rise"] == pytest.approx(bilinear_by_hand(REMOVAL["rise"], *FIRST_CELL), rel=1e-12)
    clearing = seeds[("dfrtp_1 RESET_B pulse width", (FIRST_LOW, FIRST_LOW))]
    expected = CLEARS["fall"][0] + linear_share(FIRST_LOW, SLEWS, 0) * (CLEARS["fall"][1] - CLEARS["fall"][0])
    assert clearing == pytest.approx({"clear_clock_high": expected, "clear_clock_low": expected}, rel=1e-12)


def test_seeds_are_the_liberty_lookups(run, stand_in, capsys):
    search = stand_in()
    assert run(liberty_text()) == 0
    capsys.readouterr()
    seeds = {pair: seeds for pin, pair, seeds, _, _ in search.calls if pin == "D"}
    # the first pair lies at 0.3 of the first CLK interval and 0.7 of the first D interval
    expected = bilinear_by_hand(HOLD["fall"], *FIRST_CELL)
    assert seeds[FIRST_PAIR]["hold_fall_still"] == pytest.approx(expected, rel=1e-12, abs=0)
    assert seeds[FIRST_PAIR]["hold_fall_toggle"] == seeds[FIRST_PAIR]["hold_fall_still"]
    pulse = {pair: seeds for pin, pair, seeds, _, _ in search.calls if pin == "CLK"}
    expected = PULSES["rise"][1] + linear_share(LAST_HIGH, SLEWS, 1) * (PULSES["rise"][2] - PULSES["rise"][1])
    assert pulse[(LAST_HIGH, LAST_HIGH)]["high_capture_0"] == pytest.approx(expected, rel=1e-12, abs=0)


def test_pairs_of_a_cell_run_at_once(run, stand_in, capsys):
    # each stand-in waits for all four, which only pairs that run at once can reach
    stand_in(barrier=threading.Barrier(4, timeout=30))
    assert run(liberty_text()) == 0
    capsys.readouterr()


# Hold rise lies near -25 ps at the pair in the last intervals, where 2 ps bounds it. Pulse
# width rise is least at the first slew, 0.3 of the way from 10 to 500 ps in log slew, where
# 5% of the direct value bounds it.
HOLD_RISE_BOUND   = 2 * PS
PULSE_RISE_LEAST  = PULSES["rise"][0] + linear_share(FIRST_LOW, SLEWS, 0) * (PULSES["rise"][1] - PULSES["rise"][0])
PULSE_RISE_BOUND  = 0.05 * PULSE_RISE_LEAST / 0.95


@pytest.mark.parametrize("arc, bound, passes", [
    ("hold_rising D rise", HOLD_RISE_BOUND, True), ("hold_rising D rise", HOLD_RISE_BOUND, False),
    ("min_pulse_width CLK rise", PULSE_RISE_BOUND, True), ("min_pulse_width CLK rise", PULSE_RISE_BOUND, False),
], ids=["floor inside", "floor past", "percentage inside", "percentage past"])
def test_arc_just_inside_and_past_its_bound(run, stand_in, capsys, printed_figures, arc, bound, passes):
    stand_in(shifts={arc: bound * (0.99 if passes else 1.01)})
    assert run(liberty_text()) == 0
    output = capsys.readouterr().out
    assert (printed_figures(output)["constraint_allowance"] < 1.0) == passes
    assert " ".join(summary_rows(output)[0][1:4]) == arc


# The clear's pulse width is least at the first slew, where 5% of the direct value bounds it.
# Removal lies nearest zero, near -101 ps, at the pair in the last intervals. Its one search
# is still, so its direct value lies 1 ps below the stand-in's shift, and a shift toward
# zero shrinks the 5% that bounds it.
CLEAR_LEAST   = CLEARS["fall"][0] + linear_share(FIRST_LOW, SLEWS, 0) * (CLEARS["fall"][1] - CLEARS["fall"][0])
CLEAR_BOUND   = 0.05 * CLEAR_LEAST / 0.95
REMOVAL_LAST  = -bilinear_by_hand(REMOVAL["rise"], *LAST_CELL)
REMOVAL_BOUND = 0.05 * REMOVAL_LAST / 1.05


@pytest.mark.parametrize("arc, bound, offset, passes", [
    ("min_pulse_width RESET_B fall",  CLEAR_BOUND,    0.0,  True),
    ("min_pulse_width RESET_B fall",  CLEAR_BOUND,    0.0,  False),
    ("removal_rising RESET_B rise",   REMOVAL_BOUND,  PS,   True),
    ("removal_rising RESET_B rise",   REMOVAL_BOUND,  PS,   False),
], ids=["clear pulse inside", "clear pulse past", "removal percentage inside", "removal percentage past"])
def test_clear_arc_just_inside_and_past_its_bound(run, stand_in, capsys, printed_figures, arc, bound, offset,
                                                  passes):
    stand_in(shifts={arc: offset + bound * (0.99 if passes else 1.01)})
    assert run(liberty_text(clear=True)) == 0
    output = capsys.readouterr().out
    assert (printed_figures(output)["constraint_allowance"] < 1.0) == passes
    assert " ".join(summary_rows(output)[0][1:4]) == arc


def test_percentage_bound_by_hand(run, stand_in, capsys, printed_figures):
    # a direct value 10% above the least pulse width lookup misses by 0.1 / 1.1 of itself
    stand_in(shifts={"min_pulse_width CLK rise": 0.1 * PULSE_RISE_LEAST})
    assert run(liberty_text()) == 0
    figure = printed_figures(capsys.readouterr().out)["constraint_allowance"]
    assert figure == pytest.approx(0.1 / 1.1 / 0.05, rel=1e-4, abs=0)


def drop_line(text, line):
    assert line in text
    return text.replace(line, "", 1)


def drop_table(text, timing_type, sense):
    end = text.index(f'timing_type : "{timing_type}"')
    start = text.rindex("timing () {", 0, end)
    opening = text.index(f"{sense}_constraint", start)
    closing = text.index("        }\n", opening) + len("        }\n")
    return text[:text.rindex("\n", 0, opening) + 1] + text[closing:]


def drop_group(text, timing_type):
    end = text.index(f'timing_type : "{timing_type}"')
    start = text.rindex("      timing () {", 0, end)
    closing = text.index("      }\n", end) + len("      }\n")
    return text[:start] + text[closing:]


SETUP_ROW = f'"{listed(SETUP["rise"][1])}"'


@pytest.mark.parametrize("change, says", [
    (lambda text: None,                                         "not found"),
    (lambda text: text[:len(text) // 2],                        "not valid Liberty"),
    (lambda text: drop_table(text, "hold_rising", "fall"),      "has no pin D hold_rising fall_constraint against CLK"),
    (lambda text: drop_table(drop_table(text, "setup_rising", "fall"), "setup_rising", "rise"),
                                                                "setup_rising against CLK has neither"),
    (lambda text: drop_group(text, "hold_rising"),              "has no pin D hold_rising rise_constraint"),
    (lambda text: drop_line(text, '        timing_type : "hold_rising";\n'),
                                                                "a timing group without a timing_type"),
    (lambda text: liberty_text(data=False),                     "has no pin D setup_rising rise_constraint"),
    (lambda text: text.replace(SETUP_ROW, '"0.15, 0.2.4, 0.43"', 1),
                                                                "not a number"),
    (lambda text: text.replace(SETUP_ROW, '"0.15, nan, 0.43"', 1),
                                                                "not a finite number"),
    (lambda text: text.replace(SETUP_ROW, '"0.15, 0.24"', 1),   "not 3 rows of 3 values"),
    (lambda text: text.replace(f"{SETUP_ROW}, ", "", 1),        "not 3 rows of 3 values"),
    (lambda text: text.replace(f'values("{listed(PULSES["rise"])}")', 'values("0.18, 0.84")', 1),
                                                                "2 values over 3 slews"),
    (lambda text: text.replace('index_2("0.01, 0.5, 1.5");', 'index_2("0.01, 1.5, 0.5");', 1),
                                                                "does not rise strictly"),
    (lambda text: text.replace('index_1("0.01, 0.5, 1.5");', 'index_1("0, 0.5, 1.5");', 1),
                                                                "does not rise strictly from a positive"),
    (lambda text: text.replace('constraint_3_0_1") {\n          index_1("0.01, 0.5, 1.5");',
                               'constraint_3_0_1") {\n          index_1("0.01, 0.5, 1.5"); index_2("1, 2");', 1),
                                                                "has an index_2"),
    (lambda text: text.replace('timing_type : "setup_rising"', 'timing_type : "recovery_rising"'),
                                                                "recovery_rising fall_constraint against CLK has no direct search"),
    (lambda text: text.replace('related_pin : "CLK";\n        timing_type : "hold_rising"',
                               'related_pin : "D";\n        timing_type : "hold_rising"'),
                                                                "hold_rising fall_constraint against D has no direct search"),
    (lambda text: drop_line(text, '        related_pin : "CLK";\n        timing_type : "min_pulse_width";\n')
                                                                .replace("        violation", '        timing_type : "min_pulse_width";\n        violation', 1),
                                                                "min_pulse_width has no related_pin"),
    (lambda text: text.replace('index_2("0.01, 0.5, 1.5");', 'index_2("0.01, 0.6, 1.5");', 1),
                                                                "constraint tables against CLK differ in their index"),
    (lambda text: text.replace('"1ns"', '"1ps"'),               "time_unit is '1ps'"),
    (lambda text: liberty_text(data=False, pulse=False),        "has no pin D setup_rising"),
    (lambda text: text.replace('timing_type : "setup_rising"', 'timing_type : "setup_falling"'),
                                                                "tables under timing_type setup_falling"),
], ids=["missing", "truncated", "missing table", "neither table", "missing timing type", "no timing type line",
        "pulse width alone", "garbled value", "not finite", "short row", "missing row", "short pulse row",
        "falling index", "index from zero", "pulse over two axes", "unsearched timing type", "unsearched related pin",
        "no related pin", "differing indices", "time unit", "no constraints", "falling setup"])
def test_bad_liberty_fails(run, stand_in, capsys, change, says):
    search = stand_in()
    assert run(change(liberty_text())) == 1
    captured = capsys.readouterr()
    assert says in captured.err
    assert "allowance =" not in captured.out
    assert search.calls == []


def test_failed_direct_search_fails(run, stand_in, capsys):
    stand_in(failing="hold_rise_still")
    assert run(liberty_text()) == 1
    captured = capsys.readouterr()
    assert f"direct search hold_rise_still of pin D at related slew {FIRST_LOW:g} ns" in captured.err
    assert "every trial fails up to the offset limit" in captured.err
    assert "allowance =" not in captured.out


def test_search_without_a_result_fails(run, monkeypatch, capsys):
    def empty(ctx, family, pair, seeds, steps, tag, edge_ns=None):
        return {"searches": {kind.name: {"result": None, "floored": False, "failure": "", "trials": 0}
                             for kind in family.kinds}}
    monkeypatch.setattr(constraints, "search_pair", empty)
    assert run(liberty_text()) == 1
    captured = capsys.readouterr()
    assert "gave None, not a number" in captured.err
    assert "allowance =" not in captured.out


@pytest.mark.parametrize("name", pins.ENVIRONMENT)
def test_missing_signoff_setting_fails(run, stand_in, capsys, name):
    stand_in()
    del run.environment[name]
    assert run(liberty_text()) == 1
    assert f"{name} not set" in capsys.readouterr().err


def test_cell_outside_the_cell_list_fails(run, stand_in, capsys):
    stand_in()
    assert run(liberty_text().replace(FLOP, "sky130_fd_sc_hd__dfxtp_1")) == 1
    assert "not in the configuration's cell list" in capsys.readouterr().err


def test_present_cell_without_a_case_fails(run, stand_in, capsys):
    stand_in()
    assert run(liberty_text(cell=ENABLE)) == 1
    assert f"{ENABLE} is a flop_enable, for which the bench has no case" in capsys.readouterr().err


def test_clear_flop_without_its_clear_tables_fails(run, stand_in, capsys):
    search = stand_in()
    assert run(liberty_text(cell=CLEAR)) == 1
    assert f"{CLEAR} has no pin RESET_B recovery_rising rise_constraint against CLK" in capsys.readouterr().err
    assert search.calls == []


def test_netlist_without_the_cell_fails(run, stand_in, capsys, tmp_path):
    stand_in()
    netlist = tmp_path / "other.spice"
    netlist.write_text(NETLIST.replace(FLOP, "sky130_fd_sc_hd__dfxtp_1"))
    run.environment["SIGNOFF_NETLIST"] = str(netlist)
    assert run(liberty_text()) == 1
    assert f"no .subckt {FLOP}" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Tables that bend inside one cell
# ------------------------------------------------------------------------------

# Made-up truths in ns, c0 + c1 r + c2 c + c3 r c over the related and constrained slews r
# and c, and c0 + c1 s over the pulse slew s. A Liberty table holds each of them exactly
# between its points. The bump stands on setup rise alone, 8 ps high at the geometric centre
# of the first cell.
TRUTHS  = {"setup_rising D rise":       (0.021,  0.11,   0.07,   0.05),
           "setup_rising D fall":       (0.026,  0.13,   0.08,   0.04),
           "hold_rising D rise":        (0.015,  0.07,  -0.09,  -0.02),
           "hold_rising D fall":        (0.018,  0.05,  -0.11,   0.03),
           "min_pulse_width CLK rise":  (0.17,   0.6),
           "min_pulse_width CLK fall":  (0.19,   0.61)}
BUMPED  = "setup_rising D rise"
BUMP_NS = 8 * PS


def hat(slew, lower, upper):
    """1 at the geometric middle of an interval, falling to 0 at its ends and outside in log slew."""
    share = math.log(slew / lower) / math.log(upper / lower)
    return max(0.0, 1.0 - abs(2.0 * share - 1.0))


def truth(arc, pair, index_1, index_2, bumped):
    """The made-up value of an arc at a slew pair, with the bump inside the first cell where asked."""
    related, constrained = pair
    terms = TRUTHS[arc]
    if len(terms) == 2:
        return terms[0] + terms[1] * related
    value = terms[0] + terms[1] * related + terms[2] * constrained + terms[3] * related * constrained
    if arc == bumped:
        value += BUMP_NS * hat(related, *index_1[:2]) * hat(constrained, *index_2[:2])
    return value


def truth_text(index_1, index_2, bumped):
    """The flop's constraint tables, each its truth at the grid points."""
    def over_both(arc):
        return [[truth(arc, (related, constrained), index_1, index_2, bumped) for constrained in index_2]
                for related in index_1]

    def over_one(arc):
        return [truth(arc, (slew, slew), index_1, index_2, bumped) for slew in index_1]

    body = ['    pin ("CLK") {', '      direction : "input";']
    pulses = {sense: over_one(f"min_pulse_width CLK {sense}") for sense in ("rise", "fall")}
    body += constraint_group("min_pulse_width", pulses, two_axes=False, index_1=index_1)
    body += ["    }", '    pin ("D") {', '      direction : "input";']
    for timing_type in TABLES:
        tables = {sense: over_both(f"{timing_type} D {sense}") for sense in ("rise", "fall")}
        body += constraint_group(timing_type, tables, index_1=index_1, index_2=index_2)
    body += ["    }", *Q_PIN]
    return library_text("constraints_bench_test", VDD, SLEWS, FLOP, body, header=['  time_unit : "1ns";'])


@pytest.fixture
def truth_search(monkeypatch):
    """search_pair that answers every search with the truth of its table at the pair."""
    def install(index_1, index_2, bumped):
        def search(ctx, family, pair, seeds, steps, tag, edge_ns=None):
            return {"searches": {kind.name: {"result": truth(bench.arc_name(family, kind.table), pair, index_1,
                                                             index_2, bumped),
                                             "floored": False, "failure": "", "trials": 3}
                                 for kind in family.kinds}}
        monkeypatch.setattr(constraints, "search_pair", search)
    return install


@pytest.mark.parametrize("points_1, points_2", GRIDS, ids=SIZES)
def test_bilinear_truth_passes(run, truth_search, capsys, printed_figures, points_1, points_2):
    index_1, index_2 = refined(points_1), refined(points_2)
    for arc, terms in TRUTHS.items():
        if len(terms) == 4:
            corners = {truth(arc, (related, constrained), index_1, index_2, None)
                       for related in (index_1[0], index_1[-1]) for constrained in (index_2[0], index_2[-1])}
            assert len(corners) == 4

    truth_search(index_1, index_2, None)
    assert run(truth_text(index_1, index_2, None)) == 0
    figure = printed_figures(capsys.readouterr().out)["constraint_allowance"]
    assert figure == pytest.approx(0.0, rel=0, abs=1e-3)


@pytest.mark.parametrize("points_1, points_2", GRIDS, ids=SIZES)
def test_bend_inside_the_first_cell_fails(run, truth_search, capsys, printed_figures, points_1, points_2):
    index_1, index_2 = refined(points_1), refined(points_2)
    for pair in [(related, constrained) for related in index_1 for constrained in index_2]:
        assert truth(BUMPED, pair, index_1, index_2, BUMPED) == truth(BUMPED, pair, index_1, index_2, None)

    truth_search(index_1, index_2, BUMPED)
    assert run(truth_text(index_1, index_2, BUMPED)) == 0
    output = capsys.readouterr().out
    figure = printed_figures(output)["constraint_allowance"]

    # at 0.3 and 0.7 of the first cell in log slew the bump stands at 0.6 times 0.6 of its height
    pair = (index_1[0] * (index_1[1] / index_1[0]) ** 0.3, index_2[0] * (index_2[1] / index_2[0]) ** 0.7)
    direct = truth(BUMPED, pair, index_1, index_2, BUMPED)
    assert figure == pytest.approx(0.36 * BUMP_NS / max(0.05 * abs(direct), 2 * PS), rel=1e-3)
    assert figure > 1.0
    assert " ".join(summary_rows(output)[0][1:4]) == BUMPED


# ------------------------------------------------------------------------------
# One direct search on the extracted flop
# ------------------------------------------------------------------------------

def test_pulse_search_on_the_extracted_flop(flop_context):
    # seeded above the boundary with the bench's first step, as a Liberty lookup seeds it
    ctx = flop_context
    slew = bench.at_share(constraints.SLEWS_NS, 0, bench.SHARES[0])
    seeds = {kind.name: 0.4 for kind in PULSE.kinds}
    steps = {kind.name: bench.CONSTRAINT_FLOOR_NS for kind in PULSE.kinds}
    found = constraints.search_pair(ctx, PULSE, (slew, slew), seeds, steps, f"dfxtp_4 {PULSE.tag}")
    ramp = ctx.ramp_time(slew) / NS

    def trials(kind, passed):
        return [offset for offset, outcome, _ in found["searches"][kind.name]["trace"] if outcome == passed]

    for kind in PULSE.kinds:
        search = found["searches"][kind.name]
        assert search["failure"] == ""
        assert search["result"] >= ramp
        assert round(search["result"], 7) in trials(kind, True)
        if search["floored"]:
            assert search["result"] == ramp and not trials(kind, False)

    def closed(kind):
        failing = trials(kind, False)
        if not failing:
            return False
        gap = found["searches"][kind.name]["result"] - max(failing)
        return gap <= constraints.RESOLUTION_NS * (1 + 1e-9)

    # a search may stop short where another of its table failed, but the entry is closed
    for table in PULSE.tables:
        kinds = [kind for kind in PULSE.kinds if kind.table == table]
        widest = max(kinds, key=lambda kind: found["searches"][kind.name]["result"])
        assert constraints.entry(found, table, PULSE) == found["searches"][widest.name]["result"]
        for kind in kinds:
            if found["searches"][kind.name]["floored"]:
                continue
            result = round(found["searches"][kind.name]["result"], 7)
            stopped = any(result in trials(other, False) for other in kinds if other is not kind)
            assert closed(kind) or (stopped and kind is not widest)


# ------------------------------------------------------------------------------
# Arcs that the library leaves out
# ------------------------------------------------------------------------------

def header_naming(text, *arcs):
    lines = "".join(f" * Left out: {FLOP} {timing_type} of {pin} at tt_025C_1v80, 1 searches failed, "
                    f"first a search.\n" for timing_type, pin in arcs)
    return f"/*\n * Generated\n{lines} */\n" + text


def test_arc_named_left_out_needs_no_table(run, stand_in, capsys, printed_figures):
    stand_in()
    text = header_naming(drop_group(liberty_text(), "hold_rising"), ("hold_rising", "D"))
    assert run(text) == 0
    out = capsys.readouterr().out
    assert f"left out: {FLOP} hold_rising of D (named in the library's header)" in out
    assert [row[1] for row in point_rows(out)].count("hold_rising") == 0
    assert [row[1] for row in point_rows(out)].count("setup_rising") == 2 * 2
    assert "constraint_allowance" in printed_figures(out)


def test_arc_left_out_but_not_named_fails(run, stand_in, capsys):
    stand_in()
    assert run(drop_group(liberty_text(), "hold_rising")) == 1
    assert "has no pin D hold_rising rise_constraint" in capsys.readouterr().err


def test_every_arc_left_out_fails(run, stand_in, capsys):
    stand_in()
    text = liberty_text(data=False, pulse=False)
    text = header_naming(text, ("setup_rising", "D"), ("hold_rising", "D"), ("min_pulse_width", "CLK"))
    assert run(text) == 1
    assert "leaves out every constraint arc" in capsys.readouterr().err


def test_garbled_left_out_line_fails(run, stand_in, capsys):
    stand_in()
    assert run("/*\n * Left out: half a line\n */\n" + liberty_text()) == 1
    assert "unreadable left-out line" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# First guess of the reference edge
# ------------------------------------------------------------------------------

def test_library_without_delay_tables_gives_no_edge_guess(run, stand_in):
    search = stand_in()
    assert run(liberty_text()) == 0
    assert search.edges and set(search.edges) == {None}


def test_edge_guess_from_the_transition_at_the_search_load():
    # rows at 0.01 and 1.5 ns against loads 0.0001 and 0.0101 pF; the search load of 0.0005 pF
    # lies 0.04 of the way along, and a related slew of 0.3 ns 0.29 / 1.49 of the way down
    slews, loads = [0.01, 1.5], [0.0001, 0.0101]
    rise, fall = [[0.030, 0.040], [0.036, 0.048]], [[0.028, 0.038], [0.033, 0.044]]
    tables = {("Q", "rising_edge", "cell_rise"):       (slews, loads, [[0.30, 0.35], [0.40, 0.46]]),
              ("Q", "rising_edge", "cell_fall"):       (slews, loads, [[0.29, 0.34], [0.39, 0.45]]),
              ("Q", "rising_edge", "rise_transition"): (slews, loads, rise),
              ("Q", "rising_edge", "fall_transition"): (slews, loads, fall)}
    ctx = SimpleNamespace(seed_tables=tables, conventions=SimpleNamespace(slew_derate_from_library=1.0),
                          cell=SimpleNamespace(arcs=(SimpleNamespace(output="Q", timing_type="rising_edge"),)))
    column, row = 0.04, 0.29 / 1.49
    at = lambda rows, i: rows[i][0] + column * (rows[i][1] - rows[i][0])
    fall_edge = at(fall, 0) + row * (at(fall, 1) - at(fall, 0))
    family = constraints.FAMILIES["flop"][0]
    assert bench.reference_edge_ns(ctx, family, (0.3, 0.7)) == pytest.approx(0.99 * fall_edge, rel=1e-12)
    bare = SimpleNamespace(seed_tables={}, conventions=ctx.conventions, cell=ctx.cell)
    assert bench.reference_edge_ns(bare, family, (0.3, 0.7)) is None
