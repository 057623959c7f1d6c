import argparse
import math
import sys
from pathlib import Path

import numpy as np

from sweeps import runs as sweep
from sweeps.model_link import Model, ModelMissing, ModelRefused


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sweeps.imd")
    parser.add_argument("runs", nargs="+", help="signoff sim output folders of the two-tone level sweep")
    parser.add_argument("--model", help="run folder of the model bench at tt")
    parser.add_argument("--write", required=True, help="Markdown table to write")
    parser.add_argument("--plot", required=True, help="PNG to write")
    return parser.parse_args(argv)


def level_key(run):
    drive = run.param("drive")
    if isinstance(drive, float) and drive > 0:
        return drive
    return run.drive_v if run.drive_v else math.inf


def number(value, digits=2):
    return "" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def table(levels, predicted):
    lines = ["| drive per tone (V) | available per tone (dBm) | env | pout per tone (dBm) | IM3L (dBc) | IM3U (dBc) "
             "| IMR3 (dBc) | model IM3L, IM3U (dBc) | CPU (s) | run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for run in levels:
        calibrated = not (isinstance(run.param("drive"), float) and run.param("drive") > 0)
        drive = f"{run.drive_v:.4f}" if run.drive_v else ""
        drive += " (calibrated)" * calibrated
        pin = number(sweep.available_dbm(run.drive_v)) if run.drive_v else ""
        figures = [number(run.figures.get(name)) for name in ("pout_dbm", "im3l_dbc", "im3u_dbc", "imr3_dbc")]
        if not run.ok:
            figures[-1] = f"failed: {run.failure}".replace("|", "/")
        cpu = number(run.cpu_s, 0)
        model = ", ".join(number(value) for value in predicted.get(id(run), ()))
        lines.append(f"| {drive} | {pin} | {int(run.param('env', 1))} | " + " | ".join(figures)
                     + f" | {model} | {cpu} | {run.folder.name} |")
    return lines


def compression_text(series, below_dbm=-12):
    lines = []
    for env, label in ((1, "on"), (0, "off")):
        good = [run for run in series[env] if run.ok]
        try:
            rise = [sweep.slope([run.figures["pout_dbm"] for run in good],
                                [run.figures[f"im3{side}_dbc"] for run in good], below_dbm) for side in "lu"]
            lines.append(f"- injection {label}: IM3 rises {rise[0]:.2f} (lower) and {rise[1]:.2f} (upper) dB per dB of "
                         f"output below {below_dbm} dBm out, in dBc, so the products themselves rise "
                         f"{rise[0] + 1:.2f} and {rise[1] + 1:.2f} dB per dB")
        except sweep.SweepError as error:
            lines.append(f"- injection {label}: no slope ({error})")
        points = sorted((sweep.available_dbm(run.drive_v), run.figures["pout_dbm"])
                        for run in series[env] if run.ok and run.drive_v)
        try:
            found = sweep.compression([pin for pin, _ in points], [pout for _, pout in points])
            lines.append(f"- injection {label}: 1 dB gain compression per tone at {found['pout_dbm']:.1f} dBm out "
                         f"({found['pin_dbm']:.1f} dBm available per tone), against the lowest level")
        except sweep.SweepError as error:
            lines.append(f"- injection {label}: no compression point ({error})")
    return lines


def plot(series, curves, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    colours = {1: "tab:blue", 0: "tab:red"}
    for env, label in ((1, "env 1"), (0, "env 0")):
        good = sorted((run for run in series[env] if run.ok), key=lambda run: run.figures["pout_dbm"])
        pout = [run.figures["pout_dbm"] for run in good]
        axes.plot(pout, [run.figures["im3l_dbc"] for run in good], "v", color=colours[env],
                  label=f"{label} IM3L, transistors")
        axes.plot(pout, [run.figures["im3u_dbc"] for run in good], "^", mfc="none", color=colours[env],
                  label=f"{label} IM3U, transistors")
        if env in curves:
            grid, lower, upper = curves[env]
            axes.plot(grid, lower, "-", color=colours[env], lw=1, label=f"{label} IM3L, model")
            axes.plot(grid, upper, "--", color=colours[env], lw=1, label=f"{label} IM3U, model")
    axes.set_xlabel("output per tone (dBm)")
    axes.set_ylabel("IM3 (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    options = parse(argv)
    try:
        runs = [run for folder in options.runs for run in sweep.find_runs(folder) if not run.param("inj_ua")]
    except sweep.SweepError as error:
        sys.exit(f"imd sweep: {error}")
    sweep.warn_failures(runs, sys.stderr)
    usable = [run for run in runs if run.ok]
    if not usable:
        sys.exit(f"imd sweep: none of the {len(runs)} runs in {', '.join(options.runs)} gave figures")

    series = {env: sorted((run for run in runs if int(run.param("env", 1)) == env), key=level_key) for env in (1, 0)}
    date = sweep.run_date(runs)

    # MODEL CURVES
    curves, predicted, model_line = {}, {}, ""
    try:
        if not options.model:
            raise ModelMissing("no model run was given")
        model = Model(options.model)
        pouts = [run.figures["pout_dbm"] for run in usable]
        grid = np.arange(math.floor(min(pouts)), max(pouts) + 0.25, 0.25)
        refusals = []
        for env in (1, 0):
            values = []
            for pout in grid:
                try:
                    values.append(model.imd(pout, env))
                except ModelRefused as error:
                    refusals.append(str(error))
                    break
            if values:
                lower, upper = zip(*values)
                curves[env] = (grid[:len(values)], lower, upper)
        for run in usable:
            try:
                predicted[id(run)] = model.imd(run.figures["pout_dbm"], int(run.param("env", 1)))
            except ModelRefused:
                pass
        model_line = f"The lines are the model's predict at tt, with the coefficients of {model.source}."
        if refusals:
            model_line += f" They end where the model does ({refusals[0]})."
    except ModelMissing as error:
        print(f"imd sweep: no model lines, {error}", file=sys.stderr)
        model_line = f"The plot has no model lines, because {error}."

    # DOCUMENT
    ordered = sorted(runs, key=lambda run: (level_key(run), -int(run.param("env", 1))))
    failed = len(runs) - len(usable)
    caption = f"twotone, tt, extracted core, {date}"
    text = [
        "# Two-tone IMD against level",
        "",
        f"Generated by sweeps/imd.py (make imd-sweep) from the runs in {' and '.join(options.runs)}. Do not edit.",
        "",
        f"These are the two-tone bench's own runs at tt (1.5 V, 27 C) on the extracted core, made on {date}. "
        "The bench drives 1947.5 and 1952.5 MHz from 50 ohm into a 50 ohm load, and each run sets one source "
        "amplitude per tone with injection on (env 1) or off (env 0). The calibrated rows are the bench at its CI "
        "defaults, held at -10 dBm out per tone. Every IM3 figure near compression comes from these transistor runs, not from "
        "the model.",
        "",
        f"{len(usable)} of {len(runs)} runs gave figures" + (f", and {failed} failed." if failed else "."),
        "CPU time is ngspice's total analysis time of each run, with up to four runs at once. The model "
        "column is the model's predict at the run's own output power.",
        "",
        *table(ordered, predicted),
        "",
        "## Slope and compression",
        "",
        *compression_text(series),
        "",
        "## Plot",
        "",
        f"![IM3 against output power]({Path(options.plot).name})",
        "",
        f"The points are the runs above ({caption}). {model_line}",
        "",
    ]
    Path(options.write).write_text("\n".join(text))
    plot(series, curves, options.plot, caption)
    print(f"imd sweep: {len(usable)} of {len(runs)} runs usable, wrote {options.write} and {options.plot}")


if __name__ == "__main__":
    main()
