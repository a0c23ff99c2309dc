# ------------------------------------------------------------------------------
# test_sta_beside.py   OpenSTA reading Fortick's library beside the kit's
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from liberty_groups import only
from sta_runs import ROOT, lookup, run_script

from fortick import cli
from fortick import kit as kits
from fortick.liberty import read_left_out

CORNER   = "tt_025C_1v80"
FLOP     = "sky130_fd_sc_hd__dfxtp_4"
OURS     = ROOT / "liberty" / f"sky130_fd_sc_hd__{CORNER}.lib"
NUMBER   = r"(-?\d+\.\d+)"

# Timing roles that OpenSTA names in warning 1111, by timing_type
ROLES    = {"setup": "setup_rising", "hold": "hold_rising", "recovery": "recovery_rising",
            "removal": "removal_rising"}


def kit_library():
    return kits.open_kit().lib_dir / f"sky130_fd_sc_hd__{CORNER}.lib"


@pytest.fixture(scope="module")
def kit_rest(tmp_path_factory):
    out = tmp_path_factory.mktemp("beside")
    assert cli.main(["beside", "--corner", CORNER, "--liberty", str(ROOT / "liberty"), "--out", str(out)]) == 0
    return out / f"sky130_fd_sc_hd__{CORNER}_kit_rest.lib"


def run_beside(folder, libraries, **settings):
    return run_script("beside_kit", folder, "BESIDE_KIT", " ".join(str(path) for path in libraries), **settings)


def launch_row(report):
    """Cap, slew, delay and edge of launch/Q in a report with the slew and cap fields."""
    row = re.search(rf"^\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+([\^v])\s+launch/Q\s", report, re.M)
    assert row, f"no line for launch/Q:\n{report}"
    return float(row.group(1)), float(row.group(2)), float(row.group(3)), row.group(5)


def delay_table(path, kind):
    timing = only(only(only(parse_liberty(path.read_text()), "cell", FLOP), "pin", "Q"), "timing")
    table = only(timing, kind)
    return (kits.number_list(table["index_1"]), kits.number_list(table["index_2"]),
            table.get_array("values").tolist())


# ------------------------------------------------------------------------------
# With the kit's copies of Fortick's cells taken out
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["kit first", "fortick first"])
def test_read_with_no_warning_and_linked_to_each_library(tmp_path, kit_rest, order):
    libraries = [kit_rest, OURS] if order == "kit first" else [OURS, kit_rest]
    finished = run_beside(tmp_path / "sta", libraries)
    assert finished.returncode == 0, finished.stdout
    assert "Warning" not in finished.stdout
    assert f"launch fortick_sky130_fd_sc_hd__{CORNER}/{FLOP}" in finished.stdout
    assert f"after sky130_fd_sc_hd__{CORNER}/sky130_fd_sc_hd__inv_1" in finished.stdout


@pytest.mark.parametrize("clock_slew", [0.1, 1.2])
def test_flop_delay_from_fortick_tables(tmp_path, kit_rest, clock_slew):
    finished = run_beside(tmp_path / "sta", [kit_rest, OURS], clock_slew=clock_slew)
    assert finished.returncode == 0, finished.stdout
    cap, _, delay, edge = launch_row(finished.stdout)
    kind = "cell_rise" if edge == "^" else "cell_fall"
    assert delay == pytest.approx(lookup(*delay_table(OURS, kind), clock_slew, cap), abs=2e-5)


def test_kit_rest_holds_every_other_cell(kit_rest):
    ours = set(re.findall(r'^    cell \("([^"]+)"\)', OURS.read_text(), re.M))
    kit = set(re.findall(r'^    cell \("([^"]+)"\)', kit_library().read_text(), re.M))
    rest = set(re.findall(r'^    cell \("([^"]+)"\)', kit_rest.read_text(), re.M))
    assert ours and ours <= kit
    assert rest == kit - ours


def test_openroad_reads_the_pair_with_no_warning(tmp_path, kit_rest):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {kit_rest}\nread_liberty {OURS}\nputs \"read both\"\n")
    finished = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert finished.returncode == 0, finished.stdout
    assert "read both" in finished.stdout
    assert "WARNING" not in finished.stdout and "ERROR" not in finished.stdout, finished.stdout


# ------------------------------------------------------------------------------
# With the kit's library as shipped
# ------------------------------------------------------------------------------

def test_whole_kit_library_warns_only_of_left_out_arcs(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {kit_library()}\nread_liberty {OURS}\n")
    finished = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert finished.returncode == 0, finished.stdout
    assert "Warning 1140" not in finished.stdout

    # OpenSTA maps the kit's cells onto Fortick's cells of the same name and warns of each
    # constraint arc that Fortick's library leaves out
    warnings = [line for line in finished.stdout.splitlines() if line.startswith("Warning")]
    pattern = re.compile(rf"^Warning 1111: cell sky130_fd_sc_hd__{CORNER}/(\S+) CLK -> (\S+) timing group "
                         rf"(\w+) not found in cell fortick_sky130_fd_sc_hd__{CORNER}/\1\.$")
    named = set()
    for line in warnings:
        match = pattern.match(line)
        assert match, f"a warning other than a left-out arc: {line}"
        named.add((match[1], ROLES[match[3]], match[2]))
    left_out = {(cell, timing_type, pin) for cell, timing_type, pin, _ in read_left_out(OURS.read_text())}
    assert named == left_out


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_unnamed_libraries_fail(tmp_path):
    finished = run_script("beside_kit", tmp_path / "sta", "BESIDE_KIT", None)
    assert finished.returncode != 0, finished.stdout
    assert "BESIDE_KIT_LIBERTY" in finished.stdout


def test_same_library_name_twice_fails(tmp_path):
    finished = run_beside(tmp_path / "sta", [kit_library(), kit_library()])
    assert finished.returncode != 0, finished.stdout
    assert "printed warnings" in finished.stdout
