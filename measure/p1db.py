"""Output 1 dB compression point"""

import numpy as np

LOAD = 100.0


def fundamental(time, signal, frequency=1e9, periods=4):
    """Amplitude of one tone over the last whole periods of a waveform."""
    start = time[-1] - periods / frequency
    keep = time >= start - 1e-15
    t, v = time[keep], signal[keep]
    if len(t) < 40 * periods:
        raise ValueError(f"only {len(t)} points in the last {periods} periods")
    phase = 2 * np.pi * frequency * t
    span = t[-1] - t[0]
    in_phase = 2 * np.trapezoid(v * np.cos(phase), t) / span
    quadrature = 2 * np.trapezoid(v * np.sin(phase), t) / span
    return float(np.hypot(in_phase, quadrature))


def dbm(amplitude, load=LOAD):
    """Power of a differential peak amplitude into the load."""
    return 10 * np.log10(amplitude ** 2 / (2 * load) / 1e-3)


def compression(input_dbm, output_dbm, small_steps=3):
    """(small-signal gain in dB, output power in dBm where the gain is exactly 1 dB lower)."""
    pin = np.asarray(input_dbm, dtype=float)
    pout = np.asarray(output_dbm, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape or len(pin) < small_steps + 1:
        raise ValueError(f"compression needs more than {small_steps} steps with one output power each")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise ValueError("compression sweep holds a value that is not a number")

    # Sort by input power, which must not repeat
    order = np.argsort(pin)
    pin, pout = pin[order], pout[order]
    if np.any(np.diff(pin) <= 0):
        raise ValueError("compression sweep repeats an input power")

    # Take the small-signal gain from the lowest steps
    gain = pout - pin
    small = float(np.mean(gain[:small_steps]))
    drop = gain - small

    # Find the first step at least 1 dB down and interpolate the input power there
    below = np.nonzero(drop[small_steps:] <= -1.0)[0]
    if len(below) == 0:
        raise ValueError(f"the gain never drops by 1 dB (least drop {-drop.min():.3f} dB)")
    k = small_steps + int(below[0])
    share = (-1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    input_at = pin[k - 1] + share * (pin[k] - pin[k - 1])
    return small, float(input_at + small - 1.0)
