# ------------------------------------------------------------------------------
# test_seeded.py   Seeded slew pairs in one job
# ------------------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from fortick.characterise import constraints
from fortick.characterise.context import NS, CellDecks

VDD         = 1.62
RESOLUTION  = constraints.RESOLUTION_NS
PAIR        = (0.5, 0.3)
HALF_S      = 300e-12
MOST_S      = 330e-12
EDGE_NS     = 0.0330
SLEWS       = [0.01, 0.1, 1.5]
LOADS       = [0.0002, 0.004, 0.1]

# Delay and transition tables whose corners all differ, in ns against related slew and load
CELL_RISE   = [[0.290, 0.310, 0.420], [0.295, 0.316, 0.428], [0.330, 0.352, 0.470]]
CELL_FALL   = [[0.280, 0.301, 0.405], [0.286, 0.306, 0.413], [0.321, 0.343, 0.455]]
RISE_EDGE   = [[0.0320, 0.0405, 0.1320], [0.0322, 0.0407, 0.1324], [0.0325, 0.0411, 0.1331]]
FALL_EDGE   = [[0.0311, 0.0398, 0.1290], [0.0313, 0.0400, 0.1293], [0.0316, 0.0404, 0.1302]]


def delay_tables():
    return {
        ("Q", "rising_edge", "cell_rise"):       (SLEWS, LOADS, CELL_RISE),
        ("Q", "rising_edge", "cell_fall"):       (SLEWS, LOADS, CELL_FALL),
        ("Q", "rising_edge", "rise_transition"): (SLEWS, LOADS, RISE_EDGE),
        ("Q", "rising_edge", "fall_transition"): (SLEWS, LOADS, FALL_EDGE),
    }


def flat(tables, kinds, value):
    """tables with every table whose name starts with one of kinds held at value."""
    return {key: (SLEWS, LOADS, [[value] * 3] * 3) if key[2].startswith(kinds) else table
            for key, table in tables.items()}


class Simulated(CellDecks):
    """A flop context whose jobs pass each trial at or above its kind's boundary.

    The wide-margin copies cross 50% at HALF_S and 90% at MOST_S with an edge of EDGE_NS; a
    passing toggle copy is 5% later and a failing one 20%, and a still copy stays at its rail
    or swings to the other.
    """

    vdd   = VDD
    ports = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    cell  = SimpleNamespace(name="sky130_fd_sc_hd__dfxtp_4", outputs=("Q",),
                            arcs=(SimpleNamespace(output="Q", timing_type="rising_edge"),))
    conventions = SimpleNamespace(
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=1.0, full_swing_time=lambda slew: slew / 0.6,
    )
    runs = Path("runs")

    def __init__(self, boundaries, seed_tables=None):
        self.boundaries = boundaries
        self.seed_tables = delay_tables() if seed_tables is None else seed_tables
        self.jobs = []

    def deck(self, template, title, body, measures, stop, max_step, may_fail=()):
        return SimpleNamespace(stop=stop, max_step=max_step)

    def run(self, decks, item=None, attempts=None):
        return {name: self.values(deck) for name, deck in decks.items()}

    def values(self, deck):
        self.jobs.append(deck)
        found = {}
        for copy, (kind, offset) in enumerate(deck.trials):
            tag = constraints.copy_tag(copy, kind)
            if kind.moved == "reference":
                found.update({f"half_{tag}": HALF_S, f"most_{tag}": MOST_S, f"edge_{tag}": EDGE_NS * NS})
                continue
            passed = offset >= self.boundaries[kind.name]
            if kind.form == "still":
                found[f"peak_{tag}"] = abs(kind.value * VDD - (0.01 if passed else 0.9 * VDD))
            else:
                late = 1.05 if passed else 1.2
                found.update({f"half_{tag}": HALF_S * late, f"most_{tag}": MOST_S * late})
        return found


@pytest.fixture
def decks(monkeypatch):
    """lockstep_deck builds each deck and hands its trials to the stand-in run."""
    built = constraints.lockstep_deck

    def recording(ctx, family, times, trials, max_step):
        deck = built(ctx, family, times, trials, max_step)
        deck.trials, deck.times = trials, times
        return deck
    monkeypatch.setattr(constraints, "lockstep_deck", recording)


HOLD = constraints.Family("D", "CLK", tuple(kind for kind in constraints.FLOP_DATA if kind.moved == "hold"))
DATA = constraints.FAMILIES["flop"][0]


def seeded(ctx, family, seeds):
    steps = {name: RESOLUTION for name in seeds}
    return constraints.search_pair(ctx, family, PAIR, seeds, steps, "D constraints", seeded=True)


def boundaries_of(family, table_boundaries, lesser=0.02):
    """Each table's boundary on its toggle kinds, and a still kind lesser ns earlier."""
    found = {}
    for kind in family.kinds:
        boundary = table_boundaries[kind.table]
        found[kind.name] = boundary - lesser if kind.form == "still" else boundary
    return found


# ------------------------------------------------------------------------------
# One job where the seed holds
# ------------------------------------------------------------------------------

HOLD_BOUNDARIES = {("hold_rising", "rise_constraint"): -0.03712, ("hold_rising", "fall_constraint"): -0.04125}


def written(found, family):
    return {table: constraints.entry(found, table, family) for table in family.tables}


def test_seed_just_above_the_boundary_closes_in_one_job(decks):
    boundaries = boundaries_of(HOLD, HOLD_BOUNDARIES)
    seeds = {kind.name: HOLD_BOUNDARIES[kind.table] + 0.00005 for kind in HOLD.kinds}
    ctx = Simulated(boundaries)
    found = seeded(ctx, HOLD, seeds)
    assert len(ctx.jobs) == 1 and found["iterations"] == 1 and found["seeded_opening"] == "one job"
    assert written(found, HOLD) == pytest.approx({table: value + 0.00005 for table, value in HOLD_BOUNDARIES.items()})

    # the job holds both wide-margin copies and each seed with the offset one resolution below
    trials = [(kind.name, round(offset, 9)) for kind, offset in ctx.jobs[0].trials]
    for kind in HOLD.kinds:
        seed = round(seeds[kind.name], 9)
        assert (kind.name, seed) in trials and (kind.name, round(seed - RESOLUTION, 9)) in trials
    assert [name for name, _ in trials[-2:]] == ["reference_1", "reference_0"]


def test_seed_just_below_the_boundary_takes_one_more_job(decks):
    boundaries = boundaries_of(HOLD, HOLD_BOUNDARIES)
    seeds = {kind.name: HOLD_BOUNDARIES[kind.table] - 0.00005 for kind in HOLD.kinds}
    ctx = Simulated(boundaries)
    found = seeded(ctx, HOLD, seeds)
    assert len(ctx.jobs) == 2
    for table, value in written(found, HOLD).items():
        assert HOLD_BOUNDARIES[table] <= value <= HOLD_BOUNDARIES[table] + RESOLUTION * (1 + 1e-9)


@pytest.mark.parametrize("distance", [0.001, -0.001], ids=["1 ps above", "1 ps below"])
def test_seed_off_the_boundary_still_finds_it(decks, distance):
    boundaries = boundaries_of(HOLD, HOLD_BOUNDARIES)
    seeds = {kind.name: HOLD_BOUNDARIES[kind.table] + distance for kind in HOLD.kinds}
    ctx = Simulated(boundaries)
    found = seeded(ctx, HOLD, seeds)
    assert len(ctx.jobs) > 2
    for table, value in written(found, HOLD).items():
        assert HOLD_BOUNDARIES[table] <= value <= HOLD_BOUNDARIES[table] + RESOLUTION * (1 + 1e-9)
    assert all(not item["failure"] for item in found["searches"].values())


@pytest.mark.parametrize("setup, hold", [(0.0512, -0.0371), (-0.0371, 0.0512)],
                         ids=["setup later", "hold later"])
def test_unequal_setup_and_hold_each_keep_their_own(decks, setup, hold):
    tables = {table: setup if table[0] == "setup_rising" else hold for table in DATA.tables}
    tables[("setup_rising", "fall_constraint")] += 0.0031
    tables[("hold_rising", "fall_constraint")] -= 0.0047
    ctx = Simulated(boundaries_of(DATA, tables))
    found = seeded(ctx, DATA, {kind.name: tables[kind.table] + 0.00005 for kind in DATA.kinds})
    assert len(ctx.jobs) == 1
    assert written(found, DATA) == pytest.approx({table: value + 0.00005 for table, value in tables.items()})


# ------------------------------------------------------------------------------
# A frame that the references reject
# ------------------------------------------------------------------------------

def test_estimated_edge_too_slow_spends_the_job(decks):
    # a transition 5% slower than the references' edge sets a step they do not allow
    boundaries = boundaries_of(HOLD, HOLD_BOUNDARIES)
    seeds = {kind.name: HOLD_BOUNDARIES[kind.table] + 0.00005 for kind in HOLD.kinds}
    ctx = Simulated(boundaries, flat(delay_tables(), ("rise_transition", "fall_transition"), EDGE_NS * 1.05))
    found = seeded(ctx, HOLD, seeds)
    assert found["seeded_opening"].startswith("spent: the references' 33 ps edge needs a step under")
    assert len(ctx.jobs) == 4 and found["iterations"] == 2
    assert written(found, HOLD) == pytest.approx({table: value + 0.00005 for table, value in HOLD_BOUNDARIES.items()})


def test_estimated_delay_too_short_spends_the_job(decks):
    boundaries = boundaries_of(HOLD, HOLD_BOUNDARIES)
    seeds = {kind.name: HOLD_BOUNDARIES[kind.table] + 0.00005 for kind in HOLD.kinds}
    ctx = Simulated(boundaries, flat(delay_tables(), ("cell",), 0.05))
    found = seeded(ctx, HOLD, seeds)
    assert re.match(r"spent: .* needs a phase of", found["seeded_opening"])
    assert written(found, HOLD) == pytest.approx({table: value + 0.00005 for table, value in HOLD_BOUNDARIES.items()})


def test_library_without_delay_tables_runs_the_pair_unseeded(decks):
    boundaries = boundaries_of(HOLD, HOLD_BOUNDARIES)
    seeds = {kind.name: HOLD_BOUNDARIES[kind.table] + 0.00005 for kind in HOLD.kinds}
    ctx = Simulated(boundaries, seed_tables={})
    found = seeded(ctx, HOLD, seeds)
    assert found["seeded_opening"] is None and len(ctx.jobs) == 3


# ------------------------------------------------------------------------------
# Estimate from the seed library
# ------------------------------------------------------------------------------

def bilinear_by_hand(rows, slew):
    """Lookup at slew and the search load of 0.0005 pF, which lies 0.0003 / 0.0038 of the way
    along the first load interval."""
    column = (constraints.LOAD_PF - LOADS[0]) / (LOADS[1] - LOADS[0])
    below = [index for index, value in enumerate(SLEWS) if value <= slew][-1]
    below = min(below, len(SLEWS) - 2)
    row = (slew - SLEWS[below]) / (SLEWS[below + 1] - SLEWS[below])
    at = lambda i: rows[i][0] + column * (rows[i][1] - rows[i][0])
    return at(below) + row * (at(below + 1) - at(below))


@pytest.mark.parametrize("slew", [0.5, 0.037], ids=["last interval", "first interval"])
def test_estimate_off_the_grid_in_both_axes(slew):
    ctx = Simulated({})
    reference, edge = constraints.estimated_references(ctx, HOLD, (slew, 0.3))
    rise, fall = bilinear_by_hand(CELL_RISE, slew), bilinear_by_hand(CELL_FALL, slew)
    rise_edge, fall_edge = bilinear_by_hand(RISE_EDGE, slew), bilinear_by_hand(FALL_EDGE, slew)
    assert reference["reference_1"] == pytest.approx((rise * NS, (rise + rise_edge) * NS), rel=1e-12)
    assert reference["reference_0"] == pytest.approx((fall * NS, (fall + fall_edge) * NS), rel=1e-12)
    assert edge == pytest.approx(min(rise_edge, fall_edge), rel=1e-12)
    assert rise != pytest.approx(fall) and rise_edge != pytest.approx(fall_edge)


@pytest.mark.parametrize("missing", ["cell_rise", "fall_transition"])
def test_estimate_needs_every_table(missing):
    tables = {key: table for key, table in delay_tables().items() if key[2] != missing}
    assert constraints.estimated_references(Simulated({}, tables), HOLD, PAIR) is None
