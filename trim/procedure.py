"""Production offset trim of one part"""

from dataclasses import dataclass

from trim.search import TrimError, checked, judge, search

# At gain code 0 the stage-1 clamp holds the differential output near +-0.2 V (a 40 mV input
# offset reads 0.19 V at tt), so a reading beyond +-1 V is in the wrong unit
OUTPUT_LIMIT = 1.0
# Reading noise of the tester at the output; a re-read may differ from the search's by this much
NOISE = 1e-3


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


def trim_part(tester, say=print, noise=NOISE, limit=OUTPUT_LIMIT):
    """Search the code that nulls the output DC, check it on the part, write it and return it.

    The output DC has the sign of the input offset, so the search runs on the readings as they
    come. Nothing is written when a reading fails or lies out of range, when the residual is
    more than half the measured step (beyond full scale at magnitude 31), or when a re-read at
    the found code disagrees with the search's own reading of it.
    """
    def reading(sign, magnitude):
        tester.apply(sign, magnitude)
        value = checked(tester.read(), sign, magnitude, limit)
        say(f"  sign {sign} magnitude {magnitude:2d}: output {millivolts(value)}")
        return value

    found = search(reading)

    # Judge the residual against the step measured beside the found code
    verdict = judge(found, noise)
    if not verdict.accepted:
        raise TrimError(verdict.reason)

    # Load the found code again and read it back before it is written as final
    say(f"  re-read at sign {found.sign} magnitude {found.magnitude}")
    again = reading(found.sign, found.magnitude)
    if abs(again - found.residual) > noise:
        raise TrimError(f"the re-read at sign {found.sign}, magnitude {found.magnitude} gives {millivolts(again)}, "
                        f"the search read {millivolts(found.residual)} there; the tester's reading does not "
                        f"follow the code (more than the {noise * 1e3:g} mV reading noise apart)")

    tester.write(found.sign, found.magnitude)
    return Result(found.sign, found.magnitude, found.residual, verdict.step, found.readings)
