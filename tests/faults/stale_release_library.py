# ------------------------------------------------------------------------------
# stale_release_library.py   Deliberate test bug: release library out of step
# ------------------------------------------------------------------------------
# Deliberate test bug. It moves the first cell_rise entry of the committed
# tt_105C_1v62 library by 20 ps and leaves liberty/sample/ as it was, which is
# what a method change that rebuilt only one of the two folders would leave.

import re
from pathlib import Path

LIBRARY = Path("liberty/sky130_fd_sc_hd__tt_105C_1v62.lib")
SHIFT_NS = 0.020

head, marker, rest = LIBRARY.read_text().partition('cell_rise ("')
match = re.search(r'values\("([-0-9.e]+)', rest)
if not marker or match is None:
    raise SystemExit(f"{LIBRARY}: no cell_rise values to move")
moved = f"{float(match[1]) + SHIFT_NS:.7g}"
rest = rest[:match.start(1)] + moved + rest[match.end(1):]
LIBRARY.write_text(head + marker + rest)
print(f"{LIBRARY}: first cell_rise entry moved from {match[1]} to {moved} ns")
