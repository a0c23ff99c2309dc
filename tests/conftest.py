# ------------------------------------------------------------------------------
# conftest.py   Shared kit views and tiny ngspice jobs
# ------------------------------------------------------------------------------

import pytest

from fortick import jobs, spice
from fortick import kit as kits
from fortick.spice import spice_number

REAL_HEADER = "sky130_fd_sc_hd__tt_025C_1v80.lib"


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def kit():
    return kits.open_kit()


@pytest.fixture(scope="session")
def shipped(kit):
    return kits.shipped_corners(kit)


@pytest.fixture(scope="session")
def header_text(kit):
    return kits.read_header_text(kit.lib_dir / REAL_HEADER)


@pytest.fixture
def write_header(tmp_path):
    """A Liberty file made of a header and one empty cell, as the kit files begin."""
    def write(text, name=REAL_HEADER):
        body = text.rstrip()
        if body.endswith("}"):
            body = body[:-1]
        path = tmp_path / name
        path.write_text(body + '    cell ("sky130_fd_sc_hd__dfxtp_4") {\n    }\n}\n')
        return path
    return write


# ------------------------------------------------------------------------------
# Tiny decks
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def tiny_job(tmp_path_factory):
    """Jobs on decks of ideal sources, resistors and capacitors, without device models.

    Each job gets a folder and a netlist file of its own, so that editing one netlist
    changes the key of that job alone.
    """
    def make(name, lines, measures, may_fail=(), stop=20e-9, max_step=10e-12):
        folder = tmp_path_factory.mktemp(name)
        netlist = folder / "cells.spice"
        netlist.write_text("* no subcircuits in the tiny decks\n")
        text = "\n".join([f"* {name}", *lines,
                          f".tran 1p {spice_number(stop)} 0 {spice_number(max_step)}",
                          *measures, ".end", ""])
        deck = spice.Deck(name, text, spice.measure_names(measures), [item.lower() for item in may_fail])
        return jobs.Job(name, deck, netlist, "", folder / "runs")
    return make


@pytest.fixture(scope="session")
def run_tiny(tiny_job):
    def run(name, lines, measures, **options):
        return jobs.run_job(tiny_job(name, lines, measures, **options))["values"]
    return run
