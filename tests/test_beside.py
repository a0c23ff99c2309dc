# ------------------------------------------------------------------------------
# test_beside.py   The kit's library less Fortick's cells
# ------------------------------------------------------------------------------

import pytest

from fortick import beside, cli
from fortick.beside import BesideError

KIT_TEXT = '''library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /* a comment with { a brace */
    technology("cmos");
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_4") {
        ff ("IQ","IQ_N") {
            next_state : "D";
        }
        pin ("Q") {
            function : "{IQ}";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.0;
    }
}
'''

FORTICK_TEXT = '''/*
 * Generated for the test.
 */
library ("fortick_sky130_fd_sc_hd__tt_025C_1v80") {
    cell ("sky130_fd_sc_hd__dfxtp_4") {
        area : 20.0;
    }
}
'''


@pytest.fixture
def files(tmp_path):
    kit, ours = tmp_path / "kit.lib", tmp_path / "ours.lib"
    kit.write_text(KIT_TEXT)
    ours.write_text(FORTICK_TEXT)
    return kit, ours


# ------------------------------------------------------------------------------
# Outline
# ------------------------------------------------------------------------------

def test_braces_in_strings_and_comments_are_not_counted():
    lines = KIT_TEXT.splitlines()
    depths = beside.brace_depths(lines, "kit")
    assert depths[lines.index('            function : "{IQ}";')] == 3
    assert depths[lines.index("    technology(\"cmos\");")] == 1


def test_cell_spans_of_each_top_cell():
    spans = beside.cell_spans(KIT_TEXT.splitlines(), "kit")
    assert [name for name, _, _ in spans] == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_4",
                                              "sky130_fd_sc_hd__dfrtp_1"]
    lines = KIT_TEXT.splitlines()
    _, start, end = spans[1]
    assert lines[start].strip().startswith('cell ("sky130_fd_sc_hd__dfxtp_4")')
    assert lines[end - 1] == "    }"


@pytest.mark.parametrize("text, message", [
    (KIT_TEXT[:-2],                     "groups left open"),
    (KIT_TEXT + "}\n",                  "never opened"),
    (KIT_TEXT.replace("*/", "", 1),     "groups left open"),
])
def test_unbalanced_library_fails(text, message):
    with pytest.raises(BesideError, match=message):
        beside.cell_spans(text.splitlines(), "kit")


# ------------------------------------------------------------------------------
# Kit library less Fortick's cells
# ------------------------------------------------------------------------------

def test_kit_rest_takes_out_fortick_cells(files):
    kit, ours = files
    text = beside.kit_rest(kit, ours)
    assert 'cell ("sky130_fd_sc_hd__dfxtp_4")' not in text
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in text and 'cell ("sky130_fd_sc_hd__dfrtp_1")' in text
    assert ' * Taken out: sky130_fd_sc_hd__dfxtp_4.' in text
    assert 'library ("sky130_fd_sc_hd__tt_025C_1v80") {' in text
    assert [name for name, _, _ in beside.cell_spans(text.splitlines(), "rest")] == \
        ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"]


def test_cell_missing_from_the_kit_fails(files):
    kit, ours = files
    ours.write_text(FORTICK_TEXT.replace("sky130_fd_sc_hd__dfxtp_4", "nokit_dfxtp_4"))
    with pytest.raises(BesideError, match="has no cell nokit_dfxtp_4"):
        beside.kit_rest(kit, ours)


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__tt_025C_1v80", "fortick_sky130_fd_sc_hd__tt_105C_1v62"])
def test_library_of_another_name_or_corner_fails(files, name):
    kit, ours = files
    ours.write_text(FORTICK_TEXT.replace("fortick_sky130_fd_sc_hd__tt_025C_1v80", name))
    with pytest.raises(BesideError, match="not Fortick's library of the corner"):
        beside.kit_rest(kit, ours)


def test_library_without_cells_fails(files):
    kit, ours = files
    ours.write_text('library ("fortick_sky130_fd_sc_hd__tt_025C_1v80") {\n}\n')
    with pytest.raises(BesideError, match="no cell to take out"):
        beside.kit_rest(kit, ours)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_corner_the_kit_does_not_ship_fails(tmp_path, capsys):
    assert cli.main(["beside", "--corner", "tt_105C_1v62", "--out", str(tmp_path)]) == 2
    assert "ships no library of tt_105C_1v62" in capsys.readouterr().err


def test_missing_fortick_library_fails(tmp_path, capsys):
    assert cli.main(["beside", "--corner", "tt_025C_1v80", "--liberty", str(tmp_path), "--out", str(tmp_path)]) == 2
    assert "no Fortick library" in capsys.readouterr().err
