"""make inl: fine-mode INL of codes 128..234 from the model, on the extracted core's parameters at one corner."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/huastep.toml"


def read_inl(path):
    """(code, level_mv, inl_lsb) rows of the model bench's inl.csv; every code 128..234, or exit."""
    if not path.is_file():
        sys.exit(f"make inl: no {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["code", "level_mv", "inl_lsb"]:
            sys.exit(f"make inl: {path} has columns {reader.fieldnames}")
        rows = [(int(row["code"]), float(row["level_mv"]), float(row["inl_lsb"])) for row in reader]
    if [code for code, _, _ in rows] != list(range(128, 235)):
        sys.exit(f"make inl: {path} does not hold every code 128..234")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", required=True)
    parser.add_argument("--corner", choices=["tt", "ss_cold", "ff_hot"], required=True)
    args = parser.parse_args()
    if args.mode != "fine":
        sys.exit("make inl: the model records fine-mode INL only (MODE=fine)")

    out = Path("build/inl") / args.corner
    command = ["signoff", "sim", CONFIG, "model", "--corner", args.corner, "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    folder = out / "spec" / "model" / args.corner
    rows = read_inl(folder / "inl.csv")

    print(f"fine-mode INL from the model, {args.corner}, parameters from the extracted core ({folder})")
    print("code  level at VMON (mV)  INL (LSB)")
    for code, level, inl in rows:
        print(f"{code:4d}  {level:18.3f}  {inl:+9.4f}")
    worst = max(rows, key=lambda row: abs(row[2]))
    print(f"largest |INL| {abs(worst[2]):.4f} LSB at code {worst[0]} (endpoint fit over 128..234, 1 LSB = 14.0625 mV)")

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot([row[0] for row in rows], [row[2] for row in rows], marker=".", linewidth=0.8)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("CODE")
    axis.set_ylabel("INL (LSB)")
    axis.set_title(f"fine-mode INL, model on the extracted core, {args.corner}")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    plot = Path("build/inl") / f"inl_fine_{args.corner}.png"
    figure.savefig(plot, dpi=120)
    print(f"plot: {plot}")


if __name__ == "__main__":
    main()
