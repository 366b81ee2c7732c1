"""Figures printed by the monitor's benches, read back from signoff sim and ngspice logs."""

import math
import re

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
MEAS = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)")


def bench_line(output, bench):
    """Figures printed once on the first result line of `bench` in signoff sim's output, as a dict."""
    for line in output.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            values = {}
            for item in line.split(": ", 1)[1].split(", "):
                name, _, text = item.partition("=")
                if not name or not text:
                    raise ValueError(f"unreadable item {item!r} in: {line}")
                # a name printed more than once shows as its range, lowest..highest
                if ".." in text:
                    continue
                values[name] = float(text)
            return values
    raise ValueError(f"no result line for bench {bench}")


def netlist_kind(output, cell="core"):
    """'schematic' or 'extracted': how signoff sim simulated `cell`, from its closing line.

    signoff sim names the cells that it simulated as schematics ("Schematic of divider, core;"),
    or says "Configured netlists" when every cell is as configured; the core is configured
    with its layout, so it is extracted unless it is named there.
    """
    for line in output.splitlines():
        if line.startswith("Not a sign-off."):
            named = re.search(r"Schematic of ([^;]+);", line)
            if named:
                cells = [name.strip() for name in named.group(1).split(",")]
                return "schematic" if cell in cells else "extracted"
            if "Configured netlists" in line:
                return "extracted"
    raise ValueError("signoff sim did not say which netlist it simulated")


def log_figure(log, name, pattern=FIGURE):
    """The value echoed as 'name = value' in an ngspice log; exactly one must be there."""
    found = [m.group(2) for m in map(pattern.match, log.splitlines()) if m and m.group(1) == name]
    if len(found) != 1:
        raise ValueError(f"{len(found)} values of {name} in the log")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a number: {found[0]}")
    return value


def meas_figure(log, name):
    """A .meas result ('name = value', padded) from an ngspice log; exactly one must be there."""
    return log_figure(log, name, MEAS)


def mean_sigma(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise ValueError("a standard deviation needs two samples or more")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)
