"""make sim: the whole monitor against a falling VMON ramp (and, in fast mode, the 200 mV step) at one corner."""

import argparse
import subprocess
import sys

from figures import bench_line, netlist_kind

CONFIG = "signoff/huastep.toml"


def run(bench, corner, code):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"code={code}", "--samples", "0",
               "--out", f"build/make_sim/{bench}_{corner}_{code}"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        sys.exit(f"{' '.join(command)} failed:\n{output}")
    return output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["fast", "fine"], required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--corner", choices=["tt", "ss_cold", "ff_hot"], required=True)
    args = parser.parse_args()
    if args.mode == "fine":
        if not 128 <= args.code <= 234:
            sys.exit("make sim: the fine CODE must lie in 128..234")
        trip = run("trip_fine", args.corner, args.code)
        threshold = args.code * 0.0140625
        vtrip = bench_line(trip, "trip_fine").get("vtrip")
        if vtrip is None:
            sys.exit("make sim: the fine trip bench gave no figure; see build/make_sim")
        print(f"fine mode, CODE {args.code}, {args.corner}, {netlist_kind(trip)}")
        print(f"trip voltage {vtrip:.4f} V against {threshold:.4f} V ({1000 * (vtrip - threshold):+.1f} mV), VMON falling at 0.25 mV/us")
        print("flag delay: not measured in fine mode (the step bench runs fast mode)")
        return
    if not 16 <= args.code <= 29:
        sys.exit("make sim: the fast code must lie in 16..29 (CODE = 8k is clamped to 128..234)")

    trip = run("trip", args.corner, args.code)
    step = run("step", args.corner, args.code)
    threshold = args.code * 0.1125
    vtrip = bench_line(trip, "trip").get("vtrip")
    figures = bench_line(step, "step")
    delay, lead = figures.get("delay_us"), figures.get("worst_lead_us")
    if vtrip is None or delay is None:
        sys.exit("make sim: a bench gave no figure; see build/make_sim")
    kinds = {netlist_kind(trip), netlist_kind(step)}
    print(f"fast mode, code {args.code} (CODE = {8 * args.code}), {args.corner}, {' and '.join(sorted(kinds))}")
    print(f"trip voltage {vtrip:.4f} V against {threshold:.4f} V ({1000 * (vtrip - threshold):+.1f} mV), VMON falling at 2 mV/us")
    print(f"flag delay {delay:.3f} us after a step from 100 mV above to 100 mV below the threshold, "
          f"worst of the leads before a strobe (0.05 to 1.95 us), at {lead:.2f} us")

if __name__ == "__main__":
    main()
