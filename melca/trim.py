import math
from dataclasses import dataclass, field
from typing import Callable, Iterable, Sequence

CODES = 64
FIRST_CODE = 16
SECOND_CODE = 48
LIMIT_V = 0.5e-3


class TrimError(ValueError):
    pass


@dataclass
class TrimResult:
    code: int
    offset_v: float
    readings: dict = field(default_factory=dict)   # code -> mean dark offset in V
    stepped: bool = False


def mean_offset(code: int, readings: Iterable, target_v: float) -> float:
    if readings is None:
        raise TrimError(f"no dark reading at code {code}")
    values = []
    for reading in readings:
        try:
            value = float(reading)
        except (TypeError, ValueError):
            raise TrimError(f"garbled dark reading at code {code}: {reading!r}") from None
        if not math.isfinite(value):
            raise TrimError(f"garbled dark reading at code {code}: {reading!r}")
        values.append(value)
    if not values:
        raise TrimError(f"no dark reading at code {code}")
    return sum(values) / len(values) - target_v


def interpolate_code(first: tuple, second: tuple) -> int:
    """Code that zeroes the offset on the line through two (code, offset) points."""
    (code_a, offset_a), (code_b, offset_b) = sorted([first, second])
    if code_a == code_b:
        raise TrimError(f"both readings are at code {code_a}")
    slope = (offset_b - offset_a) / (code_b - code_a)
    if slope <= 0:
        raise TrimError(f"offset does not rise with the code ({slope * 1e3:.3f} mV a code)")
    code = round(code_a - offset_a / slope)
    return min(max(code, 0), CODES - 1)


def trim(read: Callable[[int], Sequence], target_v: float,
         first_code: int = FIRST_CODE, second_code: int = SECOND_CODE,
         limit_v: float = LIMIT_V) -> TrimResult:
    """Trim one column.

    read(code) sets the code, runs dark frames and returns their output voltages.
    """
    result = TrimResult(code=-1, offset_v=math.nan)

    # TWO CODES
    for code in (first_code, second_code):
        result.readings[code] = mean_offset(code, read(code), target_v)

    # INTERPOLATE AND SET
    code = interpolate_code((first_code, result.readings[first_code]),
                            (second_code, result.readings[second_code]))
    offset = result.readings[code] = mean_offset(code, read(code), target_v)

    # VERIFY, ONE STEP
    if abs(offset) > limit_v:
        neighbour = code - 1 if offset > 0 else code + 1
        if 0 <= neighbour < CODES:
            stepped = mean_offset(neighbour, read(neighbour), target_v)
            if abs(stepped) < abs(offset):
                code, offset = neighbour, stepped
                result.readings[code] = stepped
                result.stepped = True

    result.code = code
    result.offset_v = offset
    return result
