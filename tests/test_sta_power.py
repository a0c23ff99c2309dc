# ------------------------------------------------------------------------------
# test_sta_power.py   OpenSTA power of dfrtp_1 held in reset and in run
# ------------------------------------------------------------------------------

import re

import pytest
from liberty.parser import parse_liberty

from liberty_groups import only
from sta_runs import ROOT, lookup_line, run_script

from fortick import cells
from fortick import kit as kits

CLEAR    = "sky130_fd_sc_hd__dfrtp_1"
PERIOD   = 5.0
CORNERS  = ["tt_105C_1v62", "tt_025C_1v80"]
NUMBER   = r"(-?\d+\.\d+e[-+]\d+)"

# Energy in pJ (1 V by 1 pF) and leakage in nW, the units that the header must give
ENERGY_J = 1e-12
POWER_W  = 1e-9

# Clock slews inside the index and in its last interval
CLOCK_SLEWS = [0.1, 1.2]


# ------------------------------------------------------------------------------
# Hand sums
# ------------------------------------------------------------------------------

def held_state(reset_b):
    """The cell's state with D held at 1: Q follows D in run and is cleared in reset."""
    return {"D": 1, "RESET_B": reset_b, "Q": reset_b}


def check_units(library):
    assert kits.unquote(library["voltage_unit"]) == "1V"
    assert kits.unquote(library["leakage_power_unit"]) == "1nW"
    assert [float(library["capacitive_load_unit"][0]), kits.unquote(library["capacitive_load_unit"][1])] == \
        [1.0, "pf"]


def hand_internal_w(text, reset_b, clock_slew, period=PERIOD):
    """CLK's groups that the held state meets, each at the mean of its rise and fall energy at
    the clock's slew, times two edges a period. D, RESET_B and Q do not move."""
    library = parse_liberty(text)
    check_units(library)
    state = held_state(reset_b)
    met = []
    for group in only(only(library, "cell", CLEAR), "pin", "CLK").get_groups("internal_power"):
        when = kits.unquote(group["when"])
        if cells.satisfies(state, when):
            energies = []
            for kind in ("rise_power", "fall_power"):
                table = only(group, kind)
                energies.append(lookup_line(kits.number_list(table["index_1"]),
                                            table.get_array("values").tolist()[0], clock_slew))
            met.append(sum(energies) / 2)
    assert len(met) == 1, f"the held state {state} meets {len(met)} internal_power groups of CLK"
    return met[0] * ENERGY_J * 2 / (period * 1e-9)


def hand_leakage_w(text, reset_b):
    """The two states of the clock, half the time each."""
    library = parse_liberty(text)
    check_units(library)
    found = []
    for clock in (0, 1):
        state = dict(held_state(reset_b), CLK=clock)
        values = [float(group["value"]) for group in only(library, "cell", CLEAR).get_groups("leakage_power")
                  if cells.satisfies(state, kits.unquote(group["when"]))]
        assert len(values) == 1, f"the held state {state} meets {len(values)} leakage_power groups"
        found.append(values[0])
    return sum(found) / 2 * POWER_W


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

def run_power(folder, liberty, **settings):
    return run_script("reset_power", folder, "RESET_POWER", liberty, **settings)


def reported(finished):
    """Internal and leakage power of r0 in W."""
    assert finished.returncode == 0, finished.stdout
    row = re.search(rf"^\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+r0\s*$", finished.stdout, re.M)
    assert row, f"no power row for r0:\n{finished.stdout}"
    return float(row.group(1)), float(row.group(3))


def committed(corner):
    return ROOT / "liberty" / f"sky130_fd_sc_hd__{corner}.lib"


# ------------------------------------------------------------------------------
# Committed libraries
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("clock_slew", CLOCK_SLEWS)
@pytest.mark.parametrize("reset_b", [0, 1], ids=["held in reset", "running"])
@pytest.mark.parametrize("corner", CORNERS)
def test_power_against_the_groups_of_the_held_state(tmp_path, corner, reset_b, clock_slew):
    path = committed(corner)
    internal, leakage = reported(run_power(tmp_path / "sta", path, duty=reset_b, clock_slew=clock_slew))
    assert internal == pytest.approx(hand_internal_w(path.read_text(), reset_b, clock_slew), rel=0.01)
    assert leakage == pytest.approx(hand_leakage_w(path.read_text(), reset_b), rel=0.01)


def test_reset_and_run_differ(tmp_path):
    # The reset groups must not stand in for the run groups, nor the other way round
    text = committed(CORNERS[0]).read_text()
    assert hand_internal_w(text, 0, 0.1) != pytest.approx(hand_internal_w(text, 1, 0.1), rel=0.01)


# ------------------------------------------------------------------------------
# Reset groups that name Q
# ------------------------------------------------------------------------------

def with_q_in_reset(text):
    """The library with !Q added to every when under an asserted clear, as written before."""
    return re.sub(r'when : "([^"]*!RESET_B)";', r'when : "\1&!Q";', text)


def test_reset_groups_naming_q_give_no_internal_power(tmp_path):
    text = committed(CORNERS[0]).read_text()
    changed = with_q_in_reset(text)
    assert changed != text
    library = tmp_path / "with_q.lib"
    library.write_text(changed)

    internal, _ = reported(run_power(tmp_path / "sta", library, duty=0))
    assert internal == 0.0
    assert hand_internal_w(changed, 0, 0.1) > 0


# ------------------------------------------------------------------------------
# Hand lookup
# ------------------------------------------------------------------------------

def test_hand_sum_off_the_grid_and_in_the_last_interval():
    text = '''library ("power_test") {
        voltage_unit : "1V";
        leakage_power_unit : "1nW";
        capacitive_load_unit (1, "pf");
        cell ("sky130_fd_sc_hd__dfrtp_1") {
            pin ("CLK") {
                internal_power () {
                    rise_power ("t") { index_1 ("0.1, 0.5, 1.5"); values ("0.01, 0.03, 0.08"); }
                    fall_power ("t") { index_1 ("0.1, 0.5, 1.5"); values ("0.02, 0.05, 0.11"); }
                    when : "D&!RESET_B";
                }
                internal_power () {
                    rise_power ("t") { index_1 ("0.1, 0.5, 1.5"); values ("0.7, 0.7, 0.7"); }
                    fall_power ("t") { index_1 ("0.1, 0.5, 1.5"); values ("0.7, 0.7, 0.7"); }
                    when : "D&RESET_B&!Q";
                }
            }
        }
    }
    '''
    # 0.3 is half way along the first interval, 1.0 half way along the last
    assert hand_internal_w(text, 0, 0.3) == pytest.approx((0.02 + 0.035) / 2 * 1e-12 * 2 / 5e-9, rel=1e-12)
    assert hand_internal_w(text, 0, 1.0) == pytest.approx((0.055 + 0.08) / 2 * 1e-12 * 2 / 5e-9, rel=1e-12)
    with pytest.raises(AssertionError, match="meets 0 internal_power groups"):
        hand_internal_w(text, 1, 0.3)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_unnamed_liberty_fails(tmp_path):
    finished = run_power(tmp_path / "sta", None)
    assert finished.returncode != 0, finished.stdout
    assert "RESET_POWER_LIBERTY" in finished.stdout


def test_missing_liberty_fails(tmp_path):
    finished = run_power(tmp_path / "sta", tmp_path / "absent.lib")
    assert finished.returncode != 0, finished.stdout
    assert "absent.lib" in finished.stdout


def test_duty_not_a_number_fails(tmp_path):
    finished = run_power(tmp_path / "sta", committed(CORNERS[0]), duty="low")
    assert finished.returncode != 0, finished.stdout
    assert "RESET_POWER_DUTY" in finished.stdout


def test_report_without_a_row_fails():
    finished = type("Finished", (), {"returncode": 0, "stdout": "Power of r0\n"})()
    with pytest.raises(AssertionError, match="no power row"):
        reported(finished)
