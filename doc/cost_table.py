import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from results_table import replace_between

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
COMMAND_TIME = re.compile(r"^# (?:[a-z]+ )?CPU ([0-9.eE+-]+) s", re.M)


def bench_times(run):
    """CPU seconds of each run of each bench, from the analysis time its log prints last.

    A command bench prints the CPU time of all its tools' runs instead (the model its
    ngspice runs, the register's benches Icarus, the flow every tool it starts)."""
    times = defaultdict(list)
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is not a signoff run folder")
    logs = [(log, TIME) for log in spec.glob("*/*/run.log")]
    logs += [(log, COMMAND_TIME) for log in spec.glob("*/*/command.log")]
    for log, pattern in sorted(logs):
        found = pattern.findall(log.read_text(errors="replace"))
        times[log.parent.parent.name].append(float(found[-1]) if found else None)
    if not times:
        raise SystemExit(f"no run.log under {spec}")
    return times


def table(runs):
    lines = ["| bench | runs | CPU minutes a run, mean | most | total CPU minutes |", "|---|---|---|---|---|"]
    total = 0.0
    seen = set()
    for run in runs:
        for bench, values in sorted(bench_times(run).items()):
            name = f"{bench} ({Path(run).name})" if bench in seen else bench
            seen.add(bench)
            known = [value for value in values if value is not None]
            missing = len(values) - len(known)
            if not known:
                lines.append(f"| {name} | {len(values)} | not printed | | |")
                continue
            minutes = sum(known) / 60
            total += minutes
            note = f" ({missing} runs printed no time)" if missing else ""
            lines.append(f"| {name} | {len(values)}{note} | {minutes / len(known):.2f} | "
                         f"{max(known) / 60:.2f} | {minutes:.1f} |")
    lines.append(f"| all | | | | {total:.1f} |")
    return lines


def whole_run(path):
    """One line from GNU time's "%e %U %S" (real, user and system seconds) around the CI run."""
    fields = Path(path).read_text().split()
    try:
        real, user, system = (float(field) for field in fields[-3:])
    except ValueError:
        raise SystemExit(f"{path} does not end in the real, user and system seconds of GNU time")
    return [f"The whole CI run took {real / 60:.1f} minutes of real time and "
            f"{(user + system) / 60:.1f} CPU minutes (user and system time of `.ci/run` under GNU time, "
            "every run of every configuration, the faults and the tests); "
            f"spread over 2 cores, that CPU time is {(user + system) / 120:.0f} minutes of real time.", ""]


def main():
    parser = argparse.ArgumentParser(description="CPU minutes per bench from the logs of signoff runs")
    parser.add_argument("runs", nargs="+", help="signoff run folders, such as build/signoff/joltra")
    parser.add_argument("--write", help="a file with a marked cost block to replace; stdout if none")
    parser.add_argument("--time", help="GNU time's real, user and system seconds of the whole CI run")
    options = parser.parse_args()
    lines = (whole_run(options.time) if options.time else []) + table(options.runs)
    if options.write:
        replace_between(options.write, "cost", lines, "doc/cost_table.py")
    else:
        print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
