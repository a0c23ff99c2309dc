# ------------------------------------------------------------------------------
# test_doubling.py   Settle times of the search frame, doubled
# ------------------------------------------------------------------------------

import re
from types import SimpleNamespace

import pytest

from fortick import cli
from fortick.characterise import constraints, doubling
from fortick.characterise.doubling import DoublingError, Move

DATA   = constraints.FAMILIES["flop"][0]
CLOCK  = constraints.FAMILIES["flop"][1]
LIMIT  = doubling.LIMIT_NS
CTX    = SimpleNamespace(cell=SimpleNamespace(name="sky130_fd_sc_hd__dfxtp_4", kind="flop"))


def boundaries(shifts, failing=()):
    """A search_pair whose every kind of a table lands on one boundary, moved by shifts[variant]
    in ns when that settle time is doubled."""
    calls = []

    def search(ctx, family, pair, seeds, steps, tag, edge_ns=None, settle=constraints.BUILT):
        variant = next((name for name, doubled in doubling.VARIANTS if doubled == settle), "built")
        calls.append((family.tag, pair, variant, dict(seeds), dict(steps)))
        found = {}
        for index, kind in enumerate(family.kinds):
            base = 0.1 + 0.01 * family.tables.index(kind.table) + 0.001 * pair[0]
            failed = (variant, kind.name) in failing
            found[kind.name] = {"result": None if failed else base + shifts.get(variant, 0.0) - 0.0001 * (index % 2),
                                "failure": "every trial fails" if failed else "", "floored": False}
        return {"searches": found}
    return search, calls


@pytest.mark.parametrize("shift, held", [(LIMIT * 0.999, True), (LIMIT * 1.01, False),
                                         (-LIMIT * 0.999, True), (-LIMIT * 1.01, False)])
def test_move_just_inside_and_past_the_limit(monkeypatch, shift, held):
    search, _ = boundaries({"low phase": shift})
    monkeypatch.setattr(constraints, "search_pair", search)
    moves = doubling.family_moves(CTX, DATA, (0.01, 0.01))
    low = [move for move in moves if move.variant == "low phase"]
    assert len(low) == len(DATA.tables)
    assert all(move.change == pytest.approx(shift, abs=1e-12) and move.held is held for move in low)
    assert all(move.held for move in moves if move.variant != "low phase")


def test_doubled_searches_start_at_the_built_entry(monkeypatch):
    search, calls = boundaries({})
    monkeypatch.setattr(constraints, "search_pair", search)
    doubling.family_moves(CTX, DATA, (1.5, 1.5))
    built = next(call for call in calls if call[2] == "built")
    assert built[3] == {kind.name: constraints.FIRST_SEEDS_NS[kind.moved] for kind in DATA.kinds}
    for _, _, variant, seeds, steps in calls:
        if variant == "built":
            continue
        # each table's entry is the larger of its kinds
        for kind in DATA.kinds:
            offsets = [0.0001 * (index % 2) for index, other in enumerate(DATA.kinds) if other.table == kind.table]
            entry = 0.1 + 0.01 * DATA.tables.index(kind.table) + 0.0015 - min(offsets)
            assert seeds[kind.name] == pytest.approx(entry, abs=1e-12)
            assert steps[kind.name] == constraints.RESOLUTION_NS
    assert sorted(call[2] for call in calls) == sorted(["built"] + [name for name, _ in doubling.VARIANTS])


@pytest.mark.parametrize("variant", ["built", "stop"])
def test_failed_search_fails_the_doubling(monkeypatch, variant):
    search, _ = boundaries({}, failing={(variant, "setup_fall")})
    monkeypatch.setattr(constraints, "search_pair", search)
    with pytest.raises(DoublingError, match="setup_rising fall_constraint has no result"):
        doubling.family_moves(CTX, DATA, (0.01, 0.01))


def test_cell_moves_cover_both_end_pairs_of_each_family(monkeypatch):
    search, calls = boundaries({})
    monkeypatch.setattr(constraints, "search_pair", search)
    moves = doubling.cell_moves(CTX)
    assert {(call[0], call[1]) for call in calls} == {(family.tag, pair) for family in (DATA, CLOCK)
                                                      for pair in ((0.01, 0.01), (1.5, 1.5))}
    assert len(moves) == 2 * len(doubling.VARIANTS) * (len(DATA.tables) + len(CLOCK.tables))


def move(change, table=("setup_rising", "rise_constraint")):
    return Move("D constraints", (0.01, 0.01), table, "low phase", 0.1, 0.1 + change)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_move_by_size_in_either_order(order):
    moves = [move(0.0002), move(-0.0005, ("hold_rising", "rise_constraint"))][::order]
    assert doubling.worst(moves).change == pytest.approx(-0.0005, abs=1e-12)


def test_worst_of_no_moves_fails():
    with pytest.raises(DoublingError, match="no move"):
        doubling.worst([])


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@pytest.fixture
def command(monkeypatch, tmp_path):
    """fortick doubling with made-up moves in place of ngspice runs."""
    def run(changes):
        def cell_moves(ctx):
            return [Move("D constraints", (0.01, 0.01), ("setup_rising", name), variant, 0.1, 0.1 + change)
                    for name, change in changes.items() for variant, _ in doubling.VARIANTS]
        monkeypatch.setattr(cli, "Context", lambda *arguments, **options: None)
        monkeypatch.setattr(doubling, "cell_moves", cell_moves)
        return cli.main(["doubling", "--corner", "tt_105C_1v62", "--cells", "dfxtp_4", "--build", str(tmp_path)])
    return run


def test_command_passes_moves_within_the_limit(command, capsys):
    assert command({"rise_constraint": LIMIT * 0.999, "fall_constraint": -LIMIT * 0.5}) == 0
    out = capsys.readouterr().out
    assert re.search(r"tt_105C_1v62\s+dfxtp_4\s+D constraints\s+10/10\s+setup_rising rise_constraint\s+100\.0"
                     r"\s+\+0\.10\s+\+0\.10\s+\+0\.10", out)
    assert "every entry stays within 0.1 ps" in out


@pytest.mark.parametrize("changes", [{"rise_constraint": LIMIT * 1.01, "fall_constraint": 0.0},
                                     {"rise_constraint": 0.0, "fall_constraint": -LIMIT * 1.01}])
def test_command_fails_a_move_past_the_limit(command, capsys, changes):
    assert command(changes) == 1
    captured = capsys.readouterr()
    assert "3 of 6 entries move by more than 0.1 ps" in captured.err
    assert re.search(r"worst move [+-]0\.10 ps", captured.out)


def test_command_with_a_wrong_kit_fails(capsys):
    assert cli.main(["doubling", "--kit", "nokit", "--corner", "tt_105C_1v62", "--cells", "dfxtp_4"]) == 2
    assert "nokit" in capsys.readouterr().err
