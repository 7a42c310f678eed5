#!/usr/bin/env python3
"""Phase noise at the output by source, from the noise.json of one jitter estimate."""
import argparse
import json
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"dco": "DCO devices", "bias": "bias and vrest", "resistor": "loop resistor", "pump": "charge pump",
          "sign": "sign quantisation", "dither": "delta-sigma dither", "divider": "divider, PFD and flop",
          "reference": "reference"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("detail", help="noise.json written by model/noise.py")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--run", help="the run that made the estimate, for the caption")
    args = parser.parse_args()
    detail = json.loads(Path(args.detail).read_text())
    frequency = np.array(detail["frequency_hz"])
    scale = (2 * math.pi * detail["f0_hz"]) ** 2 / 2
    jitter = detail["jitter_ps"]

    figure, axes = plt.subplots(figsize=(7.0, 4.2), dpi=90)
    total = np.zeros_like(frequency)
    for name, label in LABELS.items():
        density = np.array(detail["output_s2_per_hz"][name])
        total += density
        axes.semilogx(frequency, 10 * np.log10(np.maximum(density * scale, 1e-30)), lw=1.2,
                      label=f"{label}, {jitter[name]:.2f} ps")
    axes.semilogx(frequency, 10 * np.log10(total * scale), "k", lw=2, label=f"in lock, {jitter['total']:.2f} ps")
    free = np.array(detail["dco_l_per_hz"]) + np.array(detail["bias_l_per_hz"])
    axes.semilogx(frequency, 10 * np.log10(free), "k--", lw=1, label="DCO and bias, free-running")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Output phase noise at {detail['f0_hz'] / 1e9:.2f} GHz, {detail['corner']} "
                   "(estimate, flicker from BSIM-CMG defaults)", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    if args.run:
        figure.subplots_adjust(bottom=0.2)
        figure.text(0.01, 0.01, f"Run: {args.run}", fontsize=7)
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
