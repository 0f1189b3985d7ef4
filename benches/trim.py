"""boostif trim bench"""

import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ngspice  # noqa: E402
from measure.bench import corner_header, leaf_netlist, work_folder  # noqa: E402
from measure.operating import SEARCH_CORNER, Macro, say, temperature_sweep  # noqa: E402
from trim.search import TrimError, search  # noqa: E402

DRIFT_TEMPS = (-40.0, 125.0)
SEARCH_VCM = 1.8
# Crossings of the box as (vdd, temperature, input common mode); the common mode is linear in vdd between them
CROSSINGS = ((2.75, -40.0, 1.7), (2.25, 125.0, 1.9))
# The output offset is linear in the tap's attenuation, so its largest magnitude is at an end code
BOUNDING_CODES = (0, 15)


def main():
    every_code = "--every-code" in sys.argv[1:]
    root = Path.cwd()
    folder = work_folder(root, "trim")
    header = corner_header(root, folder)
    typical = folder / "header_search.spice"
    macro = Macro(root, folder, leaf_netlist(root, folder), typical)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    say(f"trim bench at {corner}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, in {folder}")

    # Write the search header: typical models, 2.5 V, 27 C, same seed
    text = header.read_text()
    typical.write_text(ngspice.retarget(text, **SEARCH_CORNER))
    at_search = same_lines(typical.read_text(), text)
    if at_search:
        header = typical
    temperature = ngspice.header_temperature(header.read_text())

    # Search the code at tt
    def reading(sign, magnitude):
        value = macro.offset(typical, 0, sign, magnitude)[1]
        say(f"  search: sign {sign} magnitude {magnitude:2d}: {value * 1e3:+.4f} mV")
        return value

    found = search(reading)
    held = (found.sign, found.magnitude)
    say(f"  code found: sign {found.sign} magnitude {found.magnitude}, residual {found.residual * 1e3:+.4f} mV")
    if found.beyond_full_scale:
        say("  the offset lies beyond full scale, so the trimmed figures keep the rest of it")

    # Hold the code from 27 C to each end at the corner process and supply
    offsets = {}
    for end in sorted({*DRIFT_TEMPS, temperature} - {27.0}):
        first, last, _ = macro.offset(header, 0, *held, analysis=temperature_sweep(end))
        offsets.setdefault(27.0, first)
        offsets[end] = last
        say(f"  trimmed offset at {end:g} C: {last * 1e3:+.4f} mV (27 C: {first * 1e3:+.4f} mV)")
    if 27.0 not in offsets:
        offsets[27.0] = macro.offset(header, 0, *held)[1]
    trimmed = offsets[temperature]
    drift = max(abs(offsets[end] - offsets[27.0]) / abs(end - 27) for end in DRIFT_TEMPS)

    # Read the untrimmed offset at the corner
    if at_search:
        untrimmed = found.readings[0][2]
    else:
        untrimmed = macro.offset(header, 0, 0, 0, analysis=temperature_sweep(temperature))[1]
    say(f"  corner: trimmed {trimmed * 1e3:+.4f} mV, untrimmed {untrimmed * 1e3:+.4f} mV")

    # Read the output offset at the gain codes that bound it
    codes = range(16) if every_code else BOUNDING_CODES
    outputs = {gain: macro.output(header, gain, *held, analysis=temperature_sweep(temperature)) for gain in codes}
    for gain, value in outputs.items():
        say(f"  output offset at gain code {gain:2d}: {value * 1e3:+.4f} mV")
    if every_code:
        inner = max(abs(outputs[gain]) for gain in range(1, 15))
        say(f"  largest inner output offset {inner * 1e3:.4f} mV, at the ends "
            f"{max(abs(outputs[gain]) for gain in BOUNDING_CODES) * 1e3:.4f} mV")

    # Hold the code at both crossings of the box, typical process, from 2.5 V and 27 C
    crossing = []
    if at_search:
        for vdd, celsius, vcm in CROSSINGS:
            slopes = ((vcm - SEARCH_VCM) / (vdd - SEARCH_CORNER["vdd"]), (vdd - SEARCH_CORNER["vdd"]) / (celsius - 27))
            _, value, values = macro.offset(typical, 0, *held, analysis=temperature_sweep(celsius), slopes=slopes)
            if abs(values["vdd_last"] - vdd) > 1e-6 or abs(values["vcm_last"] - vcm) > 1e-6:
                raise ngspice.SimulationError(f"step {macro.step} ended at {values['vdd_last']:.4f} V, "
                                              f"common mode {values['vcm_last']:.4f} V, not at the crossing")
            crossing.append(value)
            say(f"  trimmed offset at {vdd:g} V, {celsius:g} C, common mode {vcm:g} V: {value * 1e3:+.4f} mV")

    # Report
    say(f"vos_trimmed_mv = {abs(trimmed) * 1e3:.6g}")
    say(f"vos_untrimmed_mv = {abs(untrimmed) * 1e3:.6g}")
    say(f"out_offset_max_mv = {max(map(abs, outputs.values())) * 1e3:.6g}")
    say(f"drift_uv_per_c = {drift * 1e6:.6g}")
    if crossing:
        say(f"vos_trimmed_cross_mv = {max(map(abs, crossing)) * 1e3:.6g}")
    say(f"trim_sign = {found.sign}")
    say(f"trim_magnitude = {found.magnitude}")
    say(f"search_residual_mv = {found.residual * 1e3:.6g}")
    say(f"search_readings = {len(found.readings)}")
    say(f"operating_points = {macro.step}")


def same_lines(first, second):
    """True when two headers hold the same lines, blank lines and comments aside."""
    def lines(text):
        return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return lines(first) == lines(second)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, TrimError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
