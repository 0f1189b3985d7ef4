"""Tone phasors of a transient"""

import numpy as np


def phasors(time, signal, frequencies, start=None):
    """Complex amplitude of each tone in a waveform, by least squares over time >= start.

    The fit holds an offset and a straight drift besides the tones, so a window of whole
    periods is not needed; the window must still span at least one period of the lowest tone."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(signal, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("a waveform needs one value at each time")
    if start is not None:
        keep = t >= start - 1e-15
        t, v = t[keep], v[keep]
    frequencies = [float(f) for f in frequencies]
    if not frequencies or min(frequencies) <= 0:
        raise ValueError("tone frequencies must be positive")
    if len(t) < 8 * len(frequencies) + 8 or t[-1] - t[0] < 0.98 / min(frequencies):
        raise ValueError(f"the window of {len(t)} points over {(t[-1] - t[0]) * 1e9:.2f} ns holds no whole "
                         f"period of {min(frequencies) / 1e6:g} MHz")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a waveform holds a value that is not a number")

    # Columns: offset, drift, then cosine and sine of each tone
    middle = (t[0] + t[-1]) / 2
    columns = [np.ones_like(t), t - middle]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * t
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), v, rcond=None)
    return [complex(solution[2 + 2 * k], -solution[3 + 2 * k]) for k in range(len(frequencies))]


def gains(time, vin, vout, frequencies, start=None):
    """Complex gain from vin to vout at each tone."""
    inputs = phasors(time, vin, frequencies, start)
    outputs = phasors(time, vout, frequencies, start)
    if any(abs(value) == 0 for value in inputs):
        raise ValueError("a tone is missing from the input")
    return [output / value for output, value in zip(outputs, inputs)]
