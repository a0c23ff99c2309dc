# ------------------------------------------------------------------------------
# test_corner.py   Corner name codec against the kit's spelling
# ------------------------------------------------------------------------------

import pytest

from fortick import corner as codec
from fortick import kit as kits
from fortick.corner import Corner, CornerNameError


# ------------------------------------------------------------------------------
# Round trip of the kit's names
# ------------------------------------------------------------------------------

def test_every_shipped_corner_round_trips(shipped):
    assert shipped
    for item in shipped:
        parsed = codec.parse(item.name)
        assert parsed == item.corner
        assert codec.format_name(parsed.process, parsed.temp, parsed.vdd) == item.name


def test_every_header_name_round_trips(kit):
    paths = sorted(kit.lib_dir.glob("*.lib"))
    assert len(paths) == 18
    for path in paths:
        conditions = kits.read_header(path).get_groups("operating_conditions")
        name = kits.unquote(conditions[0].args[0])
        parsed = codec.parse(name)
        assert parsed.name == name
        assert path.name.startswith(f"sky130_fd_sc_hd__{name}")


def test_parsed_fields():
    assert codec.parse("tt_025C_1v80") == Corner("tt", 25, 1.8)
    assert codec.parse("tt_105C_1v62") == Corner("tt", 105, 1.62)
    assert codec.parse("ss_100C_1v40") == Corner("ss", 100, 1.4)
    assert codec.parse("ff_000C_0v05") == Corner("ff", 0, 0.05)


def test_negative_temperature():
    parsed = codec.parse("ff_n40C_1v95")
    assert parsed.temp == -40
    assert codec.format_name("ff", -40, 1.95) == "ff_n40C_1v95"
    assert parsed.name == "ff_n40C_1v95"


def test_zero_degrees_is_three_digits():
    assert codec.format_name("tt", 0, 1.8) == "tt_000C_1v80"
    assert codec.parse("tt_000C_1v80").temp == 0


# ------------------------------------------------------------------------------
# Malformed names
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "tt_25C_1v80",        # two temperature digits
    "tt_1025C_1v80",      # four temperature digits
    "tt_n040C_1v80",      # leading zero below zero
    "tt_n0C_1v80",        # zero written below zero
    "tt_105C_1v6",        # one hundredths digit
    "tt_105C_1v620",      # three hundredths digits
    "tt_105C_12v62",      # two volts digits
    "xx_025C_1v80",       # unknown process
    "TT_025C_1v80",       # process in capitals
    "tt_025_1v80",        # no C
    "tt_025C_1.80",       # decimal point for v
    "tt_025C_1v80_x",     # file suffix
    "",                   # empty
])
def test_malformed_name_shows_expected_form(name):
    with pytest.raises(CornerNameError) as caught:
        codec.parse(name)
    assert "PROCESS_TEMPC_VvVV" in str(caught.value)
    assert "tt_025C_1v80" in str(caught.value)
    assert repr(name) in str(caught.value)


def test_trailing_newline_is_refused():
    with pytest.raises(CornerNameError):
        codec.parse("tt_025C_1v80\n")


# ------------------------------------------------------------------------------
# Formatting limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("process, temp, vdd", [
    ("xx",  25,     1.8),      # unknown process
    ("tt",  25.5,   1.8),      # part of a degree
    ("tt",  1000,   1.8),      # four temperature digits
    ("tt",  25,     1.805),    # thousandths of a volt
    ("tt",  25,     10.0),     # two volts digits
    ("tt",  25,     -0.1),     # negative supply
])
def test_format_refuses(process, temp, vdd):
    with pytest.raises(CornerNameError):
        codec.format_name(process, temp, vdd)


@pytest.mark.parametrize("process, temp, vdd, name", [
    ("tt",  999,    1.8,    "tt_999C_1v80"),
    ("tt",  25.0,   1.8,    "tt_025C_1v80"),
    ("ss",  -40,    1.28,   "ss_n40C_1v28"),
    ("ff",  100,    9.99,   "ff_100C_9v99"),
])
def test_format_just_inside(process, temp, vdd, name):
    assert codec.format_name(process, temp, vdd) == name
