"""Phase margin of the stage-1 common-mode loop from transient steps"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.bench import scratch_config, signoff_sim  # noqa: E402

FOLDER = ROOT / "build/cmloop_step"
STEP_TIME = 200e-9
SETTLED = 400e-9


def say(text):
    print(text, flush=True)


def damping(ratio):
    """Damping ratio of a two-pole loop whose successive extremes about the settled level
    shrink by ratio."""
    if ratio <= 0:
        return 1.0
    log = math.log(ratio)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)


def phase_margin(zeta):
    """Phase margin in degrees of the two-pole loop whose closed loop has damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def read_step(path):
    """(ratio of the second extreme to the first, both about the settled level, their times after
    the step, 2 % settling time, settled change) of the stage-1 common mode.

    The first extreme is the largest departure from the settled level after the step, the second
    the largest departure of the other sign after it; no second extreme reads as a ratio of 0."""
    table = np.loadtxt(path, ndmin=2)
    time, level = table[:, 0], table[:, 1]
    before = float(np.mean(level[(time > STEP_TIME - 50e-9) & (time < STEP_TIME)]))
    after = float(np.mean(level[time > time[-1] - SETTLED / 4]))
    deviation = level - after
    late = np.nonzero(time > STEP_TIME)[0]
    first = late[int(np.argmax(np.abs(deviation[late])))]
    rest = np.arange(first + 1, len(time))
    opposite = rest[np.sign(deviation[rest]) == -np.sign(deviation[first])]
    if len(opposite):
        second = opposite[int(np.argmax(np.abs(deviation[opposite])))]
        ratio = float(abs(deviation[second] / deviation[first]))
        second_time = float(time[second] - STEP_TIME)
    else:
        ratio, second_time = 0.0, math.nan
    largest = abs(deviation[first])
    outside = np.nonzero((time > STEP_TIME) & (np.abs(deviation) > 0.02 * largest))[0]
    settle = float(time[outside[-1]] - STEP_TIME) if len(outside) else 0.0
    return ratio, float(time[first] - STEP_TIME), second_time, settle, after - before, float(deviation[first])


def post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in ("input", "current"):
        ratio, first, second, settle, change, largest = read_step(folder / f"cmloop_step_{name}")
        zeta = damping(ratio)
        margin = phase_margin(zeta)
        print(f"{name} step: settled change {change * 1e3:+.4f} mV, first extreme {largest * 1e3:+.4f} mV at "
              f"{first * 1e9:.1f} ns, next extreme {ratio * 100:.2f} % of it at {second * 1e9:.1f} ns, 2 % settling "
              f"{settle * 1e9:.1f} ns, damping {zeta:.3f}")
        print(f"{name}_ratio_pct = {ratio * 100:.3f}")
        print(f"{name}_settle_ns = {settle * 1e9:.2f}")
        print(f"{name}_margin_deg = {margin:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--post", action="store_true", help="read one run's files (signoff calls this)")
    parser.add_argument("--vcm", type=float, default=1.7, help="input common mode in V")
    arguments = parser.parse_args()
    if arguments.post:
        post()
        return
    config = scratch_config(ROOT, FOLDER, "cmloop_step", "Closed-loop steps of the common-mode loop, for make cmloop-step only")
    for bench in ("cmloop_step", "cmloop"):
        signoff_sim(ROOT, config, bench, FOLDER / bench, FOLDER / f"{bench}.log", at=(f"vcm={arguments.vcm:g}",),
                    show=lambda line, bench=bench: line.startswith(bench))


if __name__ == "__main__":
    main()
