"""make mc: the fixed-seed mismatch runs, comparator offset at both common modes and the code-22 trip spread."""

import csv
import subprocess
import sys

from figures import mean_sigma

CONFIG = "signoff/huastep.toml"
OUT = "build/make_mc"


def samples(bench, row, at):
    """Values and netlist kinds of the mismatch samples of one row, from signoff sim's values.csv."""
    out = f"{OUT}/{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--at", at, "--out", out]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    with open(f"{out}/spec/values.csv", newline="") as table:
        found = [line for line in csv.DictReader(table) if line["row"] == row and " sample " in line["where"]]
    if len(found) < 2:
        sys.exit(f"make mc: {len(found)} samples of {row} at {at}")
    return [float(line["value"]) for line in found], {line["netlist"] for line in found}


def report(label, values, kinds):
    mean, sigma = mean_sigma(values)
    worst = max(values, key=abs)
    print(f"{label}: {len(values)} samples, mean {mean:+.2f} mV, sigma {sigma:.2f} mV, worst {worst:+.2f} mV ({', '.join(sorted(kinds))})")


def main():
    for vcm in ("0.6", "1.1"):
        report(f"offset at {vcm} V", *samples("offset", "offset", f"vcm={vcm}"))
    report("trip at fast code 22, less 2.475 V", *samples("trip", "trip_typical", "code=22"))


if __name__ == "__main__":
    main()
