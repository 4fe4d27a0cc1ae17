import math
from dataclasses import dataclass

RESET_CODE = 0
LOWEST_CODE = -32
HIGHEST_CODE = 31


@dataclass(frozen=True)
class TrimResult:
    code: int
    current: float
    error_pct: float
    visited: list


def trim(read, start=RESET_CODE, target=20e-9, lowest=LOWEST_CODE, highest=HIGHEST_CODE):
    if not lowest <= start <= highest:
        raise ValueError(f"start code {start} outside {lowest} to {highest}")
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"unusable target {target}")

    visited = []

    def error(code):
        reading = read(code)
        try:
            current = float(reading)
        except (TypeError, ValueError):
            current = math.nan
        if not (math.isfinite(current) and current > 0):
            raise ValueError(f"unusable reading {reading!r} at code {code}")
        visited.append((code, current))
        return current / target - 1

    code = start
    last = error(code)
    step = -1 if last > 0 else 1

    # step toward target until the error changes sign
    while last != 0 and lowest <= code + step <= highest:
        here = error(code + step)
        if here == 0 or (here > 0) != (last > 0):
            if abs(here) < abs(last):
                code += step
            break
        code += step
        last = here

    current = dict(visited)[code]
    return TrimResult(code, current, 100 * (current / target - 1), visited)
