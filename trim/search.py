"""Offset trim search"""

import math
from dataclasses import dataclass, field

BITS = (16, 8, 4, 2, 1)
FULL_SCALE = 31


class TrimError(RuntimeError):
    pass


@dataclass
class Trim:
    sign: int
    magnitude: int
    residual: float
    readings: list = field(default_factory=list)

    @property
    def code(self):
        return self.sign << 5 | self.magnitude

    @property
    def beyond_full_scale(self):
        """True when the reading at full-scale magnitude still has the untrimmed sign."""
        if self.magnitude != FULL_SCALE or not self.readings:
            return False
        untrimmed = self.readings[0][2]
        return self.residual * untrimmed > 0


def checked(value, sign, magnitude):
    """The reading as a float; a missing, garbled or infinite one raises TrimError."""
    if value is None:
        raise TrimError(f"no reading at sign {sign}, magnitude {magnitude}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"reading at sign {sign}, magnitude {magnitude} is {value!r}, not a number")
    return float(value)


def search(reading):
    """Find the trim code that nulls the offset.

    reading(sign, magnitude) returns the signed offset with that code applied, input-referred
    or at the output, as long as its sign is the input offset's; sign = 1 cancels a positive
    offset. Every reading is kept in order as (sign, magnitude, value). A part beyond full scale
    ends at magnitude 31 and is flagged by beyond_full_scale; the caller decides what that means.
    """
    readings = []
    known = {}

    def read(sign, magnitude):
        if (sign, magnitude) in known:
            return known[sign, magnitude]
        value = checked(reading(sign, magnitude), sign, magnitude)
        readings.append((sign, magnitude, value))
        known[sign, magnitude] = value
        return value

    # Pick the sign from the untrimmed offset
    untrimmed = read(0, 0)
    sign = 1 if untrimmed > 0 else 0
    direction = 1.0 if untrimmed > 0 else -1.0

    # Keep each bit while the residual stays on the untrimmed side
    magnitude = 0
    for bit in BITS:
        if read(sign, magnitude | bit) * direction > 0:
            magnitude |= bit

    # Keep the nearer of the last code and the next one up
    best = (abs(read(sign, magnitude)), magnitude)
    if magnitude + 1 <= FULL_SCALE:
        best = min(best, (abs(read(sign, magnitude + 1)), magnitude + 1))
    magnitude = best[1]
    return Trim(sign, magnitude, known[sign, magnitude], readings)
