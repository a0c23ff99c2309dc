# ------------------------------------------------------------------------------
# pending.py   Reading and screening the pending list
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from fortick import liberty

MODEL_CHECKS    = ("lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults")
ACCURACY_CHECKS = ("reference", "spec")
ACCURACY_ITEMS  = re.compile(r"delay|slew|\*")

# The offset sweep judges whether the search's frame has settled, not a table off its grid,
# so its row alone of the spec rows may stand on the list while the frame is open
FRAME_SPECS     = ("offset_error",)


class PendingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list not found: {path}")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip():
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has no reason")
        rows.append(Row(parts[0], parts[1].strip(), number))
    keys = [row.key for row in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"{path}: rows repeated: {', '.join(repeated)}")
    return rows


def configuration_names(folder):
    names = [path.stem for path in Path(folder).glob("*.toml") if not path.stem.endswith(".limits")]
    if not names:
        raise PendingError(f"no sign-off configuration in {folder}")
    return sorted(names)


def names_match(pattern, name):
    return re.fullmatch(re.escape(pattern).replace(r"\*", ".*"), name) is not None


def accuracy_problem(row, configurations):
    """Why a row may not stand on the list, or None."""
    parts = row.key.split(":")
    head = parts[0]
    if not any(names_match(head, name) for name in configurations):
        starts = [name for name in configurations if head.startswith(name)]
        if starts:
            return f"own key {row.key} begins with the configuration name {starts[0]}"
        return None

    if len(parts) < 2 or parts[1] not in MODEL_CHECKS:
        return f"{row.key} names no sign-off check"
    check = parts[1]
    item = ":".join(parts[2:])
    if check == "spec" and item in FRAME_SPECS:
        return None
    if check in ACCURACY_CHECKS:
        return f"{row.key} holds the accuracy check {check}"
    if check == "arcs" and (not item or ACCURACY_ITEMS.search(item)):
        return f"{row.key} can hold the delay and slew items of arcs"
    return None


def screen(path, folder):
    rows = read_rows(path)
    configurations = configuration_names(folder)
    problems = [problem for problem in (accuracy_problem(row, configurations) for row in rows) if problem]
    return rows, problems


ARC_KEY = re.compile(r"^arc:([^/]+)/([^/]+)/([^/]+)/([^/]+)$")


def arc_key(cell, timing_type, pin, corner):
    return f"arc:{cell.removeprefix('sky130_fd_sc_hd__')}/{corner}/{timing_type}/{pin}"


def listed_arcs(path):
    """Reasons by (cell, corner, timing_type, pin) of the arcs that the list names as missing."""
    found = {}
    for row in read_rows(path):
        if row.key.startswith("arc:"):
            match = ARC_KEY.match(row.key)
            if not match:
                raise PendingError(f"{path}:{row.line}: row {row.key} is not arc:CELL/CORNER/TIMING_TYPE/PIN")
            short, corner, timing_type, pin = match.groups()
            found[("sky130_fd_sc_hd__" + short, corner, timing_type, pin)] = row.reason
    return found


def unlisted_arcs(rows, folder):
    """Each constraint arc that a written library leaves out must stand on the list by name."""
    folder = Path(folder)
    libraries = sorted(folder.glob("*.lib"))
    if not libraries:
        raise PendingError(f"no written libraries in {folder}")
    keys = {row.key for row in rows}
    problems = []
    for path in libraries:
        try:
            found = liberty.read_left_out(path.read_text())
        except liberty.LibertyError as error:
            raise PendingError(f"{path}: {error}") from error
        for item in found:
            key = arc_key(*item)
            if key not in keys:
                problems.append(f"{path} leaves out {item[1]} of {item[2]} in {item[0]}, and no row {key} lists it")
    return problems
