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
    neighbour: int = None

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

    def value(self, sign, magnitude):
        for read_sign, read_magnitude, value in self.readings:
            if (read_sign, read_magnitude) == (sign, magnitude):
                return value
        return None


@dataclass
class Verdict:
    accepted: bool
    step: float
    neighbour: int
    reason: str = ""


def checked(value, sign, magnitude, limit=math.inf):
    """The reading as a float; a missing, garbled, infinite or out-of-range one raises TrimError."""
    if value is None:
        raise TrimError(f"no reading at sign {sign}, magnitude {magnitude}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"reading at sign {sign}, magnitude {magnitude} is {value!r}, not a number")
    if abs(value) > limit:
        raise TrimError(f"reading at sign {sign}, magnitude {magnitude} is {value:g} V, beyond the +-{limit:g} V "
                        "that the part can give (a reading in the wrong unit?)")
    return float(value)


def search(reading):
    """Find the trim code that nulls the offset.

    reading(sign, magnitude) returns the signed offset with that code applied, input-referred
    or at the output, as long as its sign is the input offset's; sign = 1 cancels a positive
    offset. Every reading is kept in order as (sign, magnitude, value). A part beyond full scale
    ends at magnitude 31 and is flagged by beyond_full_scale; judge() decides what that means.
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

    # Keep the nearer of the last code and the next one up; at full scale 30 was read on the way
    if magnitude == FULL_SCALE:
        return Trim(sign, magnitude, known[sign, magnitude], readings, magnitude - 1)
    pair = sorted((abs(read(sign, code)), code) for code in (magnitude, magnitude + 1))
    best, other = pair[0][1], pair[1][1]
    return Trim(sign, best, known[sign, best], readings, other)


def judge(found, noise=0.0):
    """Accept or refuse the code that the search found, on the step measured beside it.

    The step is the change of reading between the found magnitude and the one compared with it
    (30 to 31 at full scale). A part whose reading at magnitude 31 keeps the untrimmed sign is
    accepted while its residual is at most half that step, and is beyond full scale otherwise.
    Any other code must leave at most half the step plus the reading noise.
    """
    neighbour = found.neighbour
    other = None if neighbour is None else found.value(found.sign, neighbour)
    if other is None:
        raise TrimError(f"no reading beside sign {found.sign}, magnitude {found.magnitude} to measure the step")
    step = abs(found.residual - other)
    if step == 0:
        return Verdict(False, step, neighbour, f"magnitudes {found.magnitude} and {neighbour} read the same, "
                                               "so the trim does not act")

    # Full scale: the residual keeps the first sign, judged on half the 30-to-31 step alone
    if found.beyond_full_scale:
        if abs(found.residual) <= step / 2:
            return Verdict(True, step, neighbour)
        return Verdict(False, step, neighbour,
                       f"offset beyond full scale: at sign {found.sign}, magnitude {FULL_SCALE} the reading "
                       f"{found.residual:+.6g} still has the sign of the untrimmed {found.readings[0][2]:+.6g} and "
                       f"exceeds half the 30-to-31 step of {step:.6g}")

    if abs(found.residual) > step / 2 + noise:
        return Verdict(False, step, neighbour,
                       f"residual {found.residual:+.6g} at magnitude {found.magnitude} exceeds half the measured "
                       f"step of {step:.6g} plus the reading noise {noise:.6g}")
    return Verdict(True, step, neighbour)
