"""Production offset trim of one part"""

from dataclasses import dataclass

from trim.search import FULL_SCALE, TrimError, checked, search


@dataclass
class Result:
    sign: int
    magnitude: int
    residual: float
    lsb: float
    readings: list

    @property
    def code(self):
        return self.sign << 5 | self.magnitude


def millivolts(value):
    return f"{value * 1e3:+.3f} mV"


def trim_part(tester, say=print):
    """Search the code that nulls the output DC, write it to the part and return it.

    The output DC has the sign of the input offset, so the search runs on the readings as they
    come. Nothing is written when a reading fails or when the offset lies beyond full scale.
    """
    def reading(sign, magnitude):
        tester.apply(sign, magnitude)
        value = checked(tester.read(), sign, magnitude)
        say(f"  sign {sign} magnitude {magnitude:2d}: output {millivolts(value)}")
        return value

    found = search(reading)
    values = {(sign, magnitude): value for sign, magnitude, value in found.readings}

    # Refuse a part that the full-scale code does not reach
    if found.beyond_full_scale:
        raise TrimError(f"offset beyond full scale: at sign {found.sign}, magnitude {FULL_SCALE} the output is "
                        f"{millivolts(found.residual)}, still the sign of the untrimmed {millivolts(found.readings[0][2])}")

    # Take the output step of one LSB from the two codes that were compared last
    other = found.magnitude + 1 if (found.sign, found.magnitude + 1) in values else found.magnitude - 1
    lsb = abs(values[found.sign, found.magnitude] - values[found.sign, other])
    if lsb == 0:
        raise TrimError(f"magnitudes {found.magnitude} and {other} read the same output, so the trim does not act")

    tester.write(found.sign, found.magnitude)
    return Result(found.sign, found.magnitude, found.residual, lsb, found.readings)
