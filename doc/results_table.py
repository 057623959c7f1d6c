import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import tomllib
from collections import defaultdict
from datetime import datetime, timezone
from pathlib import Path

SOURCES = {"layout": "extracted layout"}


# CONFIGURATION AND PENDING LIST

def tables_of(config, key):
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    if "include" not in own:
        return own.get(key, [])
    with open(own["include"], "rb") as handle:
        locked = tomllib.load(handle)
    return locked.get(key, []) + own.get(key, [])


def rows_of(config):
    return tables_of(config, "spec")


def goals_of(config):
    return tables_of(config, "goal")


def corners_of(config):
    return [corner["name"] for corner in tables_of(config, "corner")]


def pending_keys(path):
    keys = set()
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                keys.add(line.split()[0])
    return keys


def netlist_label(run):
    # signoff labels a run of kind models "schematic" even where a listed cell is
    # simulated from its extraction, so the cells file of the run is read instead
    core = Path(run) / "netlists" / "jt_core.spice"
    if core.is_file() and "extracted" in core.read_text().split("\n", 1)[0]:
        return "extracted core"
    return None


COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_values(path, label=None):
    values = defaultdict(list)
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}")
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise SystemExit(f"{path} has columns {reader.fieldnames}, not {COLUMNS}")
        for number, record in enumerate(reader, start=2):
            if None in record or None in record.values() or not record["row"] or not record["where"]:
                raise SystemExit(f"{path} line {number} is garbled")
            try:
                value = float(record["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SystemExit(f"{path} line {number} has no finite number in its value column")
            netlist = label if label and record["netlist"] == "schematic" else record["netlist"]
            values[record["row"]].append((value, record["where"], netlist, record["unit"]))
    if not values:
        raise SystemExit(f"{path} holds no figures")
    return values


# FORMATTING

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if row.get("stretch"):
        parts.append("stretch")
    return ", ".join(parts) or "printed"


def margin(row, value):
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def worst(row, found):
    # A 3 sigma row holds mean - 3 sigma and mean + 3 sigma of each corner
    if "min" in row or "max" in row:
        return min(found, key=lambda item: margin(row, item[0]))
    return found[0]


def status_of(row, value, key, pending):
    missed = margin(row, value) is not None and margin(row, value) < 0
    if not missed:
        return "met" if ("min" in row or "max" in row) else "printed"
    if key in pending:
        return "missed, pending"
    return "missed (stretch)" if row.get("stretch") else "missed"


# TABLES

def results(config, values, pending, prefix):
    lines = ["| row | bench.figure | limit | tt | worst | where | margin | unit | netlist | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows_of(config):
        key = f"{prefix}:spec:{row['name']}"
        found = values.get(row["name"])
        if not found:
            status = "pending" if key in pending else "not run"
            lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | | | | | "
                         f"{row.get('unit', '')} | | {status} |")
            continue
        typical = next((f"{value:.5g}" for value, where, *_ in found if where == "tt"), "")
        value, where, netlist, _ = worst(row, found)
        netlist = netlist_of(row, netlist)
        room = margin(row, value)
        room = "" if room is None else f"{room:.4g}"
        if len(found) > 1:
            where = f"{where} (worst of {len(found)})"
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {typical} | {value:.5g} | "
                     f"{where} | {room} | {row.get('unit', '')} | {netlist} | "
                     f"{status_of(row, value, key, pending)} |")
    return lines


def by_corner(config, values):
    corners = corners_of(config)
    lines = ["| row | unit | " + " | ".join(corners) + " | other runs |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows_of(config):
        found = values.get(row["name"])
        if not found:
            continue
        places = {where: value for value, where, *_ in found}
        cells = [f"{places[corner]:.5g}" if corner in places else "" for corner in corners]
        others = [(value, where) for value, where, *_ in found if where not in corners]
        spreads = spread(row, found)
        if spreads:
            other = "; ".join(f"{place}: {mean:.5g} +/- {three:.3g}" for place, (mean, three) in spreads.items())
        elif len(others) == 1:
            other = f"{others[0][0]:.5g} ({others[0][1]})"
        elif others:
            numbers = [value for value, _ in others]
            other = f"{min(numbers):.5g} to {max(numbers):.5g} ({len(others)} runs)"
        else:
            other = ""
        lines.append(f"| {row['name']} | {found[0][3]} | " + " | ".join(cells) + f" | {other} |")
    return lines


def trim_codes(values):
    """The code that each two-tone run's search chose, beside that run's sidebands."""
    codes = values.get("trim_code", []) + values.get("trim_code_mm", [])
    if not codes:
        raise SystemExit("the run has no trim_code figures")
    split = {where: value for value, where, *_ in values.get("im3_asym", []) + values.get("im3_asym_mm", [])}
    imr3 = {where: value for value, where, *_ in values.get("imr3", []) + values.get("imr3_mm", [])}
    lines = ["| run | code | TRIM3..TRIM0 | im3_asym (dB) | IMR3 (dBc) |", "|---|---|---|---|---|"]
    for value, where, *_ in codes:
        if value != int(value) or not 0 <= value <= 15:
            raise SystemExit(f"trim_code {value:g} at {where} is no 4-bit code")
        asym = f"{split[where]:.3f}" if where in split else ""
        level = f"{imr3[where]:.2f}" if where in imr3 else ""
        lines.append(f"| {where} | {int(value)} | {int(value):04b} | {asym} | {level} |")
    return lines


FLOW_FIGURES = [
    ("drc_violations", "violations left after detailed route", ""),
    ("setup_slack_slow_ns", "setup slack, slow (recovery included)", "ns"),
    ("hold_slack_slow_ns", "hold slack, slow (removal included)", "ns"),
    ("recovery_slack_slow_ns", "RST_N recovery slack, slow", "ns"),
    ("removal_slack_slow_ns", "RST_N removal slack, slow", "ns"),
    ("setup_slack_fast_ns", "setup slack, fast (recovery included)", "ns"),
    ("hold_slack_fast_ns", "hold slack, fast (removal included)", "ns"),
    ("recovery_slack_fast_ns", "RST_N recovery slack, fast", "ns"),
    ("removal_slack_fast_ns", "RST_N removal slack, fast", "ns"),
    ("gate_failures", "gate-level bench mismatches, slow and fast delays", ""),
    ("gate_checks", "gate-level bench comparisons, slow and fast delays", ""),
    ("gate_unknown_outputs", "gate-level X or Z after reset, slow and fast delays", ""),
]


def trim_flow(run):
    """The trim register's flow figures as its command bench printed them."""
    logs = sorted((Path(run) / "spec" / "trim_flow").glob("*/command.log"))
    if len(logs) != 1:
        raise SystemExit(f"{run} has {len(logs)} trim_flow runs, not one")
    printed = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = re.fullmatch(r"([a-z_]+) = (-?[0-9.]+)", line.strip())
        if match:
            printed[match.group(1)] = float(match.group(2))
    lines = ["| figure | value | unit |", "|---|---|---|"]
    for name, label, unit in FLOW_FIGURES:
        if name not in printed:
            raise SystemExit(f"{logs[0]} prints no {name}")
        lines.append(f"| {label} | {printed[name]:g} | {unit} |")
    return lines


def goals(report):
    data = json.loads(Path(report).read_text())
    check = data.get("checks", {}).get("goals")
    if not check or not check.get("items"):
        raise SystemExit(f"{report} has no goals check")
    lines = ["| goal | figure and bound | status |", "|---|---|---|"]
    for item in check["items"]:
        text = item.get("text", "").split(";")[0]
        status = item["status"]
        if "pending" in item:
            status = {"fail": "missed, pending", "error": "no figure, pending"}.get(status, status)
        lines.append(f"| {item['name']} | {text} | {status} |")
    return lines


# RUN AND SOURCE

# Files whose change can move a figure, against the working tree of this checkout
WATCHED = [f":(top){path}" for path in ("benches", "spice", "layout", "joltra", "signoff", "tests/faults")]
WATCHED.append(":(top,exclude)signoff/pending")


def git(folder, *arguments):
    try:
        done = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
    except OSError:
        return None
    return done.stdout.strip() if done.returncode == 0 else None


def run_commit(run, strict=False):
    """The commit of the checkout that holds a run folder, or "unknown"."""
    commit = git(run, "rev-parse", "--short", "HEAD")
    reason = None
    if commit is None:
        reason = f"{run} is not inside a git checkout"
    else:
        # A checkout that moved on after the run no longer tells which commit was run
        committed = int(git(run, "log", "-1", "--format=%ct"))
        values = Path(run) / "spec" / "values.csv"
        if values.is_file() and committed > values.stat().st_mtime:
            reason = f"the checkout of {run} is at commit {commit}, made after the run"
    if reason:
        if strict:
            raise SystemExit(f"{reason}, so the commit of its run is unknown")
        return "unknown"
    changed = git(run, "status", "--porcelain", "--untracked-files=no", "--", *WATCHED)
    return f"{commit} with local changes" if changed else commit


def changed_since(commit):
    if commit == "unknown" or git(".", "cat-file", "-e", f"{commit}^{{commit}}") is None:
        return None
    found = git(".", "diff", "--name-only", commit, "--", *WATCHED)
    return None if found is None else found.split()


def run_note(run, core_run=None, strict=False, others=()):
    parts = []
    for folder in [run] + ([core_run] if core_run else []) + list(others):
        report = Path(folder) / "report.json"
        try:
            data = json.loads(report.read_text())
        except (OSError, ValueError):
            raise SystemExit(f"{report} is missing or garbled")
        place = git(folder, "rev-parse", "--show-prefix")
        place = place.rstrip("/") if place else Path(folder).name
        date = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).date()
        commit = run_commit(folder, strict)
        parts.append((place, commit, data.get("verdict", "unknown"), date))
    runs = [f"{place} (commit {commit}, SIGNOFF {verdict}, {date})" for place, commit, verdict, date in parts]
    runs = runs[0] if len(runs) == 1 else ", ".join(runs[:-1]) + " and " + runs[-1]
    lines = [f"These figures come from the signoff run folder{'s' if len(parts) > 1 else ''} {runs}."]
    commit = parts[0][1].split()[0]
    changed = changed_since(commit)
    if commit == "unknown":
        lines.append("The run's commit is unknown, so the files that changed since cannot be listed.")
    elif changed is None:
        lines.append(f"Commit {commit} is not in this checkout's history, so the files that changed since "
                     "cannot be listed.")
    elif changed:
        lines.append(f"Since commit {commit}, these files that can move a figure have changed: "
                     + ", ".join(f"`{name}`" for name in changed) + ".")
    else:
        lines.append(f"No bench, circuit, layout, measurement or configuration has changed since commit {commit}.")
    return lines


def bench_of(row):
    return row["figure"].split(".")[0]


# signoff labels the figures of a command bench "configured"
COMMAND_NETLISTS = {"trim_rtl": "RTL", "trim_flow": "routed netlist"}


def netlist_of(row, netlist):
    return COMMAND_NETLISTS.get(bench_of(row), netlist) if netlist == "configured" else netlist


def source_of(row, found):
    if bench_of(row) == "model":
        return "model"
    return ", ".join(sorted({SOURCES.get(netlist, netlist) for netlist in
                             (netlist_of(row, netlist) for _, _, netlist, _ in found)}))


# SAMPLED ROWS

def spread(row, found):
    """Mean and 3 sigma at each place that a sampled row draws its samples."""
    if not row.get("samples") or not found:
        return None
    groups = defaultdict(list)
    statistic = row.get("statistic")
    for value, where, *_ in found:
        groups[where.split(",")[0] if statistic else where.split(" sample ")[0]].append(value)
    spreads = {}
    for place, numbers in groups.items():
        if statistic == "3sigma":
            # signoff prints mean - 3 sigma and mean + 3 sigma as two figures of one place
            if len(numbers) != 2:
                raise SystemExit(f"row {row['name']} has {len(numbers)} figures at {place}, "
                                 "not mean - 3 sigma and mean + 3 sigma")
            low, high = sorted(numbers)
            spreads[place] = ((low + high) / 2, (high - low) / 2)
        elif statistic:
            raise SystemExit(f"row {row['name']}: the statistic {statistic} has no datasheet form")
        else:
            if len(numbers) < 2:
                raise SystemExit(f"row {row['name']} has {len(numbers)} sample at {place}, too few for a sigma")
            spreads[place] = (statistics.mean(numbers), 3 * statistics.stdev(numbers))
    return spreads


# DATASHEET

def conditions(row, corners):
    places = row.get("corners") or (["tt"] if row.get("samples") else corners)
    text = "every corner" if places == corners and len(corners) > 1 else ", ".join(places)
    for name, value in row.get("at", {}).items():
        text += f", {value:g} C" if name == "temp" else f", {name} = {value}"
    if row.get("samples"):
        text += f", {row['samples']} samples" + (" each" if len(places) > 1 else "")
    return text


def figure_line(row, found, corners, commit, status):
    unit = row.get("unit", "")
    cells = [row["name"], row.get("about", ""), conditions(row, corners), limit_text(row)]
    if not found:
        source = "model" if bench_of(row) == "model" else ""
        cells += ["", "not run", "", "", "", unit, source, f"{bench_of(row)}, not run", "not run"]
        return "| " + " | ".join(cells) + " |"

    numbers = [value for value, *_ in found]
    spreads = spread(row, found)
    places = {where: value for value, where, *_ in found}
    sampled_tt = [mean for place, (mean, _) in (spreads or {}).items() if place.split()[0] == "tt"]
    if "tt" in places:
        typical = f"{places['tt']:.5g}"
    elif len(found) == 1:
        typical = f"{numbers[0]:.5g}"
    elif sampled_tt and len(spreads) > 1:
        typical = f"{sampled_tt[0]:.5g}"
    else:
        typical = ""
    low, high = (f"{min(numbers):.5g}", f"{max(numbers):.5g}") if len(found) > 1 else ("", "")

    mean = three = ""
    if spreads:
        place = worst(row, found)[1]
        place = place.split(",")[0] if row.get("statistic") else place.split(" sample ")[0]
        mean, three = spreads[place]
        where = f" ({place.split()[0]})" if len(spreads) > 1 else ""
        mean, three = f"{mean:.5g}{where}", f"{three:.3g}"
    cells += [low, typical, high, mean, three, unit, source_of(row, found), f"{bench_of(row)}, {commit}", status]
    return "| " + " | ".join(cells) + " |"


def figures(configs, pending_path, strict=False):
    """configs: (configuration, run folder, prefix) for each run, the IP's first."""
    lines = ["| row | parameter | conditions | limit | min | typ | max | mean | 3 sigma | unit | source | run "
             "| status |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    pending = pending_keys(pending_path)
    for config, run, prefix in configs:
        values = read_values(Path(run) / "spec" / "values.csv", netlist_label(run))
        commit = run_commit(run, strict)
        corners = corners_of(config)
        for row in rows_of(config):
            found = values.get(row["name"])
            key = f"{prefix}:spec:{row['name']}"
            if found:
                status = status_of(row, worst(row, found)[0], key, pending)
            else:
                status = "not run"
            lines.append(figure_line(row, found, corners, commit, status))
    return lines


def goal_figures(configs, strict=False):
    """configs: (configuration, run folder) for each run, the IP's first."""
    lines = ["| goal | from | limit | figure | source | run | status |", "|---|---|---|---|---|---|---|"]
    for config, run in configs:
        lines += goal_lines(config, run, strict)
    return lines


def goal_lines(config, run, strict=False):
    report = Path(run) / "report.json"
    try:
        data = json.loads(report.read_text())
    except (OSError, ValueError):
        raise SystemExit(f"{report} is missing or garbled")
    items = {item["name"]: item for item in data.get("checks", {}).get("goals", {}).get("items", [])}
    measured = data.get("figures", {})
    values = read_values(Path(run) / "spec" / "values.csv", netlist_label(run))
    rows = {row["name"]: row for row in rows_of(config)}
    commit = run_commit(run, strict)

    lines = []
    for goal in goals_of(config):
        name = goal["figure"]
        used = [rows[row] for row in dict.fromkeys(re.findall(r"spec\.(\w+)", goal["value"]))]
        sources = ", ".join(dict.fromkeys(source_of(row, values.get(row["name"], [])) or "not run" for row in used))
        benches = " and ".join(dict.fromkeys(bench_of(row) for row in used))
        value = measured.get(name)
        item = items.get(name)
        if item:
            status = {"pass": "met", "fail": "missed", "error": "not run"}.get(item["status"], item["status"])
            if "pending" in item:
                status += ", pending"
        else:
            status = "printed" if value is not None else "not run"
        figure = f"{value:.5g}" if value is not None else "not run"
        lines.append(f"| {name} | {goal['value'].replace('spec.', '')} | {limit_text(goal)} | {figure} | "
                     f"{sources} | {benches}, {commit} | {status} |")
    return lines


def replace_between(path, tag, lines, generator="doc/results_table.py"):
    text = Path(path).read_text()
    begin, end = f"<!-- {tag} begin -->", f"<!-- {tag} end -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{path} has no {begin} ... {end} block")
    block = "\n".join([begin, f"<!-- generated by {generator}; do not edit -->", *lines, end])
    Path(path).write_text(pattern.sub(lambda _: block, text))


def main():
    parser = argparse.ArgumentParser(description="Results tables from the spec/values.csv of a signoff run")
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/joltra")
    parser.add_argument("--config", default="signoff/joltra.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--prefix", default="joltra", help="the configuration's name in pending keys")
    parser.add_argument("--tag", default="results", help="the marked block to replace in --write files")
    parser.add_argument("--write", nargs="*", default=[], help="README.md or doc/datasheet.md; stdout if none")
    parser.add_argument("--by-corner", action="store_true", help="every row's figure at each corner")
    parser.add_argument("--goals", action="store_true", help="the goals of the run's report.json")
    parser.add_argument("--run-note", action="store_true", help="the runs' commits and what changed since")
    parser.add_argument("--datasheet", action="store_true",
                        help="the datasheet's run, figures, goals and by-corner blocks")
    parser.add_argument("--core-run", help="the drawn core's signoff run folder, such as build/signoff/core")
    parser.add_argument("--core-config", default="signoff/core.toml")
    parser.add_argument("--schematic-run",
                        help="the schematic core's signoff run folder, such as build/signoff/schematic")
    parser.add_argument("--schematic-config", default="signoff/schematic.toml")
    parser.add_argument("--strict", action="store_true", help="fail where a run's commit is unknown")
    options = parser.parse_args()

    if options.datasheet:
        configs = [(options.config, options.run, options.prefix)]
        goal_configs = [(options.config, options.run)]
        if options.schematic_run:
            configs.append((options.schematic_config, options.schematic_run, "schematic"))
            goal_configs.append((options.schematic_config, options.schematic_run))
        if options.core_run:
            configs.append((options.core_config, options.core_run, "core"))
        values = read_values(Path(options.run) / "spec" / "values.csv", netlist_label(options.run))
        others = [options.schematic_run] if options.schematic_run else []
        blocks = {
            "run": run_note(options.run, options.core_run, options.strict, others),
            "figures": figures(configs, options.pending, options.strict),
            "goal-figures": goal_figures(goal_configs, options.strict),
            "by-corner": by_corner(options.config, values),
            "trim-codes": trim_codes(values),
            "trim-flow": trim_flow(options.run),
        }
    elif options.run_note:
        others = [options.schematic_run] if options.schematic_run else []
        blocks = {options.tag: run_note(options.run, options.core_run, options.strict, others)}
    elif options.goals:
        blocks = {options.tag: goals(Path(options.run) / "report.json")}
    elif options.by_corner:
        blocks = {options.tag: by_corner(options.config, read_values(Path(options.run) / "spec" / "values.csv",
                                                                     netlist_label(options.run)))}
    else:
        values = read_values(Path(options.run) / "spec" / "values.csv", netlist_label(options.run))
        blocks = {options.tag: results(options.config, values, pending_keys(options.pending), options.prefix)}

    if not options.write:
        print("\n\n".join("\n".join(lines) for lines in blocks.values()))
    for path in options.write:
        for tag, lines in blocks.items():
            replace_between(path, tag, lines)


if __name__ == "__main__":
    main()
