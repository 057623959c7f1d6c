import argparse
import csv
import tomllib
from collections import defaultdict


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


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def by_corner(values):
    print("| row | unit | " + " | ".join(CORNERS) + " | other runs | netlist |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for row, found in values.items():
        places = {where: value for value, where, *_ in found}
        cells = [f"{places[corner]:.5g}" if corner in places else "" for corner in CORNERS]
        others = [value for value, where, *_ in found if where not in CORNERS]
        if len(others) == 1:
            other = next(f"{value:.5g} ({where})" for value, where, *_ in found if where not in CORNERS)
        elif others:
            other = f"{min(others):.5g} to {max(others):.5g} ({len(others)} runs)"
        else:
            other = ""
        print(f"| {row} | {found[0][3]} | " + " | ".join(cells) + f" | {other} | {found[0][2]} |")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if row.get("stretch"):
        parts.append("stretch")
    return ", ".join(parts) or "printed"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/joltra.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--by-corner", action="store_true", help="every row's figure at each corner")
    options = parser.parse_args()

    # VALUES BY ROW
    values = defaultdict(list)
    with open(options.values, newline="") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]].append((float(record["value"]), record["where"], record["netlist"], record["unit"]))
    if options.by_corner:
        by_corner(values)
        return
    pending = pending_keys(options.pending)

    # WORST PLACE OF EACH ROW
    print("| row | bench.figure | limit | worst | unit | where | netlist | status |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows_of(options.config):
        found = values.get(row["name"])
        if not found:
            status = "pending" if f"joltra:spec:{row['name']}" in pending else "not run"
            print(f"| {row['name']} | {row['figure']} | {limit_text(row)} | | {row.get('unit', '')} | | | {status} |")
            continue
        # A 3 sigma row holds mean - 3 sigma and mean + 3 sigma of each corner
        if "min" in row and "max" in row:
            value, where, netlist, _ = min(found, key=lambda item: min(item[0] - row["min"], row["max"] - item[0]))
        elif "min" in row:
            value, where, netlist, _ = min(found)
        else:
            value, where, netlist, _ = max(found)
        missed = ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])
        if not missed:
            status = "met" if ("min" in row or "max" in row) else "printed"
        elif f"joltra:spec:{row['name']}" in pending:
            status = "missed, pending"
        elif row.get("stretch"):
            status = "missed (stretch)"
        else:
            status = "missed"
        if len(found) > 1:
            where = f"{where} (worst of {len(found)})"
        print(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {value:.5g} | "
              f"{row.get('unit', '')} | {where} | {netlist} | {status} |")


if __name__ == "__main__":
    main()
