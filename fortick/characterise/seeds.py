# ------------------------------------------------------------------------------
# seeds.py   Constraint and delay tables of a seed library
# ------------------------------------------------------------------------------

from pathlib import Path

from fortick import kit as kits
from fortick import liberty

TIME_UNIT  = "1ns"


class SeedError(RuntimeError):
    pass


def read_header(path):
    try:
        return kits.read_header(path)
    except kits.KitError as error:
        raise SeedError(f"seed library {path}: {error}") from error


def library_name(header):
    return kits.unquote(header.args[0]) if header.args else ""


def corner_name(path):
    """The corner that a library is named for, from its library group."""
    name = library_name(read_header(path))
    if not name.startswith(liberty.LIBRARY_PREFIX):
        raise SeedError(f"seed library {path} is named {name or 'nothing'}, not {liberty.LIBRARY_PREFIX}CORNER")
    return name.removeprefix(liberty.LIBRARY_PREFIX)


def check_corner(path, header, corner):
    """The seed library must be one written for corner, in ns."""
    name = library_name(header)
    if name != liberty.library_name(corner.name):
        raise SeedError(f"seed library {path} is {name or 'unnamed'}, not a library of corner {corner.name}")
    try:
        voltage = kits.number(header, "nom_voltage", path)
        temperature = kits.number(header, "nom_temperature", path)
    except kits.KitError as error:
        raise SeedError(f"seed library {path}: {error}") from error
    if (abs(voltage - corner.vdd) > kits.VOLTAGE_MATCH_V
            or abs(temperature - corner.temp) > kits.TEMPERATURE_MATCH_C):
        raise SeedError(f"seed library {path} is at {voltage:g} V and {temperature:g} C, not at the "
                        f"{corner.vdd:g} V and {corner.temp:g} C of {corner.name}")
    unit = kits.unquote(header["time_unit"]).lower() if header.get("time_unit") is not None else None
    if unit != TIME_UNIT:
        raise SeedError(f"seed library {path}: time_unit is {unit!r}, not {TIME_UNIT}")


def read_seed_library(path, corner, cells):
    """Constraint, delay and transition tables of each cell, by cell name and then (pin,
    timing_type, table).

    Every cell must be in the library. An arc that the library left out has no table, and its
    searches fall back to the prediction from measured pairs. The delay and transition tables
    of the clocked and clear arcs set the frame of a seeded pair's one deck.
    """
    header = read_header(path)
    check_corner(path, header, corner)

    tables = {}
    for cell in cells:
        try:
            tables[cell.name] = {**kits.constraint_tables(path, cell.name), **kits.delay_tables(path, cell.name)}
        except kits.KitError as error:
            raise SeedError(f"seed library {path} can't seed {cell.name} at {corner.name}: {error}") from error
        except Exception as error:
            raise SeedError(f"seed library {path}: cell {cell.name} is not valid Liberty ({error})") from error
        for key, table in tables[cell.name].items():
            check_shape(f"seed library {path}: {cell.name} {' '.join(key)}", *table)
    return tables


def read_left_out(path):
    """(cell, timing_type, pin) of each arc that a seed library names as left out."""
    try:
        named = liberty.read_left_out(Path(path).read_text())
    except liberty.LibertyError as error:
        raise SeedError(f"seed library {path}: {error}") from error
    return {(cell, timing_type, pin) for cell, timing_type, pin, _ in named}


def check_shape(where, index_1, index_2, values):
    """A table's values must fill its index, one row a related slew."""
    if index_2 is None:
        if len(values) != len(index_1):
            raise SeedError(f"{where} has {len(values)} values for {len(index_1)} slews")
        return
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        shape = " and ".join(str(len(row)) for row in values)
        raise SeedError(f"{where} has rows of {shape} values for {len(index_1)} by {len(index_2)} slews")
