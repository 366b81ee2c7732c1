"""README results table from a sign-off run's spec/values.csv and report.json (make results)."""

import argparse
import csv
import json
import sys
from collections import defaultdict

from figures import mean_sigma

CORNERS = ["tt", "ss_cold", "ff_hot"]


def table(run):
    with open(f"{run}/spec/values.csv", newline="") as handle:
        lines = list(csv.DictReader(handle))
    with open(f"{run}/report.json") as handle:
        items = {item["name"]: item for item in json.load(handle)["checks"]["spec"]["items"]}
    if not lines:
        raise ValueError(f"no values in {run}/spec/values.csv")

    rows = defaultdict(lambda: defaultdict(list))
    units, kinds = {}, defaultdict(set)
    for line in lines:
        corner = line["where"].split()[0]
        if corner not in CORNERS:
            raise ValueError(f"unknown corner in {line['where']}")
        rows[line["row"]][corner].append((line["where"], float(line["value"])))
        units[line["row"]] = line["unit"]
        kinds[line["row"]].add(line["netlist"])

    out = ["| row | " + " | ".join(CORNERS) + " | netlist | status |", "|---|" + "---|" * (len(CORNERS) + 2)]
    for name, corners in rows.items():
        cells = []
        for corner in CORNERS:
            values = corners.get(corner, [])
            sampled = [value for where, value in values if " sample " in where]
            plain = [value for where, value in values if " sample " not in where]
            text = ", ".join(f"{value:.4g}" for value in plain)
            if len(sampled) > 1:
                mean, sigma = mean_sigma(sampled)
                text += (" " if text else "") + (f"({len(sampled)} samples: mean {mean:.3g},"
                                                 f" σ {sigma:.3g}, worst {max(sampled, key=abs):.4g})")
            cells.append(text)
        status = items.get(name, {}).get("status", "not judged")
        out.append(f"| {name} ({units[name]}) | " + " | ".join(cells) + f" | {', '.join(sorted(kinds[name]))} | {status} |")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default="build/signoff/huastep")
    args = parser.parse_args()
    try:
        print(table(args.run))
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"results: {error}")


if __name__ == "__main__":
    main()
