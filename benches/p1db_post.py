"""Output 1 dB compression from the p1db bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.p1db import compression, dbm, fundamental  # noqa: E402


def read_steps(folder, say=None):
    """Input and output powers of every amplitude step written in folder, in step order."""
    paths = sorted(Path(folder).glob("p1db_step_*"), key=lambda path: int(path.name.removeprefix("p1db_step_")))
    if len(paths) < 6:
        raise ValueError(f"p1db: only {len(paths)} steps were written in {folder}")
    pin, pout = [], []
    for path in paths:
        table = np.loadtxt(path, ndmin=2)
        # wrdata writes each vector beside its own time column
        time, vout, vin = table[:, 0], table[:, 1], table[:, 3]
        pin.append(dbm(fundamental(time, vin)))
        pout.append(dbm(fundamental(time, vout)))
        if say:
            say(f"in {pin[-1]:7.2f} dBm  out {pout[-1]:7.2f} dBm")
    return pin, pout


def main():
    try:
        pin, pout = read_steps(os.environ.get("SIGNOFF_DIR", "."), print)
    except ValueError as error:
        raise SystemExit(str(error))
    gain, output = compression(pin, pout)
    print(f"gain_1g_db = {gain:.3f}")
    print(f"op1db_dbm = {output:.3f}")


if __name__ == "__main__":
    main()
