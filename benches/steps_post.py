"""Attenuator step error from the steps bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.steps import step_error  # noqa: E402


def read_code(folder, code):
    """Frequencies and gains of one code, as wrdata wrote them."""
    path = Path(folder, f"steps_code_{code}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] < 2:
        raise ValueError(f"{path} holds no sweep")
    return table[:, 0], table[:, 1]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    frequencies, first = read_code(folder, 0)
    gains = [first]
    for code in range(1, 16):
        these, gain = read_code(folder, code)
        if len(these) != len(frequencies) or not np.allclose(these, frequencies):
            raise ValueError(f"code {code} was swept at other frequencies than code 0")
        gains.append(gain)
    error, code, frequency = step_error(gains, list(frequencies))
    print(f"worst step: code {code} at {frequency / 1e6:.0f} MHz")
    print(f"step_error_db = {error:.4f}")
    print(f"range_db = {float(np.mean(gains[0]) - np.mean(gains[15])):.4f}")


if __name__ == "__main__":
    main()
