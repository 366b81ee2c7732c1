"""Flow bench: the routed modulator's violations and its slacks, one corner at a time."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DRC_KEYS = ("violation type:", "srcs:", "bbox", "congestion information:")
FIGURE = re.compile(r"^figure ([a-z_0-9]+) (\S+)$")


class FlowError(Exception):
    pass


def flow_variables(names):
    """The stock flow's own values of some variables, from its print- targets."""
    result = subprocess.run([str(ROOT / "flow/run.sh")] + [f"print-{name}" for name in names],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's make failed to print its variables:\n{result.stderr}")
    return parse_variables(result.stdout, names)


def parse_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow printed no value for {', '.join(missing)}")
    return values


def drc_count(report):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for line in report.splitlines():
        text = line.strip()
        if not text:
            continue
        if not text.startswith(DRC_KEYS):
            raise FlowError(f"unread line in the DRC report: {line}")
        if text.startswith("violation type:"):
            count += 1
    return count


def routed_drc(reports, logs):
    """DRC count from the report, which must agree with the router's own last count."""
    report = Path(reports) / "5_route_drc.rpt"
    metrics = Path(logs) / "5_2_route.json"
    for needed in (report, metrics):
        if not needed.is_file():
            raise FlowError(f"missing {needed}")
    count = drc_count(report.read_text())
    try:
        final = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"no final DRC count in {metrics}: {error}")
    if final != count:
        raise FlowError(f"the DRC report lists {count} violations, the router counted {final}")
    return count


def parse_figures(log, names):
    """'figure NAME VALUE' lines of flow/check.tcl; each name exactly once and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, text = match.groups()
            if name in found:
                raise FlowError(f"{name} printed twice")
            try:
                found[name] = float(text)
            except ValueError:
                raise FlowError(f"{name} is not a number: {text}")
    for name in names:
        if name not in found:
            raise FlowError(f"no {name} in the check's log")
        # openroad's worst slack is 1e30 where nothing is timed
        if not math.isfinite(found[name]) or abs(found[name]) > 1e6:
            raise FlowError(f"{name} is not a timed figure: {found[name]}")
    return found


def check_corner(corner, lib, results, out):
    env = dict(os.environ, FLOW_LIB=lib, FLOW_RESULTS=str(results),
               FLOW_SDC=str(ROOT / "flow/constraint.sdc"))
    for needed in (Path(lib), Path(results) / "6_final.odb", Path(results) / "6_final.spef"):
        if not needed.is_file():
            raise FlowError(f"missing {needed}")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                             str(ROOT / "flow/check.tcl")],
                            env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(out) / f"check_{corner}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\[ERROR", log, re.M):
        raise FlowError(f"openroad failed on the {corner} corner; see {out}/check_{corner}.log")
    return parse_figures(log, ("setup_slack_ns", "hold_slack_ns", "antenna_nets",
                               "unrouted_nets", "cells", "cell_area_um2"))


def combine(drc, slow, fast):
    """The bench's figures: setup at the slow corner, hold at the fast one."""
    for name in ("antenna_nets", "unrouted_nets", "cells"):
        if slow[name] != fast[name]:
            raise FlowError(f"{name} differs between the corners: {slow[name]} and {fast[name]}")
    violations = drc + int(slow["antenna_nets"]) + int(slow["unrouted_nets"])
    return {"violations": violations,
            "setup_slack_ns": slow["setup_slack_ns"],
            "hold_slack_ns": fast["hold_slack_ns"]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--summary", action="store_true", help="also print cells, area and both corners")
    args = parser.parse_args()
    try:
        names = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
        flow = flow_variables(names)
        out = Path(os.environ.get("SIGNOFF_DIR", flow["RESULTS_DIR"]))
        drc = routed_drc(flow["REPORTS_DIR"], flow["LOG_DIR"])
        slow = check_corner("slow", flow["SLOW_LIB_FILES"], flow["RESULTS_DIR"], out)
        fast = check_corner("fast", flow["FAST_LIB_FILES"], flow["RESULTS_DIR"], out)
        figures = combine(drc, slow, fast)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    if args.summary:
        print(f"drc {drc}, antenna nets {int(slow['antenna_nets'])}, unrouted nets {int(slow['unrouted_nets'])}")
        print(f"slow: setup {slow['setup_slack_ns']:.3f} ns, hold {slow['hold_slack_ns']:.3f} ns")
        print(f"fast: setup {fast['setup_slack_ns']:.3f} ns, hold {fast['hold_slack_ns']:.3f} ns")
        print(f"{int(slow['cells'])} cells, {slow['cell_area_um2']:.1f} um2, fill and tap cells aside")


if __name__ == "__main__":
    main()
