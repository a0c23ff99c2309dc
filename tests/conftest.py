# ------------------------------------------------------------------------------
# conftest.py   Shared kit views and tiny ngspice jobs
# ------------------------------------------------------------------------------

import pytest

from fortick import jobs, spice
from fortick import kit as kits
from fortick.spice import spice_number

REAL_HEADER = "sky130_fd_sc_hd__tt_025C_1v80.lib"
EXTRACTED   = ("sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtp_1")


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


@pytest.fixture(scope="session")
def pwl_points():
    """Time and level points of the PWL source that drives a net, from a deck's text."""
    def read(text, net):
        for line in text.splitlines():
            words = line.split(maxsplit=3)
            if len(words) == 4 and words[1] == net and words[3].startswith("PWL("):
                numbers = [float(word) for word in words[3][4:-1].split()]
                return list(zip(numbers[::2], numbers[1::2]))
        pytest.fail(f"no PWL source drives {net}")
    return read


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def extracted():
    """Folder of the extracted netlists, made by signoff extract where they are missing."""
    import subprocess
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    folder = root / "build" / "extracted"
    if not all((folder / f"{name}.spice").is_file() for name in EXTRACTED):
        finished = subprocess.run(["signoff", "extract", "signoff/fortick.toml"], cwd=root,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if finished.returncode != 0:
            pytest.fail(f"signoff extract failed:\n{finished.stdout[-2000:]}")
    return folder


def cell_context(kit, shipped, extracted, tmp_path, name):
    """One cell at tt_025C_1v80 on its extracted netlist, with its runs in tmp_path."""
    from fortick import cells
    from fortick import corner as codec
    from fortick.characterise.context import Context

    corner = codec.parse("tt_025C_1v80")
    conventions = kits.read_conventions(kits.nearest_same_process(kit, corner, shipped).path)
    cell = cells.lookup(name)
    return Context(kit, corner, conventions, cell, extracted / f"{cell.name}.spice",
                   jobs.Pool(2, progress=False), tmp_path / "runs", tmp_path / "char", tmp_path / "models")


@pytest.fixture
def flop_context(kit, shipped, extracted, tmp_path):
    """dfxtp_4, the plain flop."""
    return cell_context(kit, shipped, extracted, tmp_path, EXTRACTED[0])


@pytest.fixture
def clear_context(kit, shipped, extracted, tmp_path):
    """dfrtp_1, the flop with an active-low clear."""
    return cell_context(kit, shipped, extracted, tmp_path, EXTRACTED[1])


# ------------------------------------------------------------------------------
# Bench commands
# ------------------------------------------------------------------------------

@pytest.fixture
def bench_command(tmp_path):
    """A bench's main run as signoff runs it at tt_025C_1v80, on a Liberty text written per call."""
    def make(main, folder, header, netlist, limits):
        environment = {"SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
                       "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(header),
                       "SIGNOFF_NETLIST": str(netlist)}

        def run(text):
            if text is not None:
                (tmp_path / "tt_025C_1v80.lib").write_text(text)
            arguments = ["--liberty", str(tmp_path / "$SIGNOFF_CORNER.lib"), "--limits", str(limits)]
            return main(arguments, environment)

        run.environment = environment
        run.netlist = netlist
        return run
    return make


@pytest.fixture(scope="session")
def printed_figures():
    """The "name = number" lines of a bench's output."""
    def read(text):
        found = {}
        for line in text.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                found[name] = float(value)
        return found
    return read
