# ------------------------------------------------------------------------------
# test_pending.py   Screening of the pending list
# ------------------------------------------------------------------------------

import pytest

from fortick import pending
from fortick.cli import main


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "fortick.toml").write_text('include = "signoff/fortick.limits.toml"\n')
    (tmp_path / "sample.toml").write_text('include = "signoff/sample.limits.toml"\n')
    (tmp_path / "fortick.limits.toml").write_text('kind = "models"\n')
    return tmp_path


def screen(folder, text):
    path = folder / "pending"
    path.write_text(text)
    return pending.screen(path, folder)


# ------------------------------------------------------------------------------
# Rows that may stand
# ------------------------------------------------------------------------------

def test_configurations_exclude_limits_files(folder):
    assert pending.configuration_names(folder) == ["fortick", "sample"]


@pytest.mark.parametrize("key", [
    "fortick:liberty:sky130_fd_sc_hd__dfrtp_1/*/present",
    "sample:liberty:sky130_fd_sc_hd__dfrtp_1/*/present",
    "fortick:arcs:sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80/leakage",
    "fortick:faults",
    "plan:net-solver",
])
def test_allowed_rows(folder, key):
    rows, problems = screen(folder, f"{key}  a reason\n")
    assert [row.key for row in rows] == [key]
    assert problems == []


# ------------------------------------------------------------------------------
# Accuracy rows
# ------------------------------------------------------------------------------

ACCURACY_CHECK = "holds the accuracy check"
ARC_ITEMS      = "can hold the delay and slew items of arcs"


@pytest.mark.parametrize("key, reason", [
    ("fortick:reference",                                                   f"{ACCURACY_CHECK} reference"),
    ("sample:reference:tt_025C_1v80",                                       f"{ACCURACY_CHECK} reference"),
    ("fortick:arcs",                                                        ARC_ITEMS),
    ("fortick:arcs:sky130_fd_sc_hd__dfxtp_4/tt_105C_1v62/CLK-Q/cell_rise/delay", ARC_ITEMS),
    ("sample:arcs:sky130_fd_sc_hd__dfxtp_4/*/slew",                         ARC_ITEMS),
    ("sample:arcs:*",                                                       ARC_ITEMS),
    ("sample:spec:receiver_delay_allowance",                                f"{ACCURACY_CHECK} spec"),
    ("sample:spec:constraint_allowance",                                    f"{ACCURACY_CHECK} spec"),
    ("sample:spec",                                                         f"{ACCURACY_CHECK} spec"),
    ("sample:spec:offset_*",                                                f"{ACCURACY_CHECK} spec"),
    ("sample:spec:offset_error_ps",                                         f"{ACCURACY_CHECK} spec"),
    ("*:reference",                                                         f"{ACCURACY_CHECK} reference"),
])
def test_accuracy_rows_refused(folder, key, reason):
    _, problems = screen(folder, f"{key}  a reason\n")
    assert problems == [f"{key} {reason}"]


@pytest.mark.parametrize("key", ["sample:spec:offset_error", "fortick:spec:offset_error"])
def test_frame_row_of_the_offset_sweep_may_stand(folder, key):
    _, problems = screen(folder, f"{key}  the frame has not settled\n")
    assert problems == []


def test_only_the_accuracy_row_is_named(folder):
    _, problems = screen(folder, "plan:sdf  later\nfortick:reference  off\nfortick:faults  later\n")
    assert len(problems) == 1 and "fortick:reference" in problems[0]


def test_own_key_beginning_with_configuration_name(folder):
    _, problems = screen(folder, "sample-energy  a reason\n")
    assert "begins with the configuration name sample" in problems[0]


def test_unknown_check_of_a_configuration(folder):
    _, problems = screen(folder, "fortick:timing  a reason\n")
    assert "names no sign-off check" in problems[0]


# ------------------------------------------------------------------------------
# Missing and garbled lists
# ------------------------------------------------------------------------------

def test_missing_list(folder):
    with pytest.raises(pending.PendingError, match="not found"):
        pending.screen(folder / "absent", folder)


def test_row_without_reason(folder):
    with pytest.raises(pending.PendingError, match="no reason"):
        screen(folder, "plan:sdf\n")


def test_repeated_row(folder):
    with pytest.raises(pending.PendingError, match="repeated"):
        screen(folder, "plan:sdf  one\nplan:sdf  two\n")


def test_no_configuration(tmp_path):
    (tmp_path / "pending").write_text("plan:sdf  later\n")
    with pytest.raises(pending.PendingError, match="no sign-off configuration"):
        pending.screen(tmp_path / "pending", tmp_path)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_prints_every_row(folder, capsys):
    (folder / "pending").write_text("plan:sdf  later\nplan:mapping  later too\n")
    assert main(["pending", "--file", str(folder / "pending"), "--liberty", str(written(folder))]) == 0
    out = capsys.readouterr().out
    assert "plan:sdf" in out and "plan:mapping" in out and "2 rows" in out


def test_command_fails_on_accuracy_row(folder, capsys):
    (folder / "pending").write_text("fortick:reference  median over 10%\n")
    assert main(["pending", "--file", str(folder / "pending"), "--liberty", str(written(folder))]) == 1
    assert "not allowed" in capsys.readouterr().out


def test_command_fails_on_missing_list(folder):
    assert main(["pending", "--file", str(folder / "absent")]) == 2


# ------------------------------------------------------------------------------
# Arcs left out of the written libraries
# ------------------------------------------------------------------------------

LEFT_OUT = (" * Left out: sky130_fd_sc_hd__dfxtp_4 hold_rising of D at tt_105C_1v62, 1 searches failed, "
            "first hold_fall_still at 1.5 and 0.01 ns: not closed after 24 trials.\n")


def written(folder, comment=""):
    libraries = folder / "liberty"
    libraries.mkdir(exist_ok=True)
    (libraries / "sky130_fd_sc_hd__tt_105C_1v62.lib").write_text(f"/*\n * Generated\n{comment} */\nlibrary (x) {{\n}}\n")
    return libraries


def test_left_out_arc_needs_its_row(folder, capsys):
    libraries = written(folder, LEFT_OUT)
    (folder / "pending").write_text("plan:sdf  later\n")
    assert main(["pending", "--file", str(folder / "pending"), "--liberty", str(libraries)]) == 1
    assert "arc:dfxtp_4/tt_105C_1v62/hold_rising/D" in capsys.readouterr().out


def test_left_out_arc_with_its_row(folder):
    libraries = written(folder, LEFT_OUT)
    (folder / "pending").write_text("arc:dfxtp_4/tt_105C_1v62/hold_rising/D  search not closed\n")
    assert main(["pending", "--file", str(folder / "pending"), "--liberty", str(libraries)]) == 0


def test_no_written_libraries(folder):
    (folder / "pending").write_text("plan:sdf  later\n")
    assert main(["pending", "--file", str(folder / "pending"), "--liberty", str(folder / "none")]) == 2


def test_garbled_left_out_line(folder):
    libraries = written(folder, " * Left out: half a line\n")
    (folder / "pending").write_text("plan:sdf  later\n")
    assert main(["pending", "--file", str(folder / "pending"), "--liberty", str(libraries)]) == 2


# ------------------------------------------------------------------------------
# Arcs of the clear flop
# ------------------------------------------------------------------------------

CLEAR_LEFT_OUT = (" * Left out: sky130_fd_sc_hd__dfrtp_1 min_pulse_width of RESET_B at tt_105C_1v62, 1 searches "
                  "failed, first clear_clock_low at 0.5 and 0.5 ns: not closed after 24 trials.\n"
                  " * Left out: sky130_fd_sc_hd__dfrtp_1 recovery_rising of RESET_B at tt_105C_1v62, listed as "
                  "missing its bound: constraints bench 1.3 of the allowance.\n")
CLEAR_PULSE    = "arc:dfrtp_1/tt_105C_1v62/min_pulse_width/RESET_B"
CLOCK_PULSE    = "arc:dfrtp_1/tt_105C_1v62/min_pulse_width/CLK"
RECOVERY       = "arc:dfrtp_1/tt_105C_1v62/recovery_rising/RESET_B"


@pytest.mark.parametrize("listed, missing", [
    ((CLEAR_PULSE, RECOVERY),  ()),
    ((CLOCK_PULSE, RECOVERY),  (CLEAR_PULSE,)),
    ((CLEAR_PULSE,),           (RECOVERY,)),
    ((),                       (CLEAR_PULSE, RECOVERY)),
], ids=["both listed", "clock pulse for the clear pulse", "recovery unlisted", "none listed"])
def test_left_out_clear_arcs_need_their_own_rows(folder, capsys, listed, missing):
    libraries = written(folder, CLEAR_LEFT_OUT)
    (folder / "pending").write_text("plan:sdf  later\n" + "".join(f"{key}  bench miss\n" for key in listed))
    status = main(["pending", "--file", str(folder / "pending"), "--liberty", str(libraries)])
    out = capsys.readouterr().out
    assert status == (1 if missing else 0)
    assert [line.split("no row ")[1].split()[0] for line in out.splitlines() if "no row" in line] == list(missing)
