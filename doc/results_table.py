import argparse
import csv
import json
import re
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


# CONFIGURATION AND PENDING LIST

def rows_of(config):
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    with open(own["include"], "rb") as handle:
        locked = tomllib.load(handle)
    return locked.get("spec", []) + own.get("spec", [])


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


def read_values(path, label=None):
    values = defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            netlist = label if label and record["netlist"] == "schematic" else record["netlist"]
            values[record["row"]].append((float(record["value"]), record["where"], netlist, record["unit"]))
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
        room = margin(row, value)
        room = "" if room is None else f"{room:.4g}"
        if len(found) > 1:
            where = f"{where} (worst of {len(found)})"
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {typical} | {value:.5g} | "
                     f"{where} | {room} | {row.get('unit', '')} | {netlist} | "
                     f"{status_of(row, value, key, pending)} |")
    return lines


def by_corner(config, values):
    lines = ["| row | limit | unit | min | typ | max | " + " | ".join(CORNERS) + " | other runs | netlist |",
             "|---|---|---|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows_of(config):
        found = values.get(row["name"])
        if not found:
            continue
        places = {where: value for value, where, *_ in found}
        cells = [f"{places[corner]:.5g}" if corner in places else "" for corner in CORNERS]
        others = [(value, where) for value, where, *_ in found if where not in CORNERS]
        if len(others) == 1:
            other = f"{others[0][0]:.5g} ({others[0][1]})"
        elif others:
            numbers = [value for value, _ in others]
            other = f"{min(numbers):.5g} to {max(numbers):.5g} ({len(others)} runs)"
        else:
            other = ""
        numbers = [value for value, *_ in found]
        typical = f"{places['tt']:.5g}" if "tt" in places else ""
        lines.append(f"| {row['name']} | {limit_text(row)} | {found[0][3]} | {min(numbers):.5g} | {typical} | "
                     f"{max(numbers):.5g} | " + " | ".join(cells) + f" | {other} | {found[0][2]} |")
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
    options = parser.parse_args()

    if options.goals:
        lines = goals(Path(options.run) / "report.json")
    elif options.by_corner:
        lines = by_corner(options.config, read_values(Path(options.run) / "spec" / "values.csv",
                                                      netlist_label(options.run)))
    else:
        values = read_values(Path(options.run) / "spec" / "values.csv", netlist_label(options.run))
        lines = results(options.config, values, pending_keys(options.pending), options.prefix)
    if not options.write:
        print("\n".join(lines))
    for path in options.write:
        replace_between(path, options.tag, lines)


if __name__ == "__main__":
    main()
