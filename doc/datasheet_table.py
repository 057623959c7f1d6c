import argparse
import csv
from collections import defaultdict

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    options = parser.parse_args()

    # ROW BY PLACE
    table = defaultdict(dict)
    units, netlists, order = {}, {}, []
    with open(options.values, newline="") as handle:
        for record in csv.DictReader(handle):
            row = record["row"]
            if row not in order:
                order.append(row)
            table[row][record["where"]] = float(record["value"])
            units[row] = record["unit"]
            netlists[row] = record["netlist"]

    # CORNER COLUMNS, with mismatch and other conditions as a range
    print("| row | unit | " + " | ".join(CORNERS) + " | other runs | netlist |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for row in order:
        places = table[row]
        cells = [f"{places[corner]:.5g}" if corner in places else "" for corner in CORNERS]
        others = {where: value for where, value in places.items() if where not in CORNERS}
        if len(others) == 1:
            (where, value), = others.items()
            other = f"{value:.5g} ({where})"
        elif others:
            other = f"{min(others.values()):.5g} to {max(others.values()):.5g} ({len(others)} runs)"
        else:
            other = ""
        print(f"| {row} | {units[row]} | " + " | ".join(cells) + f" | {other} | {netlists[row]} |")


if __name__ == "__main__":
    main()
