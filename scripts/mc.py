"""make mc: the fixed-seed comparator offset samples, mean and sigma at both common modes."""

import glob
import subprocess
import sys

from figures import log_figure, mean_sigma

OUT = "build/make_mc"


def main():
    command = ["signoff", "sim", "signoff/huastep.toml", "offset", "--corner", "tt", "--out", OUT]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    for vcm in ("0.6", "1.1"):
        logs = sorted(glob.glob(f"{OUT}/spec/offset/tt_vcm_{vcm}_sample_*/run.log"))
        if not logs:
            sys.exit(f"make mc: no samples at {vcm} V")
        offsets = [log_figure(open(log).read(), "vos_mv") for log in logs]
        mean, sigma = mean_sigma(offsets)
        print(f"common mode {vcm} V: {len(offsets)} samples, mean {mean:+.2f} mV, sigma {sigma:.2f} mV (schematic)")


if __name__ == "__main__":
    main()
