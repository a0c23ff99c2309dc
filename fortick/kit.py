# ------------------------------------------------------------------------------
# kit.py   Shipped corners, conventions and cell views of the kit
# ------------------------------------------------------------------------------

import os
import re
import threading
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from fortick import corner as corner_codec

DEFAULT_KIT         = "sky130_fd_sc_hd"
PDK_VARIANT         = "sky130A"
VOLTAGE_MATCH_V     = 0.001
TEMPERATURE_MATCH_C = 0.5


class KitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Locations
# ------------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def lib_dir(self):
        return self.root / "lib"

    @property
    def lef(self):
        return self.root / "lef" / f"{self.name}.lef"

    @property
    def plain_spice(self):
        return self.root / "spice" / f"{self.name}.spice"

    @property
    def models(self):
        return self.root.parent.parent / "libs.tech" / "combined" / "sky130.lib.spice"


def open_kit(name=DEFAULT_KIT):
    root = pdk_root() / PDK_VARIANT / "libs.ref" / name
    if not (root / "lib").is_dir():
        raise KitError(f"kit {name!r} not found: no Liberty folder at {root / 'lib'}")
    return Kit(name, root)


def require_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


# ------------------------------------------------------------------------------
# Liberty headers
# ------------------------------------------------------------------------------

CELL_LINE = re.compile(r"^\s*cell\s*\(")


def read_header_text(path):
    lines = []
    with open(require_file(path, "kit Liberty file")) as handle:
        for line in handle:
            if CELL_LINE.match(line):
                break
            lines.append(line)
        else:
            raise KitError(f"{path}: no cell group after the header")
    return "".join(lines) + "}\n"


def read_header(path):
    text = read_header_text(path)
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"{path}: header is not valid Liberty ({error})") from error


def unquote(value):
    return str(value).strip().strip('"')


def number(group, attribute, path):
    try:
        return float(group[attribute])
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"{path}: header has no numeric {attribute}") from error


# ------------------------------------------------------------------------------
# Shipped corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ShippedCorner:
    corner: corner_codec.Corner
    voltage: float
    temperature: float
    path: Path
    duplicates: tuple = ()

    @property
    def name(self):
        return self.corner.name


def describe_file(path):
    header = read_header(path)
    conditions = header.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"{path}: expected one operating_conditions group, found {len(conditions)}")

    group = conditions[0]
    name = unquote(group.args[0])
    try:
        corner = corner_codec.parse(name)
    except corner_codec.CornerNameError as error:
        raise KitError(f"{path}: {error}") from error

    voltage = number(group, "voltage", path)
    temperature = number(group, "temperature", path)
    nominal_voltage = number(header, "nom_voltage", path)
    nominal_temperature = number(header, "nom_temperature", path)

    for label, value, nominal in (("voltage", voltage, nominal_voltage),
                                  ("temperature", temperature, nominal_temperature)):
        if abs(value - nominal) > 1e-9:
            raise KitError(f"{path}: operating_conditions {label} {value} differs from nom_{label} {nominal}")
    if abs(voltage - corner.vdd) > VOLTAGE_MATCH_V or abs(temperature - corner.temp) > TEMPERATURE_MATCH_C:
        raise KitError(
            f"{path}: operating_conditions {name} disagrees with the file's "
            f"{voltage} V and {temperature} C"
        )
    return ShippedCorner(corner, voltage, temperature, Path(path))


def shipped_corners(kit):
    files = sorted(kit.lib_dir.glob("*.lib"), key=lambda path: (len(path.name), path.name))
    if not files:
        raise KitError(f"kit {kit.name!r} has no Liberty files in {kit.lib_dir}")

    by_name = {}
    for path in files:
        shipped = describe_file(path)
        if shipped.name in by_name:
            first = by_name[shipped.name]
            by_name[shipped.name] = ShippedCorner(
                first.corner, first.voltage, first.temperature, first.path,
                first.duplicates + (path,),
            )
        else:
            by_name[shipped.name] = shipped

    return sorted(by_name.values(), key=lambda item: item.name)


def find_shipped(kit, requested, shipped=None):
    shipped = shipped if shipped is not None else shipped_corners(kit)
    for item in shipped:
        if (item.corner.process == requested.process
                and abs(item.voltage - requested.vdd) <= VOLTAGE_MATCH_V
                and abs(item.temperature - requested.temp) <= TEMPERATURE_MATCH_C):
            return item
    return None


def nearest_same_process(kit, requested, shipped=None):
    shipped = shipped if shipped is not None else shipped_corners(kit)
    candidates = [item for item in shipped if item.corner.process == requested.process]
    if not candidates:
        raise KitError(f"kit {kit.name!r} ships no corner of process {requested.process}")
    return min(candidates, key=lambda item: (round(abs(item.voltage - requested.vdd), 6),
                                             round(abs(item.temperature - requested.temp), 6),
                                             item.name))


# ------------------------------------------------------------------------------
# Conventions
# ------------------------------------------------------------------------------

@dataclass
class Conventions:
    source: Path
    time_unit: str
    voltage_unit: str
    leakage_power_unit: str
    current_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    default_max_transition: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    template_names: dict
    voltage_map: list
    pg_types: dict
    ramp_swing_per_slew: float
    defines: tuple = ()

    def full_swing_time(self, slew):
        return slew * self.ramp_swing_per_slew


TEMPLATE_KINDS = {
    "delay":           re.compile(r"^del_1_\d+_\d+$"),
    "constraint":      re.compile(r"^vio_\d+_\d+_1$"),
    "pulse":           re.compile(r"^constraint_\d+_0_1$"),
    "power_inputs":    re.compile(r"^power_inputs_1$"),
    "power_outputs":   re.compile(r"^power_outputs_1$"),
}
POWER_PINS = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}

# Attributes outside the Liberty standard that Fortick writes, each declared as the kit's header does
WRITTEN_DEFINES = ("violation_delay_degrade_pct",)


def number_list(value):
    if isinstance(value, list):
        value = value[0]
    return [float(x) for x in unquote(value).split(",")]


def ramp_factor(header, path):
    waveforms = header.get_groups("normalized_driver_waveform")
    if not waveforms:
        raise KitError(f"{path}: header has no normalized_driver_waveform")

    waveform = waveforms[0]
    try:
        slews = number_list(waveform["index_1"])
        levels = number_list(waveform["index_2"])
        rows = [number_list(row) for row in waveform["values"]]
    except (KeyError, ValueError) as error:
        raise KitError(f"{path}: normalized_driver_waveform is garbled ({error})") from error
    if levels != [0.0, 0.5, 1.0] or len(rows) != len(slews):
        raise KitError(f"{path}: normalized_driver_waveform is not a three-level ramp table")

    factors = []
    for slew, row in zip(slews, rows):
        if abs(row[0]) > 1e-9 or abs(row[1] - row[2] / 2) > 1e-6 * max(1.0, row[2]):
            raise KitError(f"{path}: normalized_driver_waveform is not a straight ramp at slew {slew}")
        factors.append(row[2] / slew)
    if max(factors) - min(factors) > 1e-3 * max(factors):
        raise KitError(f"{path}: normalized_driver_waveform ramp differs between slews")
    return sum(factors) / len(factors)


def written_defines(header, path):
    """(attribute, group, type) of each define that Fortick's libraries need, from the header."""
    found = {}
    for define in header.defines:
        found.setdefault(str(define.attribute_name), (str(define.group_name), str(define.attribute_type)))
    missing = [name for name in WRITTEN_DEFINES if name not in found]
    if missing:
        raise KitError(f"{path}: header has no define for {', '.join(missing)}")
    return tuple((name,) + found[name] for name in WRITTEN_DEFINES)


def read_conventions(path):
    header = read_header(path)

    def string(name):
        try:
            return unquote(header[name])
        except KeyError as error:
            raise KitError(f"{path}: header has no {name}") from error

    load_unit = header["capacitive_load_unit"]
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in header.get_groups(kind):
            template = unquote(group.args[0])
            for label, pattern in TEMPLATE_KINDS.items():
                if pattern.match(template):
                    templates.setdefault(label, template)
    missing = sorted(set(TEMPLATE_KINDS) - set(templates))
    if missing:
        raise KitError(f"{path}: header lacks templates for {', '.join(missing)}")

    voltage_map = [(unquote(name), float(value)) for name, value in
                   (attribute.value for attribute in header.attributes if attribute.name == "voltage_map")]
    if not voltage_map:
        raise KitError(f"{path}: header has no voltage_map")

    conventions = Conventions(
        source=Path(path),
        time_unit=string("time_unit"),
        voltage_unit=string("voltage_unit"),
        leakage_power_unit=string("leakage_power_unit"),
        current_unit=string("current_unit"),
        pulling_resistance_unit=string("pulling_resistance_unit"),
        capacitive_load_unit=(float(load_unit[0]), unquote(load_unit[1])),
        default_max_transition=number(header, "default_max_transition", path),
        input_threshold_pct_rise=number(header, "input_threshold_pct_rise", path),
        input_threshold_pct_fall=number(header, "input_threshold_pct_fall", path),
        output_threshold_pct_rise=number(header, "output_threshold_pct_rise", path),
        output_threshold_pct_fall=number(header, "output_threshold_pct_fall", path),
        slew_lower_threshold_pct_rise=number(header, "slew_lower_threshold_pct_rise", path),
        slew_lower_threshold_pct_fall=number(header, "slew_lower_threshold_pct_fall", path),
        slew_upper_threshold_pct_rise=number(header, "slew_upper_threshold_pct_rise", path),
        slew_upper_threshold_pct_fall=number(header, "slew_upper_threshold_pct_fall", path),
        slew_derate_from_library=number(header, "slew_derate_from_library", path),
        template_names=templates,
        voltage_map=voltage_map,
        pg_types=dict(POWER_PINS),
        ramp_swing_per_slew=ramp_factor(header, path),
        defines=written_defines(header, path),
    )

    if conventions.time_unit != "1ns" or conventions.capacitive_load_unit != (1.0, "pf"):
        raise KitError(f"{path}: units {conventions.time_unit} and {conventions.capacitive_load_unit} "
                       "are not the 1ns and 1 pf that Fortick writes")
    for edge in ("rise", "fall"):
        span = (getattr(conventions, f"slew_upper_threshold_pct_{edge}")
                - getattr(conventions, f"slew_lower_threshold_pct_{edge}")) / 100.0
        expected = conventions.slew_derate_from_library / span
        if abs(expected - conventions.ramp_swing_per_slew) > 1e-3 * expected:
            raise KitError(f"{path}: driver ramp of {conventions.ramp_swing_per_slew:.4f} swings a slew "
                           f"disagrees with the {edge} slew thresholds ({expected:.4f})")
    return conventions


def conventions_for(kit, requested, shipped=None):
    source = nearest_same_process(kit, requested, shipped)
    return read_conventions(source.path)


# ------------------------------------------------------------------------------
# Cell views
# ------------------------------------------------------------------------------

def lef_size(kit, cell):
    pattern = re.compile(r"^MACRO\s+(\S+)")
    size = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;")
    current = None
    with open(require_file(kit.lef, "kit LEF")) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                current = match[1]
                continue
            if current == cell:
                match = size.match(line)
                if match:
                    return float(match[1]), float(match[2])
    raise KitError(f"{kit.lef}: no SIZE for MACRO {cell}")


def area(kit, cell):
    width, height = lef_size(kit, cell)
    return round(width * height, 6)


def model_section(kit, process):
    text = require_file(kit.models, "device model library").read_text()
    match = re.search(rf"^\.lib {re.escape(process)}\s*$(.*?)^\.endl {re.escape(process)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{kit.models}: no section .lib {process}")
    return match.group(0)


# ------------------------------------------------------------------------------
# One-section model file
# ------------------------------------------------------------------------------

MODEL_FILE_LOCK = threading.Lock()
INCLUDE_LINE    = re.compile(r"^(\.include|\.lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)


def absolute_includes(section, folder):
    """The section with each .include and .lib path made absolute from folder."""
    lines = []
    for line in section.splitlines():
        match = INCLUDE_LINE.match(line.strip())
        if match and not (match[1].lower() == ".lib" and not match[3].strip()):
            path = Path(match[2].strip("\"'"))
            if not path.is_absolute():
                path = Path(folder) / path
            line = f'{match[1]} "{path}"{match[3]}'
        lines.append(line)
    return "\n".join(lines) + "\n"


def cut_model_file(kit, process, folder):
    """build/models/PROCESS.lib.spice, holding only the process section of the kit's library.

    ngspice 45 reads every section of a .lib file before it selects one, which costs about
    8 s a job on the combined library; a file with one section loads in under a second.
    """
    section = absolute_includes(model_section(kit, process), kit.models.parent)
    header = (f"* {process} section of $PDK_ROOT/sky130A/libs.tech/combined/{kit.models.name}, "
              "cut by fortick/kit.py\n")
    text = header + section
    folder = Path(folder)
    path = folder / f"{process}.lib.spice"
    with MODEL_FILE_LOCK:
        if not path.is_file() or path.read_text() != text:
            folder.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(f"{path.name}.{os.getpid()}.part")
            partial.write_text(text)
            partial.replace(path)
    return path, text


# ------------------------------------------------------------------------------
# Kit tables for comparison
# ------------------------------------------------------------------------------

def cell_text(path, cell):
    """The text of one cell group of a kit Liberty file, cut by brace count."""
    text = Path(path).read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise KitError(f"{path}: no cell {cell}")
    depth, position = 0, text.index("{", start)
    for position in range(position, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return "library (cut) {\n" + text[start:position + 1] + "\n}\n"
    raise KitError(f"{path}: cell {cell} is not closed")


CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
DELAY_TYPES      = ("rising_edge", "clear")
DELAY_KINDS      = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def timing_tables(path, cell, timing_types, kinds):
    """Tables of the given kinds in the timing groups of one cell whose timing_type is listed, by
    (pin, timing_type, table), in ns and pF."""
    library = parse_liberty(cell_text(path, cell))
    tables = {}
    for pin_group in library.get_groups("cell")[0].get_groups("pin"):
        pin = unquote(pin_group.args[0])
        for timing in pin_group.get_groups("timing"):
            timing_type = unquote(timing.get("timing_type", ""))
            if timing_type not in timing_types:
                continue
            for kind in kinds:
                for table in timing.get_groups(kind):
                    index_1 = number_list(table["index_1"])
                    index_2 = number_list(table["index_2"]) if table.get("index_2") is not None else None
                    rows = table["values"] if isinstance(table["values"], list) else [table["values"]]
                    values = [[float(x) for x in unquote(row).split(",")] for row in rows]
                    tables[(pin, timing_type, kind)] = (index_1, index_2, values if index_2 else values[0])
    return tables


def constraint_tables(path, cell):
    """Setup, hold, recovery, removal and pulse-width tables of one kit cell, by (pin, timing_type,
    table), in ns.

    Fortick reads them only to compare its own searches with the kit in a report.
    """
    return timing_tables(path, cell, CONSTRAINT_TYPES, CONSTRAINT_KINDS)


def delay_tables(path, cell):
    """Delay and transition tables of the clocked and clear arcs of one cell, by (output,
    timing_type, table), in ns against ns and pF."""
    return timing_tables(path, cell, DELAY_TYPES, DELAY_KINDS)
