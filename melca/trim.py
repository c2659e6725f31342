import math
import statistics
from dataclasses import dataclass, field
from typing import Callable

CODES = 64
FIRST_CODE = 16
SECOND_CODE = 48
LIMIT_V = 0.5e-3

# One dark frame carries 0.48 to 0.56 mV rms at OUT at 27 C (the model sweep's noise terms on
# the extracted core, slow to fast), so a reading averages at least 128 frames (under 0.05 mV
# rms) before it is compared with the 0.5 mV limit. No caller can lower the floor, and a reading
# whose own standard error is over 0.1 mV is refused.
FRAMES = 128
STANDARD_ERROR_V = 0.1e-3

# Dark readings outside this window sit on a rail of the buffer (its input pair leaves
# saturation under 1.06 V, its output stage over 2.8 V), so they carry no offset.
RAIL_LOW_V = 1.0
RAIL_HIGH_V = 2.8


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class NoiseFreeReading:
    """One dark level from a transistor transient, which carries no noise, in place of frames."""
    value_v: float


@dataclass
class TrimResult:
    code: int
    offset_v: float
    readings: dict = field(default_factory=dict)   # code -> mean dark offset in V
    stepped: bool = False


def frame_values(code: int, readings) -> list:
    """The frames of one reading as floats; a missing or garbled reading fails."""
    if readings is None:
        raise TrimError(f"no dark reading at code {code}")
    if isinstance(readings, NoiseFreeReading):
        readings = [readings.value_v]
    elif isinstance(readings, (str, bytes)) or not hasattr(readings, "__len__"):
        raise TrimError(f"garbled dark reading at code {code}: {readings!r} is not a list of frames")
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
    return values


def mean_offset(code: int, readings, target_v: float) -> float:
    """Mean dark offset of one reading: at least FRAMES frames, or one noise-free level."""
    values = frame_values(code, readings)
    if not isinstance(readings, NoiseFreeReading):
        if len(values) < FRAMES:
            raise TrimError(f"{len(values)} dark frames at code {code}, {FRAMES} needed")
        error = statistics.stdev(values) / math.sqrt(len(values))
        if error > STANDARD_ERROR_V:
            raise TrimError(f"dark reading at code {code} too noisy: standard error "
                            f"{error * 1e3:.3f} mV over {STANDARD_ERROR_V * 1e3:.1f} mV")
    mean = sum(values) / len(values)
    if not RAIL_LOW_V < mean < RAIL_HIGH_V:
        raise TrimError(f"saturated dark reading at code {code}: {mean:.4f} V")
    return mean - target_v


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


def trim(read: Callable[[int], object], target_v: float,
         first_code: int = FIRST_CODE, second_code: int = SECOND_CODE,
         limit_v: float = LIMIT_V) -> TrimResult:
    """Trim one column.

    read(code) sets the code, runs at least FRAMES dark frames and returns their output
    voltages, or a NoiseFreeReading from a transistor transient. A column that still misses
    limit_v after the one step raises TrimError.
    """
    result = TrimResult(code=-1, offset_v=math.nan)

    def reading(code):
        result.readings[code] = mean_offset(code, read(code), target_v)
        return result.readings[code]

    # TWO CODES
    for code in (first_code, second_code):
        reading(code)

    # INTERPOLATE AND SET
    code = interpolate_code((first_code, result.readings[first_code]),
                            (second_code, result.readings[second_code]))
    offset = reading(code)

    # VERIFY, ONE STEP
    if abs(offset) > limit_v:
        neighbour = code - 1 if offset > 0 else code + 1
        if 0 <= neighbour < CODES:
            stepped = reading(neighbour)
            if abs(stepped) < abs(offset):
                code, offset = neighbour, stepped
                result.stepped = True

    result.code = code
    result.offset_v = offset
    if abs(offset) > limit_v:
        if code in (0, CODES - 1):
            raise TrimError(f"out of trim range: {offset * 1e3:.3f} mV left at code {code}")
        raise TrimError(f"{offset * 1e3:.3f} mV left at code {code} after one step")
    return result
