"""Statistics of sample readings"""

import math
import statistics


def sigma(readings):
    """Sample standard deviation, refusing fewer than two readings or a non-number."""
    readings = list(readings)
    if len(readings) < 2:
        raise ValueError(f"sigma needs two readings or more, got {len(readings)}")
    for value in readings:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"reading {value!r} is not a finite number")
    return statistics.stdev(readings)
