import argparse
import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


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
    parser.add_argument("--sweep", required=True, help="folder of the amplitude sweep runs")
    parser.add_argument("--built", type=float, nargs=2, metavar=("K", "IMR3"), required=True)
    parser.add_argument("--off-imr3", type=float, required=True, help="IMR3 of the env 0 run")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()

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
