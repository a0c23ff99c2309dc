# ------------------------------------------------------------------------------
# test_kit.py   Shipped corners, lookups, conventions and cell views
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from fortick import corner as codec
from fortick import kit as kits
from fortick.corner import Corner
from fortick.kit import KitError, ShippedCorner

CELL = "sky130_fd_sc_hd__dfxtp_4"


def made(process, temp, vdd, voltage=None, temperature=None):
    """A shipped corner whose file readings can differ from its name."""
    voltage = vdd if voltage is None else voltage
    temperature = temp if temperature is None else temperature
    corner = Corner(process, temp, vdd)
    return ShippedCorner(corner, voltage, temperature, Path(f"sky130_fd_sc_hd__{corner.name}.lib"))


# ------------------------------------------------------------------------------
# Shipped corners
# ------------------------------------------------------------------------------

def test_sixteen_corners_shipped(shipped):
    names = [item.name for item in shipped]
    assert len(names) == 16
    assert len(set(names)) == 16
    assert names == sorted(names)


def test_ccsnoise_files_counted_once(shipped):
    by_name = {item.name: item for item in shipped}
    for name in ("ff_n40C_1v95", "ss_n40C_1v60"):
        item = by_name[name]
        assert item.path.name == f"sky130_fd_sc_hd__{name}.lib"
        assert [path.name for path in item.duplicates] == [f"sky130_fd_sc_hd__{name}_ccsnoise.lib"]
    others = [item for item in shipped if item.name not in ("ff_n40C_1v95", "ss_n40C_1v60")]
    assert all(item.duplicates == () for item in others)


@pytest.mark.parametrize("name, present", [
    ("tt_025C_1v80",    True),
    ("tt_100C_1v80",    True),
    ("ss_n40C_1v28",    True),
    ("tt_105C_1v62",    False),
    ("ss_100C_1v80",    False),
    ("tt_025C_1v62",    False),
    ("ff_025C_1v80",    False),
])
def test_lookup_by_name(kit, shipped, name, present):
    found = kits.find_shipped(kit, codec.parse(name), shipped)
    assert (found is not None) == present
    if present:
        assert found.name == name


def test_lookup_of_built_corner(kit, shipped):
    found = kits.find_shipped(kit, Corner("tt", 25, 1.8), shipped)
    assert found.path.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert found.voltage == pytest.approx(1.8)
    assert found.temperature == pytest.approx(25.0)


def test_lookup_reads_kit_by_default(kit):
    assert kits.find_shipped(kit, Corner("ff", -40, 1.56)).name == "ff_n40C_1v56"


# ------------------------------------------------------------------------------
# Lookup tolerance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("voltage, temperature, present", [
    (1.0009,    25.0,   True),
    (0.9991,    25.0,   True),
    (1.0011,    25.0,   False),
    (0.9989,    25.0,   False),
    (1.0,       25.49,  True),
    (1.0,       24.51,  True),
    (1.0,       25.51,  False),
    (1.0,       24.49,  False),
])
def test_lookup_tolerance(kit, voltage, temperature, present):
    shipped = [made("tt", 25, 1.0, voltage, temperature)]
    found = kits.find_shipped(kit, Corner("tt", 25, 1.0), shipped)
    assert (found is not None) == present


def test_lookup_needs_same_process(kit):
    shipped = [made("ss", 25, 1.0), made("ff", 25, 1.0)]
    assert kits.find_shipped(kit, Corner("tt", 25, 1.0), shipped) is None
    assert kits.find_shipped(kit, Corner("ff", 25, 1.0), shipped).name == "ff_025C_1v00"


# ------------------------------------------------------------------------------
# Nearest corner of the same process
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_prefers_voltage_over_temperature(kit, reverse):
    candidates = [made("tt", 25, 1.80), made("tt", 100, 1.65)]
    if reverse:
        candidates.reverse()
    nearest = kits.nearest_same_process(kit, Corner("tt", 25, 1.62), candidates)
    assert nearest.name == "tt_100C_1v65"


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_then_by_temperature(kit, reverse):
    candidates = [made("tt", 25, 1.80), made("tt", 100, 1.80)]
    if reverse:
        candidates.reverse()
    assert kits.nearest_same_process(kit, Corner("tt", 90, 1.62), candidates).name == "tt_100C_1v80"
    assert kits.nearest_same_process(kit, Corner("tt", 40, 1.62), candidates).name == "tt_025C_1v80"


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_equal_voltage_steps_tie(kit, reverse):
    candidates = [made("ss", -40, 1.60), made("ss", 100, 1.62)]
    if reverse:
        candidates.reverse()
    assert kits.nearest_same_process(kit, Corner("ss", 100, 1.61), candidates).name == "ss_100C_1v62"
    assert kits.nearest_same_process(kit, Corner("ss", -40, 1.61), candidates).name == "ss_n40C_1v60"


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_voltage_outweighs_temperature(kit, reverse):
    candidates = [made("ss", -40, 1.60), made("ss", 100, 1.64)]
    if reverse:
        candidates.reverse()
    assert kits.nearest_same_process(kit, Corner("ss", 100, 1.61), candidates).name == "ss_n40C_1v60"
    assert kits.nearest_same_process(kit, Corner("ss", -40, 1.63), candidates).name == "ss_100C_1v64"


def test_nearest_ignores_other_processes(kit):
    candidates = [made("ff", 105, 1.62), made("tt", -40, 1.95)]
    assert kits.nearest_same_process(kit, Corner("tt", 105, 1.62), candidates).name == "tt_n40C_1v95"


def test_nearest_without_candidates(kit):
    with pytest.raises(KitError, match="process sf"):
        kits.nearest_same_process(kit, Corner("sf", 25, 1.8), [made("tt", 25, 1.8)])


# ------------------------------------------------------------------------------
# Conventions
# ------------------------------------------------------------------------------

def test_conventions_of_requested_corner(kit, shipped):
    conventions = kits.conventions_for(kit, codec.parse("tt_105C_1v62"), shipped)
    assert conventions.source.name == "sky130_fd_sc_hd__tt_100C_1v80.lib"
    assert conventions.default_max_transition == 1.5
    assert conventions.time_unit == "1ns"
    assert conventions.capacitive_load_unit == (1.0, "pf")
    assert conventions.template_names["delay"] == "del_1_7_7"


def test_ramp_of_full_swing(kit, shipped):
    conventions = kits.conventions_for(kit, codec.parse("tt_025C_1v80"), shipped)
    span = (conventions.slew_upper_threshold_pct_rise - conventions.slew_lower_threshold_pct_rise) / 100
    assert span == pytest.approx(0.6)
    assert conventions.ramp_swing_per_slew == pytest.approx(1 / 0.6, rel=1e-6)
    assert conventions.full_swing_time(1.5) == pytest.approx(2.5, rel=1e-6)


# ------------------------------------------------------------------------------
# Missing and garbled kit
# ------------------------------------------------------------------------------

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kits.open_kit("nokit")


def test_missing_file(tmp_path):
    missing = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    with pytest.raises(KitError, match="kit LEF not found"):
        kits.require_file(missing, "kit LEF")
    with pytest.raises(KitError, match="not found"):
        kits.read_header(missing)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        kits.open_kit()


def test_real_header_accepted(header_text, write_header):
    shipped = kits.describe_file(write_header(header_text))
    assert shipped.name == "tt_025C_1v80"
    assert kits.read_conventions(write_header(header_text)).default_max_transition == 1.5


def test_garbled_header(header_text, write_header):
    garbled = header_text.replace('time_unit : "1ns";', 'time_unit : : "1ns";')
    assert garbled != header_text
    with pytest.raises(KitError, match="not valid Liberty"):
        kits.describe_file(write_header(garbled))


def test_header_without_cells(header_text, tmp_path):
    path = tmp_path / "header_only.lib"
    path.write_text(header_text)
    with pytest.raises(KitError, match="no cell group"):
        kits.read_header(path)


def test_two_operating_conditions(header_text, write_header):
    group = 'operating_conditions ("tt_025C_1v80") {'
    doubled = header_text.replace(group, 'operating_conditions ("tt_025C_1v81") {\n    }\n    ' + group)
    with pytest.raises(KitError, match="found 2"):
        kits.describe_file(write_header(doubled))


def test_conditions_name_garbled(header_text, write_header):
    garbled = header_text.replace('operating_conditions ("tt_025C_1v80")', 'operating_conditions ("tt_25C_1v80")')
    with pytest.raises(KitError, match="PROCESS_TEMPC_VvVV"):
        kits.describe_file(write_header(garbled))


# ------------------------------------------------------------------------------
# Name against the file's voltage
# ------------------------------------------------------------------------------

def with_voltage(header_text, volts):
    """Header whose operating_conditions and nom_voltage both read volts."""
    edited = header_text.replace("voltage : 1.8000000000;", f"voltage : {volts};")
    assert edited.count(f"voltage : {volts};") == 2
    return edited


def test_voltage_disagrees_with_name(header_text, write_header):
    with pytest.raises(KitError, match="disagrees"):
        kits.describe_file(write_header(with_voltage(header_text, "1.7000000000")))


@pytest.mark.parametrize("volts, accepted", [
    ("1.8009",  True),
    ("1.7991",  True),
    ("1.8011",  False),
    ("1.7989",  False),
])
def test_voltage_tolerance_of_name(header_text, write_header, volts, accepted):
    path = write_header(with_voltage(header_text, volts))
    if accepted:
        assert kits.describe_file(path).voltage == pytest.approx(float(volts))
    else:
        with pytest.raises(KitError, match="disagrees"):
            kits.describe_file(path)


def test_temperature_disagrees_with_name(header_text, write_header):
    edited = header_text.replace("temperature : 25.000000000;", "temperature : 25.600000000;")
    assert edited.count("temperature : 25.600000000;") == 2
    with pytest.raises(KitError, match="disagrees"):
        kits.describe_file(write_header(edited))


def test_conditions_disagree_with_nominal(header_text, write_header):
    edited = header_text.replace("\n        voltage : 1.8000000000;", "\n        voltage : 1.6000000000;")
    assert edited != header_text
    with pytest.raises(KitError, match="nom_voltage"):
        kits.describe_file(write_header(edited))


# ------------------------------------------------------------------------------
# Driver waveform
# ------------------------------------------------------------------------------

FIRST_ROW = '"0.0000000000, 0.0083333333, 0.0166666670"'
LAST_ROW  = '"0.0000000000, 1.2500000000, 2.5000000000"'


def with_row(header_text, old, new):
    assert header_text.count(old) == 1
    return header_text.replace(old, new)


def test_bent_ramp_refused(header_text, write_header):
    bent = with_row(header_text, FIRST_ROW, '"0.0000000000, 0.0093333333, 0.0166666670"')
    with pytest.raises(KitError, match="not a straight ramp at slew 0.01"):
        kits.read_conventions(write_header(bent))


@pytest.mark.parametrize("middle, accepted", [
    ("0.0083338333",    True),
    ("0.0083353333",    False),
])
def test_ramp_straightness_limit(header_text, write_header, middle, accepted):
    path = write_header(with_row(header_text, FIRST_ROW, f'"0.0000000000, {middle}, 0.0166666670"'))
    if accepted:
        assert kits.read_conventions(path).ramp_swing_per_slew == pytest.approx(1 / 0.6, rel=1e-4)
    else:
        with pytest.raises(KitError, match="straight ramp"):
            kits.read_conventions(path)


def test_ramp_not_starting_at_zero(header_text, write_header):
    lifted = with_row(header_text, LAST_ROW, '"0.1000000000, 1.3000000000, 2.5000000000"')
    with pytest.raises(KitError, match="straight ramp at slew 1.5"):
        kits.read_conventions(write_header(lifted))


def test_ramp_differing_between_slews(header_text, write_header):
    steeper = with_row(header_text, LAST_ROW, '"0.0000000000, 1.5000000000, 3.0000000000"')
    with pytest.raises(KitError, match="differs between slews"):
        kits.read_conventions(write_header(steeper))


def test_ramp_missing(header_text, write_header):
    start = header_text.index("    normalized_driver_waveform")
    end = header_text.index("    }\n", start) + len("    }\n")
    with pytest.raises(KitError, match="no normalized_driver_waveform"):
        kits.read_conventions(write_header(header_text[:start] + header_text[end:]))


def test_define_of_the_degrade_attribute_read(header_text, write_header):
    assert kits.read_conventions(write_header(header_text)).defines == \
        (("violation_delay_degrade_pct", "timing", "string"),)


def test_define_of_the_degrade_attribute_missing(header_text, write_header):
    line = "    define(violation_delay_degrade_pct,timing,string);\n"
    assert line in header_text
    with pytest.raises(KitError, match="no define for violation_delay_degrade_pct"):
        kits.read_conventions(write_header(header_text.replace(line, "")))


# ------------------------------------------------------------------------------
# Cell views
# ------------------------------------------------------------------------------

def test_flop_size(kit):
    assert kits.lef_size(kit, CELL) == (8.74, 2.72)
    assert kits.area(kit, CELL) == pytest.approx(8.74 * 2.72)


def test_size_of_missing_macro(kit):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__dfxtp_9"):
        kits.lef_size(kit, "sky130_fd_sc_hd__dfxtp_9")


def test_model_section(kit):
    section = kits.model_section(kit, "tt")
    assert section.startswith(".lib tt\n")
    assert section.rstrip().endswith(".endl tt")
    with pytest.raises(KitError, match="no section .lib xx"):
        kits.model_section(kit, "xx")


# ------------------------------------------------------------------------------
# One-section model file
# ------------------------------------------------------------------------------

def test_section_name_the_kit_lacks(kit, tmp_path):
    with pytest.raises(KitError, match="no section .lib nokit"):
        kits.cut_model_file(kit, "nokit", tmp_path)
    assert not (tmp_path / "nokit.lib.spice").exists()


def test_cut_holds_one_section_with_absolute_includes(kit, tmp_path):
    path, text = kits.cut_model_file(kit, "tt", tmp_path / "models")
    assert path == tmp_path / "models" / "tt.lib.spice"
    assert path.read_text() == text
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0] == ".lib tt" and lines[-1] == ".endl tt"
    assert sum(line.startswith(".lib ") for line in lines) == 1
    includes = [line for line in lines if line.startswith(".include")]
    assert len(includes) == 13
    for line in includes:
        target = Path(line.split('"')[1])
        assert target.is_absolute() and target.is_file()
    assert f'.include "{kit.models.parent}/corners/tt.spice"' in includes


def test_cut_is_rewritten_only_when_it_changes(kit, tmp_path):
    path, _ = kits.cut_model_file(kit, "tt", tmp_path)
    path.write_text(path.read_text())
    before = path.stat().st_mtime_ns
    kits.cut_model_file(kit, "tt", tmp_path)
    assert path.stat().st_mtime_ns == before

    path.write_text("* edited\n")
    _, text = kits.cut_model_file(kit, "tt", tmp_path)
    assert path.read_text() == text


@pytest.mark.parametrize("line, expected", [
    (".include continuous/models_fet.spice", '.include "/kit/combined/continuous/models_fet.spice"'),
    ('.include "corners/tt.spice"', '.include "/kit/combined/corners/tt.spice"'),
    (".include '/elsewhere/all.spice'", '.include "/elsewhere/all.spice"'),
    (".lib ../other.lib.spice ss", '.lib "/kit/combined/../other.lib.spice" ss'),
    (".lib tt", ".lib tt"),
    (".param corner_factor=1", ".param corner_factor=1"),
])
def test_include_paths_made_absolute(line, expected):
    assert kits.absolute_includes(line, Path("/kit/combined")) == expected + "\n"


INVERTER = """\
* inverter on the {label} model file
.lib "{models}" tt
.temp 25
vdd vdd 0 1.8
vin in 0 PWL(0 0 1n 0 1.05n 1.8)
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cl out 0 5f
.tran 1p 3n 0 1p
.meas tran fall_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.meas tran fall_slew trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1
.end
"""


def test_cut_file_gives_identical_measures(kit, tmp_path):
    from fortick import jobs, spice

    cut, section = kits.cut_model_file(kit, "tt", tmp_path / "models")
    netlist = tmp_path / "none.spice"
    netlist.write_text("* devices only\n")
    values = {}
    for label, models in (("combined", kit.models), ("cut", cut)):
        text = INVERTER.format(label=label, models=models)
        deck = spice.Deck("inverter", text, ["fall_delay", "fall_slew"])
        job = jobs.Job(f"inverter-{label}", deck, netlist, section, tmp_path / "runs")
        values[label] = jobs.run_job(job)["values"]
    assert 5e-12 < values["cut"]["fall_delay"] < 100e-12
    assert values["cut"] == values["combined"]
