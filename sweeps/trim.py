import argparse
import math
import re
import sys
from pathlib import Path

from sweeps import depth
from sweeps import runs as sweep

FIGURE = re.compile(r"^(trim_\w+) = (\S+)\s*$", re.M)
SPLIT_BOUND_DB = 0.75
NEIGHBOUR_BOUND_DB = 0.5
SAMPLES_CHECKED = 2


def parse(argv):
    if argv and argv[0] == "neighbours":
        parser = argparse.ArgumentParser(prog="python3 -m sweeps.trim neighbours")
        parser.add_argument("command")
        parser.add_argument("folder", help="signoff sim folder of two-tone runs with the search")
        parser.add_argument("--case", help="only the run of this corner")
        parser.add_argument("--worst", type=int, help="only this many runs with the largest split")
        parser.add_argument("--last-sample", action="store_true",
                            help="print the highest sample number among those runs, not their codes")
        return parser.parse_args(argv)
    parser = argparse.ArgumentParser(prog="python3 -m sweeps.trim")
    parser.add_argument("--target-runs", required=True,
                        help="signoff sim folder of two-tone runs at 27 C, nominal supplies and code 1000, env 1 and 0")
    parser.add_argument("--target-trim", required=True, help="trim bench runs at the same corners and conditions")
    parser.add_argument("--check-runs", required=True, nargs="+",
                        help="signoff sim folders of two-tone runs at 27 C at the chosen codes and their neighbours")
    parser.add_argument("--commit", help="commit of the checkout the runs were made from, where it is not the folder's")
    parser.add_argument("--write", help="markdown file to write")
    return parser.parse_args(argv)


# READING

def log_figures(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise sweep.SweepError(f"{folder}: no run.log")
    figures = {}
    for name, value in FIGURE.findall(log.read_text(errors="replace")):
        try:
            figures[name] = float(value)
        except ValueError:
            raise sweep.SweepError(f"{folder}: {name} = {value} is no number")
    return figures


def process(name):
    """Process corner of a run folder's name (tt, ss_cold, ff_cold_temp_27 ... give tt, ss, ff)."""
    return name.split("_")[0]


def trim_phases(folder):
    root = Path(folder) / "spec" / "trim"
    if not root.is_dir():
        raise sweep.SweepError(f"{folder}: no trim runs")
    phases = {}
    for run in sorted(root.iterdir()):
        figures = log_figures(run)
        if "trim_phase_1000_deg" not in figures:
            raise sweep.SweepError(f"{run}: no trim_phase_1000_deg")
        phases[process(run.name)] = figures["trim_phase_1000_deg"]
    return phases


def code_of(run):
    figures = log_figures(run.folder)
    if "trim_code" not in figures:
        raise sweep.SweepError(f"{run.folder}: run.log has no trim_code")
    return int(figures["trim_code"])


# TARGET

def targets(options):
    pairs = depth.pairs([options.target_runs])
    phases = trim_phases(options.target_trim)
    rows = []
    for key, slot in pairs.items():
        name = process(key)
        if name not in phases:
            raise sweep.SweepError(f"no trim run for {key}")
        if code_of(slot["on"]) != 8:
            raise sweep.SweepError(f"{slot['on'].folder}: the target runs must keep code 1000")
        diagnosis = depth.diagnose(slot["on"], slot["off"])
        rows.append({"case": key, "process": name, "phase": phases[name], "on": slot["on"], "off": slot["off"],
                     **diagnosis, "target": phases[name] - diagnosis["theta_deg"]})
    return rows


# SEARCH CHECK

def worse_imr3(run):
    return min(-run.figures["im3l_dbc"], -run.figures["im3u_dbc"])


def case_name(run):
    return re.sub(r"_?trim_\d+(\.0)?|_?search_0(\.0)?|_?env_1(\.0)?", "", run.folder.name)


def neighbours(options):
    """Codes next to the chosen ones, for the runs that the search check needs."""
    chosen = [run for run in sweep.find_runs(options.folder)
              if run.param("search", 1.0) != 0.0 and run.param("env", 1.0) != 0.0]
    if options.case:
        chosen = [run for run in chosen if case_name(run).startswith(options.case)]
    for run in chosen:
        if not run.ok:
            raise sweep.SweepError(f"{run.folder}: {run.failure}")
    if options.worst:
        chosen = sorted(chosen, key=lambda run: -run.figures["im3_asym_db"])[:options.worst]
    if not chosen:
        raise sweep.SweepError(f"{options.folder}: no run with the search")
    if getattr(options, "last_sample", False):
        numbers = [re.search(r"_sample_(\d+)", run.folder.name) for run in chosen]
        if not all(numbers):
            raise sweep.SweepError(f"{options.folder}: a run without a sample number")
        return str(max(int(number[1]) for number in numbers))
    codes = sorted({other for run in chosen for other in (code_of(run) - 1, code_of(run) + 1) if 0 <= other <= 15})
    return ",".join(str(code) for code in codes)


def checks(options):
    cases = {}
    for folder in options.check_runs:
        for run in sweep.find_runs(folder):
            if run.param("env", 1.0) == 0.0:
                continue
            if not run.ok:
                raise sweep.SweepError(f"{run.folder}: {run.failure}")
            slot = cases.setdefault(case_name(run), {})
            code = code_of(run)
            searched = run.param("search", 1.0) != 0.0
            if searched or code not in slot:
                slot[code] = run
    def split_of(name):
        return max((run.figures["im3_asym_db"] for run in cases[name].values() if run.param("search", 1.0) != 0.0),
                   default=-math.inf)

    samples = sorted((name for name in cases if "_sample_" in name), key=split_of, reverse=True)
    left_out = set(samples[SAMPLES_CHECKED:])
    rows = []
    for name, runs in sorted(cases.items()):
        if name in left_out or all(run.param("search", 1.0) != 0.0 for run in runs.values()):
            continue
        chosen = [run for run in runs.values() if run.param("search", 1.0) != 0.0]
        if len(chosen) != 1:
            raise sweep.SweepError(f"{name}: {len(chosen)} runs with the search, one expected")
        code = code_of(chosen[0])
        missing = [other for other in (code - 1, code + 1) if 0 <= other <= 15 and other not in runs]
        if missing:
            raise sweep.SweepError(f"{name}: no run at code {missing[0]}")
        neighbours = [runs[other] for other in (code - 1, code + 1) if 0 <= other <= 15]
        best = max((worse_imr3(run) - worse_imr3(chosen[0]) for run in neighbours), default=-math.inf)
        split = chosen[0].figures["im3_asym_db"]
        rows.append({"case": name, "code": code, "runs": runs, "split": split, "better": best,
                     "ok": split <= SPLIT_BOUND_DB and best <= NEIGHBOUR_BOUND_DB})
    return rows


# REPORT

def report(options):
    target_rows = targets(options)
    check_rows = checks(options)
    lines = [
        "<!-- generated by sweeps/trim.py (make trim-study); do not edit -->",
        "# Trim target and search check",
        "",
        f"Two-tone runs at 27 C, VDD 1.5 V and VDDD 1.2 V with the code held at 1000, injection on and off, "
        f"and the trim bench at the same conditions (twotone and trim, extracted core, commit "
        f"{options.commit or depth.commit(options.target_runs)}, {sweep.run_date([row['on'] for row in target_rows])}), from "
        f"`{options.target_runs}` and `{options.target_trim}`. The target is the path's phase at QA's vbe "
        f"at code 1000 less theta, the phase at which theta would be zero.",
        "",
        "| process | IMR3 on (dBc) | asym on (dB) | IMR3 off (dBc) | r | theta (deg) | gamma (deg) "
        "| phase at 1000 (deg) | target (deg) |",
        "|" + "---|" * 9,
    ]
    for row in target_rows:
        lines.append(
            f"| {row['process']} | {row['on'].figures['imr3_dbc']:.2f} | {row['on'].figures['im3_asym_db']:.2f} "
            f"| {row['off'].figures['imr3_dbc']:.2f} | {row['r']:.3f} | {row['theta_deg']:.2f} "
            f"| {row['gamma_deg']:.1f} | {row['phase']:.2f} | {row['target']:.2f} |")
    spread = max(row["target"] for row in target_rows) - min(row["target"] for row in target_rows)
    lines += [
        "",
        f"The target spans {spread:.2f} degrees over the processes.",
        "",
        f"Two-tone runs at 27 C and nominal supplies at the code that the search chose and at both neighbours "
        f"(twotone, extracted core, from {', '.join(f'`{folder}`' for folder in options.check_runs)}). The chosen code must split the sidebands by "
        f"at most {SPLIT_BOUND_DB:g} dB, and neither neighbour may give more than {NEIGHBOUR_BOUND_DB:g} dB "
        f"better worse-sideband IMR3.",
        "",
        "| case | code | IMR3 (dBc), code below | chosen | code above | split at the code (dB) "
        "| best neighbour's gain (dB) | holds |",
        "|" + "---|" * 8,
    ]
    for row in check_rows:
        cells = []
        for other in (row["code"] - 1, row["code"], row["code"] + 1):
            run = row["runs"].get(other)
            cells.append(f"{worse_imr3(run):.2f} (split {run.figures['im3_asym_db']:.2f})" if run else "none")
        lines.append(f"| {row['case']} | {row['code']:04b} | {' | '.join(cells)} | {row['split']:.2f} "
                     f"| {row['better']:+.2f} | {'yes' if row['ok'] else 'no'} |")
    failing = [row["case"] for row in check_rows if not row["ok"]]
    lines += ["", "Every case holds." if not failing else "Not holding: " + ", ".join(failing) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    try:
        if getattr(options, "command", None) == "neighbours":
            print(neighbours(options))
            return 0
        text = report(options)
    except sweep.SweepError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    if options.write:
        Path(options.write).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
