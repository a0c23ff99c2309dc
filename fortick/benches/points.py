# ------------------------------------------------------------------------------
# points.py   Bench points at shares of a grid interval
# ------------------------------------------------------------------------------

import math

from fortick.benches.pins import BenchError
from fortick.characterise import grid

# Shares of an interval in log slew or log load. The characterisation checked each table at
# the middle of each interval, geometric for constraint tables and arithmetic for delay and
# energy tables, so a bench looks on either side of both.
SHARES         = (0.3, 0.7)
MEET_TOLERANCE = 1e-6


def at_share(index, interval, share):
    """Point at a share of one interval of an index, the share taken in log of the index;
    a negative interval counts from the end."""
    intervals = len(index) - 1
    if not -intervals <= interval < intervals:
        raise BenchError(f"an index of {len(index)} points has no interval {interval}")
    position = interval % intervals
    lower, upper = index[position], index[position + 1]
    point = round(lower * (upper / lower) ** share, 7)
    held = list(index) + grid.log_centres(index) + grid.centres(index)
    if any(math.isclose(point, other, rel_tol=MEET_TOLERANCE) for other in held):
        raise BenchError(f"point {point:g} at share {share:g} of interval {interval} meets a grid point "
                         "or a middle of an interval of the index")
    return point
