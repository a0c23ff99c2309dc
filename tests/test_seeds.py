# ------------------------------------------------------------------------------
# test_seeds.py   Seed libraries for the constraint searches
# ------------------------------------------------------------------------------

import re

import pytest

from fortick import cells, cli
from fortick import corner as codec
from fortick.characterise import run as characterise_run
from fortick.characterise import seeds
from fortick.characterise.seeds import SeedError

FLOP    = "sky130_fd_sc_hd__dfxtp_4"
CLEAR   = "sky130_fd_sc_hd__dfrtp_1"
RELEASE = "tt_105C_1v62"
TYPICAL = "tt_025C_1v80"

# Slews off the search grid of 0.01, 0.5 and 1.5 ns, so that a table read back is the seed's own
RELATED     = [0.02, 0.37, 1.2]
CONSTRAINED = [0.05, 0.9]
SETUP_RISE  = [[0.071, 0.182], [-0.002, 0.097], [-0.006, 0.087]]
PULSE_SLEWS = [0.02, 1.2]
PULSE_HIGH  = [0.1796, 2.5]

HEADER = {
    "time_unit":       '"1ns"',
    "nom_voltage":     "1.62",
    "nom_temperature": "105.0",
}


def numbers(values):
    return ", ".join(str(value) for value in values)


LOADS       = [0.0005, 0.02]
CELL_RISE   = [[0.31, 0.35], [0.33, 0.38], [0.42, 0.47]]


def seed_text(name=f"fortick_sky130_fd_sc_hd__{RELEASE}", rows=None, delay=None, **header):
    """A library of one flop with a setup table and a pulse-width table, and with delay rows
    a cell_rise table of Q; a header value of None leaves that attribute out."""
    attributes = {**HEADER, **header}
    rows = rows or [numbers(row) for row in SETUP_RISE]
    values = ", ".join(f'"{row}"' for row in rows)
    lines = [f'library ("{name}") {{']
    lines += [f"    {key} : {value};" for key, value in attributes.items() if value is not None]
    lines += [
        "",
        f'    cell ("{FLOP}") {{',
        '        pin ("D") {',
        "            timing () {",
        '                related_pin : "CLK";',
        '                timing_type : "setup_rising";',
        '                rise_constraint ("vio_3_2_1") {',
        f'                    index_1 ("{numbers(RELATED)}");',
        f'                    index_2 ("{numbers(CONSTRAINED)}");',
        f"                    values ({values});",
        "                }",
        "            }",
        "        }",
        '        pin ("CLK") {',
        "            timing () {",
        '                related_pin : "CLK";',
        '                timing_type : "min_pulse_width";',
        '                rise_constraint ("constraint_2_0_1") {',
        f'                    index_1 ("{numbers(PULSE_SLEWS)}");',
        f'                    values ("{numbers(PULSE_HIGH)}");',
        "                }",
        "            }",
        "        }",
    ]
    if delay is not None:
        lines += [
            '        pin ("Q") {',
            "            timing () {",
            '                related_pin : "CLK";',
            '                timing_type : "rising_edge";',
            '                cell_rise ("delay_3_2") {',
            f'                    index_1 ("{numbers(RELATED)}");',
            f'                    index_2 ("{numbers(LOADS)}");',
            "                    values (" + ", ".join(f'"{row}"' for row in delay) + ");",
            "                }",
            "            }",
            "        }",
        ]
    lines += [
        "    }",
        "}",
    ]
    return "\n".join(lines) + "\n"


def other_corner_text():
    return seed_text(name=f"fortick_sky130_fd_sc_hd__{TYPICAL}", nom_voltage="1.80", nom_temperature="25.0")


@pytest.fixture
def write_seed(tmp_path):
    def write(text, name=f"sky130_fd_sc_hd__{RELEASE}.lib"):
        path = tmp_path / name
        path.write_text(text)
        return path
    return write


def read(path, *names):
    return seeds.read_seed_library(path, codec.parse(RELEASE), [cells.lookup(name) for name in names or (FLOP,)])


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_tables_by_pin_timing_type_and_constraint(write_seed):
    tables = read(write_seed(seed_text()))
    assert tables == {FLOP: {
        ("D", "setup_rising", "rise_constraint"):      (RELATED, CONSTRAINED, SETUP_RISE),
        ("CLK", "min_pulse_width", "rise_constraint"): (PULSE_SLEWS, None, PULSE_HIGH),
    }}


def test_delay_tables_of_the_clocked_arc(write_seed):
    tables = read(write_seed(seed_text(delay=[numbers(row) for row in CELL_RISE])))
    assert tables[FLOP][("Q", "rising_edge", "cell_rise")] == (RELATED, LOADS, CELL_RISE)
    assert len(tables[FLOP]) == 3


def test_delay_table_that_does_not_fill_its_index_fails(write_seed):
    path = write_seed(seed_text(delay=[numbers(row) for row in CELL_RISE[:2]]))
    with pytest.raises(SeedError, match=r"Q rising_edge cell_rise has rows of 2 and 2 values for 3 by 2 slews"):
        read(path)


def test_corner_named_by_the_library_group(write_seed):
    assert seeds.corner_name(write_seed(seed_text())) == RELEASE
    assert seeds.corner_name(write_seed(other_corner_text(), "other.lib")) == TYPICAL


# ------------------------------------------------------------------------------
# Corner, units and names
# ------------------------------------------------------------------------------

def test_library_of_another_corner_fails(write_seed):
    path = write_seed(other_corner_text())
    with pytest.raises(SeedError, match=f"fortick_sky130_fd_sc_hd__{TYPICAL}, not a library of corner {RELEASE}"):
        read(path)


@pytest.mark.parametrize("attribute, value, shown", [
    ("nom_voltage",     "1.622",  "1.622 V and 105 C"),
    ("nom_voltage",     "1.618",  "1.618 V and 105 C"),
    ("nom_voltage",     "1.6211", "1.6211 V and 105 C"),
    ("nom_voltage",     "1.6189", "1.6189 V and 105 C"),
    ("nom_temperature", "105.6",  "1.62 V and 105.6 C"),
    ("nom_temperature", "104.4",  "1.62 V and 104.4 C"),
])
def test_condition_off_the_corner_fails(write_seed, attribute, value, shown):
    path = write_seed(seed_text(**{attribute: value}))
    message = f"{path} is at {shown}, not at the 1.62 V and 105 C of {RELEASE}"
    with pytest.raises(SeedError, match=re.escape(message)):
        read(path)


@pytest.mark.parametrize("attribute, value", [("nom_voltage", "1.6209"), ("nom_voltage", "1.6191"),
                                              ("nom_temperature", "105.4"), ("nom_temperature", "104.6")])
def test_condition_within_the_corner_passes(write_seed, attribute, value):
    assert list(read(write_seed(seed_text(**{attribute: value})))) == [FLOP]


@pytest.mark.parametrize("unit, shown", [('"1ps"', "'1ps'"), (None, "None")], ids=["picoseconds", "missing"])
def test_time_unit_other_than_nanoseconds_fails(write_seed, unit, shown):
    path = write_seed(seed_text(time_unit=unit))
    with pytest.raises(SeedError, match=re.escape(f"{path}: time_unit is {shown}, not 1ns")):
        read(path)


@pytest.mark.parametrize("attribute", ["nom_voltage", "nom_temperature"])
def test_header_without_a_nominal_condition_fails(write_seed, attribute):
    path = write_seed(seed_text(**{attribute: None}))
    with pytest.raises(SeedError, match=f"header has no numeric {attribute}"):
        read(path)


@pytest.mark.parametrize("name, shown", [
    (f"nokit_{RELEASE}",           f"nokit_{RELEASE}"),
    (f"sky130_fd_sc_hd__{RELEASE}", f"sky130_fd_sc_hd__{RELEASE}"),
    ("",                           "nothing"),
], ids=["other prefix", "the kit's own name", "unnamed"])
def test_library_not_named_as_fortick_writes_fails(write_seed, name, shown):
    path = write_seed(seed_text(name=name))
    with pytest.raises(SeedError, match=f"is named {shown}, not fortick_sky130_fd_sc_hd__CORNER"):
        seeds.corner_name(path)
    with pytest.raises(SeedError, match=f"not a library of corner {RELEASE}"):
        read(path)


# ------------------------------------------------------------------------------
# Missing and garbled libraries
# ------------------------------------------------------------------------------

def test_missing_cell_fails(write_seed):
    path = write_seed(seed_text())
    with pytest.raises(SeedError, match=f"{path} can't seed {CLEAR} at {RELEASE}: .*no cell {CLEAR}"):
        read(path, FLOP, CLEAR)


def test_garbled_values_row_fails(write_seed):
    rows = [numbers(SETUP_RISE[0]), "-0.002, 0.0x97", numbers(SETUP_RISE[2])]
    path = write_seed(seed_text(rows=rows))
    with pytest.raises(SeedError, match=f"cell {FLOP} is not valid Liberty"):
        read(path)


@pytest.mark.parametrize("rows", [
    [numbers(SETUP_RISE[0]), "-0.002", numbers(SETUP_RISE[2])],
    [numbers(row) for row in SETUP_RISE[:2]],
    [numbers(row) for row in SETUP_RISE] + ["0.1, 0.2"],
], ids=["short row", "missing row", "extra row"])
def test_values_that_do_not_fill_the_index_fail(write_seed, rows):
    path = write_seed(seed_text(rows=rows))
    with pytest.raises(SeedError, match=r"D setup_rising rise_constraint has rows of .* for 3 by 2 slews"):
        read(path)


def test_pulse_values_that_do_not_fill_the_index_fail(write_seed):
    text = seed_text().replace(f'values ("{numbers(PULSE_HIGH)}")', 'values ("0.1796")')
    path = write_seed(text)
    with pytest.raises(SeedError, match=r"CLK min_pulse_width rise_constraint has 1 values for 2 slews"):
        read(path)


def test_unclosed_cell_fails(write_seed):
    text = seed_text()
    path = write_seed(text[:text.index('pin ("CLK")')])
    with pytest.raises(SeedError, match=f"{FLOP} is not closed"):
        read(path)


def test_library_without_cells_fails(write_seed):
    text = seed_text()
    path = write_seed(text[:text.index(f'    cell ("{FLOP}")')] + "}\n")
    with pytest.raises(SeedError, match="no cell group after the header"):
        seeds.corner_name(path)


def test_missing_file_fails(tmp_path):
    path = tmp_path / f"sky130_fd_sc_hd__{RELEASE}.lib"
    with pytest.raises(SeedError, match=f"{path}: kit Liberty file not found"):
        seeds.corner_name(path)
    with pytest.raises(SeedError, match="not found"):
        read(path)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@pytest.fixture
def characterise(tmp_path, monkeypatch):
    """fortick characterise at tt_105C_1v62, refusing to start a job or a cell run."""
    def refuse(*arguments, **options):
        raise AssertionError("characterise went past its seed libraries")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "Pool", refuse)
    monkeypatch.setattr(cli, "Context", refuse)
    monkeypatch.setattr(characterise_run, "characterise_cell", refuse)

    def run(*options):
        return cli.main(["characterise", "--corner", RELEASE, "--cells", "dfxtp_4", *options])
    return run


def test_seed_grid_without_seed_library_fails(characterise, capsys):
    assert characterise("--seed-grid") == 2
    assert "--seed-grid takes the grid of a seed library, and none is given" in capsys.readouterr().err


def test_seed_library_of_another_corner_fails(characterise, write_seed, capsys):
    path = write_seed(other_corner_text(), f"sky130_fd_sc_hd__{TYPICAL}.lib")
    assert characterise("--seed-library", str(path)) == 2
    err = capsys.readouterr().err
    assert f"seed library {path} is a library of {TYPICAL}, not of a requested corner ({RELEASE})" in err


def test_seed_library_off_the_corner_voltage_fails(characterise, write_seed, capsys):
    path = write_seed(seed_text(nom_voltage="1.622"))
    assert characterise("--seed-library", str(path), "--seed-grid") == 2
    assert f"{path} is at 1.622 V and 105 C" in capsys.readouterr().err


def test_two_seed_libraries_of_one_corner_fail(characterise, write_seed, capsys):
    first = write_seed(seed_text())
    second = write_seed(seed_text(), "copy.lib")
    assert characterise("--seed-library", str(first), "--seed-library", str(second)) == 2
    assert f"two seed libraries for {RELEASE}: {first} and {second}" in capsys.readouterr().err


def test_missing_seed_library_fails(characterise, tmp_path, capsys):
    path = tmp_path / "absent.lib"
    assert characterise("--seed-library", str(path)) == 2
    assert f"seed library {path}" in capsys.readouterr().err


def test_left_out_arcs_of_a_seed_library(tmp_path):
    path = tmp_path / "seed.lib"
    path.write_text("/*\n * Left out: sky130_fd_sc_hd__dfxtp_4 setup_rising of D at tt_105C_1v62, worst centre 1.9.\n"
                    " * Left out: sky130_fd_sc_hd__dfrtp_1 recovery_rising of RESET_B at tt_105C_1v62, failed.\n"
                    " */\nlibrary (x) {\n}\n")
    assert seeds.read_left_out(path) == {("sky130_fd_sc_hd__dfxtp_4", "setup_rising", "D"),
                                         ("sky130_fd_sc_hd__dfrtp_1", "recovery_rising", "RESET_B")}


def test_garbled_left_out_line_of_a_seed_library_fails(tmp_path):
    path = tmp_path / "seed.lib"
    path.write_text("/*\n * Left out: dfxtp_4 setup\n */\n")
    with pytest.raises(SeedError, match="unreadable left-out line"):
        seeds.read_left_out(path)
