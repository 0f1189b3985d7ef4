"""Gain against frequency of every attenuator code"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    print(f"reading the steps bench run in {folder}")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for code in range(16):
        table = np.loadtxt(folder / f"steps_code_{code}", ndmin=2)
        axes.semilogx(table[:, 0], table[:, 1], color=plt.cm.viridis(code / 15), label=str(code) if code in (0, 5, 10, 15) else None)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("boostif gain of codes 0 to 15, tt, schematic\n(signoff sim signoff/boostif.toml steps --corner tt)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="code", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
