"""Gain step error"""

import numpy as np


def step_error(gain_db, frequencies=None):
    """(largest |gain(k-1) - gain(k) - 1 dB| over codes 1..15, its code k, its frequency).

    gain_db is indexed [code][frequency] for codes 0 to 15. Without frequencies the
    frequency index is returned.
    """
    gain = np.asarray(gain_db, dtype=float)
    if gain.ndim == 1:
        gain = gain[:, None]
    if gain.ndim != 2 or gain.shape[0] != 16 or gain.shape[1] == 0:
        raise ValueError(f"step error needs gains for exactly 16 codes, got shape {np.shape(gain_db)}")
    if not np.all(np.isfinite(gain)):
        raise ValueError("step error input holds a gain that is not a number")
    if frequencies is None:
        frequencies = list(range(gain.shape[1]))
    if len(frequencies) != gain.shape[1]:
        raise ValueError("step error needs one frequency for each column of gains")

    # Compare every step with 1 dB
    departure = np.abs(gain[:-1] - gain[1:] - 1.0)
    step, column = np.unravel_index(int(np.argmax(departure)), departure.shape)
    return float(departure[step, column]), int(step) + 1, frequencies[column]
