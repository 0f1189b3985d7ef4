"""One self-heating npn13G2: AC against DC and transient gains"""

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import ngspice  # noqa: E402
from measure.bench import named_corner_header  # noqa: E402
from measure.tones import gains  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/selfheat"
DECK = ROOT / "benches/selfheat_device.sp"
CURRENT = 2.04e-3

# Half-widths of the secants through the bias point, against the local slope
SECANTS = (1e-3, 5e-3)

# Waveform windows: the last two microseconds at 1 MHz, the last 20 ns at 300 MHz
WINDOWS = {"tran_1m": (1e6, 2e-6), "tran_300m": (300e6, 20e-9)}


def say(text):
    print(text, flush=True)


def run(header, step, name, selft, bias):
    text = DECK.read_text()
    for key, value in {"HEADER": header, "SELFT": selft, "BIAS": bias, "PREFIX": name, "STEP": step}.items():
        text = text.replace(f"@{key}@", str(value))
    found = ngspice.run(text, FOLDER, step, ("vbias", "dc_slope", "collector_a", "ac_1m", "ac_300m"), name=name)
    for window, (frequency, span) in WINDOWS.items():
        table = np.loadtxt(FOLDER / f"{name}_{window}", ndmin=2)
        time, vin, vout = table[:, 0], table[:, 1], table[:, 3]
        found[window] = abs(gains(time, vin, vout, [frequency], start=time[-1] - span)[0])
    table = np.loadtxt(FOLDER / f"{name}_sweep", ndmin=2)
    base, collector = table[:, 0], table[:, 1]
    for half in SECANTS:
        high = np.interp(found["vbias"] + half, base, collector)
        low = np.interp(found["vbias"] - half, base, collector)
        found[f"secant_{half * 1e3:g}mv"] = (low - high) / (2 * half)
    return found


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = named_corner_header(ROOT, FOLDER, "tt")
    say(f"one npn13G2, Nx = 1, 20 ohm degeneration, 300 ohm load, 2.5 V supply, tt at 27 C, in {FOLDER}")

    # Self-heating on at 2.04 mA, then off at the same base voltage and at the same current
    cases = [("selfheat", 1, f"ic={CURRENT:g}", "self-heating on (selft = 1), 2.04 mA")]
    rows = [(cases[0][3], run(header, 1, *cases[0][:3]))]
    base = rows[0][1]["vbias"]
    cases = [("selft0_base", 0, f"vbase={base:.7g}", "diagnosis, selft = 0 at the same base voltage"),
             ("selft0_current", 0, f"ic={CURRENT:g}", "diagnosis, selft = 0 at the same current, 2.04 mA")]
    for step, (name, selft, bias, label) in enumerate(cases, 2):
        rows.append((label, run(header, step, name, selft, bias)))

    say(f"{'case':52s} {'Vb V':>8s} {'Ic mA':>7s} {'DC':>7s} {'tran 1M':>8s} {'AC 1M':>7s} {'AC 300M':>8s} "
        f"{'tran 300M':>9s}")
    for label, found in rows:
        say(f"{label:52s} {found['vbias']:8.5f} {found['collector_a'] * 1e3:7.4f} {found['dc_slope']:7.4f} "
            f"{found['tran_1m']:8.4f} {found['ac_1m']:7.4f} {found['ac_300m']:8.4f} {found['tran_300m']:9.4f}")

    # Judge the trap: DC and the slow transient agree, and AC below the thermal corner does not
    heated = rows[0][1]
    say(f"dc_gain = {heated['dc_slope']:.4f}")
    say(f"tran_1m_gain = {heated['tran_1m']:.4f}")
    say(f"ac_1m_gain = {heated['ac_1m']:.4f}")
    say(f"ac_300m_gain = {heated['ac_300m']:.4f}")
    say(f"tran_300m_gain = {heated['tran_300m']:.4f}")
    say("secants of the DC sweep through the bias point: "
        + ", ".join(f"+-{half * 1e3:g} mV {heated[f'secant_{half * 1e3:g}mv']:.4f}" for half in SECANTS))
    say(f"ac_low_error_db = {20 * np.log10(heated['ac_1m'] / heated['dc_slope']):.3f}")
    say(f"ac_300m_error_db = {20 * np.log10(heated['ac_300m'] / heated['tran_300m']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, OSError, ValueError) as error:
        print(f"self-heating check failed: {error}", file=sys.stderr)
        sys.exit(1)
