# ------------------------------------------------------------------------------
# beside.py   The kit's library less Fortick's cells
# ------------------------------------------------------------------------------

import re
from pathlib import Path

from fortick import liberty
from fortick.cells import KIT_PREFIX

CELL_HEAD = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
LIBRARY   = re.compile(r'^\s*library\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')


class BesideError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading a library's outline
# ------------------------------------------------------------------------------

def brace_depths(lines, where):
    """The group depth before each line, braces inside strings and comments not counted."""
    depths, depth, in_comment = [], 0, False
    for number, line in enumerate(lines, start=1):
        depths.append(depth)
        position, in_string = 0, False
        while position < len(line):
            pair = line[position:position + 2]
            if in_comment:
                if pair == "*/":
                    in_comment, position = False, position + 1
            elif in_string:
                if line[position] == "\\":
                    position += 1
                elif line[position] == '"':
                    in_string = False
            elif pair == "/*":
                in_comment, position = True, position + 1
            elif line[position] == '"':
                in_string = True
            elif line[position] == "{":
                depth += 1
            elif line[position] == "}":
                depth -= 1
                if depth < 0:
                    raise BesideError(f"{where}: line {number} closes a group that was never opened")
            position += 1
    if depth != 0 or in_comment:
        raise BesideError(f"{where}: {depth} groups left open at the end")
    return depths


def cell_spans(lines, where):
    """(name, first line, line after the last) of each cell group of the library."""
    depths = brace_depths(lines, where)
    spans = []
    for index, line in enumerate(lines):
        match = CELL_HEAD.match(line)
        if match and depths[index] == 1:
            end = index + 1
            while end < len(lines) and depths[end] > 1:
                end += 1
            spans.append((match[1], index, end))
    return spans


def library_name(lines, where):
    for line in lines:
        match = LIBRARY.match(line)
        if match:
            return match[1]
    raise BesideError(f"{where}: no library group")


# ------------------------------------------------------------------------------
# The kit's library less Fortick's cells
# ------------------------------------------------------------------------------

def kit_rest(kit_path, fortick_path):
    """The kit's library text less each cell that Fortick's library holds, with a comment
    that names both files and the cells taken out."""
    kit_path, fortick_path = Path(kit_path), Path(fortick_path)
    kit_lines = kit_path.read_text().splitlines()
    fortick_lines = fortick_path.read_text().splitlines()

    ours = [name for name, _, _ in cell_spans(fortick_lines, fortick_path)]
    if not ours:
        raise BesideError(f"{fortick_path}: no cell to take out of the kit's library")
    spans = {name: (start, end) for name, start, end in cell_spans(kit_lines, kit_path)}
    missing = [name for name in ours if name not in spans]
    if missing:
        raise BesideError(f"{kit_path} has no cell {', '.join(missing)}")
    kit_name, fortick_name = library_name(kit_lines, kit_path), library_name(fortick_lines, fortick_path)
    if not kit_name.startswith(KIT_PREFIX) or fortick_name != liberty.library_name(kit_name.removeprefix(KIT_PREFIX)):
        raise BesideError(f"{fortick_path} is library {fortick_name}, not Fortick's library of the corner of "
                          f"{kit_name}")

    dropped = set()
    for name in ours:
        start, end = spans[name]
        dropped.update(range(start, end))
    kept = [line for index, line in enumerate(kit_lines) if index not in dropped]
    comment = ["/*",
               f" * The kit's {kit_path.name} less the cells of {fortick_name},",
               f" * written by fortick beside so that OpenSTA links those cells to Fortick's library alone.",
               f" * Taken out: {', '.join(ours)}.",
               " */"]
    return "\n".join(comment + kept) + "\n"
