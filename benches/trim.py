"""boostif trim bench"""

import os
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ngspice  # noqa: E402
from measure.bench import corner_header, dc_netlist, leaf_netlist, work_folder  # noqa: E402
from measure.operating import SEARCH_CORNER, SEARCH_VCM, Macro, say, temperature_point  # noqa: E402
from trim.search import TrimError, judge, search  # noqa: E402

DRIFT_TEMPS = (-40.0, 125.0)
COMMON_MODES = (1.7, 1.8, 1.9)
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
    # Every run of this bench is a DC analysis, so the wiring capacitors are left out
    macro = Macro(root, folder, dc_netlist(leaf_netlist(root, folder), folder), typical)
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

    # Judge the code as the production procedure does; a refused part keeps its figures at the code
    verdict = judge(found)
    say(f"  step to magnitude {verdict.neighbour}: {verdict.step * 1e3:.4f} mV, "
        + ("accepted" if verdict.accepted else f"refused: {verdict.reason}"))

    # Solve the corner's process and supply at 27 C once, where the drift starts and from whose
    # nodesets every point below is solved; from the typical solution gmin stepping was needed at slow_cold
    warm = found.residual
    if not at_search:
        start = folder / "header_corner_27c.spice"
        start.write_text(ngspice.retarget(header.read_text(), temp=27))
        warm = macro.offset(start, 0, *held)[1]

    # Hold the code at each end of the temperature range and at each common mode at the corner, one run for all
    ends = sorted({*DRIFT_TEMPS, temperature} - {27.0})
    cases = [(f"end{index}", temperature_point(end), 0, *held, SEARCH_VCM) for index, end in enumerate(ends)]
    others = [vcm for vcm in COMMON_MODES if vcm != SEARCH_VCM]
    cases += [(f"vcm{index}", temperature_point(temperature), 0, *held, vcm) for index, vcm in enumerate(others)]
    if not at_search:
        cases.append(("untrimmed", temperature_point(temperature), 0, 0, 0, SEARCH_VCM))

    # At the search corner, add both crossings of the box, supply and common mode moving with temperature
    for index, (vdd, celsius, vcm) in enumerate(CROSSINGS if at_search else ()):
        slopes = ((vcm - SEARCH_VCM) / (vdd - SEARCH_CORNER["vdd"]), (vdd - SEARCH_CORNER["vdd"]) / (celsius - 27))
        cases.append((f"cross{index}", temperature_point(celsius), 0, *held, SEARCH_VCM, slopes))
    held_readings = macro.series(header, cases)
    offsets = {27.0: warm}
    for index, end in enumerate(ends):
        offsets[end] = held_readings[f"end{index}"][1]
        say(f"  trimmed offset at {end:g} C: {offsets[end] * 1e3:+.4f} mV (27 C: {offsets[27.0] * 1e3:+.4f} mV)")
    drift = max(abs(offsets[end] - offsets[27.0]) / abs(end - 27) for end in DRIFT_TEMPS)
    trimmed = {SEARCH_VCM: offsets[temperature]}
    trimmed.update({vcm: held_readings[f"vcm{index}"][1] for index, vcm in enumerate(others)})
    for vcm in sorted(trimmed):
        say(f"  trimmed offset at common mode {vcm:g} V: {trimmed[vcm] * 1e3:+.4f} mV")

    # Read the untrimmed offset at the corner
    untrimmed = found.readings[0][2] if at_search else held_readings["untrimmed"][1]
    say(f"  corner: untrimmed {untrimmed * 1e3:+.4f} mV")

    # Read the output offset at the gain codes that bound it, one run for all
    codes = range(16) if every_code else BOUNDING_CODES
    cases = [(f"gain{gain}", temperature_point(temperature), gain, *held, SEARCH_VCM) for gain in codes]
    output_readings = macro.series(header, cases, servo=False)
    outputs = {gain: output_readings[f"gain{gain}"][1] for gain in codes}
    for gain, value in outputs.items():
        say(f"  output offset at gain code {gain:2d}: {value * 1e3:+.4f} mV")
    if every_code:
        inner = max(abs(outputs[gain]) for gain in range(1, 15))
        say(f"  largest inner output offset {inner * 1e3:.4f} mV, at the ends "
            f"{max(abs(outputs[gain]) for gain in BOUNDING_CODES) * 1e3:.4f} mV")

    # Check that each crossing sweep ended at its crossing
    crossing = []
    if at_search:
        for index, (vdd, celsius, vcm) in enumerate(CROSSINGS):
            reading = held_readings[f"cross{index}"]
            if abs(reading.vdd - vdd) > 1e-6 or abs(reading.vcm - vcm) > 1e-6:
                raise ngspice.SimulationError(f"step {macro.step} ended at {reading.vdd:.4f} V, common mode "
                                              f"{reading.vcm:.4f} V, not at the crossing {vdd:g} V, {vcm:g} V")
            crossing.append(reading.last)
            say(f"  trimmed offset at {vdd:g} V, {celsius:g} C, common mode {vcm:g} V: {reading.last * 1e3:+.4f} mV")

    # Report
    say(f"vos_trimmed_mv = {max(map(abs, trimmed.values())) * 1e3:.6g}")
    for vcm in sorted(trimmed):
        say(f"vos_trimmed_vcm{vcm * 10:.0f}_mv = {abs(trimmed[vcm]) * 1e3:.6g}")
    say(f"vos_untrimmed_mv = {abs(untrimmed) * 1e3:.6g}")
    say(f"out_offset_max_mv = {max(map(abs, outputs.values())) * 1e3:.6g}")
    say(f"drift_uv_per_c = {drift * 1e6:.6g}")
    if crossing:
        say(f"vos_trimmed_cross_mv = {max(map(abs, crossing)) * 1e3:.6g}")
    say(f"trim_sign = {found.sign}")
    say(f"trim_magnitude = {found.magnitude}")
    say(f"search_residual_mv = {found.residual * 1e3:.6g}")
    say(f"search_step_mv = {verdict.step * 1e3:.6g}")
    say(f"trim_accepted = {int(verdict.accepted)}")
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
