"""Datasheet curves"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.p1db_post import read_steps  # noqa: E402
from measure.p1db import compression  # noqa: E402

SIZE = (6, 3.6)
DPI = 100
NOTE = "tt, 2.5 V, 27 C, vcm 1.8 V, drawn cells extracted"

# Gains that the ac bench takes below 500 MHz, where ngspice's AC analysis reverses the self-heating
RESPONSE_POINTS = ((1e6, "gain_dc_db"), (20e6, "gain_tran_20m_db"), (100e6, "gain_tran_100m_db"),
                   (300e6, "gain_tran_300m_db"))


def say(text):
    print(text, flush=True)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    say(f"wrote {path}")


def read_table(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] < 2:
        raise ValueError(f"{path} holds no sweep")
    return table[:, 0], table[:, 1]


def response_points(folder):
    """DC and transient gains that the ac bench printed, with the frequency each stands at."""
    text = (folder / "run.log").read_text()
    points = []
    for frequency, name in RESPONSE_POINTS:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            raise ValueError(f"{folder} holds {len(found)} values of {name}")
        points.append((frequency, float(found[0])))
    return points


def gain_codes(runs, output):
    """Gain of every code against frequency: DC and transient points below 500 MHz, AC above."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for code in range(16):
        folder = runs / f"codes/spec/ac/tt_code_{code}.0_vcm_1.8"
        frequency, gain = read_table(folder / "ac_gain")
        points = response_points(folder)
        colour = plt.cm.viridis(code / 15)
        axes.semilogx(frequency, gain, color=colour, label=str(code) if code % 5 == 0 else None)
        axes.semilogx([f for f, _ in points] + [frequency[0]], [g for _, g in points] + [gain[0]],
                      color=colour, linestyle="--", marker="o", markersize=2.5)
    axes.set_xlim(5e5, 5e9)
    axes.set_xlabel("frequency (Hz); the DC gain is drawn at 1 MHz")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"Gain of codes 0 to 15, DC and transient points below 500 MHz, AC above\n({NOTE})", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="code", fontsize=8, loc="lower left")
    save(figure, output)


def step_errors(runs, output):
    """Departure of each code step from 1 dB, and of each code from its nominal gain, from the steps bench."""
    folder = runs / "tt/spec/steps/tt"
    frequency, previous = read_table(folder / "steps_code_0")
    first = previous
    figure, (steps, total) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    for code in range(1, 16):
        these, gain = read_table(folder / f"steps_code_{code}")
        if not np.allclose(these, frequency):
            raise ValueError(f"code {code} was swept at other frequencies than code 0")
        colour = plt.cm.viridis(code / 15)
        label = str(code) if code % 5 == 0 else None
        steps.semilogx(frequency, previous - gain - 1.0, color=colour, label=label)
        total.semilogx(frequency, first - gain - code, color=colour)
        previous = gain
    for axes in (steps, total):
        axes.axhline(0.25, color="red", linewidth=0.8)
        axes.axhline(-0.25, color="red", linewidth=0.8)
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
    steps.set_ylabel("error (dB)")
    steps.set_title("step from code k-1 to k, minus 1 dB", fontsize=8)
    total.set_title("attenuation of code k, minus k dB", fontsize=8)
    steps.legend(title="code k", fontsize=7)
    figure.suptitle(f"Attenuator error ({NOTE})", fontsize=9)
    save(figure, output)


def compression_curve(runs, output):
    """Output power and gain against input power at 1 GHz, from the p1db bench."""
    pin, pout = (np.array(values) for values in read_steps(runs / "tt/spec/p1db/tt"))
    small, point = compression(pin, pout)

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(pout, pout - pin, marker="o", markersize=3)
    axes.axhline(small - 1, color="grey", linewidth=0.8)
    axes.axvline(point, color="red", linewidth=0.8)
    axes.annotate(f"1 dB compression at {point:.1f} dBm", (point, small - 1), textcoords="offset points", xytext=(-150, -25), fontsize=8)
    axes.set_xlabel("output power into 100 ohm (dBm)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"Gain against output power, 1 GHz, code 0\n({NOTE})", fontsize=9)
    axes.grid(True, alpha=0.3)
    save(figure, output)


def offsets(runs, output):
    """Input offset of the 30 mismatch samples before and after trim, from the trim bench."""
    untrimmed, trimmed = [], []
    for folder in sorted((runs / "trim/spec/trim").glob("tt_sample_*")):
        text = "".join(path.read_text() for path in folder.glob("*.log"))
        found = dict(re.findall(r"(?m)^(vos_untrimmed_mv|vos_trimmed_mv|trim_sign) = (\S+)$", text))
        if len(found) != 3:
            raise ValueError(f"{folder} holds no trim result")
        # Sign 1 cancels a positive offset
        sign = 1.0 if found["trim_sign"] == "1" else -1.0
        untrimmed.append(sign * float(found["vos_untrimmed_mv"]))
        trimmed.append(float(found["vos_trimmed_mv"]))
    if len(untrimmed) < 30:
        raise ValueError(f"only {len(untrimmed)} trim samples")

    figure, (before, after) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    before.hist(untrimmed, bins=12, color="grey")
    before.set_xlabel("untrimmed offset (mV)")
    before.set_ylabel("samples")
    after.hist(trimmed, bins=np.linspace(0, 1.5, 16), color="tab:blue")
    after.set_xlabel("trimmed offset magnitude (mV)")
    figure.suptitle(f"Input offset of {len(untrimmed)} mismatch samples ({NOTE})", fontsize=9)
    save(figure, output)


def main(runs, folder):
    runs, folder = Path(runs), Path(folder)
    say(f"reading the runs in {runs}")
    gain_codes(runs, folder / "gain_codes_tt.png")
    step_errors(runs, folder / "step_error_tt.png")
    compression_curve(runs, folder / "compression_tt.png")
    offsets(runs, folder / "offset_trim_tt.png")


if __name__ == "__main__":
    main(*sys.argv[1:3])
