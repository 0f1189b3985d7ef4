"""boostif trim command"""

import argparse
import math
import re
import sys
from pathlib import Path

from measure.operating import ROOT
from trim.procedure import NOISE, millivolts, trim_part
from trim.search import TrimError
from trim.tester import SimulatedPart, TableTester

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def volts(text):
    """A voltage such as 8m, -8mV, 0.008 or 1.5e-3."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)v?\s*", text, re.I)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a voltage")
    value = float(match[1]) * SUFFIXES[match[2].lower()]
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a voltage")
    return value


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m trim",
                                     description="Trim the input offset of one boostif part at gain code 0.")
    parser.add_argument("--readings", type=Path,
                        help="take the readings from this file of lines 'sign magnitude volts' in place of a simulated part")
    parser.add_argument("--corner", default="tt", help="corner of the simulated part (default tt)")
    parser.add_argument("--offset", type=volts, default=0.0,
                        help="known input offset of the simulated part, in series with inp (for example 8m)")
    parser.add_argument("--seed", type=int, help="mismatch seed of the simulated part (default: no mismatch)")
    parser.add_argument("--netlist", type=Path, help="leaf cells of the simulated part (default: the schematics of cells/)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/trim/part", help="run folder of the simulated part")
    parser.add_argument("--code", type=Path, help="file that receives the final code (default: code.txt in the run folder)")
    parser.add_argument("--noise", type=volts, default=NOISE,
                        help=f"reading noise of the tester at the output (default {NOISE * 1e3:g}m)")
    parser.add_argument("--input-referred", action="store_true",
                        help="read the simulated part's input-referred residual with a servo after the trim")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    code_file = options.code or options.folder / "code.txt"

    try:
        # Connect the part
        if options.readings:
            tester = TableTester(options.readings, code_file)
            print(f"trim: readings from {options.readings}", flush=True)
        else:
            tester = SimulatedPart(options.folder, options.corner, options.seed, options.offset, options.netlist, code_file)
            print(f"trim: boostif_analog at {options.corner}, input offset {millivolts(options.offset)}, "
                  f"seed {options.seed if options.seed is not None else 'none'}, in {options.folder}", flush=True)

        # Search and write the code
        result = trim_part(tester, lambda text: print(text, flush=True), abs(options.noise))
        print(f"trim code {result.code}: sign {result.sign}, magnitude {result.magnitude}, written to {code_file}")
        print(f"residual {millivolts(result.residual)} at the output, {result.residual / result.lsb:+.2f} LSB "
              f"(one LSB moves the output {result.lsb * 1e3:.3f} mV, "
              f"measured beside the code)")

    except (TrimError, OSError, ValueError) as error:
        print(f"trim failed: {error}; no code written", file=sys.stderr)
        return 1

    # Check the residual at the input with the servo, which only a simulation has
    if options.input_referred and isinstance(tester, SimulatedPart):
        try:
            residual = tester.input_offset(result.sign, result.magnitude)
        except TrimError as error:
            print(f"input-referred check failed: {error}", file=sys.stderr)
            return 1
        print(f"input-referred residual {millivolts(residual)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
