import argparse
import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from joltra import measure


def spectrum(folder, record_start=1000e-9, record=400e-9):
    time, (vout, _) = measure.read_wrdata(Path(folder) / "twotone.dat", ["vout", "iqa"])
    _, samples = measure.resample(time, vout, record_start, record)
    count = len(samples)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / count
    frequency = np.arange(amplitude.size) / record
    return frequency, measure.dbm(np.maximum(amplitude, 1e-12), 50.0)


def sweep_points(folder):
    points = []
    for log in sorted(Path(folder).glob("ng*/post.log")):
        fingers = int(log.parent.name[2:])
        found = re.search(r"imr3_dbc = ([-0-9.]+)", log.read_text())
        if found:
            points.append((fingers / 2, float(found.group(1))))
    return points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--on", required=True, help="run folder of the two-tone bench, env 1")
    parser.add_argument("--off", required=True, help="run folder of the two-tone bench, env 0")
    parser.add_argument("--sweep", required=True, help="folder of the amplitude sweep runs")
    parser.add_argument("--built", type=float, nargs=2, metavar=("K", "IMR3"), required=True)
    parser.add_argument("--off-imr3", type=float, required=True, help="IMR3 of the env 0 run")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()

    # TWO-TONE SPECTRUM
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for folder, label, width in ((options.off, "injection off", 1.2e6), (options.on, "injection on", 0.6e6)):
        frequency, power = spectrum(folder)
        keep = (frequency > 1.935e9) & (frequency < 1.965e9)
        axes.bar(frequency[keep] / 1e9, power[keep] + 120, width=width / 1e9, bottom=-120, label=label)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("output (dBm)")
    axes.set_ylim(-110, 0)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title("Two tones at -10 dBm out, tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(options.out) / "twotone_tt.png", dpi=100)

    # AMPLITUDE SWEEP
    points = sorted(sweep_points(options.sweep) + [tuple(options.built)])
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot([k for k, _ in points], [imr3 for _, imr3 in points], "o-")
    axes.plot(*options.built, "s", color="C3", label="as built")
    axes.axhline(options.off_imr3, color="gray", linestyle="--", label="injection off")
    axes.set_xlabel("lead mirror gain K")
    axes.set_ylabel("IMR3, worse sideband (dBc)")
    axes.legend(fontsize=8)
    axes.set_title("Envelope amplitude sweep, tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(options.out) / "amplitude_tt.png", dpi=100)


if __name__ == "__main__":
    main()
