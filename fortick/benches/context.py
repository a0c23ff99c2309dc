# ------------------------------------------------------------------------------
# context.py   Bench context: characterisation decks on signoff's files
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from fortick import cells as catalogue
from fortick import spice
from fortick.benches.pins import BenchError, finite
from fortick.characterise.context import MIN_BREAK_SHARE, CellDecks, subckt_ports
from fortick.jobs import Job, Pool


def complete(values, deck, where):
    """Every measure of a deck, except those it may fail, as a finite number."""
    if values is None:
        raise BenchError(f"{where}: no result")
    for name in deck.measures:
        if name in deck.may_fail and name not in values:
            continue
        if name not in values:
            raise BenchError(f"{where}: measure {name} missing from the result")
        finite(values[name], f"{where}: measure {name}")


@dataclass
class BenchContext(CellDecks):
    """What the characterisation's deck builders and readers ask of a context, on signoff's
    corner header and netlist instead of the kit's model file.

    conventions are those of the Liberty under test, as the energy bench reads them, and
    seed_tables its delay and transition tables, which guess the first reference step.
    """

    cell: catalogue.Cell
    vdd: float
    conventions: object
    runs: Path
    header: Path
    netlist: Path
    pool: Pool
    leakage: dict
    seed_tables: dict = None

    def __post_init__(self):
        self.ports = subckt_ports(self.netlist, self.cell.name)
        self.header_text = Path(self.header).read_text()

    def leakage_w(self, levels):
        """Leakage power in W of the state before an event.

        The figure comes from the Liberty under test, which the characterisation subtracted
        from every energy; the pins bench binds it against a held transient.
        """
        key = catalogue.when_text({pin: levels[pin] for pin in self.cell.state_pins})
        if key not in self.leakage:
            raise BenchError(f"{self.cell.name}: the Liberty has no leakage_power for {key}")
        return self.leakage[key]

    def deck(self, template, title, body, measures, stop, max_step, may_fail=()):
        return self.filled("bench", f"{template} deck, {title}", body, measures, stop, max_step, may_fail)

    def filled(self, template, title, body, measures, stop, max_step, may_fail=(), **values):
        """A bench template of fortick/benches filled for this cell, with any further values."""
        return spice.fill(
            template,
            package="fortick.benches",
            title=f"{self.cell.name}, {title}",
            measures=measures,
            may_fail=may_fail,
            header=Path(self.header).resolve(),
            netlist=Path(self.netlist).resolve(),
            vdd=spice.spice_number(self.vdd),
            body="\n".join(body),
            step=spice.spice_number(max_step),
            stop=spice.spice_number(stop),
            max_step=spice.spice_number(max_step),
            min_break=spice.spice_number(max_step * MIN_BREAK_SHARE),
            **values,
        )

    def run(self, decks, item=None, attempts=None):
        """Values by deck name; item names the figure in the characterisation's tally only."""
        attempts = attempts or {}
        jobs = [Job(name, deck, self.netlist, self.header_text, self.runs, attempts.get(name, 0))
                for name, deck in decks.items()]
        results = self.pool.run(jobs)
        for name, deck in decks.items():
            complete(results.get(name), deck, Path(self.runs) / name)
        return results
