"""Frequency from which AC and transient tones of the macro agree"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.bench import scratch_config, signoff_sim  # noqa: E402
from measure.tones import gains  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/agreement"
TONES = (100e6, 200e6, 300e6, 500e6, 700e6)
SETTLED = 100e-9
AGREEMENT_DB = 0.05
CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURE = re.compile(r"^agreement \S+ ?(.*?): (.*)$")


def say(text):
    print(text, flush=True)


def post():
    """Figures of one run, read from its wrdata files in SIGNOFF_DIR."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = np.loadtxt(folder / "agreement_ac", ndmin=2)
    frequencies, ac = table[:, 0], table[:, 1] + 1j * table[:, 2]
    table = np.loadtxt(folder / "agreement_tran", ndmin=2)
    tran = gains(table[:, 0], table[:, 1], table[:, 3], TONES, start=SETTLED)

    # Compare at each tone, then find the lowest tone from which every higher one agrees
    differences = []
    for frequency, value in zip(TONES, tran):
        match = np.nonzero(np.isclose(frequencies, frequency, rtol=1e-6))[0]
        if len(match) != 1:
            raise ValueError(f"the AC sweep has no point at {frequency / 1e6:g} MHz")
        ac_db = 20 * np.log10(abs(ac[match[0]]))
        tran_db = 20 * np.log10(abs(value))
        differences.append(ac_db - tran_db)
        print(f"{frequency / 1e6:5.0f} MHz: transient {tran_db:.3f} dB, AC {ac_db:.3f} dB, AC - transient "
              f"{ac_db - tran_db:+.3f} dB")
        print(f"tran_{frequency / 1e6:.0f}m_db = {tran_db:.4f}")
        print(f"ac_{frequency / 1e6:.0f}m_db = {ac_db:.4f}")
    agree = None
    for index in range(len(TONES) - 1, -1, -1):
        if abs(differences[index]) > AGREEMENT_DB:
            break
        agree = TONES[index]
    print(f"agree_from_mhz = {agree / 1e6 if agree else float('nan'):.0f}")
    print(f"difference_100m_db = {differences[0]:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--post", action="store_true", help="read one run's files (signoff calls this)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="corners run at once, one thread each")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("--vcm", type=float, default=1.7, help="input common mode in V")
    arguments = parser.parse_args()
    if arguments.post:
        post()
        return

    config = scratch_config(ROOT, FOLDER, "agreement", "AC against transient tones, for make agreement only")
    corners = arguments.corner or list(CORNERS)
    signoff_sim(ROOT, config, "agreement", FOLDER / "run", FOLDER / "agreement.log", corners,
                (f"vcm={arguments.vcm:g}",), arguments.jobs)

if __name__ == "__main__":
    main()
