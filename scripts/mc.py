"""make mc: the fixed-seed mismatch runs, comparator offset at both common modes and the code-22 trip spread."""

import csv
import glob
import subprocess
import sys

from figures import log_figure, mean_sigma

CONFIG = "signoff/huastep.toml"
OUT = "build/make_mc"


def samples(bench, at, folder, figure):
    """Per-sample figures of one bench at tt from their run logs, and the netlist kinds that signoff sim names."""
    out = f"{OUT}/{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--at", at, "--out", out]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    logs = sorted(glob.glob(f"{out}/spec/{bench}/tt_{folder}_sample_*/run.log"))
    if len(logs) < 2:
        sys.exit(f"make mc: {len(logs)} samples of {bench} at {at}")
    with open(f"{out}/spec/values.csv", newline="") as table:
        kinds = {line["netlist"] for line in csv.DictReader(table)}
    return [log_figure(open(log).read(), figure) for log in logs], kinds


def report(label, values, kinds):
    mean, sigma = mean_sigma(values)
    worst = max(values, key=abs)
    print(f"{label}: {len(values)} samples, mean {mean:+.2f} mV, sigma {sigma:.2f} mV, worst {worst:+.2f} mV ({', '.join(sorted(kinds))})")


def main():
    for vcm in ("0.6", "1.1"):
        report(f"offset at {vcm} V", *samples("offset", f"vcm={vcm}", f"vcm_{vcm}", "vos_mv"))
    report("trip at fast code 22, less 2.475 V", *samples("trip", "code=22", "code_22.0", "err_mv"))


if __name__ == "__main__":
    main()
