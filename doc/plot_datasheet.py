import argparse
from datetime import datetime, timezone
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from joltra import measure
from results_table import netlist_label, run_commit

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RECORD_START = 1000e-9
RECORD = 400e-9


def run_label(run, bench, corner, data, strict):
    netlist = netlist_label(run) or "schematic"
    date = datetime.fromtimestamp(Path(data).stat().st_mtime, timezone.utc).date()
    return f"{bench}, {corner}, {netlist}, commit {run_commit(run, strict)}, {date}"


def spectrum(path):
    """Output power in each 2.5 MHz bin of the 400 ns record, in dBm into 50 ohm."""
    time, (vout,) = measure.read_wrdata(path, ["vout"])
    measure.check_span(time, RECORD_START, RECORD, "record")
    _, samples = measure.resample(time, vout, RECORD_START, RECORD)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    frequency = np.arange(amplitude.size) / RECORD
    return frequency, measure.dbm(np.maximum(amplitude, 1e-12), 50.0)


def plot_twotone(run, out, strict):
    folder = Path(run) / "spec" / "twotone"
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for name, label, shift in (("tt_env_0", "injection off", -0.6e6), ("tt", "injection on", 0.6e6)):
        frequency, power = spectrum(folder / name / "twotone.dat")
        keep = (frequency > 1.936e9) & (frequency < 1.964e9)
        axes.vlines((frequency[keep] + shift) / 1e9, -120, power[keep], label=label,
                    color="C0" if shift < 0 else "C3", linewidth=2.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("output per bin (dBm)")
    axes.set_ylim(-110, 0)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title("Two tones at -10 dBm out per tone", fontsize=9)
    figure.text(0.01, 0.01, run_label(run, "twotone", "tt", folder / "tt" / "twotone.dat", strict), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(Path(out) / "twotone_tt.png", dpi=100)
    plt.close(figure)


def plot_gain(run, out, strict):
    folder = Path(run) / "spec" / "gain"
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        frequency, (s21, s11) = measure.read_wrdata(folder / corner / "gain_sweep.dat", ["s21_db", "s11_db"],
                                                    scale="frequency")
        keep = frequency <= 6e9
        top.plot(frequency[keep] / 1e9, s21[keep], label=corner, linewidth=1)
        bottom.plot(frequency[keep] / 1e9, s11[keep], label=corner, linewidth=1)
    for axes in (top, bottom):
        axes.axvspan(1.92, 1.98, color="0.85")
        axes.grid(linewidth=0.3)
    top.axhline(12, color="0.4", linestyle="--", linewidth=0.8)
    bottom.axhline(-9, color="0.4", linestyle="--", linewidth=0.8)
    top.set_ylabel("S21 (dB)")
    top.set_ylim(-20, 20)
    bottom.set_ylabel("S11 (dB)")
    bottom.set_ylim(-30, 0)
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=7, ncol=5, loc="lower center")
    top.set_title("Gain and input match, TEST low", fontsize=9)
    label = run_label(run, "gain", "five corners", folder / "tt" / "gain_sweep.dat", strict)
    figure.text(0.01, 0.01, label, fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(Path(out) / "gain_corners.png", dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="The datasheet's plots from a signoff run folder")
    parser.add_argument("run", help="a signoff run folder with the two-tone runs at tt, such as build/signoff/joltra")
    parser.add_argument("--gain-run", help="a run folder with the gain bench at the five corners; the same if not given")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--strict", action="store_true", help="fail where a run's commit is unknown")
    options = parser.parse_args()
    try:
        plot_twotone(options.run, options.out, options.strict)
        plot_gain(options.gain_run or options.run, options.out, options.strict)
    except measure.MeasureError as error:
        raise SystemExit(str(error))


if __name__ == "__main__":
    main()
