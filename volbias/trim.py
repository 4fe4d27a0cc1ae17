import math
from dataclasses import dataclass


@dataclass(frozen=True)
class TrimResult:
    count: int
    current: float
    error_pct: float
    visited: list


def trim(read, start=36, target=20e-9, lowest=0, highest=63):
    if not lowest <= start <= highest:
        raise ValueError(f"start count {start} outside {lowest} to {highest}")
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"unusable target {target}")

    visited = []

    def error(count):
        reading = read(count)
        try:
            current = float(reading)
        except (TypeError, ValueError):
            current = math.nan
        if not (math.isfinite(current) and current > 0):
            raise ValueError(f"unusable reading {reading!r} at count {count}")
        visited.append((count, current))
        return current / target - 1

    count = start
    last = error(count)
    step = -1 if last > 0 else 1

    # step toward target until the error changes sign
    while last != 0 and lowest <= count + step <= highest:
        here = error(count + step)
        if here == 0 or (here > 0) != (last > 0):
            if abs(here) < abs(last):
                count += step
            break
        count += step
        last = here

    current = dict(visited)[count]
    return TrimResult(count, current, 100 * (current / target - 1), visited)
