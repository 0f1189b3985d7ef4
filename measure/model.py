"""Model parameter fits and model-against-transistor figures"""

import math
import re
from pathlib import Path

import numpy as np


class FitError(ValueError):
    pass


# Responses

def response(frequencies, gain, zeros=(), poles=()):
    """gain (1 + jf/z)... / (1 + jf/p)... at each frequency, zeros and poles in Hz."""
    f = np.asarray(frequencies, dtype=float)
    value = np.full(f.shape, complex(gain))
    for zero in zeros:
        value = value * (1 + 1j * f / zero)
    for pole in poles:
        value = value / (1 + 1j * f / pole)
    return value


def checked(frequencies, values):
    f = np.asarray(frequencies, dtype=float)
    h = np.asarray(values, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or len(f) < 8:
        raise FitError(f"a response needs at least 8 points with one value each, got {f.shape} and {h.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise FitError("a response holds a value that is not a number")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise FitError("the frequencies of a response must be positive and rising")
    if np.any(np.abs(h) == 0):
        raise FitError("a response passes through zero")
    return f, h


def fit_response(frequencies, values, zeros, poles, iterations=200, lowest=1e2, highest=1e12):
    """Fit gain, real zeros and real poles (Hz) to a complex response by Levenberg-Marquardt.

    The misfit is the complex logarithm of model over data, so magnitude (nepers) and phase
    (radians) count alike. zeros and poles are the starting guesses, and each stays between
    lowest and highest. Returns a dict with gain (signed, at DC), zeros, poles and the largest
    magnitude misfit in dB.
    """
    f, h = checked(frequencies, values)
    sign = 1.0 if h[0].real >= 0 else -1.0
    start = np.log(np.concatenate(([abs(h[0])], np.asarray(zeros, float), np.asarray(poles, float))))
    if not np.all(np.isfinite(start)):
        raise FitError("a starting zero or pole is not a positive number")
    count = len(zeros)
    bounds = (math.log(lowest), math.log(highest))

    def unpack(x):
        corners = np.exp(np.clip(x[1:], *bounds))
        return sign * math.exp(x[0]), corners[:count], corners[count:]

    def misfit(x):
        ratio = np.log(response(f, *unpack(x)) / h)
        return np.concatenate((ratio.real, ratio.imag))

    x = start.copy()
    x[1:] = np.clip(x[1:], *bounds)
    error = misfit(x)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(x)))
        for k in range(len(x)):
            shifted = x.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (misfit(shifted) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = x + step
            trial[1:] = np.clip(trial[1:], *bounds)
            trial_error = misfit(trial)
            trial_cost = float(trial_error @ trial_error)
            if trial_cost < cost:
                x, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                break
        if damping > 1e9 or np.max(np.abs(step)) < 1e-9:
            break

    gain, found_zeros, found_poles = unpack(x)
    worst = float(np.max(np.abs(20 * np.log10(np.abs(response(f, gain, found_zeros, found_poles) / h)))))
    return {"gain": gain, "zeros": [float(v) for v in found_zeros], "poles": [float(v) for v in found_poles],
            "worst_db": worst}


def fit_stage(frequencies, values, zeros, poles, split=300e6):
    """fit_response with a thermal shelf as its first zero and pole.

    The shelf is found first on the band under split with one far pole, and then every
    corner is fitted over the whole band from there. The shelf must stay under split."""
    f, h = checked(frequencies, values)
    low = f < split
    if np.count_nonzero(low) < 8:
        raise FitError(f"fewer than 8 points under {split:g} Hz to find the shelf")
    shelf_fit = fit_response(f[low], h[low], (10e6,), (30e6, max(poles)))
    found = fit_response(f, h, (shelf_fit["zeros"][0], *zeros), (shelf_fit["poles"][0], *poles))
    for corner in (found["zeros"][0], found["poles"][0]):
        if corner >= split:
            raise FitError(f"the shelf moved to {corner / 1e6:.1f} MHz, above {split / 1e6:.0f} MHz")
    return found


def shelf(frequencies, zero, pole):
    return response(frequencies, 1.0, (zero,), (pole,))


def combine_shelves(pairs, low=1e3, high=1e9):
    """One (rise in dB, pole in Hz) for the product of several (zero, pole) shelves."""
    if not pairs:
        raise FitError("no thermal shelf to combine")
    f = np.geomspace(low, high, 121)
    product = np.ones(len(f), dtype=complex)
    for zero, pole in pairs:
        product = product * shelf(f, zero, pole)
    rise = float(sum(20 * math.log10(pole / zero) for zero, pole in pairs))
    if abs(rise) < 1e-3:
        return 0.0, float(np.exp(np.mean(np.log([pole for _, pole in pairs]))))
    middle = math.exp(np.mean([math.log(zero * pole) / 2 for zero, pole in pairs]))
    guess = 10 ** (rise / 40)
    found = fit_response(f, product, (middle / guess,), (middle * guess,))
    zero, pole = found["zeros"][0], found["poles"][0]
    return 20 * math.log10(pole / zero), pole


def high_shape(found):
    """The band shape of a fit_stage result without its thermal shelf, 1 at DC."""
    zeros, poles = found["zeros"][1:], found["poles"][1:]
    return lambda frequencies: response(frequencies, 1.0, zeros, poles)


# Largest tone departure from DC that is taken as no droop, the bar at which AC and transients
# are taken to agree
NO_DROOP_DB = 0.05


def droop_response(frequencies, droop_db, pole):
    """A droop of droop_db from DC through one pole: 1 at DC, 10^(-droop_db/20) above."""
    return shelf(frequencies, pole * 10 ** (droop_db / 20), pole)


def fit_droop(dc_gain, frequencies, gains, shape, largest_db=12.0, shape_misfit_db=0.0):
    """(droop in dB, pole in Hz, worst misfit in dB) from the DC gain and tone gains of a stage.

    shape is the stage's band shape without the droop (from AC, which is right above the
    thermal corner), fitted within shape_misfit_db. The tone gains divided by the DC gain and the
    shape leave the droop alone, which is fitted with one pole by a coarse grid and then finer
    ones."""
    f = np.asarray(frequencies, dtype=float)
    measured = np.abs(np.asarray(gains, dtype=complex))
    if f.ndim != 1 or f.shape != measured.shape or len(f) < 2:
        raise FitError("a droop fit needs two tones or more, one gain each")
    if not (np.all(np.isfinite(measured)) and math.isfinite(dc_gain)) or dc_gain == 0 or np.any(measured == 0):
        raise FitError("a droop fit was given a gain that is zero or not a number")
    target = 20 * np.log10(measured / (abs(dc_gain) * np.abs(shape(f))))
    if np.max(np.abs(target)) < 0.005:
        return 0.0, float(f[0]), float(np.max(np.abs(target)))

    def search(droops, poles):
        d, p = np.meshgrid(droops, poles, indexing="ij")
        ratio = f[None, None, :] / p[..., None]
        level = 10 ** (d[..., None] / 20)
        model_db = 10 * np.log10((1 + (ratio / level) ** 2) / (1 + ratio ** 2))
        misfit = np.sum((model_db - target) ** 2, axis=-1)
        k = np.unravel_index(int(np.argmin(misfit)), misfit.shape)
        return float(droops[k[0]]), float(poles[k[1]])

    droop, pole = search(np.linspace(-largest_db, largest_db, 481), np.geomspace(1e5, 3e9, 481))
    droop, pole = search(np.linspace(droop - 0.1, droop + 0.1, 201), np.geomspace(1e5, 3e9, 961))
    for _ in range(2):
        droop, pole = search(np.linspace(droop - 0.01, droop + 0.01, 201), np.geomspace(pole / 1.05, pole * 1.05, 201))
    # Tones that stay within a few hundredths of a dB of DC hold no droop that a pole inside the
    # grid can fit, and the search then runs to its edge or puts the pole above every tone, where
    # no tone sees a shelf; take them as no droop. The shape they were divided by is only as good
    # as its own fit, so its misfit widens the bar.
    edge = not 1.1e5 < pole < min(2.9e9, float(f.max()))
    if edge and np.max(np.abs(target)) < NO_DROOP_DB + abs(shape_misfit_db):
        return 0.0, float(f[0]), float(np.max(np.abs(target)))

    # A droop of a few hundredths of a dB leaves its pole loose, so only a real droop may not
    # end on the edge of the grid
    if abs(droop) >= largest_db - 0.05 or (abs(droop) >= 0.1 and edge):
        levels = ", ".join(f"{value:+.3f}" for value in target)
        raise FitError(f"the droop fit ran to the edge of its grid or above every tone: {droop:.2f} dB, {pole / 1e6:.2f} MHz "
                       f"(tones against DC and band shape: {levels} dB)")
    worst = float(np.max(np.abs(20 * np.log10(np.abs(droop_response(f, droop, pole))) - target)))
    return droop, pole, worst


def condition_terms(deviations, values):
    """Least-squares terms of values against deviations from the fitted condition.

    deviations holds one (dtemp, dvdd, dvcm) row a condition, the fitted condition among them at
    (0, 0, 0); values holds each condition's figure less the fitted one. Returns
    (tc1, tc2, per volt of supply, per volt of common mode); a deviation that no condition moves
    gets a term of 0."""
    d = np.asarray(deviations, dtype=float)
    v = np.asarray(values, dtype=float)
    if d.ndim != 2 or d.shape[1] != 3 or d.shape[0] != v.shape[0]:
        raise FitError("condition terms need one (dtemp, dvdd, dvcm) row for each value")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(v))):
        raise FitError("a condition or a figure of one is not a number")
    columns = [d[:, 0], d[:, 0] ** 2, d[:, 1], d[:, 2]]
    used = [k for k, column in enumerate(columns) if np.ptp(column) > 1e-9]
    if len(np.unique(d[:, 0])) < 3 and 1 in used:
        used.remove(1)
    terms = [0.0] * 4
    if used:
        solution, *_ = np.linalg.lstsq(np.column_stack([columns[k] for k in used]), v, rcond=None)
        for k, value in zip(used, solution):
            terms[k] = float(value)
    return tuple(terms)


def pole_scale(frequencies, changes, shape):
    """The factor on every corner of shape that best moves the band as measured.

    changes holds, at each frequency, how much the response relative to its value at the first
    frequency moved against the fitted condition (a ratio of magnitudes)."""
    f = np.asarray(frequencies, dtype=float)
    target = np.log(np.asarray(changes, dtype=float))
    if f.ndim != 1 or f.shape != target.shape or len(f) < 3 or not np.all(np.isfinite(target)):
        raise FitError("a corner scale needs three frequencies or more, one change each")

    def relative(scale):
        values = np.abs(shape(f / scale))
        return np.log(values / values[0])

    base = relative(1.0)
    scales = np.geomspace(0.6, 1.6, 1001)
    misfits = np.array([np.sum((relative(scale) - base - target) ** 2) for scale in scales])
    k = int(np.argmin(misfits))
    if k in (0, len(scales) - 1):
        raise FitError("the band moved further than a corner scale of 0.6 to 1.6 reaches")

    # Refine between the neighbours of the best step
    fine = np.geomspace(scales[k - 1], scales[k + 1], 201)
    misfits = np.array([np.sum((relative(scale) - base - target) ** 2) for scale in fine])
    return float(fine[int(np.argmin(misfits))])


# Figures of a gain curve in dB

def least_gain(frequencies, gain_db, low=1e3, high=100e6):
    f = np.asarray(frequencies, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    if f.shape != g.shape or not np.all(np.isfinite(g)) or not np.all(np.isfinite(f)):
        raise FitError("a gain curve holds a value that is not a number, or has no frequency for each gain")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if not np.any(inside) or f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise FitError(f"the gain curve does not cover {low:g} to {high:g} Hz")
    return float(np.min(g[inside]))


def bandwidth(frequencies, gain_db, drop=3.0):
    """Highest frequency at which the gain is within drop dB of its largest value, interpolated
    in log frequency on the last falling crossing."""
    return band_edge(frequencies, gain_db, None, drop)


def band_edge(frequencies, gain_db, peak_db=None, drop=3.0):
    """Highest frequency at which the gain is within drop dB of peak_db (by default the curve's
    own largest gain), interpolated in log frequency on the last falling crossing."""
    f = np.asarray(frequencies, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    if f.shape != g.shape or len(f) < 2 or not (np.all(np.isfinite(g)) and np.all(np.isfinite(f))):
        raise FitError("a gain curve holds a value that is not a number, or has no frequency for each gain")
    floor = (float(np.max(g)) if peak_db is None else float(peak_db)) - drop
    if g[0] < floor:
        raise FitError(f"the gain curve starts {floor - g[0]:.2f} dB under the band floor")
    above = g >= floor
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise FitError(f"the gain never falls {drop:g} dB under its largest value within the sweep")
    k = int(falls[-1])
    share = (g[k] - floor) / (g[k] - g[k + 1])
    return float(math.exp(math.log(f[k]) + share * (math.log(f[k + 1]) - math.log(f[k]))))


def step_difference(model_db, transistor_db):
    """(largest |model step - transistor step| over codes 1..15 and frequencies, its code, its column).

    Both are indexed [code][frequency]; a step is gain(code - 1) - gain(code)."""
    model = np.asarray(model_db, dtype=float)
    transistor = np.asarray(transistor_db, dtype=float)
    if model.ndim != 2 or model.shape != transistor.shape or model.shape[0] != 16 or model.shape[1] == 0:
        raise FitError(f"step comparison needs two tables of 16 codes alike, got {model.shape} and {transistor.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise FitError("a step table holds a gain that is not a number")
    difference = np.abs((model[:-1] - model[1:]) - (transistor[:-1] - transistor[1:]))
    step, column = np.unravel_index(int(np.argmax(difference)), difference.shape)
    return float(difference[step, column]), int(step) + 1, int(column)


# Output compression

NEWTON_STEPS = 8


def pair_shape(drive, degeneration):
    """The model's output-pair curve, slope 1 and limit 1: y = tanh((1 + b) x - b y) for b the
    degeneration over the device slope, solved by the same eight Newton steps as the model."""
    x = np.asarray(drive, dtype=float)
    b = float(degeneration)
    if not 0 <= b <= 10:
        raise FitError(f"degeneration {b} lies outside 0 to 10, where eight Newton steps converge")
    u = (1 + b) * x
    y = np.tanh(x)
    for _ in range(NEWTON_STEPS):
        t = np.tanh(u - b * y)
        y = y - (y - t) / (1 + b * (1 - t * t))
    if np.max(np.abs(y - np.tanh(u - b * y)), initial=0) > 1e-9:
        raise FitError(f"the output-pair curve did not converge at degeneration {b}")
    return y


def fundamental_gain(amplitude, degeneration, points=256):
    """Fundamental of pair_shape(amplitude sin) over amplitude."""
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    out = pair_shape(amplitude * np.sin(phase), degeneration)
    return float(2 * np.mean(out * np.sin(phase)) / amplitude)


def compressed_output(degeneration):
    """Fundamental output amplitude at 1 dB compression, as a share of the limit."""
    target = 10 ** (-1 / 20)
    low, high = 1e-3, 50.0
    if fundamental_gain(high, degeneration) > target:
        raise FitError(f"degeneration {degeneration:g} does not compress by 1 dB")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if fundamental_gain(middle, degeneration) > target:
            low = middle
        else:
            high = middle
    return target * math.sqrt(low * high)


def fit_degeneration(share, low=0.0, high=10.0):
    """The degeneration whose 1 dB compressed output is share of the limit."""
    if not math.isfinite(share) or share <= 0:
        raise FitError(f"compressed output share {share} is not a positive number")
    least, most = compressed_output(low), compressed_output(high)
    if not least <= share <= most:
        raise FitError(f"compressed output {share:.4f} of the limit lies outside {least:.4f} to {most:.4f}, "
                       f"the reach of degeneration {low:g} to {high:g}")
    for _ in range(60):
        middle = (low + high) / 2
        if compressed_output(middle) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Offset against temperature

def offset_line(temperatures, values, reference=27.0):
    """(value at reference, relative slope per kelvin) of a straight line through the readings.

    The relative slope is None when the value at reference is too small to scale (under 1 uV),
    as the offset of a run without mismatch is."""
    t = np.asarray(temperatures, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise FitError("an offset line needs two readings or more, one temperature each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise FitError("an offset reading is not a number")
    if np.ptp(t) <= 0:
        raise FitError("the offset readings are all at one temperature")
    slope, at_reference = np.polyfit(t - reference, v, 1)
    if abs(at_reference) < 1e-6:
        return float(at_reference), None
    return float(at_reference), float(slope / at_reference)


# Model testbed

def model_testbed(root, parameters):
    """The macro's testbed with the model in place of boostif_analog and no nodesets."""
    text = (root / "benches/testbed.sp").read_text()
    kept, skipping = [], False
    for line in text.splitlines():
        if line.lower().startswith(".nodeset"):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    text = "\n".join(kept) + "\n"
    settings = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    text, count = re.subn(r"\bboostif_analog\b", f"boostif_model {settings}", text)
    if count != 1:
        raise ValueError(f"benches/testbed.sp names boostif_analog {count} times, not once")
    return text


# Parameter files

NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def write_parameters(path, parameters, title):
    lines = [f"* {title}"] + [f"{name} = {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """{name: value} of a parameter file; a garbled or repeated line fails."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        name, equals, word = (part.strip() for part in text.partition("="))
        if not equals or not NAME.match(name):
            raise FitError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        try:
            value = float(word)
        except ValueError:
            raise FitError(f"{path}:{number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{path}:{number}: {name} is not a finite number")
        if name in found:
            raise FitError(f"{path}:{number}: {name} is given twice")
        found[name] = value
    if not found:
        raise FitError(f"{path} holds no parameter")
    return found


def read_table(path, columns):
    """A wrdata file as an array of its rows, which must have exactly columns columns."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != columns or table.shape[0] < 1:
        raise FitError(f"{path} has {table.shape[1]} columns, not {columns}")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path} holds a value that is not a number")
    return table


def read_complex(path, count):
    """(frequencies, [complex vector] * count) from a wrdata file of count complex vectors."""
    table = read_table(path, 3 * count)
    frequencies = table[:, 0]
    for k in range(1, count):
        if not np.allclose(table[:, 3 * k], frequencies, rtol=1e-9):
            raise FitError(f"{path}: vector {k} has other frequencies than the first")
    return frequencies, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]
