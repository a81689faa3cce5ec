"""The production trim of VREF on the 1.024 V range, by one or two temperatures.

A tester is a callable read(slope_code, level_code, temp_c) that returns VREF in volts with those codes
written. Writing a code is a read at it, so every code passes the range check before the tester sees it.
"""

import math
import numbers
from dataclasses import dataclass

TARGET_V = 1.024

SLOPE_CODES = 128
LEVEL_CODES = 64
SLOPE_MID = 64
LEVEL_MID = 32

# a reading this far from the target is a tester or circuit fault, never a part to trim
READING_WINDOW_V = 0.1 * TARGET_V

TRIM_C = 27.0
HOT_C = 85.0

# slope codes of the two readings at each temperature
READ_SLOPE_CODES = (32, 96)

# relative change of VREF a level code, 0.2553 mV at 1.024 V, one 307 ohm segment of the level string over the tap
LEVEL_RATIO_STEP = 0.2553e-3 / TARGET_V


class TrimError(Exception):
    """A code outside its range, or a reading that is missing or unfit to trim from."""


@dataclass(frozen=True)
class Reading:
    slope_code: int
    level_code: int
    temp_c: float
    vref_v: float


@dataclass(frozen=True)
class OneTemperatureTrim:
    slope_code: int
    level_code: int
    readings: tuple
    read_back: Reading


@dataclass(frozen=True)
class TwoTemperatureTrim:
    slope_code: int
    level_code: int
    readings: tuple
    read_back: Reading
    zero_slope_margin_codes: float


@dataclass(frozen=True)
class ZeroSlope:
    code: float
    margin_codes: float
    readings: tuple


def check_code(name, code, count):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"the {name} code {code!r} is not a whole number")
    if not 0 <= code < count:
        raise TrimError(f"the {name} code {code} is outside 0..{count - 1}")
    return int(code)


def check_reading(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"the reading {where} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"the reading {where} is {value}")
    if abs(value - TARGET_V) > READING_WINDOW_V:
        raise TrimError(f"the reading {where} is {value:.6g} V, more than {READING_WINDOW_V:.4g} V from {TARGET_V} V")
    return value


def take_reading(read, slope_code, level_code, temp_c):
    """Writes both codes, reads VREF and checks it."""
    slope_code = check_code("slope", slope_code, SLOPE_CODES)
    level_code = check_code("level", level_code, LEVEL_CODES)
    where = f"at slope {slope_code}, level {level_code}, {temp_c:g} C"
    try:
        value = read(slope_code, level_code, temp_c)
    except TrimError:
        raise
    except Exception as error:
        raise TrimError(f"no reading {where}: {error}") from error
    return Reading(slope_code, level_code, float(temp_c), check_reading(value, where))


def nearest_code(value):
    """Rounds half up, so that a code is never chosen by the parity of its neighbour."""
    if not math.isfinite(value):
        raise TrimError(f"the derived code {value} is not finite")
    return math.floor(value + 0.5)


def line_through(first, second):
    """Offset and slope of VREF = a + b x code through two readings at one temperature and level."""
    if first.slope_code == second.slope_code:
        raise TrimError(f"both readings are at slope code {first.slope_code}, so they give no slope")
    slope = (second.vref_v - first.vref_v) / (second.slope_code - first.slope_code)
    if slope == 0:
        raise TrimError(f"VREF does not move between slope codes {first.slope_code} and {second.slope_code}")
    return first.vref_v - slope * first.slope_code, slope


def slope_margin(code):
    """Distance of an unrounded slope code from the nearer end of the range, negative outside it."""
    return min(code, (SLOPE_CODES - 1) - code)


def one_temperature(read, codes=READ_SLOPE_CODES):
    """The slope code that puts VREF on 1.024 V at 27 C, the level left at mid code."""
    readings = tuple(take_reading(read, code, LEVEL_MID, TRIM_C) for code in codes)
    offset, slope = line_through(*readings)

    # code at the target
    code = check_code("slope", nearest_code((TARGET_V - offset) / slope), SLOPE_CODES)

    read_back = take_reading(read, code, LEVEL_MID, TRIM_C)
    return OneTemperatureTrim(code, LEVEL_MID, readings, read_back)


def zero_slope(read, codes=READ_SLOPE_CODES, bow_v=0.0):
    """The unrounded slope code at which VREF(85 C) - VREF(27 C) = bow_v, with its margin, never refused.

    bow_v is that difference for a part whose box is centred, zero for a straight curve.
    """
    cool = tuple(take_reading(read, code, LEVEL_MID, TRIM_C) for code in codes)
    hot = tuple(take_reading(read, code, LEVEL_MID, HOT_C) for code in codes)
    offset_cool, slope_cool = line_through(*cool)
    offset_hot, slope_hot = line_through(*hot)

    # a_85 + b_85 s = a_27 + b_27 s + bow
    tilt_per_code = slope_hot - slope_cool
    if tilt_per_code == 0:
        raise TrimError("the slope codes move VREF alike at 27 C and 85 C, so they do not tilt it")
    code = (bow_v - (offset_hot - offset_cool)) / tilt_per_code
    return ZeroSlope(code, slope_margin(code), cool + hot)


def two_temperatures(read, codes=READ_SLOPE_CODES, bow_v=0.0, level_ratio_step=LEVEL_RATIO_STEP):
    """The slope code for a centred box from 27 C and 85 C, then the level code for 1.024 V at 27 C."""
    found = zero_slope(read, codes, bow_v)
    slope_code = check_code("slope", nearest_code(found.code), SLOPE_CODES)

    # level for 1.024 V
    tilted = take_reading(read, slope_code, LEVEL_MID, TRIM_C)
    level = LEVEL_MID + (TARGET_V / tilted.vref_v - 1) / level_ratio_step
    level_code = check_code("level", nearest_code(level), LEVEL_CODES)

    read_back = take_reading(read, slope_code, level_code, TRIM_C)
    return TwoTemperatureTrim(slope_code, level_code, found.readings + (tilted,), read_back, found.margin_codes)
