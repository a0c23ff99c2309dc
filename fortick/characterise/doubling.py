# ------------------------------------------------------------------------------
# doubling.py   Settle times of the search frame, doubled in turn
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from fortick.characterise import constraints
from fortick.characterise.constraints import Settle

LIMIT_NS = 0.0001

VARIANTS = (
    ("prepare high phase", Settle(high=2.0)),
    ("low phase",          Settle(low=2.0)),
    ("stop",               Settle(stop=2.0)),
)


@dataclass(frozen=True)
class Move:
    """One table entry as built and its change with one settle time doubled, in ns."""

    family:  str
    pair:    tuple
    table:   tuple
    variant: str
    built:   float
    moved:   float

    @property
    def change(self):
        return self.moved - self.built

    @property
    def held(self):
        return abs(self.change) <= LIMIT_NS * (1 + 1e-9)


class DoublingError(RuntimeError):
    pass


def end_pairs(family, slews=constraints.SLEWS_NS):
    """The pairs of smallest and of largest slews."""
    return [(slews[0], slews[0]), (slews[-1], slews[-1])]


def entries(family, found, where):
    values = {}
    for table in family.tables:
        value = constraints.entry(found, table, family)
        if value is None:
            failed = [f"{kind.name}: {found['searches'][kind.name]['failure']}" for kind in family.kinds
                      if kind.table == table and found["searches"][kind.name]["failure"]]
            raise DoublingError(f"{where}: {' '.join(table)} has no result ({'; '.join(failed)})")
        values[table] = value
    return values


def family_moves(ctx, family, pair):
    """Each table entry at pair as built, then searched again with each settle time doubled.

    The doubled searches start at the built entry with a step of the resolution, so an entry
    that stays put costs two trials.
    """
    tag = f"doubling {family.tag}"
    first = {kind.name: constraints.FIRST_SEEDS_NS[kind.moved] for kind in family.kinds}
    steps = {kind.name: constraints.FIRST_STEP_NS for kind in family.kinds}
    where = f"{ctx.cell.name} {family.tag} at {pair[0]:g} and {pair[1]:g} ns"
    built = entries(family, constraints.search_pair(ctx, family, pair, first, steps, tag), f"{where}, as built")

    def doubled(variant):
        name, settle = variant
        seeds = {kind.name: built[kind.table] for kind in family.kinds}
        fine = {kind.name: constraints.RESOLUTION_NS for kind in family.kinds}
        found = constraints.search_pair(ctx, family, pair, seeds, fine, f"{tag} {name}", settle=settle)
        moved = entries(family, found, f"{where}, {name} doubled")
        return [Move(family.tag, pair, table, name, built[table], moved[table]) for table in family.tables]

    with ThreadPoolExecutor(max_workers=len(VARIANTS)) as executor:
        return [move for moves in executor.map(doubled, VARIANTS) for move in moves]


def cell_moves(ctx, slews=constraints.SLEWS_NS):
    """Moves of every table of every family of the cell at both end pairs."""
    cases = [(family, pair) for family in constraints.families(ctx.cell) for pair in end_pairs(family, slews)]
    with ThreadPoolExecutor(max_workers=len(cases)) as executor:
        return [move for moves in executor.map(lambda case: family_moves(ctx, *case), cases) for move in moves]


def worst(moves):
    """The move of largest size, the first of equals."""
    if not moves:
        raise DoublingError("no move was measured")
    return max(moves, key=lambda move: abs(move.change))
