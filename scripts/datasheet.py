"""make datasheet: doc/datasheet.md and its plots from the last sign-off run of the monitor."""

import argparse
import ast
import csv
import hashlib
import json
import math
import operator
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from figures import log_figure, mean_sigma, meas_figure

CORNERS = ["tt", "ss_cold", "ff_hot"]
FAST_CODES = [16, 22, 29]
# microseconds from POR_N to the MODE write in the modeearly bench: in the hold, in the fine wait
EARLY = [20, 40]
POWER = ["vdd_uw", "vmon_uw", "vref_uw", "analog_uw", "logic_uw", "total_uw"]
MODEL = ["inl_lsb", "settle_mv", "agree_mv"]
LEAVES = {"divider", "driver", "filter", "preamp", "latch"}
DOC = Path("doc")
LAYOUT_PNG = DOC / "core_layout.png"

WHERE = re.compile(r"^(\w+)((?: [a-z_]+=[-+0-9.eE]+)*)(?: sample (\d+))?(?:, sigma of (\d+) samples)?$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?(?![A-Za-z_0-9])", re.IGNORECASE)


# sign-off figures

def read_values(path):
    """Lines of a sign-off spec/values.csv as dicts, with the corner, settings, sample and statistic split out."""
    lines = []
    for number, (row, where, text, unit, netlist) in read_csv(path, ["row", "where", "value", "unit", "netlist"]):
        match = WHERE.match(where)
        if not match or match.group(1) not in CORNERS:
            raise ValueError(f"{path} line {number}: unreadable place {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path} line {number}: {row} has no number ({text!r})") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: {row} is not finite ({text!r})")
        settings = dict(item.split("=") for item in match.group(2).split())
        lines.append({
            "row": row, "corner": match.group(1), "at": {key: float(val) for key, val in settings.items()},
            "sample": int(match.group(3)) if match.group(3) else None,
            "statistic": "sigma" if match.group(4) else None,
            "count": int(match.group(4)) if match.group(4) else None,
            "value": value, "unit": unit, "netlist": netlist,
        })
    return lines


def select(lines, row, sample=False, **at):
    """Lines of one row at the given settings: the plain figures, or with sample=True the mismatch samples."""
    found = [line for line in lines if line["row"] == row
             and (line["sample"] is not None) == sample
             and all(line["at"].get(key) == float(value) for key, value in at.items())]
    if not found:
        place = ", ".join(f"{key}={value}" for key, value in at.items())
        raise ValueError(f"values.csv has no {'samples' if sample else 'figure'} of {row}" + (f" at {place}" if place else ""))
    return found


def by_corner(lines, row, corners=CORNERS, **at):
    """One value a corner for a row at fixed settings; a missing or repeated corner fails."""
    values = {}
    for line in select(lines, row, **at):
        if line["corner"] in values:
            raise ValueError(f"values.csv holds {row} twice at {line['corner']} {at}")
        values[line["corner"]] = line["value"]
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise ValueError(f"values.csv has no {row} {at} at {', '.join(missing)}")
    return {corner: values[corner] for corner in corners}


def spread(values):
    """Least, typical (tt) and greatest of a figure over the corners."""
    if "tt" not in values:
        raise ValueError("no typical (tt) value")
    return min(values.values()), values["tt"], max(values.values())


def worst(values):
    """The value of largest magnitude; the first one wins a tie."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def samples(lines, row, **at):
    """Mismatch samples of a row in sample order, at tt."""
    found = sorted(select(lines, row, sample=True, **at), key=lambda line: line["sample"])
    numbers = [line["sample"] for line in found]
    if numbers != list(range(1, len(numbers) + 1)):
        raise ValueError(f"samples of {row} {at} are not 1..{len(numbers)}: {numbers}")
    return [line["value"] for line in found]


# run folders

def run_folder(run, bench, folder):
    path = Path(run) / "spec" / bench / folder
    if not path.is_dir():
        raise ValueError(f"missing run folder {path}")
    return path


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing {path}")
    return path.read_text(errors="replace")


def spice_number(text):
    """A SPICE expression with its scale suffixes (20u, 1meg) written out as plain numbers."""
    return NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1)), text)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def deck_parameter(deck, name):
    """Value of a .param of a deck, where it is arithmetic on numbers and other .params."""
    params = {}
    for line in deck.splitlines():
        if line.lower().startswith(".param "):
            for key, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[7:]):
                params[key.lower()] = expression.strip("{}")

    def value(key, depth=0):
        if key not in params or depth > 20:
            raise ValueError(f"the deck has no usable .param {key}")
        tree = ast.parse(spice_number(params[key]), mode="eval")

        def walk(node):
            if isinstance(node, ast.Expression):
                return walk(node.body)
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
                return float(node.value)
            if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
                return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
            if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
                return OPERATORS[type(node.op)](walk(node.operand))
            if isinstance(node, ast.Name):
                return value(node.id.lower(), depth + 1)
            raise ValueError(f".param {key} = {params[key]} is not plain arithmetic")
        return walk(tree)
    return value(name.lower())


def instances(text):
    """Subcircuit names instantiated at the top level of a netlist."""
    names, depth, line = set(), 0, ""
    for raw in text.splitlines() + [""]:
        if raw.startswith("+"):
            line += " " + raw[1:]
            continue
        words = line.split()
        if words:
            head = words[0].lower()
            if head == ".subckt":
                depth += 1
            elif head == ".ends":
                depth -= 1
            elif depth == 0 and head.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                if plain:
                    names.add(plain[-1].lower())
        line = raw
    return names


def netlist_of(folder):
    """What a bench run simulated, from its decks and cells: extracted core, schematics or synthesised cells."""
    folder = Path(folder)
    decks = [path for path in folder.iterdir() if path.suffix in (".sp", ".inc") and path.is_file()]
    if not decks:
        raise ValueError(f"no deck in {folder}")
    used = set()
    for deck in decks:
        used |= instances(deck.read_text(errors="replace"))
    extracted = set()
    for cells in folder.glob("*.spice"):
        extracted |= set(re.findall(r"^\* (\w+), extracted by Magic$", cells.read_text(errors="replace"), re.MULTILINE))
    parts = []
    if used & {"huastep", "core"}:
        parts.append("extracted core" if "core" in extracted else "core schematic")
    if "huastep" in used:
        parts.append("divider schematic")
    leaves = sorted(used & LEAVES)
    if leaves:
        parts.append(("leaf schematic" if len(leaves) == 1 else "leaf schematics") + f" ({', '.join(leaves)})")
    if "ddpm_mod_cells" in used:
        parts.append("modulator as synthesised cells")
    if "ddpm_mod_routed" in used:
        parts.append("modulator as its routed netlist")
    if not parts:
        raise ValueError(f"{folder}: the deck instantiates none of the monitor's blocks")
    return ", ".join(parts)


# command benches

def command_figures(folder, names, what):
    log = read_text(Path(folder) / "command.log")
    figures = {}
    for name in names:
        try:
            figures[name] = log_figure(log, name)
        except ValueError as error:
            raise ValueError(f"{folder}/command.log: {error} ({what})") from None
    return figures


def read_power(folder):
    """Power of the fine-mode bench at tt, split by supply and by part, in uW."""
    return command_figures(Path(folder) / "tt", POWER,
                           "the power bench must print vdd_uw, vmon_uw and vref_uw beside analog_uw, logic_uw and total_uw")


def read_csv(path, header):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        first = next(reader, None)
        if first != header:
            raise ValueError(f"{path}: header {first}, expected {header}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
            rows.append((number, fields))
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: not a number ({text!r})") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: not finite ({text!r})")
    return value


def read_model(folder):
    """The model bench at each corner: its printed figures, parameters (name: value, unit) and INL curve."""
    model = {}
    for corner in CORNERS:
        path = Path(folder) / corner
        if not path.is_dir():
            raise ValueError(f"missing model run folder {path}")
        figures = command_figures(path, MODEL, "the model bench prints inl_lsb, settle_mv and agree_mv")
        parameters = {}
        for number, (name, value, unit) in read_csv(path / "parameters.csv", ["name", "value", "unit"]):
            if not re.fullmatch(r"[A-Za-z_]\w*", name) or name in parameters:
                raise ValueError(f"{path}/parameters.csv line {number}: bad or repeated name {name!r}")
            parameters[name] = (finite(value, f"{path}/parameters.csv line {number}"), unit)
        curve = []
        for number, (code, level, inl) in read_csv(path / "inl.csv", ["code", "level_mv", "inl_lsb"]):
            where = f"{path}/inl.csv line {number}"
            if not code.isdigit():
                raise ValueError(f"{where}: code {code!r} is not a whole number")
            curve.append((int(code), finite(level, where), finite(inl, where)))
        codes = [code for code, _, _ in curve]
        if codes != sorted(set(codes)):
            raise ValueError(f"{path}/inl.csv: codes are not rising")
        largest = max(abs(inl) for _, _, inl in curve)
        if abs(largest - abs(figures["inl_lsb"])) > 0.01:
            raise ValueError(f"{path}: inl.csv peaks at {largest:.3f} LSB but command.log prints inl_lsb = {figures['inl_lsb']}")
        model[corner] = {"figures": figures, "parameters": parameters, "inl": curve}
    return model


def read_waves(path, columns):
    """A wrdata file with a header line (single scale) as columns; every named column must be there."""
    text = read_text(path).splitlines()
    if not text:
        raise ValueError(f"{path}: empty")
    header = text[0].split()
    missing = [name for name in columns if name not in header]
    if header[:1] != ["time"] or missing:
        raise ValueError(f"{path}: header {header} lacks time or {missing}")
    data = {name: [] for name in header}
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        for name, field in zip(header, fields):
            data[name].append(finite(field, f"{path} line {number}"))
    if len(data["time"]) < 50:
        raise ValueError(f"{path}: only {len(data['time'])} points")
    return data


# which run

def git(root, *args):
    result = subprocess.run(["git", "-C", str(root), *args], capture_output=True)
    if result.returncode != 0:
        raise ValueError(f"git {' '.join(args)} in {root}: {result.stderr.decode(errors='replace').strip()}")
    return result.stdout


def provenance(folder, inputs=None):
    """Commit, date and cleanliness of the tree that a run was made on.

    A file FOLDER.head beside the run (git's HEAD, then git status --porcelain) names it.
    Without one, the run must lie in build/ of a git tree whose HEAD holds exactly the
    inputs that the run's report hashed, and that tree's HEAD is named.
    """
    folder = Path(folder).resolve()
    stamp = folder.parent / (folder.name + ".head")
    dated = [path for path in (folder / "report.json", stamp) if path.is_file()]
    if not dated:
        raise ValueError(f"{folder} has neither report.json nor {stamp.name} to date it")
    date = datetime.fromtimestamp(dated[0].stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if stamp.is_file():
        lines = stamp.read_text().splitlines()
        if not lines or not re.fullmatch(r"[0-9a-f]{40}", lines[0].strip()):
            raise ValueError(f"{stamp}: first line is not a commit")
        changed = [line for line in lines[1:] if line.strip()]
        return {"commit": lines[0].strip(), "date": date, "clean": not changed, "changed": len(changed),
                "how": "The commit and the state of the tree were recorded beside the run as it started."}
    try:
        root = Path(git(folder, "rev-parse", "--show-toplevel").decode().strip())
    except ValueError as error:
        raise ValueError(f"cannot tell which commit {folder} was made on: no {stamp.name} beside it, and {error}") from None
    head = git(root, "rev-parse", "HEAD").decode().strip()
    if inputs is None:
        raise ValueError(f"{folder}: no {stamp.name}, and no report to compare with {root} at {head[:7]}")
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        content = git(root, "show", f"HEAD:{path}")
        if hashlib.sha256(content).hexdigest() != digest:
            raise ValueError(f"{path} at {head[:7]} in {root} is not the file the run read, so the commit of the run "
                             f"is unknown; record it in {stamp}")
    changed = [line for line in git(root, "status", "--porcelain").decode().splitlines() if line.strip()]
    return {"commit": head, "date": date, "clean": not changed, "changed": len(changed),
            "how": "The commit is the HEAD of the run's own checkout, whose files match every input hash in the "
                   "run's report, and the state of the tree is that checkout's when this datasheet was made."}


def run_name(source):
    state = "clean tree" if source["clean"] else f"tree with {source['changed']} uncommitted changes"
    return f"commit {source['commit'][:7]}, {source['date']}, {state}"


# text helpers

def fmt(value, digits=3):
    if value is None:
        return "–"
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"
    return text.replace("-", "−")


def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(out)


# plots

def plots(figures, out):
    try:
        import matplotlib
    except ImportError:
        raise ValueError("matplotlib is missing (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.dpi": 100, "axes.grid": True, "grid.alpha": 0.3})
    colours = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    written = []

    def title(fig, text, run):
        fig.suptitle(f"{text}\n{run}", fontsize=8)

    def save(fig, name):
        path = Path(out) / name
        fig.tight_layout()
        fig.savefig(path, dpi=100)
        plt.close(fig)
        written.append(path)

    trip = figures["trip"]
    fig, (left, right) = plt.subplots(1, 2, figsize=(6, 3), gridspec_kw={"width_ratios": [3, 2]})
    for corner in CORNERS:
        left.plot(FAST_CODES, [trip[code][corner] for code in FAST_CODES], "o-", color=colours[corner], label=corner)
    left.set_xticks(FAST_CODES)
    left.set_xlabel("fast code k")
    left.set_ylabel("trip point less k × 112.5 mV (mV)")
    left.set_title("Corners, nominal devices")
    left.legend()
    ordered = sorted(figures["trip_samples"])
    right.plot(range(1, len(ordered) + 1), ordered, "x", color="tab:green")
    right.set_xlabel("sample, in order of error")
    right.set_ylabel("mV")
    right.set_title(f"Code 22, tt, {len(ordered)} mismatch samples")
    title(fig, "Fast trip point error, extracted core", f"sign-off run of {figures['run']}")
    save(fig, "trip_error.png")

    corner = figures["inl_corner"]
    curve = figures["model"][corner]["inl"]
    fig, axis = plt.subplots(figsize=(5, 3))
    axis.plot([code for code, _, _ in curve], [inl for _, _, inl in curve], ".-", color=colours[corner])
    axis.set_xlabel("CODE")
    axis.set_ylabel("INL (LSB, 14.0625 mV)")
    title(fig, f"Fine INL, model at {corner} (worst corner)", figures["model_run"])
    save(fig, "inl_fine.png")

    fig, axis = plt.subplots(figsize=(5, 3))
    offsets = figures["offset_samples"]
    every = [value for vcm in offsets for value in offsets[vcm]]
    edges = list(range(math.floor(min(every)), math.ceil(max(every)) + 1))
    for vcm, style in zip(sorted(offsets), ("tab:blue", "tab:orange")):
        axis.hist(offsets[vcm], bins=edges, histtype="step", color=style, linewidth=1.5,
                  label=f"{vcm} V: σ {fmt(figures['offset_sigma'][vcm])} mV")
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("samples")
    title(fig, "Comparator input offset, extracted core, tt", f"sign-off run of {figures['run']}")
    axis.legend()
    save(fig, "offset_histogram.png")

    waves = figures["powerup_waves"]
    time = [value * 1e6 for value in waves["time"]]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for name, colour in (("vdd", "black"), ("por_n", "tab:purple"), ("ready", "tab:orange"), ("bo_n", "tab:red")):
        top.plot(time, waves[name], color=colour, label=name.upper() if name in ("vdd", "por_n", "bo_n") else name)
    top.set_ylabel("V")
    top.legend(loc="center right", ncol=2)
    bottom.plot(time, [1e3 * value for value in waves["vdac"]], label="vdac")
    bottom.plot(time, [1e3 * value for value in waves["vdiv"]], label="vdiv = VMON / 3")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (µs)")
    bottom.legend(loc="center right")
    title(fig, "Power-up at tt, fast code 22, VMON 100 mV below the threshold", figures["wave_run"]["powerup"])
    save(fig, "powerup.png")

    waves = figures["step_waves"]
    time = [value * 1e6 for value in waves["time"]]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    top.plot(time, waves["strobe"], color="grey", linewidth=0.8, label="strobe")
    top.plot(time, waves["bo_n"], color="tab:red", label="BO_N")
    top.set_ylabel("V")
    top.legend(loc="center left", bbox_to_anchor=(0, 0.6), ncol=2)
    bottom.plot(time, [1e3 * value / 3 for value in waves["vmon"]], color="black", linewidth=0.8, label="VMON / 3")
    bottom.plot(time, [1e3 * value for value in waves["vdac"]], color="tab:blue", linewidth=0.5, alpha=0.5, label="vdac")
    bottom.plot(time, [1e3 * value for value in waves["vdiv"]], color="tab:orange", label="vdiv")
    strobes = [index for index in range(1, len(time)) if waves["strobe"][index] > 0.9 > waves["strobe"][index - 1]]
    # the last point before each strobe rises, at most half a clock early
    bottom.plot([time[index - 1] for index in strobes], [1e3 * waves["vdac"][index - 1] for index in strobes], "o",
                color="tab:blue", markersize=3, label="vdac at the strobes")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (µs)")
    bottom.legend(loc="lower left", bbox_to_anchor=(0, 1), ncol=4, frameon=False, fontsize=7)
    title(fig, "VMON steps across the code-22 fast threshold at tt: the worst lead and the next", figures["wave_run"]["step"])
    save(fig, "step.png")

    for path in written:
        if path.stat().st_size > 150_000:
            raise ValueError(f"{path} is {path.stat().st_size} bytes")
    return written


# gathering

def gather(run, substitutes, waves, noise):
    """Every figure of the datasheet from a sign-off run folder, with where it came from."""
    run = Path(run)
    report_path = run / "report.json"
    if not report_path.is_file():
        raise ValueError(f"no sign-off run at {run} (missing {report_path}); run make test first")
    try:
        report = json.loads(report_path.read_text())
        inputs = report["inputs"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{report_path}: unreadable report ({error})") from None
    lines = read_values(run / "spec" / "values.csv")
    source = provenance(run, inputs)
    figures = {"run": run_name(source), "run_how": source["how"], "verdict": verdict, "substitutes": substitutes}

    def bench_root(bench):
        return Path(substitutes[bench]) if bench in substitutes else run / "spec" / bench

    # transistor figures over the corners
    figures["trip"] = {code: by_corner(lines, "trip_fast", code=code) for code in FAST_CODES}
    figures["trip_samples"] = samples(lines, "trip_typical", code=22)
    figures["flag_delay"] = by_corner(lines, "flag_delay")
    figures["powerup_hold"] = by_corner(lines, "powerup_hold")
    figures["powerup_input"] = by_corner(lines, "powerup_input_margin")
    figures["trip_fine"] = by_corner(lines, "trip_fine_typical", corners=["tt"], code=176)
    figures["tau_fast"] = by_corner(lines, "filter_tau_fast")
    figures["kick"] = by_corner(lines, "kick_vdiv")
    figures["to_fast"] = by_corner(lines, "modechange_to_fast", tofast=1)
    figures["to_fine"] = by_corner(lines, "modechange_to_fine", tofast=0)
    figures["hold_fine"] = by_corner(lines, "modechange_hold_fine")
    figures["fine_hold"] = {phase: by_corner(lines, "powerup_fine_hold", phase=phase) for phase in (0, 0.37, 0.71)}
    figures["watchdog"] = {stuck: by_corner(lines, "watchdog_delay", stuck=stuck) for stuck in (0, 1)}
    figures["restart_assert"] = by_corner(lines, "restart_assert", fastmode=1, stopcase=2)
    figures["restart_release_fast"] = by_corner(lines, "restart_release_fast", fastmode=1, stopcase=2)
    figures["restart_release_fine"] = by_corner(lines, "restart_release_fine", corners=["tt"], fastmode=0, stopcase=2)
    figures["restart_hold"] = {**{(1, stop): by_corner(lines, "restart_hold", fastmode=1, stopcase=stop) for stop in (0, 1)},
                               (0, 1): by_corner(lines, "restart_hold_fine", fastmode=0, stopcase=1)}
    figures["early_hold"] = {change: by_corner(lines, "modechange_early_hold", tchange=change) for change in EARLY}
    figures["early_margin"] = {change: by_corner(lines, "modechange_early_margin", tchange=change) for change in EARLY}

    # offset: the judged sigma, and the samples behind it from each run's log
    figures["offset_sigma"], figures["offset_samples"] = {}, {}
    for vcm in (0.6, 1.1):
        sigma = [line for line in select(lines, "offset", vcm=vcm) if line["statistic"] == "sigma"]
        if len(sigma) != 1 or sigma[0]["corner"] != "tt":
            raise ValueError(f"values.csv holds {len(sigma)} offset sigmas at tt vcm={vcm}, expected 1")
        folders = sorted(bench_root("offset").glob(f"tt_vcm_{vcm}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not folders:
            raise ValueError(f"no offset sample folders tt_vcm_{vcm}_sample_* in {bench_root('offset')}")
        values = []
        for folder in folders:
            try:
                values.append(log_figure(read_text(folder / "run.log"), "vos_mv"))
            except ValueError as error:
                raise ValueError(f"{folder}/run.log: {error}") from None
        count = sigma[0]["count"]
        if len(values) != count:
            raise ValueError(f"{len(values)} offset samples at vcm={vcm}, the row's sigma is of {count}")
        mean, sigma_samples = mean_sigma(values)
        if abs(sigma_samples - sigma[0]["value"]) > 1e-3 * sigma[0]["value"]:
            raise ValueError(f"offset samples at vcm={vcm} give sigma {sigma_samples:.4f} mV, values.csv {sigma[0]['value']:.4f} mV")
        figures["offset_sigma"][vcm] = sigma[0]["value"]
        figures["offset_samples"][vcm] = values

    # reset to ready, from the decks' reset time and the measured rise of ready
    def ready_delay(bench, folder):
        path = run_folder(run, bench, folder)
        try:
            return meas_figure(read_text(path / "run.log"), "tready") - deck_parameter(read_text(path / "run.sp"), "tpor")
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    # an early MODE write to ready, as the modeearly deck prints it
    def early_ready(corner, change):
        path = run_folder(run, "modeearly", f"{corner}_tchange_{change}")
        try:
            return log_figure(read_text(path / "run.log"), "ready_us")
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    figures["early_ready"] = {change: {corner: early_ready(corner, change) for corner in CORNERS} for change in EARLY}
    figures["ready_fast"] = {corner: ready_delay("step", corner) for corner in CORNERS}
    figures["ready_fine"] = {corner: max(ready_delay("powerup_fine", f"{corner}_phase_{phase}") for phase in (0, 0.37, 0.71))
                             for corner in CORNERS}

    # the netlist that each figure came from
    where = {
        "trip": ("trip", "tt_code_22"), "flag_delay": ("step", "tt"), "powerup": ("powerup", "tt"),
        "offset": ("offset", "tt_vcm_0.6_sample_1"), "trip_fine": ("trip_fine", "tt_code_176"),
        "tau_fast": ("filter_tau", "tt"), "kick": ("kick", "tt"), "modechange": ("modechange", "tt_tofast_1"),
        "watchdog": ("strobestuck", "tt_stuck_0"), "restart": ("restart", "tt_fastmode_1_stopcase_0"),
        "modechange_hold": ("modechange_hold", "tt"), "powerup_fine": ("powerup_fine", "tt_phase_0"),
        "power": ("power", "tt"), "modeearly": ("modeearly", f"tt_tchange_{EARLY[0]}"),
    }
    figures["netlist"] = {name: "test input" if bench in substitutes else netlist_of(run_folder(run, bench, folder))
                          for name, (bench, folder) in where.items()}

    # power split and the model
    figures["power"] = read_power(bench_root("power"))
    figures["model"] = read_model(bench_root("model"))
    figures["model_run"] = (f"test input {substitutes['model']}, not a run" if "model" in substitutes
                            else f"sign-off run of {figures['run']}")
    inl = {corner: figures["model"][corner]["figures"]["inl_lsb"] for corner in CORNERS}
    figures["inl_corner"] = max(CORNERS, key=lambda corner: abs(inl[corner]))

    # waveforms: in the run's own folders, or those of a later signoff sim with its .head stamp
    figures["powerup_waves"], figures["step_waves"], figures["wave_run"] = None, None, {}
    for bench, columns in (("powerup", ["vdd", "por_n", "ready", "bo_n", "vdac", "vdiv"]),
                           ("step", ["vmon", "strobe", "bo_n", "vdac", "vdiv"])):
        if bench in waves:
            folder = Path(waves[bench])
            figures["wave_run"][bench] = f"signoff sim at tt, {run_name(provenance(folder))}"
            wave_file = folder / "spec" / bench / "tt" / f"{bench}_wave.txt"
        else:
            figures["wave_run"][bench] = f"sign-off run of {figures['run']}"
            wave_file = run / "spec" / bench / "tt" / f"{bench}_wave.txt"
        if not wave_file.is_file():
            raise ValueError(f"missing {wave_file}: the run predates the benches' waveform output (give --waves {bench}=FOLDER)")
        figures[f"{bench}_waves"] = read_waves(wave_file, columns)
        if bench == "step":
            log = read_text(wave_file.parent / "run.log")
            try:
                figures["step_plotted"] = [(log_figure(log, lead), log_figure(log, delay)) for lead, delay in
                                           (("worst_lead_us", "delay_us"), ("neighbour_lead_us", "neighbour_delay_us"))]
            except ValueError as error:
                raise ValueError(f"{wave_file.parent}: {error}") from None

    # preamp noise: a .noise run of the leaf at tt that make datasheet makes, with its .head stamp
    noise = Path(noise)
    figures["noise_run"] = f"make datasheet's .noise run, {run_name(provenance(noise))}"
    figures["noise"] = {}
    for vcm in (0.6, 1.1):
        folder = noise / "spec" / "preamp_noise" / f"tt_vcm_{vcm}"
        log = read_text(folder / "run.log")
        try:
            figures["noise"][vcm] = {name: log_figure(log, name) for name in
                                     ("gain", "input_density_nv", "input_density_10k_nv", "input_uv")}
        except ValueError as error:
            raise ValueError(f"{folder}/run.log: {error}") from None
    figures["netlist"]["noise"] = netlist_of(noise / "spec" / "preamp_noise" / "tt_vcm_0.6")

    if not LAYOUT_PNG.is_file():
        raise ValueError(f"missing {LAYOUT_PNG} (python3 scripts/layout_png.py)")
    return figures


# the document

DIAGRAM = """\
```
 VMON ─[divider ÷3]─ vdiv ────────────────────────┐
                                                   ├─[preamp]═ outp/outn ═[latch: StrongARM, SR, AND]─ BO_N
 VREF ─┐                                           │              strobe ┘ ready ┘ POR_N ┘      │
 CLK, POR_N,                                       │                                            dec
 MODE, CODE[7:0] ─[modulator]─ stream ─[driver]─ dds ─[filter: R_sw ∥ TG, R_keep, C_f]─ vdac    │
   (SystemVerilog)   fast ──────────────────────────────┘                                       │
                     strobe, ready ─────────────────────────────────────────────────→ latch     │
                     dec ←───────────────────────────────────────────────────────────────────────┘
                     lost ←─[clock-loss detector]─ CLK        lost → latch's output gate
```"""

PINS = [
    ("VMON", "input", "Monitored rail, 0 to 3.6 V, loaded only by the 1.2 MΩ divider."),
    ("VDD", "supply", "Core supply, 1.8 V nominal."),
    ("VSS", "supply", "Ground."),
    ("VREF", "supply", "1.2 V reference of the DAC driver."),
    ("CLK", "input", "16 MHz clock, 50 % duty."),
    ("POR_N", "input", "Power-on reset, active low. Holds BO_N low without a clock."),
    ("MODE", "input", "0 selects fine mode, 1 fast mode. Asynchronous to CLK."),
    ("CODE[7:0]", "input", "Threshold code, clamped to 128 to 234. Asynchronous to CLK."),
    ("BO_N", "output", "Brown-out flag, active low."),
]


def row3(name, conditions, values, unit, netlist, digits=3):
    low, typical, high = spread(values)
    return [name, conditions, fmt(low, digits), fmt(typical, digits), fmt(high, digits), unit, netlist]


def document(figures, plot_names):
    f = figures
    netlist = f["netlist"]
    power = f["power"]
    model = f["model"]
    model_figure = {name: {corner: model[corner]["figures"][name] for corner in CORNERS} for name in MODEL}
    inl_worst = model_figure["inl_lsb"][f["inl_corner"]]
    trip_mean, trip_sigma = mean_sigma(f["trip_samples"])
    model_source = "model" if "model" not in f["substitutes"] else "model (test input)"
    (worst_lead, worst_delay), (other_lead, other_delay) = f["step_plotted"]
    power_source = netlist["power"] if "power" not in f["substitutes"] else "test input"

    out = ["<!-- generated by scripts/datasheet.py (make datasheet) from the sign-off run named below; do not edit -->",
           "# huastep programmable brown-out monitor", ""]
    if f["substitutes"]:
        names = ", ".join(f"{bench} from {path}" for bench, path in sorted(f["substitutes"].items()))
        out += [f"**Not a sign-off datasheet.** Some figures come from test inputs with made-up values ({names}), "
                "not from a simulation.", ""]
    out += [
        "huastep watches the 3.3 V analog rail (VMON) of an image-sensor chip and drives its flag BO_N low when "
        "VMON falls below a programmable threshold. It is built in SKY130 (sky130A) at transistor level on a 1.8 V "
        "core supply. The 8-bit threshold, from 1.800 to 3.291 V, is set by a dyadic digital pulse modulation "
        "(DDPM) DAC. A modulator sends a pulse stream whose pulses lie symmetrically about the middle of slot 0 "
        "of each period, a driver on the 1.2 V reference VREF switches it, and a first-order RC filter averages "
        "it to the DAC level vdac. A resistively loaded preamplifier and a strobed StrongARM latch compare vdac "
        "with VMON / 3 once per DDPM period, in the middle of slot 0, where the filtered ripple harmonics cross "
        "zero (\"Standard Cell-Based Ultra-Compact DACs in 40nm CMOS\", section II).",
        "",
        "Two modes are offered. Fine mode resolves 8 bits and decides once per 256 clocks (16 µs at 16 MHz). "
        "Fast mode resolves 5 bits and decides once per 32 clocks (2 µs), for the power-up of the pixel array.",
        "",
        DIAGRAM,
        "",
        "The driver, filter, preamplifier and latch, with a 3.4 pF MIM hold capacitor on vdiv, form the core, "
        "one drawn and extracted cell. The divider of twelve equal res_high_po units (1.2 MΩ, 267 kΩ Thevenin "
        "at vdiv) is placed beside it, and the modulator is synthesised logic.",
        "",
        "## Source of the figures",
        "",
        f"Every figure below comes from the sign-off run of {f['run']} (verdict {f['verdict']}), unless its "
        f"table or caption names another run. The date is the end of the run. {f['run_how']} The netlist column says what was simulated. \"Extracted core\" "
        "is the Magic extraction of the core's layout with its wiring capacitance, \"divider schematic\" the "
        "divider as drawn in SPICE, \"leaf schematic\" a block's own schematic, and \"model\" the real-number "
        "model with its parameters taken from block runs at the same corner. The typical value is the tt "
        "corner (tt, 1.8 V, 27 °C). Minimum and maximum are taken over tt, ss_cold (ss, 1.62 V, −40 °C, "
        "resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low), with "
        "VREF an ideal 1.2 V source behind 1 kΩ at every corner.",
        "",
        "## Pins",
        "",
        table(["Pin", "Direction", "Function"], PINS),
        "",
        "## Operating conditions",
        "",
        table(["Parameter", "Min", "Typ", "Max", "Unit"], [
            ["Supply voltage VDD", "1.62", "1.8", "1.98", "V"],
            ["Temperature", "−40", "27", "85", "°C"],
            ["Reference voltage VREF, source impedance up to 1 kΩ", "", "1.2", "", "V"],
            ["Clock frequency CLK", "", "16", "", "MHz"],
            ["Monitored voltage VMON", "0", "3.3", "3.6", "V"],
        ]),
        "",
        "## Threshold",
        "",
        "CODE is clamped to 128 to 234 in the modulator. In fine mode the threshold at VMON is "
        "CODE × 14.0625 mV. In fast mode the modulator uses the nearest fast code k = (CODE + 4) >> 3, and the "
        "threshold is k × 112.5 mV, so a mode change moves the threshold by at most four fine LSBs. BO_N is low "
        "while VMON is below the threshold, while POR_N is low, and until the first settled decision after reset.",
        "",
        table(["Mode", "MODE", "Resolution", "Threshold at VMON", "Range", "Decision period"], [
            ["Fine", "0", "8 bits, 14.0625 mV", "CODE × 14.0625 mV", "1.800 to 3.291 V", "256 clocks (16 µs)"],
            ["Fast", "1", "5 bits, 112.5 mV", "((CODE + 4) >> 3) × 112.5 mV", "1.800 to 3.263 V", "32 clocks (2 µs)"],
        ]),
        "",
        "## Operation and timing",
        "",
        "While POR_N is low the modulator's counter is cleared and the stream is held at 0, so the filter always "
        "charges from 0 V, and BO_N is held low by the output gate without a clock. After POR_N rises the filter "
        "is charged through its fast cutoff for 512 clocks (32 µs, eight fast time constants at ss_cold). In "
        "fast mode `ready` rises at the end of the first strobe after that hold. In fine mode the fine cutoff "
        "takes over at that strobe and `ready` waits five more fine periods (80 µs), so BO_N never shows a "
        "decision taken before the filter settled.",
        "",
        "MODE and CODE are asynchronous to CLK. Each passes a three-stage synchroniser that is clocked only in "
        "the last four clocks of a period and in reset, and a new value is loaded at the wrap of the counter only "
        "when the samples taken three and two clocks before it agree. A value that is stable three clocks "
        "before a wrap takes effect at that wrap and a later write at the next, and a write that lands on a "
        "clock edge never loads a mix of old and new bits. A MODE change takes effect at the end of a period "
        "and opens a settling window of 16 fast or 5 fine periods, during which BO_N can assert at any decision "
        "but cannot deassert.",
        "",
        "A MODE change that is loaded before `ready` has risen, in the hold or in the fine wait after reset or "
        "a clock restart, finds the filter at the old mode's level. The modulator then reruns the 512-clock "
        "hold from the wrap that loads it, and the new mode's ready sequence after it: `ready` rises 32 µs "
        "after that wrap in fast mode and 112 µs after it in fine mode, and BO_N stays low until then. A write "
        "loads at the first wrap at which it has been stable for three clocks, so `ready` follows a MODE write "
        "to fast mode made in fine mode within 48.2 µs (one fine period, two clocks, the hold and a strobe), "
        "and a write to fine mode made in fast mode within 114.2 µs. A MODE value held for three clocks before "
        "POR_N rises is taken at the first wrap and needs no second hold.",
        "",
        table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Netlist"], [
            row3("POR_N rise to `ready`, fast mode", "code 22", {c: 1e6 * v for c, v in f["ready_fast"].items()},
                 "µs", netlist["flag_delay"]),
            row3("POR_N rise to `ready`, fine mode", "code 143, worst of three reset phases",
                 {c: 1e6 * v for c, v in f["ready_fine"].items()}, "µs", netlist["powerup_fine"]),
            row3("MODE write before `ready` to `ready`, fine to fast mode", "CODE 172, MODE set to fast 20 µs "
                 "after POR_N (in the hold) or 40 µs after it (in the fine wait): from the write, the longer of the "
                 "two", {c: max(f["early_ready"][change][c] for change in EARLY) for c in CORNERS}, "µs",
                 netlist["modeearly"]),
            row3("Flag delay, fast mode", "code 22, VMON steps from 100 mV above to 100 mV below the threshold; "
                 "worst of 20 steps 0.05 to 1.95 µs before a strobe, 0.1 µs apart", f["flag_delay"], "µs",
                 netlist["flag_delay"]),
            row3("Flag delay after a change to fast mode", "CODE 176, VMON steps 1 µs after the wrap that starts "
                 "fast mode", f["to_fast"], "µs", netlist["modechange"]),
            row3("Flag delay after a change to fine mode", "CODE 176, as above; BO_N asserts at the first fine "
                 "decision", f["to_fine"], "µs", netlist["modechange"]),
            row3("Clock stop to BO_N low", "CODE 176, fast mode, VMON 100 mV above the threshold, CLK stopped low: "
                 "from the last clock edge", f["restart_assert"], "µs", netlist["restart"]),
            row3("Clock restart to BO_N high, fast mode", "as above, after a 10 µs stop",
                 f["restart_release_fast"], "µs", netlist["restart"]),
            ["Clock restart to BO_N high, fine mode", "as above, tt", "", fmt(f["restart_release_fine"]["tt"]), "",
             "µs", netlist["restart"]],
            row3("Comparator margin after a clock restart", "CODE 176, VMON 28.1 mV below the threshold, CLK "
                 "stopped 10 µs low or 150 µs high in fast mode, or 150 µs high in fine mode: vdac less vdiv at "
                 "VMON at the first decisions after `ready` returns, the least of the three cases",
                 {c: min(f["restart_hold"][case][c] for case in f["restart_hold"]) for c in CORNERS}, "mV",
                 netlist["restart"]),
            row3("Strobe watchdog timeout", "fast mode, code 22, CLK running, the strobe wire held low or high: "
                 "to BO_N low, the worse of the two", {c: max(f["watchdog"][stuck][c] for stuck in f["watchdog"])
                                                      for c in CORNERS}, "µs", netlist["watchdog"]),
        ]),
        "",
        "If CLK stops, held high or low, a clock-free clock-loss detector in the core sets a flag that holds BO_N "
        "low through the output gate within a fraction of a microsecond of the last edge. The detector holds two "
        "timers, one recharged while CLK is high and one while it is low, each bled by a current mirrored from "
        "the preamplifier's bias. The flag goes to the modulator, which drops `ready` and reruns the 512-clock "
        "hold and the ready sequence once the clock returns, so BO_N stays low until the filter has settled "
        "again and a decision has been taken. The flag clears once `ready` is low and the clock runs.",
        "",
        "A strobe that sticks while the clock runs is caught by a second, slower watchdog in the latch. Each "
        "rising strobe edge refills a MIM capacitor through a short pulse, a current mirrored from the "
        "preamplifier's bias resistor drains it, and an inverter on it gives an input of the output gate. Its "
        "timeout is longer than a fine period at every corner.",
        "",
        "## Electrical characteristics",
        "",
        table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Netlist"], [
            *[row3(f"Trip point error, fast code {code}", f"trip point less {code} × 112.5 mV, resolved to 0.5 mV on a "
                   "second, slower pass", f["trip"][code], "mV", netlist["trip"]) for code in FAST_CODES],
            ["Trip point error with mismatch, fast code 22",
             f"{len(f['trip_samples'])} fixed-seed samples at tt: least, mean, greatest",
             fmt(min(f["trip_samples"])), fmt(trip_mean), fmt(max(f["trip_samples"])), "mV", netlist["trip"]],
            ["Trip point spread with mismatch, fast code 22", "standard deviation of the same samples; worst "
             f"sample {fmt(worst(f['trip_samples']))} mV", "",
             fmt(trip_sigma), "", "mV", netlist["trip"]],
            ["Trip point error, fine mode", "CODE 176, resolved to 0.5 mV on a second, slower pass, tt", "",
             fmt(f["trip_fine"]["tt"]), "", "mV", netlist["trip_fine"]],
            *[["Comparator input offset, standard deviation", f"common mode {vcm} V, "
               f"{len(f['offset_samples'][vcm])} fixed-seed samples at tt, untrimmed", "",
               fmt(f["offset_sigma"][vcm]), "", "mV", netlist["offset"]] for vcm in (0.6, 1.1)],
            *[["Comparator input offset, samples", f"common mode {vcm} V: least, mean, greatest",
               fmt(min(f["offset_samples"][vcm])), fmt(mean_sigma(f["offset_samples"][vcm])[0]),
               fmt(max(f["offset_samples"][vcm])), "mV", netlist["offset"]] for vcm in (0.6, 1.1)],
            ["Fine-mode INL", f"codes 128 to 234, endpoint fit, offset excluded; greatest magnitude, worst corner "
             f"{f['inl_corner']}", "", fmt(model_figure["inl_lsb"]["tt"]), fmt(abs(inl_worst)), "LSB", model_source],
            row3("Settling after a code step", "CODE 128 to 234 in fine mode: largest distance of the strobed "
                 "filter output from its final value from the 24th fine period on", model_figure["settle_mv"],
                 "mV", model_source),
            row3("Model against transistors", "largest distance of the fast trip points at codes 16 and 29, at VMON",
                 model_figure["agree_mv"], "mV", f"{model_source} and {netlist['trip']}"),
            row3("Fast cutoff time constant", "driver and filter", f["tau_fast"], "µs", netlist["tau_fast"]),
            row3("vdiv excursion at the strobe edges", "fast mode, code 22, VMON on the threshold",
                 f["kick"], "mV", netlist["kick"]),
            *[["Preamplifier input noise, estimate", f"common mode {vcm} V, tt, rms from 10 kHz to 10 GHz; "
               f"density {fmt(f['noise'][vcm]['input_density_nv'])} nV/√Hz at 1 MHz, "
               f"{fmt(f['noise'][vcm]['input_density_10k_nv'])} nV/√Hz at 10 kHz",
               "", fmt(1e-3 * f["noise"][vcm]["input_uv"]), "", "mV", f"{netlist['noise']}, .noise"] for vcm in (0.6, 1.1)],
            ["Supply power from VDD", "fine mode, code 128, VMON 3.3 V, tt", "", fmt(power["vdd_uw"]), "", "µW", power_source],
            ["Supply power from VMON", "as above", "", fmt(power["vmon_uw"]), "", "µW", power_source],
            ["Supply power from VREF", "as above", "", fmt(power["vref_uw"]), "", "µW", power_source],
            ["Total power", f"as above; analog {fmt(power['analog_uw'])} µW, logic {fmt(power['logic_uw'])} µW",
             "", fmt(power["total_uw"]), "", "µW", power_source],
        ]),
        "",
        "Each trip point is found in two passes. VMON falls at 2 mV/µs (0.25 mV/µs in fine mode) to the first "
        "fall of BO_N, which brackets the trip within one decision's 4 mV. VMON then rises 3 mV (1 mV in fine "
        "mode) above that bracket and falls again at 0.25 mV/µs (31.25 µV/µs), 0.5 mV a decision, and the trip "
        "point is the middle of the second pass's last high and first low decision. The logic's power is that of the modulator's routed netlist from the "
        "kit's OpenROAD flow, with its clock tree and each net's extracted wire capacitance, over a fine period "
        "of the power-on hold.",
        "",
        "## Power-up",
        "",
        "BO_N is the output of an AND gate on VDD of the latch's decision, `ready` (gated by the clock-loss "
        "flag), POR_N and the strobe watchdog's output, built to work from "
        "VDD = 0.9 V. With VDD ramping from 0 V at 81 mV/µs (1.62 V in 20 µs) to its value at the corner, POR_N "
        "released at VDD = 1.5 V and VMON held 100 mV below the code-22 fast threshold, BO_N stays low from "
        "VDD = 0.9 V to 120 µs.",
        "",
        table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Netlist"], [
            row3("BO_N margin below VDD / 2", "fast, code 22, from VDD = 0.9 V to 120 µs", f["powerup_hold"], "mV",
                 netlist["powerup"], digits=4),
            row3("Comparator margin after `ready`", "vdac less vdiv at each strobe to 120 µs, referred to VMON",
                 f["powerup_input"], "mV", netlist["powerup"]),
            row3("Comparator margin, fine mode", "code 143, VMON 1.5 LSB below: vdac less vdiv at each fine strobe "
                 "from the end of the hold to three decisions after `ready`, referred to VMON; worst of three reset "
                 "phases", {c: min(f["fine_hold"][phase][c] for phase in f["fine_hold"]) for c in CORNERS}, "mV",
                 netlist["powerup_fine"]),
            row3("Comparator margin after a change to fine mode", "code 183, VMON one fine LSB below: vdac less vdiv "
                 "at each fine strobe through the fine window and three decisions, referred to VMON",
                 f["hold_fine"], "mV", netlist["modechange_hold"]),
            row3("BO_N margin after a MODE write before `ready`", "CODE 172, VMON 2.415 V (60 mV below the fast "
                 "threshold), MODE set to fast 20 or 40 µs after POR_N: from POR_N to 60 µs after the write, the "
                 "lesser", {c: min(f["early_hold"][change][c] for change in EARLY) for c in CORNERS}, "mV",
                 netlist["modeearly"], digits=4),
            row3("Comparator margin after a MODE write before `ready`", "as above: vdac less vdiv at the strobe "
                 "that raises `ready` and the next three, referred to VMON, the lesser",
                 {c: min(f["early_margin"][change][c] for change in EARLY) for c in CORNERS}, "mV",
                 netlist["modeearly"]),
        ]),
        "",
        "A BO_N margin of about VDD / 2 means that BO_N stayed at 0 V throughout. The fine-mode rows fail where "
        "BO_N crosses VDD / 2 at any time in their interval.",
        "",
        f"![power-up](powerup.png)",
        "",
        f"Power-up at tt ({f['wave_run']['powerup']}): VDD, POR_N, `ready` and BO_N above, and the comparator's "
        "inputs below. vdac charges from 0 V through the fast cutoff during the hold and settles above vdiv, so "
        "the first decision after `ready` keeps BO_N low.",
        "",
        "## Curves",
        "",
        "![fast trip error](trip_error.png)",
        "",
        f"Fast-mode trip point error at codes 16, 22 and 29 at the three corners, with the ten mismatch samples "
        f"at code 22 ({netlist['trip']}; sign-off run of {f['run']}).",
        "",
        "![step response](step.png)",
        "",
        f"VMON steps from 100 mV above to 100 mV below the code-22 fast threshold at tt "
        f"({f['wave_run']['step']}). The bench steps it 20 times, 0.05 to 1.95 µs before a strobe, and the plot "
        f"shows the step with the longest delay, {fmt(worst_lead)} µs before a strobe, where BO_N falls "
        f"{fmt(worst_delay)} µs later, and the step {fmt(other_lead)} µs before a strobe, where it falls after "
        f"{fmt(other_delay)} µs. vdiv follows VMON / 3 with the time constant of the divider's 267 kΩ and the "
        "3.4 pF hold capacitor (0.9 µs), so a step that comes less than about that before a strobe is decided "
        "at the next one. vdac carries the DDPM ripple, and the strobe samples it where the ripple crosses its "
        "mean.",
        "",
        "![offset histogram](offset_histogram.png)",
        "",
        f"Input-referred comparator offset of the {len(f['offset_samples'][0.6])} fixed-seed samples at each "
        f"common mode, at tt ({netlist['offset']}; sign-off run of {f['run']}).",
        "",
        "![fine INL](inl_fine.png)",
        "",
        f"Fine-mode INL against CODE at the worst corner, {f['inl_corner']}, after an endpoint fit "
        f"({model_source}; {f['model_run']}).",
        "",
        "## Model parameters",
        "",
        f"The real-number model takes these parameters from block runs at each corner ({f['model_run']}).",
        "",
        table(["Parameter", "Unit", *CORNERS], [
            [name, model["tt"]["parameters"][name][1], *[fmt(model[corner]["parameters"].get(name, (None,))[0], 4)
                                                        for corner in CORNERS]]
            for name in model["tt"]["parameters"]]),
        "",
        "## Layout",
        "",
        "The core is one Magic cell drawn on the kit's device generators: the DAC region (driver, transmission "
        "gate, the filter's res_high_po array with a dummy at each end, and the MIM units) on the west, and the "
        "comparator region (the preamplifier's input pair as a common-centroid row with end dummies, "
        "loads in a common-centroid ABBA row, and the StrongARM latch drawn mirror-symmetric) on the east.",
        "",
        "![core layout](core_layout.png)",
        "",
        "## Known limits",
        "",
        "- A clock that stops for less than the clock-loss timeout (a few clock periods) is not detected; the "
        "filter drifts with the fast or fine time constant for that time.",
        "- The kit's res_high_po model has no voltage coefficient, so the nonlinearity of the divider's and "
        "the filter's resistors is not simulated, and the INL above does not include it.",
        "- ngspice has no periodic noise analysis and its devices are silent in transient, so no figure above "
        "includes noise. The preamplifier's input noise is an estimate from a small-signal .noise analysis of "
        f"its schematic at its operating point with the latch in precharge as its load ({f['noise_run']}): the "
        "output noise integrated from 10 kHz to 10 GHz, divided by the low-frequency gain "
        f"({fmt(f['noise'][0.6]['gain'])} at 0.6 V). It leaves out the latch's own noise and the sampled noise "
        "of the hold capacitor on vdiv and of the filter capacitor.",
        "- The logic's power is simulated over a fine period of the power-on hold, when the modulator counts and "
        "sends the fine stream as after `ready` and its hold counter also runs, so it bounds the power after "
        "`ready` from above.",
    ]
    missing = [name for name in ("trip_error.png", "step.png", "offset_histogram.png", "inl_fine.png", "powerup.png")
               if name not in plot_names]
    if missing:
        raise ValueError(f"plots not written: {', '.join(missing)}")
    return "\n".join(out) + "\n"


def pairs(items, what):
    found = {}
    for item in items or []:
        bench, _, folder = item.partition("=")
        if not bench or not folder:
            raise ValueError(f"--{what} takes BENCH=FOLDER, not {item!r}")
        found[bench] = folder
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/huastep", help="sign-off folder of the monitor")
    parser.add_argument("--bench", action="append", metavar="BENCH=FOLDER",
                        help="take a bench's run folders from FOLDER instead (test inputs; the datasheet says so)")
    parser.add_argument("--waves", action="append", metavar="BENCH=FOLDER",
                        help="waveforms of powerup or step from a signoff sim folder with a FOLDER.head stamp")
    parser.add_argument("--noise", default="build/datasheet/noise", help="signoff sim folder of bench preamp_noise")
    parser.add_argument("--out", default=str(DOC))
    args = parser.parse_args()
    try:
        figures = gather(args.run, pairs(args.bench, "bench"), pairs(args.waves, "waves"), args.noise)
        written = plots(figures, args.out)
        text = document(figures, [path.name for path in written])
    except (OSError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
    path = Path(args.out) / "datasheet.md"
    path.write_text(text)
    for item in [path, *written]:
        print(f"datasheet: wrote {item}")


if __name__ == "__main__":
    main()
